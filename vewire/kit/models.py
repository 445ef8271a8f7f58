"""ngspice model files for a corner.

`combined` (default): the kit's continuous models. Loading the whole `.lib` section takes ~3.5 s,
which dwarfs one analysis (~0.3 s), so vewire writes a trimmed file into the cache that holds only
the section's `.param` lines and the FET files (`parameters_fet_<c>`, `parameters_res_nom`,
`parameters_cap_nom`, `models_global`, `models_fet`) plus the `sky130_fd_pr__special_nfet_01v8` model
files that the section pulls in through `corners/<sec>.spice` (inputisolatch_1 and bleeder_1 use that
device); a test proves its delays identical to the full `.lib`. `ngspice`: the kit's binned models, loaded with the full `.lib` section.
"""
import re
from pathlib import Path

from . import paths
from .. import cache
from ..errors import VewireError

KEEP = ("parameters_fet_", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")
SPECIAL = ("sky130_fd_pr__special_nfet_01v8__",)     # included by corners/<sec>.spice, not by the section
_INCLUDE = re.compile(r"\.include\s+\"?([^\"\s]+)\"?", re.I)


def lib_section_text(lib, sec):
    text = open(lib).read()
    m = re.search(rf"^\.lib\s+{sec}\s*$(.*?)^\.endl\s+{sec}", text, re.M | re.S)
    if not m:
        raise VewireError(lib, f"no .lib section '{sec}'")
    return m.group(1)


def trimmed(corner):
    """Path of the trimmed model file for a Corner (generated into the cache on first use)."""
    lib = paths.model_lib("combined")
    sec = corner.section
    body = lib_section_text(lib, sec)
    out = [f"* vewire: trimmed from {lib} section {sec} (FET models, special_nfet_01v8)"]
    for line in body.splitlines():
        s = line.strip()
        if s.lower().startswith(".param"):
            out.append(s)
        m = _INCLUDE.match(s)
        if m and Path(m.group(1)).name.startswith(KEEP):
            out.append(f'.include "{(lib.parent / m.group(1)).resolve()}"')
    corner_file = lib.parent / "corners" / f"{sec}.spice"
    for line in open(corner_file).read().splitlines():
        m = _INCLUDE.match(line.strip())
        if m and Path(m.group(1)).name.startswith(SPECIAL):
            out.append(f'.include "{(corner_file.parent / m.group(1)).resolve()}"')
    text = "\n".join(out) + "\n"
    return cache.put_text("models", f"sky130_fet_{sec}.spice", text)


def include_lines(corner, model_set="combined", trim=True):
    """The deck lines that load the models of a Corner."""
    if model_set == "combined" and trim:
        return f'.include "{trimmed(corner)}"'
    return f'.lib "{paths.model_lib(model_set)}" {corner.section}'
