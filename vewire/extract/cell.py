"""Magic extraction of standard-cell layouts (libs.ref/sky130_fd_sc_hd/mag) with parasitic
capacitances, for `vewire char --netlist extracted`.

Pitfalls handled: `ext2spice cthresh 0` must follow `ext2spice lvs` (which resets it); the kit's
magicrc sets `ext2spice scale off`, so W/L come out in µm, the unit the models' `.option scale=1u`
expects — `check_sizes` proves it against the kit's plain netlist.
"""
import hashlib
import re
import subprocess
from collections import Counter
from pathlib import Path

from .. import cache
from ..errors import VewireError
from ..fileio import write_text
from ..kit import netlist, paths
from ..units import parse

SCRIPT = """load {cell} -dereference
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.spice
quit -noprompt
"""


def _magic(cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "x.tcl").write_text(SCRIPT.format(cell=cell))
    rc = folder / ".magicrc"
    rc.write_text(paths.magic_rc().read_text())
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "x.tcl"], cwd=folder,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    out = folder / f"{cell}.spice"
    if p.returncode != 0 or not out.exists():
        raise VewireError(paths.cell_mag(cell), f"magic extraction failed: {(p.stderr or p.stdout).strip()[-200:]}")
    return out


def extract(cell):
    """The extracted Subckt of a cell (cached by the .mag file's digest)."""
    mag = paths.cell_mag(cell)
    if not mag.exists():
        raise VewireError(mag, "no layout for this cell")
    folder = cache.root() / "extract" / cell / cache.file_digest(mag)[:16]
    out = folder / f"{cell}.spice"
    if not out.exists():
        _magic(cell, folder)
    sub = netlist.subckt(cell, out)
    plain = netlist.subckt(cell)
    if sub.ports != plain.ports:
        raise VewireError(out, f"ports {sub.ports} differ from the kit netlist's {plain.ports}")
    check_sizes(sub, plain)
    return sub


def sizes(sub):
    """Multiset of (model, W µm, L µm) of a subckt's transistors, read in the models' scale (1u)."""
    out = Counter()
    for line in sub.text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and "fet" in f[5]:
            kv = dict(re.findall(r"\b([wl])=(\S+)", line))
            out[(f[5], round(parse(kv["w"]), 4), round(parse(kv["l"]), 4))] += 1
    return out


def check_sizes(extracted, plain):
    """The extracted W/L (µm) must equal the plain netlist's transistor for transistor."""
    a, b = sizes(extracted), sizes(plain)
    if a != b:
        raise VewireError(extracted.source, f"W/L differ from the kit netlist: {sorted((a - b).elements())[:3]} "
                                            f"vs {sorted((b - a).elements())[:3]}")


def netlist_file(cells):
    """One spice file holding the extracted subckts of `cells`, in the cache; its path."""
    subs = [extract(c) for c in cells]
    text = "".join(s.text.rstrip() + "\n\n" for s in subs)
    path = cache.root() / "extract" / f"cells_{hashlib.sha256(text.encode()).hexdigest()[:16]}.spice"
    if not path.exists():
        write_text(path, text)
    return Path(path)
