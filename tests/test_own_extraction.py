"""The project's extraction: fingers merged, kit gate capacitance restored."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "own_extraction", Path(__file__).resolve().parent.parent / "layout" / "own_extraction.py")
own_extraction = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(own_extraction)

NETLIST = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 a g VSS VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X1 VSS g a VSS sg13_hv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=1u pre_layout=0
X2 a g VSS VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2.5u l=1u pre_layout=0
X3 b g VDD VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
C0 a VSS 1.5f
X4 b A cap_cmim l=4u w=4u
.ends cell
"""


def merged(text):
    return own_extraction.merge(text.splitlines(keepends=True))


def test_fingers_merge_with_source_and_drain_either_way():
    print("own_extraction: two fingers of one device, one of them turned round", flush=True)
    out, fingers, devices = merged(NETLIST)
    assert (fingers, devices) == (4, 3)
    mos = [line.split() for line in out if "sg13_hv" in line]
    first = dict(field.split("=") for field in mos[0][6:])
    assert mos[0][1:6] == ["a", "g", "VSS", "VSS", "sg13_hv_nmos"]
    assert first["w"] == "10u" and first["ng"] == "2" and first["pre_layout"] == "1"
    assert first["ad"] == "31p" and first["as"] == "13p"
    assert first["pd"] == "42u" and first["ps"] == "24u"


def test_other_lines_stay_in_place():
    out, _, _ = merged(NETLIST)
    assert out[0].startswith("* cell") and out[-1].startswith(".ends")
    assert any(line.startswith("C0 a VSS 1.5f") for line in out)
    assert any("cap_cmim" in line for line in out)


def test_finger_widths_apart_stay_apart():
    out, _, _ = merged(NETLIST)
    widths = sorted(line.split()[6] for line in out if "sg13_hv_nmos" in line)
    assert widths == ["w=10u", "w=2.5u"]


def test_missing_switch_fails():
    with pytest.raises(ValueError):
        merged(NETLIST.replace("w=10u l=0.5u pre_layout=0", "w=10u l=0.5u"))


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        merged("* empty\n.subckt cell A\nC0 A 0 1f\n.ends cell\n")


def test_network_without_mos_passes_unchanged():
    print("own_extraction: a resistor network with no MOS", flush=True)
    network = ("* net, extracted by Magic\n.subckt net A B VSS\nX0 A m VSS rppd l=7.47u w=2u\n"
               "X1 m B VSS rppd l=7.47u w=2u\nC0 m VSS 0.4f\n.ends net\n")
    out, fingers, devices = merged(network)
    assert (fingers, devices) == (0, 0)
    assert "".join(out) == network


def test_floating_nets_are_held_at_gmin_level():
    print("own_extraction: floating-net resistors at 1e12 Ohm", flush=True)
    out, _, _ = merged(NETLIST.replace(".ends cell", "Rfloat0 net_1_2 0 1e15\nRfloat1 net_3_4 0 1e15\n.ends cell"))
    floating = [line.split() for line in out if line.startswith("Rfloat")]
    assert floating == [["Rfloat0", "net_1_2", "0", "1e12"], ["Rfloat1", "net_3_4", "0", "1e12"]]


def test_unreadable_floating_net_resistor_fails():
    with pytest.raises(ValueError):
        merged(NETLIST.replace(".ends cell", "Rfloat0 net_1_2 VSS 1e15\n.ends cell"))


def test_unreadable_value_fails():
    with pytest.raises(ValueError):
        merged(NETLIST.replace("ad=10p", "ad=ten"))
