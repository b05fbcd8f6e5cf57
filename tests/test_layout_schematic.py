import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import schematic  # noqa: E402


def test_values_and_expressions():
    assert schematic.value("3.75u") == pytest.approx(3.75e-6)
    assert schematic.value("2.6p") == pytest.approx(2.6e-12)
    assert schematic.value("{ceil(wser/10.001u)}", {"wser": 50e-6}) == 5
    assert schematic.value("{2*wpark+0.58u}", {"wpark": 2e-6}) == pytest.approx(4.58e-6)
    with pytest.raises(schematic.SchematicError):
        schematic.value("{wser}", {})


def test_opampb_sizes_come_from_the_netlist(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text(
        "* test block\n"
        ".subckt block a b vdd vss\n"
        "xpop a b vdd vdd sg13_lv_pmos w=3.75u l=0.15u as=1p ad=1p ps=8u pd=8u m=60  ; output\n"
        "xfpp a b vdd vdd sg13_lv_pmos w=80u l=0.5u\n"
        "+ ng=8\n"
        "xcgr a vss cap_cmim w=26u l=26u\n"
        "xrz a b vss rsil w=1u l=140u\n"
        ".ends block\n")
    found = {name: (model, nets, size) for name, model, nets, size in schematic.devices(str(path), "block")}
    assert found["xpop"][2] == {"w": pytest.approx(3.75), "l": pytest.approx(0.15), "ng": 1, "m": 60}
    assert found["xfpp"][2]["ng"] == 8 and found["xfpp"][2]["w"] == pytest.approx(80)
    assert found["xcgr"] == ("cap_cmim", ["a", "vss"], {"w": pytest.approx(26), "l": pytest.approx(26)})
    assert found["xrz"][1] == ["a", "b", "vss"]
    with pytest.raises(schematic.SchematicError, match="no subcircuit"):
        schematic.devices(str(path), "opampb")


def test_switch_devices_at_instance_parameters():
    ports, parts = schematic.switch_devices(os.path.join(ROOT, "circuits/tia_switch.sp"),
                                            {"wser": "50u", "lser": "0.25u"})
    assert ports[:4] == ["a", "pa", "pb", "b"]
    sizes = {name: size for name, _, _, size in parts}
    assert sizes["xsa"]["w"] == pytest.approx(50) and sizes["xsa"]["ng"] == 5
    assert sizes["xsa"]["l"] == pytest.approx(0.25)
    # parameters the instance leaves out keep the subcircuit's defaults
    assert sizes["xka"]["w"] == pytest.approx(2) and sizes["xka"]["l"] == pytest.approx(0.5)
