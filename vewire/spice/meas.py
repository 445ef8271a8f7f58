"""Measurements from ngspice runs, one module either way:

* rows echoed by a `.control` loop: `echo "@@ key=value key=value"` after `meas` commands;
* `.meas` dot cards, printed as `name = value ...` in the log;
* crossings computed in numpy from a raw file (read with spicelib).

A measurement that found nothing is an error naming the deck, never a NaN.
"""
import re

import numpy as np

from ..errors import VewireError

_ROW = re.compile(r"^@@\s+(.*)$", re.M)
_DOT = re.compile(r"^(\w+)\s+=\s+([-+]?[\d.]+(?:[eE][-+]?\d+)?)", re.M)
_FAILED = re.compile(r"^.*(?:failed!|out of interval|no such variable).*$", re.M | re.I)


def _float(deck, key, text, log):
    try:
        return float(text)
    except ValueError:
        why = _FAILED.findall(log)
        raise VewireError(deck, f"measurement '{key}' found no value" + (f" ({why[0].strip()})" if why else "")) from None


def rows(deck, log):
    """The `@@` rows of a log as a list of {key: float} (strings kept where a key is a label)."""
    out = []
    for m in _ROW.finditer(log):
        row = {}
        for item in m.group(1).split():
            key, _, val = item.partition("=")
            row[key] = val if key.startswith("_") else _float(deck, key, val, log)
        out.append(row)
    return out


def dot_meas(deck, log, names):
    """Values of `.meas` cards by name; a missing or failed one is an error."""
    found = {m.group(1).lower(): float(m.group(2)) for m in _DOT.finditer(log)}
    out = {}
    for n in names:
        if n.lower() not in found:
            raise VewireError(deck, f".meas '{n}' found no value")
        out[n] = found[n.lower()]
    return out


def read_raw(deck, path):
    """{trace name (lower case): array} from an ngspice raw file, with 'time' or 'frequency'."""
    from spicelib import RawRead
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as e:
        raise VewireError(deck, f"cannot read raw file {path}: {e}") from None
    out = {}
    for name in raw.get_trace_names():
        tr = raw.get_trace(name)
        out[name.lower()] = np.real(np.asarray(tr.get_wave(0))) if tr.numerical_type != "complex" \
            else np.asarray(tr.get_wave(0))
    return out


def crossing(t, v, level, edge="rise", n=1, deck="<waveform>", what="v"):
    """Time of the n-th crossing of `level` in direction edge ('rise'|'fall'|'either'), linear interpolation."""
    d = np.asarray(v, float) - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    else:
        idx = np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) <= 0)[0]
        idx = idx[d[idx] != d[idx + 1]]
    if len(idx) < n:
        raise VewireError(deck, f"{what} never crosses {level:.4g} ({edge}, #{n})")
    i = idx[n - 1]
    return t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
