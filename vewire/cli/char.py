"""`vewire char`: characterise lpflow cells into an NLDM Liberty from vewire's own ngspice runs."""
import sys
import time

from . import common
from ..extract import cell as extract_cell
from ..units import parse


def add(sub):
    p = sub.add_parser("char", help="characterise cells into a Liberty (NLDM) from ngspice runs")
    p.add_argument("--cells", default="all", help="'all' or a comma list (e.g. clkbufkapwr_1,isobufsrc_1)")
    p.add_argument("--netlist", choices=("plain",) + extract_cell.KINDS, default="plain",
                   help="kit transistor netlists, Magic-extracted with parasitic caps, or with parasitic R and C")
    p.add_argument("--models", choices=("combined", "ngspice"), default="combined", help="ngspice model set")
    p.add_argument("--max-load", default=None, help="extend the load axis up to this load (e.g. 3p)")
    p.add_argument("--max-slew", default=None,
                   help="extend the input-transition axis up to this transition (e.g. 20n: far ends of long wires)")
    p.add_argument("--index", choices=("kit", "dense"), default="kit",
                   help="table axes: the kit's own, or with the midpoint inserted between neighbours")
    p.add_argument("--ccs", action="store_true",
                   help="add CCS timing (output_current_rise/fall per arc, receiver_capacitance per input pin, "
                        "voltage_map VDD): ~1 min CPU and ~155 kB per arc, so not the default")
    p.add_argument("-o", "--output", required=True, help="Liberty file to write")
    common(p, json=False, jobs=True, corner=True)
    p.set_defaults(func=run)


def run(args):
    from ..char import cells as char_cells, delay, liberty_writer
    from ..kit import catalogue
    t0 = time.time()
    names = catalogue.select(args.cells)
    netlist = extract_cell.netlist_file(names, args.netlist) if args.netlist != "plain" else None
    setup = delay.Setup(args.corner, args.models, netlist)
    max_load = parse(args.max_load, "--max-load", 0) if args.max_load else None
    max_slew = parse(args.max_slew, "--max-slew", 0) if args.max_slew else None
    cells = char_cells.characterise(setup, names, args.jobs, max_load, index=args.index, max_slew=max_slew)
    from ..char import ccs
    tables = ccs.library(setup, names, args.jobs) if args.ccs else None
    lib = f"vewire_lpflow__{args.corner}"
    note = (f"vewire char --cells {args.cells} --corner {args.corner} --netlist {args.netlist} "
            f"--models {args.models} --index {args.index}" + (f" --max-load {args.max_load}" if args.max_load else "") + (f" --max-slew {args.max_slew}" if args.max_slew else "") + (" --ccs" if args.ccs else "")
            + f"; header from {args.corner.liberty.name}")
    liberty_writer.write(args.output, lib, args.corner.header, cells, note, ccs=tables)
    sys.stderr.write(f"vewire: wrote {args.output}: {len(cells)} cells in {time.time() - t0:.0f} s\n")
