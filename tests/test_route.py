"""`vewire route`: geometry against closed forms, the committed cases against their generator."""
from pathlib import Path

import pytest

from vewire import cli
from vewire.errors import VewireError
from vewire.extract import chain
from vewire.extract import route as rt

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("legs,gap", [(1, 0.14e-6), (4, 0.14e-6), (4, 10e-6), (7, 1e-6)])
def test_centreline_length_is_requested(legs, gap):
    """Contacts along the chain add up to the centreline N·L_leg + (N−1)(w+g) = requested length."""
    w = 0.14e-6
    lay = rt.route("met2", 5e-3, w, 0.14e-6, legs=legs, leg_space=gap)
    pieces = chain(lay)
    assert len(pieces) == 2 * legs - 1
    length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for _r, a, b in pieces)
    assert abs(length - 5e-3) <= legs * rt.UNIT          # leg length rounded to the 5 nm grid
    ys = sorted({round((r.y0 + r.y1) / 2 / rt.UNIT) for r, *_ in pieces
                 if round((r.x1 - r.x0) / rt.UNIT) > round((r.y1 - r.y0) / rt.UNIT)})
    assert len(ys) == legs and all(b - a == round((w + gap) / rt.UNIT) for a, b in zip(ys, ys[1:]))


def test_neighbours_at_space():
    lay = rt.route("met3", 1e-3, 0.3e-6, 0.6e-6, neighbours=2)
    wire, nb1, nb2 = lay.rects
    assert wire.y0 - nb1.y1 == pytest.approx(0.6e-6) and nb2.y0 - wire.y1 == pytest.approx(0.6e-6)
    assert {lb.name for lb in lay.labels} == {"drv", "rcv", "nb1", "nb2"}


def test_mag_round_trip(tmp_path):
    lay = rt.route("met4", 2e-3, 0.3e-6, 0.3e-6, legs=3, neighbours=1)
    rt.write_mag(lay, tmp_path / "a.mag")
    back = rt.read_mag(tmp_path / "a.mag")
    assert rt.mag_text(back) == (tmp_path / "a.mag").read_text()


def test_committed_cases_match_generator(tmp_path, capsys):
    """tests/cases/*.mag are what make_cases.sh's `vewire route` lines write today (golden files a
    reviewer can diff); the lines run in-process through the CLI."""
    lines = [ln.split()[1:] for ln in (CASES / "make_cases.sh").read_text().splitlines() if ln.startswith("$V route")]
    assert len(lines) == len(list(CASES.glob("route_*.mag")))
    for argv in lines:
        out = Path(argv[-1])
        assert cli.main(argv[:-1] + [str(tmp_path / out.name)]) == 0
        assert (tmp_path / out.name).read_text() == (CASES / out.name).read_text(), out.name


@pytest.mark.parametrize("kw,what", [({"layer": "met5"}, "not one of"), ({"legs": 4000}, "do not fit"),
                                     ({"width": 0.143e-6}, "5 nm grid")])
def test_bad_input(kw, what):
    args = {"layer": "met2", "length": 1e-3, "width": 0.14e-6, "space": 0.14e-6} | kw
    with pytest.raises(VewireError, match=what):
        rt.route(**args)


def test_read_mag_errors(tmp_path):
    with pytest.raises(VewireError, match="cannot read"):
        rt.read_mag(tmp_path / "none.mag")
    (tmp_path / "x.mag").write_text("magic\ntech sky130A\n")
    with pytest.raises(VewireError, match="magscale"):
        rt.read_mag(tmp_path / "x.mag")
