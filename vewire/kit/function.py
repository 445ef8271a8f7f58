"""Liberty boolean functions (`(A&!SLEEP)`, `!A`, `A|B`, `A^B`, `A B` = and) evaluated in Python,
and the side-input values that sensitise an arc, derived from the function alone."""
import itertools
from dataclasses import dataclass
import re

_TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[!&|+*^()']|[01])")


def _tokens(expr):
    pos, out = 0, []
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"bad function '{expr}' at {pos}")
        out.append(m.group(1))
        pos = m.end()
    return out


def to_python(expr):
    """Liberty function → Python boolean expression over pin names."""
    out = []
    prev = None
    for t in _tokens(expr):
        operand_start = t == "(" or t == "!" or re.match(r"[A-Za-z_01]", t)
        if prev is not None and operand_start and (prev == ")" or prev == "'" or re.match(r"[A-Za-z_01]", prev)):
            out.append(" and ")          # juxtaposition means AND
        if t in "&*":
            out.append(" and ")
        elif t in "|+":
            out.append(" or ")
        elif t == "^":
            out.append(" != ")
        elif t == "!":
            out.append(" not ")
        elif t == "'":                  # postfix not: wrap the previous operand
            out.insert(len(out) - 1, " not ")
        elif t in "01":
            out.append("True" if t == "1" else "False")
        else:
            out.append(t)
        prev = t
    return "".join(out)


def evaluate(expr, values):
    """Evaluate a Liberty function for {pin: 0/1} → 0/1."""
    return int(bool(eval(to_python(expr), {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


def sensitise(expr, inputs, related):
    """Side-input values that make the output follow `related`, and the timing sense.

    Returns (side: {pin: 0/1}, timing_sense) for the first assignment (in binary order of
    the other inputs) at which toggling `related` toggles the output.
    """
    others = [p for p in inputs if p != related]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo = evaluate(expr, {**side, related: 0})
        hi = evaluate(expr, {**side, related: 1})
        if lo != hi:
            return side, ("positive_unate" if hi else "negative_unate")
    raise ValueError(f"output of '{expr}' does not depend on {related}")


def when_states(inputs):
    """All input assignments as Liberty `when` strings, e.g. '!A&SLEEP'."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits)), "&".join(p if b else f"!{p}" for p, b in zip(inputs, bits))


@dataclass
class Latch:
    """A Liberty `latch ("IQ", "IQ_N") { enable; data_in }` group read as pins: the enable pin and its
    active level, the data pin, the output pin (the one whose function is IQ, or !IQ: inverted)."""
    enable: str
    data: str
    out: str
    enable_high: bool = True
    inverted: bool = False

    def stored(self, d):
        """Q for a stored data value d (0/1)."""
        return 1 - d if self.inverted else d


def latch(cell):
    """The Latch of a liberty.Cell with a latch group (None without one)."""
    g = cell.latch
    if not g:
        return None
    iq, iqn = g["vars"]
    en = g["enable"].strip()
    for p in cell.outputs():
        f = p.function.replace(" ", "").strip("()")
        if f in (iq, f"!{iqn}", iqn, f"!{iq}"):
            return Latch(en.lstrip("!"), g["data_in"].strip(), p.name, not en.startswith("!"), f in (iqn, f"!{iq}"))
    raise ValueError(f"{cell.name}: no output pin is the latch variable {iq}")
