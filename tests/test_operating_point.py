import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import operating_point as op  # noqa: E402
from measure.signals import ReadoutError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ENDS = (7e-6, 16e-6, 25e-6)


def settled_record(step_in, step_out, drift=0.0, quiet=(700e-6, 600e-6, 710e-6, 720e-6)):
    """A record that steps at each window end's predecessor and is flat inside the windows."""
    time = np.linspace(0, ENDS[-1], 2501)
    level = np.where(time < 8e-6, 0.0, np.where(time < 17e-6, 1.0, -1.0))
    table = {"time": time}
    for tag in op.OPAMPS:
        table[f"{tag}_in"] = level * step_in + drift * time
        table[f"{tag}_out"] = level * step_out
    for column, current in zip(("iq_p_pmos", "iq_p_nmos", "iq_n_pmos", "iq_n_nmos"), quiet):
        table[column] = np.full_like(time, current)
    return table


def write_record(folder, table, ends=ENDS):
    names = list(table)
    with open(os.path.join(folder, "operating_point.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([table[n] for n in names]):
            handle.write(" ".join(f"{x:.15e}" for x in row) + "\n")
    with open(os.path.join(folder, "operating_point.log"), "w") as handle:
        handle.write("trim_code = 7\n")
        handle.write(f"window_ends_s = {ends[0]:g} {ends[1]:g} {ends[2]:g}\n")


# output devices by their nets

def test_schematic_output_devices_found_by_nets():
    found = op.output_devices(os.path.join(CASES, "opampb_outputs_schematic.sp"))
    assert sorted(found["p"]) == [("xnop", "sg13_lv_nmos", "nmos"), ("xpop", "sg13_lv_pmos", "pmos")]
    assert sorted(found["n"]) == [("xnon", "sg13_lv_nmos", "nmos"), ("xpon", "sg13_lv_pmos", "pmos")]


def test_extracted_output_devices_renumbered_split_and_swapped():
    found = op.output_devices(os.path.join(CASES, "opampb_outputs_extracted.sp"))
    # X3 has drain and source swapped, X21 has the wrong gate
    assert sorted(name for name, _, _ in found["p"]) == ["x0", "x11", "x3"]
    assert sorted(name for name, _, _ in found["n"]) == ["x14", "x6"]


def test_missing_output_nmos_fails():
    with pytest.raises(ReadoutError, match="side n lacks"):
        op.output_devices(os.path.join(CASES, "opampb_outputs_no_nmos.sp"))


def test_netlist_without_opampb_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt opampa a b\n.ends\n")
    with pytest.raises(ReadoutError, match="no subcircuit opampb"):
        op.output_devices(str(path))
    with pytest.raises(ReadoutError, match="missing netlist"):
        op.output_devices(str(tmp_path / "absent.sp"))


def test_probe_and_nodes():
    assert op.probe("x11", "sg13_lv_pmos") == "@n.xdut.xcore.xopb.x11.nsg13_lv_pmos[ids]"
    assert op.node("outp") == "outp"
    assert op.node("b1") == "xdut.b1"
    assert op.node("y2") == "xdut.xcore.y2"


# gain and current read-out

def test_gain_known_answer():
    # 10 uV in, 0.2 V out each way: 20000, 86.02 dB
    table = settled_record(10e-6, 0.2)
    assert op.dc_gain(table, "opampb", ENDS) == pytest.approx(20 * math.log10(2e4), abs=1e-6)
    table = settled_record(20e-6, 0.2)
    assert op.dc_gain(table, "opampb", ENDS) == pytest.approx(20 * math.log10(1e4), abs=1e-6)


def test_gain_with_swapped_sign_fails():
    with pytest.raises(ReadoutError, match="against its input"):
        op.dc_gain(settled_record(-10e-6, 0.2), "opampa", ENDS)


def test_unsettled_window_fails():
    # drifts 1 uV per us while the step is 10 uV
    with pytest.raises(ReadoutError, match="still drifts"):
        op.dc_gain(settled_record(10e-6, 0.2, drift=1.0), "opampc", ENDS)


def test_quiescent_current_per_side():
    currents = op.quiescent(settled_record(10e-6, 0.2), ENDS)
    assert currents["p"] == pytest.approx(650.0)
    assert currents["n"] == pytest.approx(715.0)


def test_worse_ratio_in_both_orders():
    # 500 uA is 0.714 of 700 and 800 uA is 1.143: the low side is farther in ratio
    assert op.worse_ratio({"p": 500.0, "n": 800.0}, 700.0) == pytest.approx(500 / 700)
    assert op.worse_ratio({"p": 800.0, "n": 500.0}, 700.0) == pytest.approx(500 / 700)
    # 1200 uA is 1.714 of 700 and 450 uA is 0.643: now the high side is worse
    assert op.worse_ratio({"p": 450.0, "n": 1200.0}, 700.0) == pytest.approx(1200 / 700)
    assert op.worse_ratio({"p": 1200.0, "n": 450.0}, 700.0) == pytest.approx(1200 / 700)


def test_readout_of_a_record(tmp_path):
    write_record(str(tmp_path), settled_record(10e-6, 0.2))
    figures = op.readout(str(tmp_path))
    assert figures["gain_opampa_db"] == pytest.approx(86.0206, abs=1e-3)
    assert figures["iq_opampb_p_ua"] == pytest.approx(650.0)
    assert figures["iq_opampb_ratio"] == pytest.approx(650.0 / op.IQ_TYPICAL_UA)


def test_dead_output_stage_fails(tmp_path):
    write_record(str(tmp_path), settled_record(10e-6, 0.2, quiet=(0.0, 0.0, 700e-6, 700e-6)))
    with pytest.raises(ReadoutError, match="carries no current"):
        op.readout(str(tmp_path))


def test_missing_column_and_window_line_fail(tmp_path):
    table = settled_record(10e-6, 0.2)
    del table["opampb_out"]
    write_record(str(tmp_path), table)
    with pytest.raises(ReadoutError, match="no opampb_out"):
        op.readout(str(tmp_path))
    write_record(str(tmp_path), settled_record(10e-6, 0.2))
    (tmp_path / "operating_point.log").write_text("trim_code = 7\n")
    with pytest.raises(ReadoutError, match="window_ends_s"):
        op.readout(str(tmp_path))


def test_short_or_garbled_record_fails(tmp_path):
    write_record(str(tmp_path), settled_record(10e-6, 0.2), ends=(7e-6, 16e-6, 30e-6))
    with pytest.raises(ReadoutError, match="does not cover"):
        op.readout(str(tmp_path))
    (tmp_path / "operating_point.txt").write_text("time opampa_in\n0 1\n1e-6 x\n")
    with pytest.raises(ReadoutError):
        op.readout(str(tmp_path))


def test_bench_without_its_environment_fails():
    with pytest.raises(ReadoutError, match="not set"):
        op.run({"SIGNOFF_DIR": "/tmp"})


# signal-path devices for the saturation margins

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted", "opampb_merged.spice")


def classed_keys(path, cell):
    """{(model, gate, channel nets): class} of the devices that the margins read."""
    nets = {name: (model, gate, frozenset((drain, source)))
            for name, drain, gate, source, model in op.mos_devices(path, cell)}
    return {nets[name]: kind for kind, found in op.margin_devices(path, cell).items() for name, _ in found}


@pytest.mark.parametrize("cell", sorted(op.OPAMP_PATHS))
def test_schematic_counts_and_classes(cell):
    found = op.margin_devices(os.path.join(ROOT, "circuits", f"{cell}.sp"), cell)
    keys = classed_keys(os.path.join(ROOT, "circuits", f"{cell}.sp"), cell)
    assert len(keys) == op.EXPECTED_DEVICES[cell]
    assert found["head"] and found["saturated"]
    for (_, gate, channel), kind in keys.items():
        if gate in op.INPUT_NETS or channel & op.OUTPUT_NETS:
            assert kind == "head"


def test_extracted_opampb_reads_as_its_schematic():
    # the build's extraction, which make test builds before the tests run
    assert os.path.isfile(EXTRACTED), "no extracted OpampB: run make extract"
    assert classed_keys(EXTRACTED, "opampb") == classed_keys(os.path.join(ROOT, "circuits", "opampb.sp"), "opampb")


def test_finder_rules_on_an_extracted_case():
    path = os.path.join(CASES, "opampb_margins_extracted.sp")
    found = op.margin_devices(path, "opampb", expected=6)
    assert sorted(name for name, _ in found["head"]) == ["x0", "x1", "x2", "x3", "x4"]
    assert sorted(name for name, _ in found["saturated"]) == ["x5"]
    with pytest.raises(ReadoutError, match="7 expected"):
        op.margin_devices(path, "opampb", expected=7)


def test_margin_vector_names_the_instance_in_place():
    assert op.margin_vector("opampc", "x5", "sg13_lv_nmos") == "@n.xdut.xcore.xopc.x5.nsg13_lv_nmos[vsat]"
