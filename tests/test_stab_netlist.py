"""The stab bench joins the leaves exactly as the top does, but for the loop break at MNw's gate."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "bowti.spice"
STAB = ROOT / "benches" / "stab.spice"
WIDLAR_SYMBOL = ROOT / "xschem" / "bowti_widlar.sym"
# every leaf the top joins; a deck that lacks one is not the macro
# the nets that run between leaves and carry the top's wires in the stab bench
INTER_BLOCK = {"vbp", "v1", "vg", "vcp", "iref", "ena", "enb"}
LEAVES = {"bowti_enbuf", "bowti_ztc", "bowti_widlar", "bowti_casbias", "bowti_corr", "bowti_outmir", "bowti_settle", "bowti_inbuf"}


class NetlistError(Exception):
    """The deck cannot be read as the macro's netlist."""


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def body(path, subckt=None):
    """Logical lines of a deck, or of one .subckt in it."""
    if not path.is_file():
        raise NetlistError(f"{path.name}: missing file")
    lines = logical_lines(path.read_text(encoding="ascii", errors="replace"))
    if subckt is None:
        return lines
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{subckt}\s", line, re.I)]
    if len(start) != 1:
        raise NetlistError(f"{path.name}: {len(start)} definitions of .subckt {subckt}")
    for k in range(start[0] + 1, len(lines)):
        if lines[k].lower().startswith(".ends"):
            return lines[start[0] + 1:k]
    raise NetlistError(f"{path.name}: .subckt {subckt} has no .ends")


def elements(lines, letter):
    """Name -> fields after the name, for every element of one kind (X instances, C wire loads)."""
    found = {}
    for line in lines:
        fields = line.lower().split()
        if not fields[0].startswith(letter):
            continue
        if fields[0] in found:
            raise NetlistError(f"{fields[0]} appears twice")
        found[fields[0]] = fields[1:]
    return found


def instances(lines):
    """The leaf instances: name -> (nets, cell); every leaf once."""
    found = {}
    for name, fields in elements(lines, "x").items():
        if len(fields) < 2 or not fields[-1].startswith("bowti_"):
            continue
        found[name] = (fields[:-1], fields[-1])
    cells = sorted(cell for _, cell in found.values())
    if sorted(LEAVES) != cells:
        raise NetlistError(f"leaf instances {cells}, expected each of {sorted(LEAVES)} once")
    return found


def v1w_position():
    """Index of the v1w port in bowti_widlar's pin list, from its symbol."""
    if not WIDLAR_SYMBOL.is_file():
        raise NetlistError(f"{WIDLAR_SYMBOL.name}: missing file")
    pins = re.findall(r"name=(\w+) dir=\w+ sim_pinnumber=(\d+)", WIDLAR_SYMBOL.read_text())
    order = [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]
    if "v1w" not in order:
        raise NetlistError(f"{WIDLAR_SYMBOL.name}: no v1w pin in {order}")
    return order.index("v1w")


def differences(top_lines, stab_lines, position):
    """What the stab deck does differently from the top, beyond MNw's gate on v1w."""
    top, stab = instances(top_lines), instances(stab_lines)
    expected = dict(top)
    for name, (nets, cell) in top.items():
        if cell == "bowti_widlar":
            if len(nets) <= position or nets[position] != "v1":
                raise NetlistError(f"top: {name} has no v1 on its v1w port")
            expected[name] = (nets[:position] + ["v1w"] + nets[position + 1:], cell)
    found = []
    for name in sorted(set(expected) | set(stab)):
        if expected.get(name) != stab.get(name):
            found.append(f"{name}: top {expected.get(name)} against stab {stab.get(name)}")
    if list(expected) != list(stab):
        found.append(f"instance order: top {list(expected)} against stab {list(stab)}")
    # the top is the drawn top's LVS reference and carries no wire load; the stab bench loads every
    # net that runs between leaves with the top's extracted wires
    top_loads, stab_loads = elements(top_lines, "cw_"), elements(stab_lines, "cw_")
    if top_loads:
        found.append(f"the top carries wire loads {sorted(top_loads)}: LVS refuses them")
    loaded = {fields[0] for fields in stab_loads.values() if len(fields) == 3 and fields[1] == "vss"}
    if loaded != INTER_BLOCK:
        found.append(f"stab loads {sorted(loaded)} to vss, expected the inter-block nets {sorted(INTER_BLOCK)}")
    return found


def test_stab_joins_the_leaves_as_the_top():
    assert differences(body(TOP, "bowti"), body(STAB), v1w_position()) == []


def test_top_joins_v1w_to_v1():
    position = v1w_position()
    widlar = [nets for nets, cell in instances(body(TOP, "bowti")).values() if cell == "bowti_widlar"]
    assert len(widlar) == 1 and widlar[0][position] == "v1"


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing file"):
        body(tmp_path / "stab.spice")


def test_missing_subckt_fails(tmp_path):
    deck = tmp_path / "bowti.spice"
    deck.write_text(STAB.read_text())
    with pytest.raises(NetlistError, match="definitions of .subckt bowti"):
        body(deck, "bowti")


def test_garbled_net_is_found(tmp_path):
    deck = tmp_path / "stab.spice"
    deck.write_text(STAB.read_text().replace(" vcp vg enb bowti_ztc", " vcp vgx enb bowti_ztc"))
    found = differences(body(TOP, "bowti"), body(deck), v1w_position())
    assert len(found) == 1 and found[0].startswith("xztc")


def test_unbroken_loop_is_found(tmp_path):
    deck = tmp_path / "stab.spice"
    deck.write_text(re.sub(r"(?m)^(Xwid vdd vss) v1w ", r"\1 v1 ", STAB.read_text()))
    found = differences(body(TOP, "bowti"), body(deck), v1w_position())
    assert len(found) == 1 and found[0].startswith("xwid")


def test_dropped_leaf_fails(tmp_path):
    deck = tmp_path / "stab.spice"
    deck.write_text(re.sub(r"(?m)^Xcas .*$", "", STAB.read_text()))
    with pytest.raises(NetlistError, match="leaf instances"):
        differences(body(TOP, "bowti"), body(deck), v1w_position())


def test_garbled_text_fails(tmp_path):
    deck = tmp_path / "stab.spice"
    deck.write_text("\x00\x17 not a deck\n+ stray continuation\n")
    with pytest.raises(NetlistError):
        instances(body(deck))


def test_dropped_wire_load_is_found(tmp_path):
    deck = tmp_path / "stab.spice"
    deck.write_text(re.sub(r"(?m)^Cw_vcp .*$", "", STAB.read_text()))
    found = differences(body(TOP, "bowti"), body(deck), v1w_position())
    assert len(found) == 1 and "inter-block" in found[0]
