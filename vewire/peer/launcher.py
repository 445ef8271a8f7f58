"""Start CharLib inside .venv-peer and hand it ngspice's `.meas` results (stdlib, CharLib, PySpice only).

    .venv-peer/bin/python launcher.py CONFIG_DIR

CharLib 1.0.0 reads its delays as `analysis['prop_in_out']` from PySpice, but PySpice 1.5's
ngspice-shared mode never collects `.meas` results (CharLib issue #26: IndexError prop_in_out),
and its subprocess mode fails on ngspice 45, which prints `Note: No compatibility mode selected!`
before `Circuit:`. This launcher keeps the shared mode and, after each `run`, reads the
`name = value` lines that follow `Measurements for` in ngspice's output and returns them with the
analysis. A `.meas` that ngspice reports as failed is an error, never a default.
"""
import os
import re
import sys

# this folder holds vewire's own charlib.py: keep it off the path so `charlib` is CharLib
sys.path = [p for p in sys.path if os.path.abspath(p or ".") != os.path.dirname(os.path.abspath(__file__))]

from PySpice.Spice.NgSpice import Shared, Simulation

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
_FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|measure\s+(\w+)\s+failed", re.I)


def measurements(lines):
    """{name: value} of the lines after the first `Measurements for` header (values in SI)."""
    out, seen = {}, False
    for line in lines:
        if "Measurements for" in line:
            seen = True
            continue
        if not seen:
            continue
        bad = _FAILED.search(line)
        if bad:
            raise RuntimeError(f"ngspice measurement {bad.group(1) or bad.group(2)} failed: {line.strip()}")
        m = _VALUE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


class Measured:
    """A PySpice analysis that also answers `[name]` with a `.meas` result."""

    def __init__(self, analysis, values):
        self._analysis, self._values = analysis, values

    def __getitem__(self, key):
        if key.lower() in self._values:
            return self._values[key.lower()]
        return self._analysis[key]

    def __getattr__(self, name):
        return getattr(self._analysis, name)


def _patch():
    run, sim_run = Shared.NgSpiceShared.run, Simulation.NgSpiceSharedCircuitSimulator._run

    def shared_run(self, background=False):
        run(self, background)
        self.run_output = list(self._stdout)

    def simulator_run(self, analysis_method, *args, **kwargs):
        analysis = sim_run(self, analysis_method, *args, **kwargs)
        return Measured(analysis, measurements(self.ngspice.run_output))

    Shared.NgSpiceShared.run = shared_run
    Simulation.NgSpiceSharedCircuitSimulator._run = simulator_run


def main(argv):
    from charlib.characterizer import run as charlib_run
    _patch()
    sys.argv = ["charlib", "run", *argv]
    charlib_run.main()


if __name__ == "__main__":
    main(sys.argv[1:])
