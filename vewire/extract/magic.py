"""Batch Magic: `magic -dnull -noconsole -rcfile <kit magicrc>` extracts a `.mag` into a `.ext`,
cached under the cache root by the layout's and the tech file's digests."""
import hashlib
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import cache
from ..errors import VewireError
from ..kit import paths

# --corner → the Magic tech file's extraction-style variant (its `resist` and cap corners)
STYLES = {"nom": "ngspice()", "max": "ngspice(hrhc)", "min": "ngspice(lrlc)"}

_SCRIPT = """load {cell}
select top cell
extract style {style}
extract all
quit -noprompt
"""


def extract(mag_path, corner="nom", timeout=120):
    """Run Magic's extraction on `mag_path`; returns the path of the cached `.ext` file."""
    mag_path = Path(mag_path)
    if corner not in STYLES:
        raise VewireError("<command line>", f"corner '{corner}' is not one of {', '.join(STYLES)}")
    if not mag_path.is_file():
        raise VewireError(mag_path, "no such layout")
    cell = mag_path.stem
    key = hashlib.sha256(f"{cache.file_digest(mag_path)} {cache.file_digest(paths.magic_tech())} "
                         f"{STYLES[corner]}".encode()).hexdigest()[:24]
    done = cache.root() / "magic" / key / f"{cell}.ext"
    if done.is_file():
        return done
    with tempfile.TemporaryDirectory(prefix="vewire-magic-") as tmp:
        shutil.copy(mag_path, Path(tmp) / mag_path.name)
        (Path(tmp) / "run.tcl").write_text(_SCRIPT.format(cell=cell, style=STYLES[corner]))
        try:
            p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths.magic_rc()), "run.tcl"],
                               cwd=tmp, capture_output=True, text=True, timeout=timeout,
                               stdin=subprocess.DEVNULL, env=dict(os.environ))
        except subprocess.TimeoutExpired:
            raise VewireError(mag_path, f"magic did not finish in {timeout} s") from None
        ext = Path(tmp) / f"{cell}.ext"
        if p.returncode != 0 or not ext.is_file():
            tail = (p.stdout + p.stderr).strip().splitlines()[-1:] or [f"exit {p.returncode}"]
            raise VewireError(mag_path, f"magic extraction failed: {tail[0]}")
        done.parent.mkdir(parents=True, exist_ok=True)
        tmp_out = done.with_suffix(f".tmp{os.getpid()}")
        shutil.copy(ext, tmp_out)
        os.replace(tmp_out, done)
    return done
