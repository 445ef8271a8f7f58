"""All 17 cells at the three corners, plain and Magic-extracted, against the kit's Liberty (slow:
`make report`; ~65 decks per run). Targets from issue 7: median |error| ≤ 25 % plain, ≤ 10 % extracted."""
import pytest

from vewire.char import compare, report, stacheck
from vewire.kit import liberty, paths


@pytest.mark.slow
@pytest.mark.parametrize("corner", paths.CORNERS)
@pytest.mark.parametrize("kind", ("plain", "extracted"))
def test_all_cells_against_kit(corner, kind, tmp_path):
    path, errors, _s = report.run(corner, kind, tmp_path)
    assert len(liberty.cell_names(path)) == 17
    assert len(errors) == 24 * 4                        # 24 arcs × 4 tables
    assert compare.summary(errors)["overall"]["median_abs_pct"] <= report.TARGET[kind]
    assert stacheck.read_clean(path, tmp_path / "sta") == 17
    used = stacheck.yosys_map(path, tmp_path / "yosys")
    assert set(used) <= set(liberty.cell_names(path))
