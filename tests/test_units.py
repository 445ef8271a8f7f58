import pytest

from vewire import units
from vewire.errors import VewireError


@pytest.mark.parametrize("text,si", [("10f", 10e-15), ("10fF", 10e-15), ("1n", 1e-9), ("5m", 5e-3),
                                     ("5mm", 5e-3), ("0.14u", 0.14e-6), ("200/mm", 2e5), ("0.28p/mm", 0.28e-9),
                                     ("16k", 16e3), ("1meg", 1e6), ("100ohm", 100.0), ("2.5e-12", 2.5e-12)])
def test_parse(text, si):
    assert units.parse(text) == pytest.approx(si, rel=1e-12)


@pytest.mark.parametrize("bad", ["ten", "10x", "5/parsec", ""])
def test_parse_rejects(bad):
    with pytest.raises(VewireError):
        units.parse(bad)


def test_list_forms():
    assert units.parse_list("1m:10m:10") == pytest.approx([k * 1e-3 for k in range(1, 11)])
    assert units.parse_list("1m,2m,5m") == pytest.approx([1e-3, 2e-3, 5e-3])
