"""UNMET.md, the table of figures not yet met: read a row (tests assert their measurement against it),
or, run as a script (`make release`), exit 1 listing the rows while the table has any. Stdlib only."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "UNMET.md"
_NUM = re.compile(r"^\s*([-+]?\d+(?:\.\d+)?)\s*±\s*(\d+(?:\.\d+)?)")


@dataclass
class Row:
    id: str
    figure: str
    target: str
    measured: float
    tolerance: float
    where: str
    reason: str

    def bound(self):
        """The target's number, e.g. 10.0 for '≤ 10 %'."""
        return float(re.search(r"[-+]?\d+(?:\.\d+)?", self.target).group())


def rows(path=PATH):
    """Every data row of the table (header and separator skipped)."""
    out = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("|") or line.startswith("|---") or line.startswith("| id "):
            continue
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 6:
            raise ValueError(f"{path}: row '{line[:40]}…' has {len(cells)} cells, expected 6")
        m = _NUM.match(cells[3])
        if not m:
            raise ValueError(f"{path}: row {cells[0]}: measured '{cells[3]}' is not 'value ± tolerance unit'")
        out.append(Row(cells[0], cells[1], cells[2], float(m.group(1)), float(m.group(2)), cells[4], cells[5]))
    return out


def row(id_, path=PATH):
    for r in rows(path):
        if r.id == id_:
            return r
    raise KeyError(f"{path}: no row '{id_}'")


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else PATH
    rs = rows(path)
    if rs:
        sys.stderr.write(f"{path.name} has {len(rs)} unmet figure(s): " + ", ".join(r.id for r in rs)
                         + "; no release while a figure is unmet\n")
        sys.exit(1)
