"""Benchmark: one `vewire line` evaluation of H over 10⁴ frequencies (1 kHz–1 THz) must take well under
1 s. Prints the best of 5 runs of eq. 6 (e^(−γl) form) beside the ABCD cosh/sinh form of the same line,
their ratio, and the step response at 10⁴ times by Talbot; exits 1 if eq. 6 is over budget.
"""
import sys
import time

import numpy as np

from vewire.wire import line as L

BUDGET = 1.0


def best(fn, n=5):
    ts = []
    for _ in range(n):
        t = time.perf_counter()
        fn()
        ts.append(time.perf_counter() - t)
    return min(ts)


def main():
    ln = L.Line(200e3, 0.28e-9, 10e-3)
    zs, zl = L.termination("res:100"), L.termination("cap:10f")
    s = 2j * np.pi * np.geomspace(1e3, 1e12, 10_000)
    t_eq6 = best(lambda: L.transfer(s, ln, zs, zl))
    t_abcd = best(lambda: L.transfer_abcd(s, ln, zs, zl))
    t = np.linspace(0, 40e-9, 10_000)
    t_step = best(lambda: L.response(t, ln, zs, zl, L.step()), 3)
    print(f"bench line H(s), 10^4 frequencies: eq.6 {t_eq6 * 1e3:.2f} ms ({t_eq6 / BUDGET:.4f} of the {BUDGET:g} s "
          f"budget), ABCD {t_abcd * 1e3:.2f} ms, eq.6/ABCD {t_eq6 / t_abcd:.2f}")
    print(f"bench line step response, 10^4 times (Talbot M=20): {t_step * 1e3:.1f} ms")
    return 1 if t_eq6 > BUDGET else 0


if __name__ == "__main__":
    sys.exit(main())
