"""`vewire crosstalk`: victim noise on twisted differential buses drawn by `vewire route --diff`."""
import sys
from pathlib import Path

from . import at_least, common
from .. import units
from ..errors import VewireError
from ..fileio import write_json

CONVERGENCE = (1.0, 2.0, 4.0, 8.0)      # π-sections per mm the report also runs


def add(sub):
    p = sub.add_parser("crosstalk", help="victim differential/common-mode noise on a twisted bus (.mag)")
    p.add_argument("mag", nargs="+", help="bus layout(s) written by `vewire route --diff`")
    p.add_argument("--victim", type=at_least(0), default=1, help="victim pair index (0-based; default 1)")
    p.add_argument("--rate", default="1g", help="aggressor bit rate, bit/s (default 1g)")
    p.add_argument("--bits", type=at_least(2), default=127, help="PRBS7 bits per aggressor (default 127)")
    p.add_argument("--segments-per-mm", type=at_least(0.1, float), default=4.0, help="ladder π-sections per mm (default 4)")
    p.add_argument("--spef", metavar="FILE", help="write the first layout's multi-net SPEF here")
    p.add_argument("--plots", metavar="DIR", help="write noise-peak and waveform PNGs here")
    p.add_argument("--report", metavar="MD", help="write the markdown report (PNGs beside it; runs the "
                   f"convergence densities {', '.join(f'{c:g}' for c in CONVERGENCE)} per mm too)")
    common(p, jobs=True, corner=True, rc_corner=True)
    p.set_defaults(func=run, outputs=("spef", "report", "json"))


def run(args):
    from ..crosstalk import noise
    from ..extract import bus
    from ..report import crosstalk as report
    rate = units.parse(args.rate, "--rate", 0)
    if args.report and all(any(bus.describe(m)[5]) for m in args.mag):
        raise VewireError("<command line>", "--report needs an untwisted layout among the inputs")
    kw = dict(victim=args.victim, rate=rate, nbits=args.bits, corner=args.corner, rc_corner=args.rc_corner, jobs=args.jobs)
    res = noise.study(args.mag, per_mm=args.segments_per_mm, waves=bool(args.plots or args.report), **kw)
    for stem, e in res.items():
        for mode in ("diff", "single"):
            if mode in e:
                d = e[mode]
                print(f"{stem}: twists {e['extraction']['twists']} {mode:6s} victim {args.victim}: "
                      f"differential noise {d['diff_noise_V'] * 1e3:7.1f} mV ({d['diff_noise_pct']:.2f} % VDD), "
                      f"common mode {d['cm_noise_V'] * 1e3:7.1f} mV ({d['cm_noise_pct']:.2f} %)")
    if args.spef:
        bus.write_spef(res[Path(args.mag[0]).stem]["extraction"], args.spef, args.segments_per_mm)
    if args.plots:
        Path(args.plots).mkdir(parents=True, exist_ok=True)
        report.peaks_png(res, args.victim, Path(args.plots) / "crosstalk_peaks.png")
        report.waves_png(res, args.victim, Path(args.plots) / "crosstalk_waves.png")
    if args.report:
        conv = noise.convergence(args.mag, CONVERGENCE, res, args.segments_per_mm, **kw)
        params = dict(what=f"{len(args.mag)} layouts", command="vewire " + " ".join(sys.argv[1:]),
                      pairs=next(iter(res.values()))["extraction"]["pairs"], rate=rate, nbits=args.bits,
                      driver=noise.DRIVER, receiver=noise.RECEIVER, corner=f"{args.corner.name}, RC corner {args.rc_corner}",
                      per_mm=args.segments_per_mm)
        report.write(res, args.victim, conv, params, args.report)
    write_json(args.json, {k: {m: ({x: y for x, y in v.items() if x not in ("t", "vd", "vc")}
                                   if m != "extraction" else v) for m, v in e.items()} for k, e in res.items()})
