"""The lpflow cells vewire covers, read from the kit: pins, function, pg_pins, netlist ports, arcs."""
from dataclasses import dataclass

from . import function, liberty, netlist, paths
from ..errors import VewireError

# every sky130_fd_sc_hd__lpflow_* cell of the kit (34): logic on one supply, a latch, level shifters with
# the input on its own rail, a bleeder (an input, no output) and decoupling cells (no signal pin)
LOGIC_FAMILIES = {"lpflow_clkbufkapwr": (1, 2, 4, 8, 16), "lpflow_clkinvkapwr": (1, 2, 4, 8, 16),
                  "lpflow_isobufsrc": (1, 2, 4, 8, 16), "lpflow_inputiso0n": (1,), "lpflow_inputiso1p": (1,),
                  "lpflow_inputiso0p": (1,), "lpflow_inputiso1n": (1,), "lpflow_isobufsrckapwr": (16,)}
FAMILIES = {**LOGIC_FAMILIES, "lpflow_inputisolatch": (1,), "lpflow_lsbuf_lh_isowell": (4,),
            "lpflow_lsbuf_lh_isowell_tap": (1, 2, 4), "lpflow_lsbuf_lh_hl_isowell_tap": (1, 2, 4),
            "lpflow_bleeder": (1,), "lpflow_decapkapwr": (3, 4, 6, 8, 12)}


def _names(families):
    return tuple(f"{paths.LIBRARY}__{f}_{d}" for f, ds in families.items() for d in ds)


CELLS = _names(FAMILIES)
# issue 7's 17 cells (the clock buffers/inverters, isolation buffers and two input isolators): the set the
# 16-corner kit comparison, the drive study and the OpenSTA study were measured on
MISSION = _names({f: LOGIC_FAMILIES[f] for f in ("lpflow_clkbufkapwr", "lpflow_clkinvkapwr", "lpflow_isobufsrc",
                                                 "lpflow_inputiso0n", "lpflow_inputiso1p")})
ADDED = tuple(c for c in CELLS if c not in MISSION)     # issue 16's 17 cells
LOGIC = _names(LOGIC_FAMILIES)      # combinational, one supply per pin: drivers and loads of `drive`, peers


def full_name(name):
    """Accept `clkbufkapwr_4`, `lpflow_clkbufkapwr_4` or the full kit name."""
    for c in CELLS:
        if name in (c, c.split("__", 1)[1], c.split("__lpflow_", 1)[1]):
            return c
    raise VewireError("<command line>", f"unknown cell '{name}' (not in the catalogue: vewire cells)")


def select(spec, among=CELLS):
    """'all' (every cell of `among`), 'mission' (issue 7's 17 cells, MISSION) or a comma list → full names,
    each once."""
    if spec in (None, "all"):
        return list(among)
    if spec == "mission":
        return [c for c in MISSION if c in among]
    names = [full_name(n.strip()) for n in spec.split(",") if n.strip()]
    if not names or len(set(names)) != len(names):
        raise VewireError("<command line>", f"--cells '{spec}': name each cell once, at least one")
    return names


@dataclass
class ArcInfo:
    related_pin: str
    pin: str
    timing_sense: str          # from the Liberty
    derived_sense: str         # from the function
    side: dict                 # side-input values that sensitise the arc


@dataclass
class Entry:
    cell: liberty.Cell
    subckt: netlist.Subckt
    arcs: list                 # combinational arcs, sensitised (char_arc.sp decks)
    latch: function.Latch = None

    @property
    def enable_arc(self):
        """The latch's enable→output arc (rising_edge / falling_edge, non_unate) as the kit writes it."""
        if self.latch is None:
            return None
        kind = "rising_edge" if self.latch.enable_high else "falling_edge"
        return next(a for a in self.cell.arcs if a.related_pin == self.latch.enable and a.timing_type == kind)

    @property
    def name(self):
        return self.cell.name

    def supply_of(self, pin_name):
        """The pg_pin that powers an output (related_power_pin)."""
        return self.cell.pins[pin_name].related_power_pin


def entry(name, corner):
    """A catalogue entry of a Corner: Liberty cell + netlist + arcs with sensitising side inputs."""
    name = full_name(name)
    cell = liberty.read_cell(corner.liberty, name)
    sub = netlist.subckt(name)
    ins = [p.name for p in cell.inputs()]
    latch = function.latch(cell)
    arcs = []
    for a in cell.arcs:
        if a.timing_type != "combinational":
            continue
        if latch:     # data→output through the open latch: the enable held at its active level
            side = {latch.enable: int(latch.enable_high)}
            sense = "negative_unate" if latch.inverted else "positive_unate"
        else:
            side, sense = function.sensitise(cell.pins[a.pin].function, ins, a.related_pin)
        arcs.append(ArcInfo(a.related_pin, a.pin, a.timing_sense, sense, side))
    return Entry(cell, sub, arcs, latch)


def as_dict(e):
    """JSON-able summary of an entry."""
    c = e.cell
    return {"cell": c.name, "area_um2": c.area, "footprint": c.footprint,
            "subckt_ports": e.subckt.ports,
            "pins": {p.name: {"direction": p.direction, "function": p.function, "capacitance_F": p.capacitance,
                              "related_power_pin": p.related_power_pin, "related_ground_pin": p.related_ground_pin}
                     for p in c.pins.values()},
            "pg_pins": {k: {"pg_type": t, "voltage_name": v} for k, (t, v) in c.pg_pins.items()},
            "arcs": [{"related_pin": a.related_pin, "pin": a.pin, "timing_sense": a.timing_sense,
                      "derived_sense": a.derived_sense, "side_inputs": a.side} for a in e.arcs]}
