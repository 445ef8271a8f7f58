"""The git-ignored cache folder (`$VEWIRE_CACHE`, default `.vewire-cache/`) and file identities."""
import hashlib
import os
import pickle
from pathlib import Path



def root():
    """The cache folder, created on first use."""
    p = Path(os.environ.get("VEWIRE_CACHE", ".vewire-cache")).resolve()
    p.mkdir(parents=True, exist_ok=True)
    return p


_DIGESTS = {}


def file_digest(path):
    """sha256 of a file's bytes, memoised on (path, size, mtime) within the process."""
    st = os.stat(path)
    key = (str(path), st.st_size, st.st_mtime_ns)
    if key not in _DIGESTS:
        h = hashlib.sha256()
        with open(path, "rb") as f:
            for block in iter(lambda: f.read(1 << 20), b""):
                h.update(block)
        _DIGESTS[key] = h.hexdigest()
    return _DIGESTS[key]


def memo(kind, key, compute):
    """Pickle-cache `compute()` under cache/<kind>/<sha(key)>.pkl."""
    d = root() / kind
    d.mkdir(exist_ok=True)
    f = d / (hashlib.sha256(repr(key).encode()).hexdigest()[:24] + ".pkl")
    if f.exists():
        with open(f, "rb") as fh:
            return pickle.load(fh)
    value = compute()
    tmp = f.with_suffix(f".tmp{os.getpid()}")
    with open(tmp, "wb") as fh:
        pickle.dump(value, fh)
    os.replace(tmp, f)
    return value
