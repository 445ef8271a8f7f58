"""Wall time, CPU time and peak memory of a child process and everything it waited for.

Measured by `/usr/bin/time` (GNU time, wait4 on the child): it starts the tool from its own small
process, so the peak RSS is the tool's, not the copy of this Python process that a fork would count.
"""
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import VewireError

TIME = "/usr/bin/time"


@dataclass
class Usage:
    wall: float          # s
    cpu: float           # s, user + system of the child and its waited-for descendants
    peak_rss: float      # bytes, the largest resident set of any one of those processes
    returncode: int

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


def run(cmd, cwd, log, env=None):
    """Run `cmd` with stdout+stderr into the file `log`; its Usage."""
    if not Path(TIME).exists():
        raise VewireError(TIME, "GNU time is needed to measure the tools (apt-get install time)")
    usage = Path(log).with_suffix(".usage")
    with open(log, "w") as out:
        p = subprocess.run([TIME, "-f", "%e %U %S %M", "-o", str(usage), *cmd], cwd=cwd, stdout=out,
                           stderr=subprocess.STDOUT, env=env)
    wall, cpu, peak = parse(usage.read_text(), usage)
    return Usage(wall, cpu, peak, p.returncode)


def previous(log):
    """The Usage recorded beside `log` by an earlier run(), or None (returncode taken as 0)."""
    usage = Path(log).with_suffix(".usage")
    if not usage.exists():
        return None
    return Usage(*parse(usage.read_text(), usage), 0)


def ratio(a, b):
    """{wall, cpu, peak_rss} of a / b."""
    return {k: getattr(a, k) / getattr(b, k) for k in ("wall", "cpu", "peak_rss")}
