"""Gate item 4: the AWE-2 model (poles/residues, read by no timing tool) played back in ngspice as a
pole–residue circuit, against its own closed form and against the fine ladder of the line."""
import pytest

from vewire import spef
from vewire.reduce import playback


@pytest.mark.parametrize("length", [1e-3, 10e-3])
def test_awe2_playback(length, gate):
    # met2 at minimum width (vewire's own extraction: 893 Ω/mm, 78 fF/mm; docs/extract.md)
    net = spef.uniform_line("route", 892.86e3, 77.97e-12, length, 50).net()
    r = playback.playback(net, rs=100.0, cl=10e-15, slew=100e-12)
    sp, model = r["spice"], r["model"]
    # the circuit is the model: its ngspice waveform equals the closed form (time step 1/20000 of the run)
    assert sp["d_awe"] == pytest.approx(model["d"], rel=2e-3)
    assert sp["s_awe"] == pytest.approx(model["s"], rel=2e-3)
    err = (sp["d_awe"] - sp["d_ref"]) / sp["d_ref"]
    gate.check(f"AWE-2 played back in ngspice vs ladder, {length * 1e3:g} mm delay", abs(err) * 100, "2 %", "%",
               abs(err) <= 0.02)
    assert abs(err) <= 0.02
