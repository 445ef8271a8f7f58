"""OpenSTA reads the kit's Liberty with no warning; a warning in the log is an error."""
import pytest

from vewire.errors import VewireError
from vewire.sta import tools


def test_kit_liberty_reads_clean(tt_lib, tmp_path):
    log = tools.sta(f"read_liberty {tt_lib}\nputs vewire-ok\n", tmp_path)
    assert "vewire-ok" in log


def test_warning_is_an_error(tmp_path):
    with pytest.raises(VewireError, match="run.tcl"):
        tools.sta("read_liberty /nonexistent.lib\n", tmp_path)


def test_misspelled_template_raises():
    from vewire.spice import deck
    with pytest.raises(VewireError, match="no such template"):
        deck.render("char_arcs.sp", cell="x")
    with pytest.raises(VewireError, match="no such template"):
        tools.render("char_desing.tcl", liberty="x")


def test_render_text_fills_literal_text():
    from vewire.spice import deck
    assert deck.render_text("R1 a b {{r}}", r="1k") == "R1 a b 1k"
    with pytest.raises(VewireError, match="placeholders not given: r"):
        deck.render_text("R1 a b {{r}}")
