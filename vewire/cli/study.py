"""`vewire study …`: studies that sweep a model against ngspice and write a report (PNG + markdown).

Sub-subcommands register in `add` below (one parser each under `study`)."""
from pathlib import Path

from . import common
from .. import units
from ..errors import VewireError
from ..fileio import write_json, write_text


def add(sub):
    p = sub.add_parser("study", help="model-versus-ngspice studies with a PNG and a markdown report")
    s = p.add_subparsers(dest="study", required=True, metavar="STUDY")
    q = s.add_parser("elmore", help="Elmore / ln2·Elmore / AWE-2 error against length")
    q.add_argument("--rp", required=True, help="R' per length, e.g. 125/mm")
    q.add_argument("--cp", required=True, help="C' per length, e.g. 0.2p/mm")
    q.add_argument("--lengths", default="1m:10m:10", help="first:last:count (m), default 1m:10m:10")
    q.add_argument("--rs", default="100,1k", help="source resistances, comma list (default 100,1k)")
    q.add_argument("--cl", default="10f", help="load capacitance (F)")
    q.add_argument("--slew", default="100p", help="input ramp 0→100 %% (s)")
    q.add_argument("-o", "--output", required=True, help="PNG to write, e.g. reports/elmore_vs_length.png")
    q.add_argument("--md", help="markdown report (default: elmore.md beside the PNG)")
    common(q, jobs=True)
    q.set_defaults(func=run_elmore)
    from . import drive
    drive.add_study(s)
    drive.add_study_opensta(s)


def _lengths(text):
    try:
        a, b, n = text.split(":")
        n = int(n)
    except ValueError:
        raise VewireError("<command line>", f"--lengths '{text}': expected first:last:count") from None
    if n < 1:
        raise VewireError("<command line>", f"--lengths '{text}': count must be ≥ 1")
    a, b = units.parse(a, "--lengths", 0), units.parse(b, "--lengths", 0)
    if n < 2:
        return [a][:n]
    step = (b - a) / (n - 1)                      # numpy.linspace's arithmetic, last point exactly b
    return [a + k * step for k in range(n - 1)] + [b]


def run_elmore(args):
    from ..reduce import elmore_study
    from ..report import elmore as report
    rp, cp, cl, slew = (units.parse(v, w, 0) for v, w in ((args.rp, "--rp"), (args.cp, "--cp"),
                                                        (args.cl, "--cl"), (args.slew, "--slew")))
    rs_list = units.parse_list(args.rs, "--rs", least=0)
    rows = elmore_study.run(rp, cp, _lengths(args.lengths), rs_list, cl, slew, jobs=args.jobs)
    title = (f"R'={rp * 1e-3:g} Ω/mm, C'={cp * 1e9:g} pF/mm, C_L={cl * 1e15:g} fF, "
             f"ramp {slew * 1e12:g} ps")
    report.figure(rows, args.output, title)
    md = Path(args.md or Path(args.output).with_name("elmore.md"))
    cmd = (f"vewire study elmore --rp {args.rp} --cp {args.cp} --lengths {args.lengths} --rs {args.rs} "
           f"--cl {args.cl} --slew {args.slew} -o {args.output}")
    write_text(md, report.markdown(rows, cmd, title, Path(args.output).name))
    print(report.table(rows))
    print(f"wrote {args.output} and {md}")
    write_json(args.json, rows)
