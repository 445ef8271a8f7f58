"""All 17 cells at the three corners, plain, Magic C-extracted and RC-extracted, against the kit's Liberty
(slow: `make slow`; 93 decks per run). Targets from issue 7: median |error| ≤ 25 % plain, ≤ 10 % extracted."""
import pytest

from vewire.char import compare, kitcompare, stacheck
from vewire.kit import corner as kcorner, liberty, paths


# measured (reports/kit_compare.md, docs/char.md "Accuracy by drive strength"): C-only extracted netlists
# with the combined models give 13.6 % at ss and 11.8 % at ff, over the 10 % target (the RC-extracted
# netlists with the binned models meet it at every corner: kitcompare.MODELS). ss: vewire faster on every table, more with drive
# (signed median _1 −7.7 % … _16 −25.5 %); ff: the small drives slower (_1 +17 %, _2 +11 %); the kit's
# isobufsrc_16 tables are inconsistent with its own _8 and with its own SLEEP arc (tests/test_char_accuracy.py)
MISSED = {("ss_100C_1v60", "extracted"), ("ff_n40C_1v95", "extracted")}
CASES = [pytest.param(c, k, marks=[pytest.mark.xfail(strict=True, reason="median over target, see MISSED")]
                      if (c, k) in MISSED else []) for c in paths.CORNERS for k in kitcompare.KINDS]


@pytest.mark.slow
@pytest.mark.parametrize("corner,kind", CASES)
def test_all_cells_against_kit(corner, kind, tmp_path):
    path, errors, _s = kitcompare.run(kcorner.of(corner), kind, tmp_path)
    assert len(liberty.cell_names(path)) == 17
    assert len(errors) == 24 * 4                        # 24 arcs × 4 tables
    assert compare.summary(errors)["overall"]["median_abs_pct"] <= kitcompare.TARGET[kind]
    assert stacheck.read_clean(path, tmp_path / "sta") == 17
    used = stacheck.yosys_map(path, tmp_path / "yosys")
    assert set(used) <= set(liberty.cell_names(path))
