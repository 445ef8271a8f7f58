"""SPICE-style numbers on the command line → SI floats.

Accepted: `10f`, `10fF`, `1n`, `5m`, `5mm`, `0.14u`, `200/mm` (per millimetre),
`0.28p/mm`, `16k`, `1meg`, `1e-3`. A trailing unit word (F, s, ohm, m, V, Hz) is
dropped after the scale suffix; a lone `m`-unit such as `5mm` is 5e-3 m.
"""
import math
import re

from .errors import VewireError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
         "u": 1e-6, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
UNITS = ("ohm", "ω", "f", "s", "v", "hz", "m", "a", "h")
_NUM = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*([a-zµω]*)\s*$", re.I)
_LEN = {"m": 1.0, "mm": 1e-3, "um": 1e-6, "u": 1e-6, "µm": 1e-6, "km": 1e3}


def _split(suffix):
    """SPICE rule: a leading scale letter (or `meg`), then an optional unit word."""
    s = suffix.lower()
    if s.startswith("meg"):
        scale, rest = SCALE["meg"], s[3:]
    elif s and s[0] in SCALE:
        scale, rest = SCALE[s[0]], s[1:]
    else:
        scale, rest = 1.0, s
    if rest and rest not in UNITS:
        raise ValueError(suffix)
    return scale, rest


def parse(text, what="value", above=None, least=None):
    """Parse one number with an optional SPICE suffix and unit; `X/len` divides by a length.
    The value must be finite, and `> above` / `≥ least` when given (the rule is in the error)."""
    v = _parse(text, what)
    if not math.isfinite(v):
        raise VewireError("<command line>", f"{what} '{text}' is not finite")
    if above is not None and not v > above:
        raise VewireError("<command line>", f"{what} '{text}': must be > {above:g}")
    if least is not None and not v >= least:
        raise VewireError("<command line>", f"{what} '{text}': must be ≥ {least:g}")
    return v


def _parse(text, what):
    text = str(text).strip()
    if "/" in text:
        num, per = text.split("/", 1)
        per = per.strip().lower()
        if per not in _LEN:
            raise VewireError("<command line>", f"{what} '{text}': unknown length unit '{per}'")
        return _parse(num, what) / _LEN[per]
    m = _NUM.match(text)
    if not m:
        raise VewireError("<command line>", f"{what} '{text}' is not a number")
    try:
        scale, _unit = _split(m.group(2))
    except ValueError:
        raise VewireError("<command line>", f"{what} '{text}': unknown suffix '{m.group(2)}'") from None
    return float(m.group(1)) * scale


def parse_list(text, what="value", above=None, least=None):
    """`1m,2m,5m` or `1m:10m:10` (start:stop:count, linear) → list of floats, each checked as in `parse`."""
    text = str(text)
    if ":" in text:
        parts = text.split(":")
        if len(parts) != 3:
            raise VewireError("<command line>", f"{what} '{text}': expected first:last:count")
        a, b = parse(parts[0], what, above, least), parse(parts[1], what, above, least)
        try:
            n = int(parts[2])
        except ValueError:
            raise VewireError("<command line>", f"{what} '{text}': count '{parts[2]}' is not an integer") from None
        if n < 1:
            raise VewireError("<command line>", f"{what} '{text}': count must be ≥ 1")
        return [a + (b - a) * i / (n - 1) for i in range(n)] if n > 1 else [a]
    out = [parse(t, what, above, least) for t in text.split(",") if t.strip()]
    if not out:
        raise VewireError("<command line>", f"{what} '{text}': no value")
    return out


def eng(x, unit=""):
    """Format an SI value with an engineering prefix, e.g. 1.2e-10 → '120p' + unit."""
    if x == 0:
        return f"0{unit}"
    for p, s in (("T", 1e12), ("G", 1e9), ("M", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3),
                 ("µ", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(x) >= s * 0.9995:
            return f"{x / s:.4g}{p}{unit}"
    return f"{x:.3g}{unit}"
