"""Run ngspice decks in batch, in parallel, cached by a hash of the deck text.

The key is sha256 of the deck text plus the identity (path, size, mtime) of every file the
deck includes. A deck runs in its own folder `<cache>/decks/<key>/` beside a copy of the
kit's spinit as `.spiceinit`; the log and the parsed rows stay there, so a second identical
run starts no ngspice. Failures raise VewireError naming the deck file and ngspice's message.
"""
import hashlib
import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import meas
from .. import cache
from ..errors import VewireError
from ..kit import paths

STARTED = 0                     # ngspice processes started by this process (tests count them)
_LOCK = threading.Lock()
_KEY_LOCKS = {}                 # deck key → lock, so the same deck never runs twice at once
_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.M | re.I)
_FATAL = re.compile(r"^.*(?:\berror\b|timestep too small|singular matrix|no convergence|"
                    r"could not find|unknown subckt|unable to find definition).*$", re.M | re.I)
_BENIGN = re.compile(r"no compatibility mode|measure .* failed|&\w+: no such variable|out of interval", re.I)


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
    """The cache key of a deck: its text and its included files' identities."""
    h = hashlib.sha256(text.encode())
    for inc in _INCLUDE.findall(text):
        p = Path(os.path.expandvars(inc))
        if p.exists():
            st = p.stat()
            h.update(f"\n{p.resolve()}|{st.st_size}|{st.st_mtime_ns}".encode())
    return h.hexdigest()


def _check(deck, log, rc):
    fatal = [ln.strip() for ln in _FATAL.findall(log) if not _BENIGN.search(ln)]
    if rc != 0 or fatal:
        msg = fatal[0] if fatal else f"ngspice exited with {rc}"
        raise VewireError(deck, f"ngspice failed: {msg}")


def _run_one(d, timeout):
    """Run one deck unless its result is cached; threads asking for the same deck wait for one run."""
    k = key(d.text)
    with _LOCK:
        lock = _KEY_LOCKS.setdefault(k, threading.Lock())
    with lock:
        return _run_locked(d, k, timeout)


def _run_locked(d, k, timeout):
    global STARTED
    folder = cache.root() / "decks" / k[:2] / k
    deck = folder / (re.sub(r"[^\w.-]", "_", d.name)[:60] + ".sp")
    done = folder / "rows.json"
    if done.exists() and deck.exists():
        return Run(deck, (folder / "ngspice.log").read_text(), json.loads(done.read_text()), True)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(d.text)
    # the kit's spinit, plus one OpenMP thread: ngspice 45 defaults to 2 threads per process, which
    # doubles CPU for the same wall time (measured: 29.4 s → 12.8 s user, 15.6 s → 14.9 s wall,
    # identical results) and oversubscribes the cores when decks run in parallel
    (folder / ".spiceinit").write_text(paths.spinit().read_text() + "\nset num_threads=1\n")
    with _LOCK:
        STARTED += 1
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        raise VewireError(deck, f"ngspice did not finish in {timeout} s") from None
    log = p.stdout + p.stderr
    (folder / "ngspice.log").write_text(log)
    _check(deck, log, p.returncode)
    rows = meas.rows(deck, log)
    tmp = done.with_suffix(".tmp")
    tmp.write_text(json.dumps(rows))
    os.replace(tmp, done)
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
