"""The wire itself: the terminated distributed-RC line (Mensink et al., eq. 1–6) in `line`, its fixed
Talbot inverse Laplace transform in `invlap`, the exact modal solution of a fine RC ladder in `ladder`,
eye height against data rate in `eye`, ideal terminations and the capacitive transmitter in `ideal`."""
