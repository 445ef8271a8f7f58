"""Magic `.ext` files: per node the lumped resistance and the capacitance to substrate, and the
coupling capacitance between node pairs, in SI (the file's `scale rscale cscale lscale` line:
R × rscale is mΩ, C × cscale is aF)."""
from dataclasses import dataclass, field

from ..errors import VewireError
from ..fileio import read_text


@dataclass
class Ext:
    nodes: dict = field(default_factory=dict)       # name → (R Ω, C to substrate F)
    layer_class: dict = field(default_factory=dict)  # name → index of its main resist class
    aliases: dict = field(default_factory=dict)     # any name → node name (from `equiv`)
    coupling: dict = field(default_factory=dict)    # frozenset{a, b} → F
    resistclasses: list = field(default_factory=list)   # sheet resistances, Ω/□

    def node(self, name):
        """The node a label name belongs to."""
        n = self.aliases.get(name, name)
        if n not in self.nodes:
            raise KeyError(name)
        return n

    def cc(self, a, b):
        """Coupling capacitance between two nodes (F), 0 if none is written."""
        return self.coupling.get(frozenset((self.node(a), self.node(b))), 0.0)


def read(path):
    """Parse a `.ext` file."""
    lines = read_text(path, "extraction").splitlines()
    ex, rscale, cscale = Ext(), None, None
    try:
        for ln in lines:
            t = ln.split()
            if not t:
                continue
            if t[0] == "scale":
                rscale, cscale = float(t[1]) * 1e-3, float(t[2]) * 1e-18
            elif t[0] == "resistclasses":
                ex.resistclasses = [float(v) * 1e-3 for v in t[1:]]
            elif t[0] == "node":
                name = t[1].strip('"')
                ex.nodes[name] = (float(t[2]) * rscale, float(t[3]) * cscale)
                areas = [float(v) for v in t[7::2]]          # (area, perimeter) per resist class
                ex.layer_class[name] = max(range(len(areas)), key=areas.__getitem__) if areas else None
            elif t[0] == "equiv":
                a, b = t[1].strip('"'), t[2].strip('"')
                root = ex.aliases.get(a, a)
                ex.aliases[b] = root
                ex.aliases.setdefault(a, root)
            elif t[0] == "cap":
                k = frozenset((t[1].strip('"'), t[2].strip('"')))
                ex.coupling[k] = ex.coupling.get(k, 0.0) + float(t[3]) * cscale
    except (IndexError, ValueError, TypeError) as e:
        raise VewireError(path, f"malformed .ext: {e}") from None
    if rscale is None:
        raise VewireError(path, "malformed .ext: no 'scale' line")
    ex.coupling = {frozenset(ex.aliases.get(n, n) for n in k): v for k, v in ex.coupling.items()}
    return ex
