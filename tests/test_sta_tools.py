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
