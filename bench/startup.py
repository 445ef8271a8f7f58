"""Benchmark (issue 19 item 1): wall time of `vewire --help` against a bare `python -c "import numpy"`,
each a whole process, median of 15 runs after 2 warm-ups, taken in turn so drift hits both alike.
Prints both medians and their ratio; exits 1 if `vewire --help` takes more than BUDGET × numpy's import.
"""
import statistics
import subprocess
import sys
import time
from pathlib import Path

BUDGET = 3.0
RUNS, WARMUP = 15, 2


def wall(cmd):
    t = time.perf_counter()
    subprocess.run(cmd, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return time.perf_counter() - t


def main():
    vewire = [str(Path(sys.executable).with_name("vewire")), "--help"]
    numpy = [sys.executable, "-c", "import numpy"]
    for _ in range(WARMUP):
        wall(vewire), wall(numpy)
    a, b = [], []
    for _ in range(RUNS):
        a.append(wall(vewire))
        b.append(wall(numpy))
    ratio = statistics.median(x / y for x, y in zip(a, b))
    print(f"bench startup: vewire --help {statistics.median(a) * 1e3:.0f} ms, python -c 'import numpy' "
          f"{statistics.median(b) * 1e3:.0f} ms (medians of {RUNS}); ratio {ratio:.2f} (budget ≤ {BUDGET:g})")
    return 1 if ratio > BUDGET else 0


if __name__ == "__main__":
    sys.exit(main())
