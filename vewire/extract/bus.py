"""A bus of N differential pairs on one routing layer, twisted as drawn in real buses, extracted
with Magic per section between twists, and written as one multi-net SPEF with `*CAP` coupling.

Tracks: pair k uses tracks 2k (A, below) and 2k+1 (B, above) at pitch width + space; nets `p<k>`
start on A, `n<k>` on B. A twist at x swaps the pair's tracks: the wire on A jogs up to B on the
route layer, the wire on B hops down to A over the layer above (via, Z-shaped jog, via). Pairs
alternate one twist (at l/2) and two twists (at l/4, 3l/4) (Mensink et al., section V); `twists`
picks the first pair's count (0: no pair twisted). Optional grounded shields (`vss_lo`, `vss_hi`)
one track outside the bus. Coordinates are SI metres.

Extraction: the whole bus in one Magic run gives each net's totals; each straight section
between twist regions (cut at the union of every pair's twist positions) is clipped out and
extracted alone, giving its capacitance matrix per track. The SPEF ladders every net with
π-sections at a given density per mm in each section; coupling capacitors join nodes of different nets at the same
x. R of a section is R_□ · length / width with R_□ from Magic's `.ext` (the short twist jogs
and vias are not in the ladder: < 2 µm of 5 mm).
"""
import math
from pathlib import Path

from .. import cache, spef
from ..errors import VewireError
from ..fileio import write_text
from . import ext as extfile
from . import magic
from .route import LAYERS, Label, Layout, Rect, _grid, mag_text, read_mag

UPPER = {"met1": "met2", "met2": "met3", "met3": "met4", "met4": "met5"}
VIA = {"met1": ("via1", 0.26e-6), "met2": ("via2", 0.28e-6), "met3": ("via3", 0.32e-6), "met4": ("via4", 1.18e-6)}
UPPER_WIDTH = {"met2": 0.14e-6, "met3": 0.30e-6, "met4": 0.30e-6, "met5": 1.60e-6}
HOP = 0.7e-6            # m: the hopping wire leaves its track this far before the twist centre
SHIELDS = ("vss_lo", "vss_hi")


def twist_counts(pairs, twists):
    """Twists per pair: 0 for all, else alternating starting with `twists` (1 or 2)."""
    if twists not in (0, 1, 2):
        raise VewireError("<command line>", "--twists must be 0, 1 or 2")
    return [0] * pairs if twists == 0 else [1 + (twists - 1 + k) % 2 for k in range(pairs)]


def twist_positions(length, count):
    """x of a pair's twist centres on the 5 nm grid (m): l/2 for one, l/4 and 3l/4 for two, so that
    each wire of a neighbouring pair lies beside each wire of this one for equal lengths."""
    return [round(length * (2 * i + 1) / (2 * count) / 5e-9) * 5e-9 for i in range(count)]


def nets(pairs, shields=False):
    out = [f"{c}{k}" for k in range(pairs) for c in "pn"]
    return out + list(SHIELDS) if shields else out


def track_y(track, width, space):
    """Centre y of a track; shields use tracks −1 and 2N."""
    return track * (width + space)


def _net_on_tracks(pairs, counts, length, x):
    """{track: net} at position x (between twist regions)."""
    out = {}
    for k in range(pairs):
        swaps = sum(1 for t in twist_positions(length, counts[k]) if t < x)
        a, b = f"p{k}", f"n{k}"
        if swaps % 2:
            a, b = b, a
        out[2 * k], out[2 * k + 1] = a, b
    return out


def bus(layer, length, width, space, pairs, twists, shields=False):
    """Layout of the bus plus {rect index: net} (every rect belongs to one net)."""
    if layer not in LAYERS or layer not in UPPER:
        raise VewireError("<command line>", f"layer '{layer}' is not one of {', '.join(LAYERS)}")
    if pairs < 1:
        raise VewireError("<command line>", "--pairs must be at least 1")
    for v, what in ((length, "length"), (width, "width"), (space, "space")):
        _grid(v, what)
    counts = twist_counts(pairs, twists)
    up, (via, vs) = UPPER[layer], VIA[layer]
    wu = max(UPPER_WIDTH[up], vs)
    h = width / 2
    if HOP - vs / 2 - h < space:
        raise VewireError("<command line>", "space too wide for the twist jog")
    rects, owner, labels = [], [], []

    def add(r, net):
        rects.append(r)
        owner.append(net)

    for k in range(pairs):
        ya, yb = track_y(2 * k, width, space), track_y(2 * k + 1, width, space)
        ts = twist_positions(length, counts[k])
        on_a, on_b = f"p{k}", f"n{k}"
        xa = xb = 0.0                   # where the current run on each track starts
        for t in ts:
            # A → B on the layer: run on A to the jog, jog up, next run on B starts at the jog
            add(Rect(layer, xa, ya - h, t + h, ya + h), on_a)
            add(Rect(layer, t - h, ya + h, t + h, yb - h), on_a)
            # B → A over the layer above: run on B ends in a via, Z over `up`, via into the run on A
            x0, x1 = t - HOP, t + HOP
            add(Rect(layer, xb, yb - h, x0 + vs / 2, yb + h), on_b)
            for xv, yv in ((x0, yb), (x1, ya)):
                add(Rect(via, xv - vs / 2, yv - vs / 2, xv + vs / 2, yv + vs / 2), on_b)
            add(Rect(up, x0 - wu / 2, yb - wu / 2, t + wu / 2, yb + wu / 2), on_b)
            add(Rect(up, t - wu / 2, ya - wu / 2, t + wu / 2, yb + wu / 2), on_b)
            add(Rect(up, t - wu / 2, ya - wu / 2, x1 + wu / 2, ya + wu / 2), on_b)
            xa, xb = x1 - vs / 2, t - h
            on_a, on_b = on_b, on_a
        add(Rect(layer, xa, ya - h, length, ya + h), on_a)
        add(Rect(layer, xb, yb - h, length, yb + h), on_b)
    if shields:
        for net, tr in zip(SHIELDS, (-1, 2 * pairs)):
            y = track_y(tr, width, space)
            add(Rect(layer, 0.0, y - h, length, y + h), net)
    port = 0
    for net in nets(pairs, shields):
        r = next(q for q, o in zip(rects, owner) if o == net and q.layer == layer and q.x0 == 0.0)
        port += 1
        labels.append(Label(net, Rect(layer, r.x0, r.y0, r.x0 + width, r.y1), port, "input"))
    return Layout(rects, labels), owner


def bus_mag_text(layout):
    """`.mag` text of a bus: the route writer plus the vias and the upper layer."""
    u = 5e-9
    text = mag_text(Layout([q for q in layout.rects if q.layer in LAYERS], layout.labels))
    extra = []
    for name in ("met5",) + tuple(v for v, _s in VIA.values()):
        rs = [q for q in layout.rects if q.layer == name]
        if rs:
            extra.append(f"<< {'metal5' if name == 'met5' else name} >>")
            extra += ["rect " + " ".join(str(round(v / u)) for v in (q.x0, q.y0, q.x1, q.y1)) for q in rs]
    return text.replace("<< labels >>", "\n".join(extra + ["<< labels >>"]), 1) if extra else text


def write_bus(layout, path):
    write_text(path, bus_mag_text(layout))


# ---------------------------------------------------------------- reading a drawn bus back

def describe(mag_path):
    """Recover (layer, length, width, space, pairs, counts, shields) from a bus `.mag` drawn by
    `bus()`: tracks from the label positions, twists from the jogs on the layer above."""
    lay = read_mag(mag_path)
    lbl = {lb.name: lb.rect for lb in lay.labels}
    pairs = sum(1 for n in lbl if n[0] == "p" and n[1:].isdigit())
    if pairs < 1 or any(f"{c}{k}" not in lbl for k in range(pairs) for c in "pn"):
        raise VewireError(mag_path, "not a differential bus (labels p0, n0, … missing)")
    r0 = lbl["p0"]
    layer, width = r0.layer, r0.y1 - r0.y0
    space = (lbl["n0"].y0 - r0.y1)
    length = max(q.x1 for q in lay.rects if q.layer == layer)
    up = UPPER[layer]
    counts = []
    for k in range(pairs):
        ya, yb = track_y(2 * k, width, space), track_y(2 * k + 1, width, space)
        n = sum(1 for q in lay.rects if q.layer == up and q.x1 - q.x0 < q.y1 - q.y0
                and q.y0 < ya < q.y1 and q.y0 < yb < q.y1)
        counts.append(n)
    return layer, length, width, space, pairs, counts, all(s in lbl for s in SHIELDS)


def sections(length, counts):
    """[(x0, x1)] straight runs between the union of all twist regions (m)."""
    cuts = sorted({t for c in counts for t in twist_positions(length, c)})
    edges, out = [0.0], []
    for t in cuts:
        out.append((edges[-1], t - HOP - 0.5e-6))
        edges.append(t + HOP + 0.5e-6)
    out.append((edges[-1], length))
    return [(round(a / 5e-9) * 5e-9, round(b / 5e-9) * 5e-9) for a, b in out]


def section_layout(layer, width, space, pairs, counts, length, shields, x0, x1):
    """The straight run [x0, x1] of the bus alone: one rect and one label per track."""
    on = _net_on_tracks(pairs, counts, length, (x0 + x1) / 2)
    if shields:
        on[-1], on[2 * pairs] = SHIELDS
    h = width / 2
    rects, labels = [], []
    for port, (tr, net) in enumerate(sorted(on.items()), 1):
        y = track_y(tr, width, space)
        rects.append(Rect(layer, x0, y - h, x1, y + h))
        labels.append(Label(net, Rect(layer, x0, y - h, x0 + width, y + h), port, "input"))
    return Layout(rects, labels), on


def _matrix(ex, ex_path, names):
    """(ground C {net: F}, coupling {(a, b): F} with a < b in `names` order) from an Ext."""
    try:
        node = {n: ex.node(n) for n in names}
    except KeyError as e:
        raise VewireError(ex_path, f"no node for net {e}") from None
    if len(set(node.values())) != len(names):
        raise VewireError(ex_path, "two nets are shorted in the extraction")
    cg = {n: ex.nodes[node[n]][1] for n in names}
    cc = {(a, b): ex.cc(a, b) for i, a in enumerate(names) for b in names[i + 1:]}
    return cg, cc


def extract_bus(mag_path, rc_corner="nom"):
    """Magic on the whole bus and on each section. Keys: layer, length_m, width_m, space_m,
    pairs, twists (per pair), shields, nets, sheet_res_ohm_sq, whole {C_ground_F, C_coupling_F},
    sections [{x0_m, x1_m, tracks {track: net}, C_ground_F {net: F}, C_coupling_F {"a|b": F}}]."""
    layer, length, width, space, pairs, counts, shields = describe(mag_path)
    names = nets(pairs, shields)
    ex_path = magic.extract(mag_path, rc_corner)
    ex = extfile.read(ex_path)
    cg, cc = _matrix(ex, ex_path, names)
    rs = ex.resistclasses[ex.layer_class[ex.node("p0")]]
    secs = []
    for i, (x0, x1) in enumerate(sections(length, counts)):
        lay, on = section_layout(layer, width, space, pairs, counts, length, shields, x0, x1)
        p = cache.put_text("bus", f"{Path(mag_path).stem}_s{i}.mag", mag_text(lay))
        sp = magic.extract(p, rc_corner)
        scg, scc = _matrix(extfile.read(sp), sp, names)
        secs.append({"x0_m": x0, "x1_m": x1, "tracks": on, "C_ground_F": scg,
                     "C_coupling_F": {f"{a}|{b}": v for (a, b), v in scc.items()}})
    return {"layout": str(mag_path), "rc_corner": rc_corner, "layer": layer, "length_m": length, "width_m": width,
            "space_m": space, "pairs": pairs, "twists": counts, "shields": shields, "nets": names,
            "sheet_res_ohm_sq": rs, "ext": str(ex_path),
            "whole": {"C_ground_F": cg, "C_coupling_F": {f"{a}|{b}": v for (a, b), v in cc.items()}},
            "sections": secs}


def per_net(result, part):
    """{net: (ground F, coupling F)} of the whole extraction or of the sum of its sections."""
    parts = [result["whole"]] if part == "whole" else result["sections"]
    out = {n: [0.0, 0.0] for n in result["nets"]}
    for s in parts:
        for n, v in s["C_ground_F"].items():
            out[n][0] += v
        for ab, v in s["C_coupling_F"].items():
            a, b = ab.split("|")
            out[a][1] += v
            out[b][1] += v
    return {n: tuple(v) for n, v in out.items()}


def section_segments(result, per_mm):
    """π-sections of each section: ⌈per_mm · length in mm⌉, at least 1."""
    if per_mm <= 0:
        raise VewireError("<command line>", "--segments-per-mm must be positive")
    return [max(1, math.ceil(per_mm * (s["x1_m"] - s["x0_m"]) / 1e-3 - 1e-9)) for s in result["sections"]]


def to_spef(result, per_mm=2.0):
    """One multi-net Spef: each net a ladder of π-sections (`per_mm` per mm in every section);
    every coupling capacitor appears in both nets' `*CAP` (each net's coupling entries sum to its
    coupling C)."""
    names, secs = result["nets"], result["sections"]
    nseg = section_segments(result, per_mm)
    total = sum(nseg)
    sp = spef.Spef()
    node = {n: [f"d_{n}:X"] + [f"{n}:{k}" for k in range(1, total)] + [f"r_{n}:A"] for n in names}
    caps = {n: [0.0] * (total + 1) for n in names}
    cc = {}
    res = {n: [] for n in names}
    k0 = 0
    for s, segments in zip(secs, nseg):
        ln = s["x1_m"] - s["x0_m"]
        r = result["sheet_res_ohm_sq"] * ln / result["width_m"] / segments
        for j in range(segments):
            k = k0 + j
            for n in names:
                res[n].append((node[n][k], node[n][k + 1], r))
                caps[n][k] += s["C_ground_F"][n] / segments / 2
                caps[n][k + 1] += s["C_ground_F"][n] / segments / 2
            for ab, v in s["C_coupling_F"].items():
                if v > 0:
                    for kk in (k, k + 1):
                        cc[(ab, kk)] = cc.get((ab, kk), 0.0) + v / segments / 2
        k0 += segments
    for n in names:
        mine = [(node[n][k], None, c) for k, c in enumerate(caps[n])]
        for (ab, k), v in cc.items():
            a, b = ab.split("|")
            if n in (a, b):
                o = b if n == a else a
                mine.append((node[n][k], node[o][k], v))
        net = spef.Net(n, sum(c for _a, _b, c in mine),
                       [spef.Conn("I", node[n][0], "O"), spef.Conn("I", node[n][-1], "I")])
        net.caps, net.res = mine, res[n]
        sp.nets.append(net)
    return sp


TOL = 0.01      # SPEF vs whole-bus extraction, per net; measured: coupling ≤ 0.17 %, ground ≤ 0.78 %
                # (the sections leave out the < 2 µm twist regions and the fringe across the cuts)


def deviations(sp, result):
    """{net: {"ground", "coupling"}} relative deviation of a Spef net's *CAP entries (ground, coupling
    summed) from the whole-bus extraction's totals for that wire."""
    whole = per_net(result, "whole")
    out = {}
    for n in result["nets"]:
        try:
            net = sp.net(n)
        except KeyError:
            raise VewireError(result["layout"], f"SPEF has no net {n}") from None
        out[n] = {"ground": net.ground_cap() / whole[n][0] - 1.0, "coupling": net.coupling_cap() / whole[n][1] - 1.0}
    return out


def check_spef(spef_path, result, tol=TOL):
    """Read a bus SPEF; raise VewireError naming it when a net's ground or coupling C is off the
    whole-bus extraction by more than `tol`. Returns the deviations."""
    dev = deviations(spef.read(spef_path), result)
    for n, d in dev.items():
        for k, v in d.items():
            if abs(v) > tol:
                raise VewireError(spef_path, f"net {n}: {k} C differs from the extraction by {100 * v:+.3g} % "
                                  f"(tolerance {100 * tol:g} %)")
    return dev


def write_spef(result, path, per_mm=2.0):
    sp = to_spef(result, per_mm)
    spef.write(sp, Path(path))
    return sp
