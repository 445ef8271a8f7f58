"""Hand estimate of a wire's R' and C' from the layer's geometry in the kit's technology files.

R' = R_□ / w, with the sheet resistance R_□ (`RESISTANCE RPERSQ`), width w (`WIDTH`) and minimum
spacing s (first `SPACINGTABLE` entry) from the kit's techlef of the RC corner (nom|min|max), and the layer's
thickness h and height d above the substrate from Magic's extraction `height` lines.

C' from Sakurai & Tamaru, "Simple formulas for two- and three-dimensional capacitances",
IEEE Trans. Electron Devices 30(2):183–185, 1983, eqs. (2) and (4) (a line over a ground
plane, and between two neighbours at spacing s):

    C'_ground   / ε = 1.15 (w/d) + 2.80 (h/d)^0.222                          (plate + fringe)
    C'_coupling / ε = [0.03 (w/d) + 0.83 (h/d) − 0.07 (h/d)^0.222] (s/d)^−1.34  (per neighbour)

with ε = ε_r ε_0 taken from the techlef's plate capacitance to substrate, ε = CPERSQDIST · d.
The paper's cross-section area A_c = (w + s)(h + d) is reported beside them.
"""
import re
from dataclasses import dataclass

from ..errors import VewireError
from ..kit import paths

EPS0 = 8.8541878128e-12   # F/m
_MAGIC = {"met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4"}


@dataclass
class Layer:
    name: str
    width: float          # m, minimum
    space: float          # m, minimum
    thickness: float      # h, m
    height: float         # d, m (bottom of the layer above the substrate)
    sheet_res: float      # Ω/□
    cpersq: float         # F/m², plate capacitance to substrate


def techlef(rc_corner="nom"):
    p = paths.ref("techlef", f"{paths.LIBRARY}__{rc_corner}.tlef")
    if not p.is_file():
        raise VewireError(p, f"no techlef for RC corner '{rc_corner}' (nom|min|max)")
    return p


def _num(block, pat, path, layer):
    m = re.search(pat, block, re.S)
    if not m:
        raise VewireError(path, f"layer {layer}: no match for '{pat}'")
    return float(m.group(1))


def layer(name, rc_corner="nom"):
    """Read one routing layer's geometry (SI) from the techlef and the Magic tech file."""
    if name not in _MAGIC:
        raise VewireError("<command line>", f"layer '{name}' is not one of {', '.join(_MAGIC)}")
    tl = techlef(rc_corner)
    m = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}", tl.read_text(), re.M | re.S)
    if not m:
        raise VewireError(tl, f"no LAYER {name}")
    b = re.sub(r"#[^\n]*", "", m.group(1))
    um = 1e-6
    w = _num(b, r"\bWIDTH\s+([\d.]+)\s*;", tl, name) * um
    s = _num(b, r"SPACINGTABLE.*?WIDTH\s+0\s+([\d.]+)", tl, name) * um if "SPACINGTABLE" in b else \
        _num(b, r"\bSPACING\s+([\d.]+)\s*;", tl, name) * um
    rs = _num(b, r"RESISTANCE RPERSQ\s+([\d.eE+-]+)", tl, name)
    cpsq = _num(b, r"CAPACITANCE CPERSQDIST\s+([\d.eE+-]+)", tl, name) * 1e-12 / um ** 2   # pF/µm² → F/m²
    tech = paths.magic_tech()
    hm = re.search(rf"^\s*height\s+{_MAGIC[name]}\s+([\d.]+)\s+([\d.]+)", tech.read_text(), re.M)
    if not hm:
        raise VewireError(tech, f"no 'height {_MAGIC[name]}' line")
    return Layer(name, w, s, float(hm.group(2)) * um, float(hm.group(1)) * um, rs, cpsq)


def check_rules(ly, width, space):
    """A drawn width/space below the layer's minimum (the tech LEF's WIDTH / SPACING) is refused."""
    for what, v, lo in (("--width", width, ly.width), ("--space", space, ly.space)):
        if v < lo * (1 - 1e-9):
            raise VewireError("<command line>", f"{what} {v * 1e6:g} µm is below {ly.name}'s minimum "
                              f"{lo * 1e6:g} µm (tech LEF)")


def estimate(ly, width=None, space=None):
    """R' (Ω/m), C'_ground and C'_coupling per neighbour (F/m), ε_r and A_c (m²) of a layer at
    `width`/`space` (default: the layer's minimum)."""
    w = ly.width if width is None else width
    s = ly.space if space is None else space
    h, d = ly.thickness, ly.height
    eps = ly.cpersq * d
    cg = eps * (1.15 * w / d + 2.80 * (h / d) ** 0.222)
    cc = eps * (0.03 * w / d + 0.83 * h / d - 0.07 * (h / d) ** 0.222) * (s / d) ** -1.34
    return {"layer": ly.name, "width_m": w, "space_m": s, "thickness_m": h, "height_m": d,
            "sheet_res_ohm_sq": ly.sheet_res, "eps_r": eps / EPS0, "R_per_m": ly.sheet_res / w,
            "C_ground_per_m": cg, "C_coupling_per_m": cc, "C_total_per_m_two_neighbours": cg + 2 * cc,
            "A_c_m2": (w + s) * (h + d)}
