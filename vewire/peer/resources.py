"""Wall time, CPU time and peak memory of a child process and everything it waited for.

Measured by `/usr/bin/time` (GNU time, wait4 on the child): it starts the tool from its own small
process, so the peak RSS is the tool's, not the copy of this Python process that a fork would count.
With `tree=True` the peak is instead the largest sum of RSS over the whole process tree (the tool and
every descendant, read from /proc every 20 ms), and the same samples count the descendants named
`busy` (e.g. ngspice): how many were running on average and how often at least one was.
"""
import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..errors import VewireError

TIME = "/usr/bin/time"


@dataclass
class Usage:
    wall: float          # s
    cpu: float           # s, user + system of the child and its waited-for descendants
    peak_rss: float      # bytes, the largest resident set of any one of those processes (tree: of their sum)
    returncode: int
    busy: float = None   # tree: mean number of running `busy` processes
    any_busy: float = None   # tree: fraction of the wall time with at least one running

    def __add__(self, other):
        return Usage(self.wall + other.wall, self.cpu + other.cpu, max(self.peak_rss, other.peak_rss),
                     self.returncode or other.returncode)


def parse(text, where):
    """GNU time's `-f '%e %U %S %M'` line (s, s, s, KiB) → (wall, cpu, peak bytes)."""
    try:
        e, u, s, m = text.strip().splitlines()[-1].split()
        return float(e), float(u) + float(s), float(m) * 1024.0
    except (ValueError, IndexError):
        raise VewireError(where, f"cannot read {TIME}'s usage line: {text.strip()[-200:]!r}") from None


def run(cmd, cwd, log, env=None, tree=False, busy="ngspice"):
    """Run `cmd` with stdout+stderr into the file `log`; its Usage (`tree`: peak of the tree's RSS sum)."""
    if not Path(TIME).exists():
        raise VewireError(TIME, "GNU time is needed to measure the tools (apt-get install time)")
    usage = Path(log).with_suffix(".usage")
    with open(log, "w") as out:
        p = subprocess.Popen([TIME, "-f", "%e %U %S %M", "-o", str(usage), *cmd], cwd=cwd, stdout=out,
                             stderr=subprocess.STDOUT, env=env)
        samples = []
        while tree and p.poll() is None:
            samples.append(_tree(p.pid, busy))
            time.sleep(0.02)
        p.wait()
    wall, cpu, peak = parse(usage.read_text(), usage)
    if not tree or not samples:
        return Usage(wall, cpu, peak, p.returncode)
    return Usage(wall, cpu, max(r for r, _n in samples), p.returncode, sum(n for _r, n in samples) / len(samples),
                 sum(n > 0 for _r, n in samples) / len(samples))


def _tree(root, busy):
    """(Σ RSS bytes, number of processes named `busy`) of `root` and its descendants, from /proc."""
    kids, info = {}, {}
    for pid in filter(str.isdigit, os.listdir("/proc")):
        try:
            with open(f"/proc/{pid}/stat") as f:
                name, rest = f.read().rsplit(")", 1)
            with open(f"/proc/{pid}/statm") as f:
                rss = int(f.read().split()[1]) * os.sysconf("SC_PAGE_SIZE")
        except (OSError, ValueError, IndexError):
            continue
        kids.setdefault(int(rest.split()[1]), []).append(int(pid))
        info[int(pid)] = (rss, name.split("(", 1)[1])
    total, n, todo = 0, 0, [root]
    while todo:
        pid = todo.pop()
        rss, name = info.get(pid, (0, ""))
        total += rss
        n += name == busy
        todo += kids.get(pid, [])
    return total, n


def previous(log):
    """The Usage recorded beside `log` by an earlier run(), or None (returncode taken as 0)."""
    usage = Path(log).with_suffix(".usage")
    if not usage.exists():
        return None
    return Usage(*parse(usage.read_text(), usage), 0)


def ratio(a, b):
    """{wall, cpu, peak_rss} of a / b."""
    return {k: getattr(a, k) / getattr(b, k) for k in ("wall", "cpu", "peak_rss")}
