"""Crosstalk on twisted differential buses: PRBS aggressors through lpflow drivers, the victim's
differential and common-mode noise at the receiver, from vewire's own extraction (extract.bus)."""
