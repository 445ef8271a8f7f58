"""Routes the project draws itself: a straight wire or a serpentine (N legs joined by jogs) on
met1–met4, with optional parallel neighbours, written as a Magic `.mag` (sky130A, `magscale 1 2`:
one internal unit is 5 nm). Ports `drv` (driver end) and `rcv` (load end) label the wire; the
neighbours are labelled `nb1`, `nb2`. Coordinates are SI metres in memory.
"""
import re
from dataclasses import dataclass

from ..errors import VewireError
from ..fileio import read_text, write_text

UNIT = 5e-9                     # m per Magic internal unit under `magscale 1 2`
LAYERS = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}
MAGIC_LAYER = {v: k for k, v in LAYERS.items()}


@dataclass
class Rect:
    layer: str                  # kit routing-layer name (met1…met4)
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Label:
    name: str
    rect: Rect
    port: int = 0               # Magic port index, 0 for a plain label
    direction: str = ""         # input / output


@dataclass
class Layout:
    rects: list
    labels: list


def _grid(x, what):
    n = round(x / UNIT)
    if abs(n) >= 2 ** 30:
        raise VewireError("<command line>", f"{what} {x:.6g} m: Magic coordinates are 32-bit integers of 5 nm "
                          f"(at most {2 ** 30 * UNIT:.3g} m here)")
    if abs(n * UNIT - x) > 1e-3 * UNIT:
        raise VewireError("<command line>", f"{what} {x:.6g} m is not on the 5 nm grid")
    return n


def route(layer, length, width, space, legs=1, neighbours=0, leg_space=None):
    """A wire of centreline `length` (m) and `width` on `layer`; `legs` > 1 folds it into a
    serpentine whose legs are `leg_space` apart (default `space`; jogs of centreline length
    width+leg_space); `neighbours` (0–2) parallel wires at `space` beside it (below the first leg,
    above the last)."""
    if layer not in LAYERS:
        raise VewireError("<command line>", f"layer '{layer}' is not one of {', '.join(LAYERS)}")
    if not 0 <= neighbours <= 2 or legs < 1:
        raise VewireError("<command line>", "neighbours must be 0–2 and legs at least 1")
    w, sn, ln = _grid(width, "width"), _grid(space, "space"), _grid(length, "length")
    s = sn if leg_space is None else _grid(leg_space, "leg space")
    if w % 2:
        raise VewireError("<command line>", "width must be an even number of 5 nm units")
    lc = (ln - (legs - 1) * (w + s)) // legs          # leg centreline length, units
    if lc < 2 * w:
        raise VewireError("<command line>", f"{legs} legs do not fit in a {length:.6g} m route")
    h = w // 2
    r = []
    for k in range(legs):
        y = k * (w + s)
        free_left = k % 2 == 1                         # odd legs run right to left
        x0 = 0 if k == 0 or (k == legs - 1 and free_left) else -h
        x1 = lc if (k == legs - 1 and k > 0 and not free_left) else lc + h
        if legs == 1:
            x0, x1 = 0, ln
        r.append((x0, y - h, x1, y + h))
        if k < legs - 1:
            xc = 0 if free_left else lc
            r.append((xc - h, y + h, xc + h, y + w + s - h))
    last = r[-1]
    end = (last[0], last[1], last[0] + w, last[3]) if (legs - 1) % 2 == 1 else (last[2] - w, last[1], last[2], last[3])
    labels = [("drv", (0, -h, w, h), 1, "input"), ("rcv", end, 2, "output")]
    xs = (min(q[0] for q in r), max(q[2] for q in r))
    ytop = (legs - 1) * (w + s)
    nbs = [(xs[0], -h - sn - w, xs[1], -h - sn), (xs[0], ytop + h + sn, xs[1], ytop + h + sn + w)][:neighbours]
    for k, q in enumerate(nbs, 1):
        r.append(q)
        labels.append((f"nb{k}", (q[0], q[1], q[0] + w, q[3]), 2 + k, "input"))
    sc = UNIT
    return Layout([Rect(layer, *(v * sc for v in q)) for q in r],
                  [Label(n, Rect(layer, *(v * sc for v in q)), p, d) for n, q, p, d in labels])


def mag_text(layout):
    """Layout → `.mag` text (integer internal units)."""
    def u(q):
        return " ".join(str(round(v / UNIT)) for v in (q.x0, q.y0, q.x1, q.y1))
    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in LAYERS:
        rs = [q for q in layout.rects if q.layer == layer]
        if rs:
            out.append(f"<< {LAYERS[layer]} >>")
            out += [f"rect {u(q)}" for q in rs]
    out.append("<< labels >>")
    for lb in layout.labels:
        out.append(f"flabel {LAYERS[lb.rect.layer]} s {u(lb.rect)} 0 FreeSans 100 0 0 0 {lb.name}")
        if lb.port:
            out.append(f"port {lb.port} nsew signal {lb.direction}")
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write_mag(layout, path):
    write_text(path, mag_text(layout))


_RECT = re.compile(r"^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$")


def read_mag(path):
    """`.mag` → Layout (routing-layer rects and their labels, metres). Other layers are ignored."""
    lines = read_text(path, "layout").splitlines()
    if not lines or lines[0].strip() != "magic" or "magscale 1 2" not in lines:
        raise VewireError(path, "not a sky130A .mag with 'magscale 1 2'")
    rects, labels, layer = [], [], None
    for i, ln in enumerate(lines, 1):
        t = ln.split()
        if ln.startswith("<<"):
            layer = ln.strip("<> ").strip()
        elif t and t[0] == "rect" and layer in MAGIC_LAYER:
            m = _RECT.match(ln.strip())
            if not m:
                raise VewireError(path, f"line {i}: malformed rect")
            rects.append(Rect(MAGIC_LAYER[layer], *(int(v) * UNIT for v in m.groups())))
        elif t and t[0] == "flabel" and len(t) >= 14 and t[1] in MAGIC_LAYER:
            labels.append(Label(t[-1], Rect(MAGIC_LAYER[t[1]], *(int(v) * UNIT for v in t[3:7]))))
        elif t and t[0] == "port" and labels:
            labels[-1].port, labels[-1].direction = int(t[1]), t[-1]
    if not rects:
        raise VewireError(path, "no met1–met4 shapes")
    return Layout(rects, labels)


def neighbour_space(layout):
    """Edge-to-edge gap between the `drv` wire and its nearest neighbour (m)."""
    from . import chain
    first = chain(layout)[0][0]
    nbs = [q for q in layout.rects if q.y1 <= first.y0 or q.y0 >= first.y1]
    return min(max(first.y0 - q.y1, q.y0 - first.y1) for q in nbs if q.x1 - q.x0 > q.y1 - q.y0)
