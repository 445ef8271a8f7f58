"""The one place vewire starts external tools (ngspice, sta, yosys, magic, openroad) — `peer/` aside.

`require(*tools)` is called by a command before any work: a tool missing from PATH is a one-line error.
`run(...)` starts one tool in a folder with a timeout, writes its log beside the inputs, and scans it:
a non-zero exit or a log line matching `bad` (and no `allow` pattern) raises VewireError naming `what`
(the deck or script). Results are cached by the callers in verified, content-keyed entries (vewire.cache).
"""
import os
import re
import shutil
import subprocess
import threading
from collections import Counter
from pathlib import Path

from .errors import VewireError

STARTED = Counter()          # tool → processes started by this process (tests count them)
_LOCK = threading.Lock()
TOOLS = {"ngspice": "ngspice", "sta": "OpenSTA", "yosys": "Yosys", "magic": "Magic", "openroad": "OpenROAD"}


def require(*tools):
    """Raise VewireError for the first tool not on PATH (before any work starts)."""
    for t in tools:
        if shutil.which(t) is None:
            raise VewireError("$PATH", f"{t} ({TOOLS.get(t, t)}) is not installed or not on PATH")


def run(argv, cwd, what, timeout=600, log="", bad=None, allow=(), env=None, check=True):
    """Run argv in cwd; returns (exit code, log text). `log`: file name under cwd for the log
    (default `<tool>.log`); `bad`: compiled regex of error/warning lines; `allow`: regexes of lines
    that are fine. `check=False` leaves the verdict to the caller."""
    tool = Path(argv[0]).name
    require(tool)
    with _LOCK:
        STARTED[tool] += 1
    try:
        p = subprocess.run(argv, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL, env=env or dict(os.environ))
    except subprocess.TimeoutExpired:
        raise VewireError(what, f"{tool} did not finish in {timeout} s") from None
    text = p.stdout + p.stderr
    (Path(cwd) / (log or f"{tool}.log")).write_text(text)
    if check:
        verdict(tool, p.returncode, text, what, bad, allow)
    return p.returncode, text


def verdict(tool, rc, text, what, bad=None, allow=()):
    """Raise VewireError naming `what` if a run exited non-zero or its log has a `bad` line."""
    errors = scan(text, bad, allow)
    if rc != 0 or errors:
        raise VewireError(what, f"{tool} failed: {errors[0] if errors else last_line(text, rc)}")


def scan(text, bad, allow=()):
    """Lines of `text` matching `bad` and none of `allow` (stripped)."""
    if bad is None:
        return []
    return [ln.strip() for ln in bad.findall(text) if not any(re.search(a, ln) for a in allow)]


def last_line(text, rc):
    tail = text.strip().splitlines()[-1:]
    return f"exit {rc}: {tail[0][-200:]}" if tail else f"exit {rc}"
