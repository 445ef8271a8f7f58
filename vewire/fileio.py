"""Files at the edges: inputs read with a one-line error; outputs written to a temp file then renamed,
so nothing half-written is left."""
import json
import os
import sys
import tempfile
from pathlib import Path

from .errors import VewireError


def read_text(path, what):
    """The text of an input file; an unreadable one is `<path>: cannot read <what> (<reason>)`."""
    try:
        return open(path).read()
    except OSError as e:
        raise VewireError(path, f"cannot read {what} ({e.strerror})") from None


def write_text(path, text):
    """Write `text` to `path` atomically (temp file in the same folder, then rename)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def _plain(x):
    """numpy scalars/arrays and complex numbers → JSON-able values."""
    if hasattr(x, "tolist"):
        return _plain(x.tolist())
    if isinstance(x, complex):
        return {"re": x.real, "im": x.imag}
    if isinstance(x, dict):
        return {str(k): _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    return x


def write_json(dest, data):
    """`--json FILE` (or `-` for stdout): results in SI units."""
    if dest is None:
        return
    text = json.dumps(_plain(data), indent=1, sort_keys=False) + "\n"
    if dest == "-":
        sys.stdout.write(text)
    else:
        write_text(dest, text)


def save_png(fig, path):
    """Save a matplotlib figure as PNG atomically (Agg backend is set by the caller's import)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=".png", dir=path.parent)
    os.close(fd)
    try:
        fig.savefig(tmp, dpi=110, bbox_inches="tight")
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
