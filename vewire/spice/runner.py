"""Run ngspice decks in batch, in parallel, cached by deck content.

The key is sha256 of the deck text with every included file's path replaced by that file's sha256, so
it depends on content only (a copied cache folder still hits). A deck runs in its own cache entry
`<cache>/decks/<key>/` beside a copy of the kit's spinit as `.spiceinit`; the log and the parsed rows
stay there, sealed by their digests (vewire.cache), so a second identical run starts no ngspice and an
entry that was tampered with runs again. Failures raise VewireError naming the deck file and ngspice's
message. ngspice is started by vewire.external.
"""
import hashlib
import json
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import meas
from .. import cache, external
from ..errors import VewireError
from ..kit import paths

STARTED = 0                     # ngspice processes started by this process (tests count them)
_LOCK = threading.Lock()
_KEY_LOCKS = {}                 # deck key → lock, so the same deck never runs twice at once
_INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+\"?)([^\"\s]+)", re.M | re.I)
_FATAL = re.compile(r"^.*(?:\berror\b|timestep too small|singular matrix|no convergence|"
                    r"could not find|unknown subckt|unable to find definition).*$", re.M | re.I)
_BENIGN = (r"(?i)no compatibility mode", r"(?i)measure .* failed", r"(?i)&\w+: no such variable",
           r"(?i)out of interval")
FILES = ("rows.json", "ngspice.log")


@dataclass
class Run:
    deck: Path          # the deck file (in the cache folder)
    log: str
    rows: list          # `@@` rows, [{key: value}]
    cached: bool

    @property
    def folder(self):
        return self.deck.parent

    def raw(self, name="out.raw"):
        """Waveforms written by the deck's `write` command."""
        p = self.folder / name
        if not p.exists():
            raise VewireError(self.deck, f"deck wrote no {name}")
        return meas.read_raw(self.deck, p)

    def meas(self, *names):
        return meas.dot_meas(self.deck, self.log, names)


def key(text):
    """The cache key of a deck: its text with each existing included file's path replaced by its sha256."""
    def digest(m):
        p = Path(os.path.expandvars(m.group(2)))
        return m.group(1) + (cache.file_digest(p) if p.is_file() else m.group(2))
    return hashlib.sha256(_INCLUDE.sub(digest, text).encode()).hexdigest()


def _run_one(d, timeout):
    """Run one deck unless its result is cached; threads asking for the same deck wait for one run."""
    k = key(d.text)
    with _LOCK:
        lock = _KEY_LOCKS.setdefault(k, threading.Lock())
    with lock:
        return _run_locked(d, k, timeout)


def _run_locked(d, k, timeout):
    global STARTED
    folder = cache.entry("decks", k)
    deck = folder / (re.sub(r"[^\w.-]", "_", d.name)[:60] + ".sp")
    if cache.valid(folder, FILES + (deck.name,)):
        try:
            return Run(deck, (folder / "ngspice.log").read_text(), json.loads((folder / "rows.json").read_text()), True)
        except (OSError, ValueError) as e:
            cache.discard(folder, f"unreadable ({type(e).__name__})")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / cache.SEAL).unlink(missing_ok=True)
    deck.write_text(d.text)
    # the kit's spinit, plus one OpenMP thread: ngspice 45 defaults to 2 threads per process, which
    # doubles CPU for the same wall time (measured: 29.4 s → 12.8 s user, 15.6 s → 14.9 s wall,
    # identical results) and oversubscribes the cores when decks run in parallel
    (folder / ".spiceinit").write_text(paths.spinit().read_text() + "\nset num_threads=1\n")
    with _LOCK:
        STARTED += 1
    _rc, log = external.run(["ngspice", "-b", deck.name], folder, deck, timeout, bad=_FATAL, allow=_BENIGN)
    rows = meas.rows(deck, log)
    cache.write_atomic(folder / "rows.json", json.dumps(rows))
    cache.seal(folder, FILES + (deck.name,))
    return Run(deck, log, rows, False)


def jobs_default():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


def run(decks, jobs=None, label="decks", timeout=900):
    """Run decks (list of Deck) with `jobs` parallel ngspice processes; results in order.

    Progress goes to stderr as `vewire: <label> done/total`. The first failure is raised
    after the running decks finish (the error names that deck).
    """
    decks = list(decks)
    jobs = jobs or jobs_default()
    results = [None] * len(decks)
    done = 0
    errors = []
    show = len(decks) > 1 or os.environ.get("VEWIRE_PROGRESS")

    def task(i):
        nonlocal done
        try:
            results[i] = _run_one(decks[i], timeout)
        except VewireError as e:
            errors.append(e)
        with _LOCK:
            done += 1
            if show:
                sys.stderr.write(f"\rvewire: {label} {done}/{len(decks)} (ngspice)")
                sys.stderr.flush()

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(task, range(len(decks))))
    if show:
        sys.stderr.write("\n")
    if errors:
        raise errors[0]
    return results


def run_one(deck, **kw):
    return run([deck], **kw)[0]
