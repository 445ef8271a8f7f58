"""Low-power intent (vewire.char.intent) derived from the plain netlist, LEF and function, against the
kit's Liberty attributes (independent reference, read here by a text scan, never by vewire)."""
import re

import pytest

from vewire.char import intent, liberty_writer, stacheck
from vewire.errors import VewireError
from vewire.kit import catalogue, liberty

ATTRS = ("is_isolation_cell", "always_on", "isolation_cell_enable_pin", "isolation_cell_data_pin",
         "power_down_function", "related_bias_pin")


def scan(text, cell):
    """{(group, attribute): value} of the low-power attributes of `cell` in Liberty text; group is the
    cell itself or the (pg_)pin the attribute sits in."""
    body = re.search(rf'cell \("{cell}"\) \{{(.*?)(?=\n    cell \(|\Z)', text, re.S).group(1)
    out, group = {}, cell
    for line in body.splitlines():
        m = re.match(r'\s*(?:pg_)?pin \("(\w+)"\)', line)
        if m:
            group = m.group(1)
        m = re.match(r'\s*(\w+) : "?([^";]+)"?;', line)
        if m and m.group(1) in ATTRS:
            out[(group, m.group(1))] = m.group(2)
    return out


@pytest.fixture(scope="module")
def written(tt_lib, tt_header):
    """The kit's cells with vewire's derived intent, written by vewire's writer (tables irrelevant here)."""
    cells = []
    for n in catalogue.LOGIC:
        c = liberty.read_cell(tt_lib, n)
        c.intent = intent.derive(c)
        for p in c.pins.values():           # the kit's reader leaves the input pins' power supply out
            p.related_pg_pin = p.related_power_pin
        cells.append(c)
    return liberty_writer.text("intent", tt_header, cells)


def test_intent_agrees_with_kit_but_kapwr_bias(written, tt_lib):
    kit_text = tt_lib.read_text()
    agree, differ = 0, []
    for n in catalogue.LOGIC:
        ours, kit = scan(written, n), scan(kit_text, n)
        derived = intent.derive(liberty.read_cell(tt_lib, n)).pg_type
        assert derived == {p: t for p, (t, _v) in liberty.read_cell(tt_lib, n).pg_pins.items()}, n
        for k in set(ours) | set(kit):
            if ours.get(k) == kit.get(k):
                agree += 1
            else:
                differ.append((n.split("__")[1], *k, ours.get(k), kit.get(k)))
    # measured over the 20 one-supply-per-pin logic cells: pg_type derived = the kit's on every pin, and
    # 102 values of the five intent attributes agree; the 11 differences are KAPWR related_bias_pin "VPB"
    # on the 10 kapwr clock cells and isobufsrckapwr_16,
    # which the kit leaves out (the netlist: KAPWR sources pfets whose bulk is VPB; docs/char.md)
    assert agree == 102
    assert len(differ) == 11 and all(d[1:] == ("KAPWR", "related_bias_pin", "VPB", None) for d in differ), differ


def test_intent_attributes_read_clean(written, tmp_path):
    lib = tmp_path / "intent.lib"
    lib.write_text(written)
    assert stacheck.read_clean(lib, tmp_path / "sta") == len(catalogue.LOGIC)   # any warning raises
    assert set(stacheck.yosys_map(lib, tmp_path / "yosys")) <= set(catalogue.LOGIC)


def test_isolation_enable_from_clamp_and_name():
    # inputiso0n: X = A & SLEEP_B; both inputs clamp X to 0, the name decides (docs/char.md)
    assert intent.isolation("c", "(A&SLEEP_B)", ["A", "SLEEP_B"]) == ("SLEEP_B", ("A",))
    assert intent.isolation("c", "(A&!B)", ["A"]) is None               # one input: not an isolation cell
    with pytest.raises(VewireError, match="ambiguous"):
        intent.isolation("c", "(A&B)", ["A", "B"])
