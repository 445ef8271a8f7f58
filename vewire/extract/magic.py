"""Batch Magic: `magic -dnull -noconsole -rcfile <kit magicrc>` extracts a `.mag` into a `.ext`,
cached under the cache root by the layout's and the tech file's digests."""
import shutil
import tempfile
from pathlib import Path

from .. import cache, external
from ..errors import VewireError
from ..kit import paths

# --rc-corner → the Magic tech file's extraction-style variant (its `resist` and cap corners)
STYLES = {"nom": "ngspice()", "max": "ngspice(hrhc)", "min": "ngspice(lrlc)"}

_SCRIPT = """load {cell}
select top cell
extract style {style}
extract all
quit -noprompt
"""


def extract(mag_path, rc_corner="nom", timeout=120):
    """Run Magic's extraction on `mag_path`; returns the path of the cached `.ext` file (an entry keyed
    by the layout's and the tech file's digests and the style, verified on every read)."""
    mag_path = Path(mag_path)
    if rc_corner not in STYLES:
        raise VewireError("<command line>", f"RC corner '{rc_corner}' is not one of {', '.join(STYLES)}")
    if not mag_path.is_file():
        raise VewireError(mag_path, "no such layout")
    cell = mag_path.stem
    folder = cache.entry("magic", cache.key(cache.file_digest(mag_path), cache.file_digest(paths.magic_tech()),
                                            STYLES[rc_corner], cell))
    done = folder / f"{cell}.ext"
    if cache.valid(folder, [done.name]):
        return done
    with tempfile.TemporaryDirectory(prefix="vewire-magic-") as tmp:
        shutil.copy(mag_path, Path(tmp) / mag_path.name)
        (Path(tmp) / "run.tcl").write_text(_SCRIPT.format(cell=cell, style=STYLES[rc_corner]))
        rc, log = external.run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths.magic_rc()), "run.tcl"],
                               tmp, mag_path, timeout, check=False)
        ext = Path(tmp) / f"{cell}.ext"
        if rc != 0 or not ext.is_file():
            raise VewireError(mag_path, f"magic extraction failed: {external.last_line(log, rc)}")
        cache.write_atomic(done, ext.read_bytes())
        cache.seal(folder, [done.name])
    return done
