"""Reduced models of an RC net from its moments: Elmore, two-pole AWE, O'Brien–Savarino π, and the
reduced SPEF (`*R_NET`) built from them. See docs/reduce.md."""
from .awe import awe2, delay50, slew  # noqa: F401
from .elmore import LN2, elmore, elmore50  # noqa: F401
from .mna import moments  # noqa: F401
from .pi_obrien_savarino import pi_model  # noqa: F401
from .rspef import reduce_net  # noqa: F401
