# Trim DAC steering networks
import os

import pytest

NETLIST = os.path.join(os.path.dirname(__file__), "..", "circuits", "trimdac.sp")


def subckts(path):
    cells, name = {}, None
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            words = line.split()
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": []}
        elif line.lower().startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            cells[name]["devices"].append(line.split())
    return cells


def conducting(cell, levels):
    """Nets joined to s through PMOS whose gates are low."""
    edges = []
    for words in cell["devices"]:
        if words[5] != "sg13_hv_pmos":
            raise ValueError(f"unexpected device {words[0]}")
        drain, gate, source = words[1:4]
        if levels[gate] == 0:
            edges.append((drain, source))
    reached, grown = {"s"}, True
    while grown:
        grown = False
        for one, two in edges:
            if (one in reached) != (two in reached):
                reached |= {one, two}
                grown = True
    return reached


def levels_of(value):
    bits = {f"t{k}": (value >> (k - 3)) & 1 for k in range(3, 7)}
    bits.update({f"t{k}b": 1 - bits[f"t{k}"] for k in range(3, 7)})
    return bits


def steer(cell, value):
    reached = conducting(cell, levels_of(value))
    return "lata" in reached, "latb" in reached


def test_every_segment_steers_to_one_side():
    cells = subckts(NETLIST)
    for number in range(1, 16):
        cell = cells[f"trim_seg{number}"]
        print(f"checking trim_seg{number}")
        for value in range(16):
            to_a, to_b = steer(cell, value)
            assert to_a != to_b, f"trim_seg{number} at {value} reaches lata {to_a} and latb {to_b}"
            assert to_a == (value >= number), f"trim_seg{number} at {value} steers the wrong way"


def test_binary_pairs_switch_both_sides():
    cell = subckts(NETLIST)["trim_sw"]
    for bit in (0, 1):
        levels = {"t": bit, "tb": 1 - bit}
        reached = conducting(cell, levels)
        assert ("lata" in reached) == bool(bit) and ("latb" in reached) != bool(bit)


def test_a_swapped_gate_is_found():
    cell = subckts(NETLIST)["trim_seg9"]
    broken = {"ports": cell["ports"], "devices": [list(words) for words in cell["devices"]]}
    for words in broken["devices"]:
        if words[2] == "t5b":
            words[2] = "t5"
    assert any(steer(broken, value)[0] != (value >= 9) or steer(broken, value)[0] == steer(broken, value)[1]
               for value in range(16))


def test_instances_pass_the_complements():
    cells = subckts(NETLIST)
    top = cells["trimdac"]["devices"]
    for number in range(1, 16):
        line = next(words for words in top if words[0] == f"xv{number}")
        assert line[-1] == f"trim_seg{number}"
        assert line[2:10] == ["t3", "t4", "t5", "t6", "t3b", "t4b", "t5b", "t6b"]
    pairs = [words for words in top if words[0].startswith("xw")]
    assert [words[1:4] for words in pairs] == [[f"s{k}", f"t{k}", f"t{k}b"] for k in range(3)]
    ports = cells["trimdac"]["ports"]
    assert ports[:14] == [f"t{k}" for k in range(7)] + [f"t{k}b" for k in range(7)]


def test_a_missing_netlist_fails():
    with pytest.raises(OSError):
        subckts(os.path.join(os.path.dirname(NETLIST), "nothing_here.sp"))
