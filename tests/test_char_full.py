"""All 17 cells at the three corners, plain, Magic C-extracted and RC-extracted, against the kit's Liberty
(slow: `make slow`; 93 decks per run). Targets from issue 7: median |error| ≤ 25 % plain, ≤ 10 % extracted."""
import pytest

from vewire.char import compare, kitcompare, stacheck
from vewire.kit import corner as kcorner, liberty, paths

import unmet


# figures not met are rows of UNMET.md (char-extracted-ss, char-extracted-ff): their medians are asserted
# against the row, the others against the target
CASES = [(c, k) for c in paths.CORNERS for k in kitcompare.KINDS]
ROWS = {("ss_100C_1v60", "extracted"): "char-extracted-ss", ("ff_n40C_1v95", "extracted"): "char-extracted-ff"}


@pytest.mark.slow
@pytest.mark.parametrize("corner,kind", CASES)
def test_all_cells_against_kit(corner, kind, tmp_path):
    path, errors, _s = kitcompare.run(kcorner.of(corner), kind, tmp_path)
    assert len(liberty.cell_names(path)) == 17
    assert len(errors) == 24 * 4                        # 24 arcs × 4 tables
    med = compare.summary(errors)["overall"]["median_abs_pct"]
    if (corner, kind) in ROWS:
        r = unmet.row(ROWS[corner, kind])
        assert r.bound() == kitcompare.TARGET[kind]
        assert med == pytest.approx(r.measured, abs=r.tolerance), f"UNMET.md row {r.id} is stale: {med:.2f} %"
        assert med > r.bound()
    else:
        assert med <= kitcompare.TARGET[kind]
    assert stacheck.read_clean(path, tmp_path / "sta") == 17
    used = stacheck.yosys_map(path, tmp_path / "yosys")
    assert set(used) <= set(liberty.cell_names(path))


# corners whose 3×3-sample median misses 10 % (UNMET.md rows, measured on the 17 cells of issue 15)
SAMPLE_ROWS = {
    "ff_100C_1v65": "char-sample-ff_100C_1v65",
    "ff_100C_1v95": "char-sample-ff_100C_1v95",
    "ff_n40C_1v56": "char-sample-ff_n40C_1v56",
    "ff_n40C_1v65": "char-sample-ff_n40C_1v65",
    "ff_n40C_1v76": "char-sample-ff_n40C_1v76",
    "ff_n40C_1v95": "char-sample-ff_n40C_1v95",
    "ss_100C_1v40": "char-sample-ss_100C_1v40",
    "ss_100C_1v60": "char-sample-ss_100C_1v60",
    "ss_n40C_1v28": "char-sample-ss_n40C_1v28",
    "ss_n40C_1v35": "char-sample-ss_n40C_1v35",
    "ss_n40C_1v40": "char-sample-ss_n40C_1v40",
    "ss_n40C_1v44": "char-sample-ss_n40C_1v44",
    "ss_n40C_1v60": "char-sample-ss_n40C_1v60",
    "ss_n40C_1v76": "char-sample-ss_n40C_1v76",
}


@pytest.mark.slow
@pytest.mark.parametrize("corner", kcorner.kit_corners())
def test_every_kit_corner_sample_against_kit(corner, tmp_path):
    """All 17 cells, C-extracted netlists, on the 3×3 sample of the kit's axes at each of the 16 kit
    corners (reports/kit_compare.md "3×3 sample"). A corner over the 10 % target is an UNMET.md row
    `char-sample-<corner>`, asserted against its measured value."""
    path, errors, _s = kitcompare.run(kcorner.of(corner), "extracted", tmp_path, index="sample")
    assert len(errors) == 24 * 4
    med = compare.summary(errors)["overall"]["median_abs_pct"]
    if corner in SAMPLE_ROWS:
        r = unmet.row(SAMPLE_ROWS[corner])
        assert med == pytest.approx(r.measured, abs=r.tolerance), f"UNMET.md row {r.id} is stale: {med:.2f} %"
        assert med > r.bound()
    else:
        assert med <= kitcompare.TARGET["extracted"]
