import math
import os

import numpy as np
import pytest

from measure import netlist
from model import blocks, bench, sweeps
from measure.signals import ReadoutError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# netlist

def test_spice_numbers_keep_their_scale():
    assert netlist.spice_number("77.12u") == pytest.approx(77.12e-6)
    assert netlist.spice_number("10k") == pytest.approx(1e4)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("40f") == pytest.approx(40e-15)
    with pytest.raises(ReadoutError):
        netlist.spice_number("ten")


def test_instances_read_passives_and_switches_by_name():
    path = os.path.join(CASES, "model_top.sp")
    passives = netlist.instances(path)
    assert sorted(passives) == ["xca", "xcb", "xra", "xw1"]
    assert passives["xra"]["params"] == {"w": pytest.approx(1e-6), "l": pytest.approx(20e-6)}
    assert passives["xca"]["nodes"] == ["a", "c"]
    switches = netlist.instances(path, blocks.SWITCH_MODELS)
    assert sorted(switches) == ["xm1", "xs1"]
    assert netlist.matching(passives, "xc[a-z]") == ["xca", "xcb"]
    with pytest.raises(ReadoutError):
        netlist.matching(passives, "xc3")


def test_instances_fail_on_a_garbled_or_missing_netlist():
    with pytest.raises(ReadoutError):
        netlist.instances(os.path.join(CASES, "model_garbled.sp"))
    with pytest.raises(ReadoutError):
        netlist.instances(os.path.join(CASES, "no_such_netlist.sp"))


def test_expand_inlines_project_includes_and_stops_on_a_loop():
    text = netlist.expand("benches/fixture.inc")
    assert "cpdp pdp 0 10p" in text and ".include benches" not in text
    with pytest.raises(ReadoutError):
        netlist.expand("tests/cases/model_include_loop.inc")
    with pytest.raises(ReadoutError):
        netlist.expand("benches/no_such_file.inc")


def test_the_top_netlist_has_every_part_the_model_reads():
    devices = netlist.instances(os.path.join(netlist.ROOT, blocks.TOP))
    switches = netlist.instances(os.path.join(netlist.ROOT, blocks.TOP), blocks.SWITCH_MODELS)
    assert len(netlist.matching(devices, blocks.PARTS["cin"])) == 3
    assert len(netlist.matching(devices, blocks.PARTS["cin_1m"])) == 10
    assert [len(netlist.matching(devices, blocks.PARTS[f"trim{bit}"])) for bit in range(4)] == [1, 2, 4, 8]
    for name in blocks.SWITCHES.values():
        assert netlist.matching(switches, name)


# probes and banks

def test_probe_values_read_capacitance_and_resistance():
    omega = 2 * math.pi * 1e5
    table = {"frequency": np.array([1e5, 1e6]), "c_re": np.array([0.0, 0.0]),
             "c_im": np.array([omega * 2e-12, 0.0]), "r_re": np.array([1 / 4.3e3, 0.0]),
             "r_im": np.array([0.0, 0.0])}
    assert blocks.probe_values(table, "c", "cap_cmim") == pytest.approx(2e-12)
    assert blocks.probe_values(table, "r", "rppd") == pytest.approx(4.3e3)
    with pytest.raises(ReadoutError):
        blocks.probe_values(table, "r", "cap_cmim")
    with pytest.raises(ReadoutError):
        blocks.probe_values(table, "c", "rppd")


def values():
    result = {"rf": 10e3, "r1": 10e3, "r1_1m": 6e3, "ron_r1_short": 300.0, "r2": 4e3, "r3": 4e3,
              "r4": 20e3, "r5": 30e3, "adc": 2e-12, "wire_o": 40e-15, "wire_b": 30e-15,
              "wire_k": 110e-15, "wire_c": 20e-15, "wire_x": 40e-15, "photodiode": 10e-12, "demod": 100.0}
    for index, part in enumerate(("cf", "c1", "c2", "c3", "cin")):
        result[part] = (index + 1) * 1e-12
        result[f"{part}_1m"] = (index + 1) * 4e-12
        result[f"ron_{part}_1m"] = 50.0 + index
    for bit in range(4):
        result[f"trim{bit}"] = 2 ** bit * 1e-12
        result[f"trim{bit}_1m"] = 2 ** bit * 3e-12
        result[f"ron_trim{bit}"] = 100.0 / 2 ** bit
        result[f"ron_trim{bit}_1m"] = 80.0 / 2 ** bit
    return result


def test_trim_code_connects_its_bits_and_the_1m_units_only_in_that_range():
    four = blocks.trim_capacitance(values(), 5, 4)
    assert four == [(1e-12, 100.0), (4e-12, 25.0)]
    one = blocks.trim_capacitance(values(), 5, 1)
    assert sum(c for c, _ in one) == pytest.approx(5e-12 + 15e-12)
    assert blocks.trim_capacitance(values(), 10, 4) == [(2e-12, 50.0), (8e-12, 12.5)]
    for code in (-1, 16, 2.5):
        with pytest.raises(ReadoutError):
            blocks.trim_capacitance(values(), code, 4)


def test_range_values_switch_the_1m_parts_and_r1():
    four = blocks.range_values(values(), 4, 0)
    one = blocks.range_values(values(), 1, 0)
    assert four["cf"] == [(1e-12, 0.0)]
    assert one["cf"] == [(1e-12, 0.0), (4e-12, 50.0)]
    # the shorting NMOS sits across R1's 1 MHz part in the 4 MHz range
    assert four["r1"] == pytest.approx(10e3 + 6e3 * 300 / 6300)
    assert one["r1"] == pytest.approx(16e3)
    with pytest.raises(ReadoutError):
        blocks.range_values(values(), 2, 0)


def test_opamp_loads_sum_each_output_node():
    banks = blocks.range_values(values(), 1, 3)
    loads = blocks.opamp_loads(values(), banks)
    resistors, cap, far = loads["b"]
    assert resistors == [banks["r1"], 4e3]
    cin = 5e-12 + 20e-12 + 1e-12 + 3e-12 + 2e-12 + 6e-12
    assert cap == pytest.approx(2e-12 + 8e-12 + cin + 140e-15)
    assert far is None
    assert loads["a"][1] == pytest.approx(5e-12 + 20e-12 + 2e-12 + 40e-15)


def test_c_in_loads_opampb_through_the_input_node_once_opampa_is_known():
    banks = blocks.range_values(values(), 1, 3)
    _, cap, far = blocks.opamp_loads(values(), banks, input_cap_a=2e-12)["b"]
    cin = 5e-12 + 20e-12 + 1e-12 + 3e-12 + 2e-12 + 6e-12
    assert cap == pytest.approx(2e-12 + 8e-12 + 140e-15)
    assert far[0] == pytest.approx(cin)
    assert far[1] == [(10e-12, 100.0), (pytest.approx(2.04e-12), 0.0)]
    lines = blocks._opamp_lines("b", ([4e3], cap, far), [])
    assert any(line.startswith("cskbp b_outp kbp") for line in lines)
    assert any(line.startswith("rkkbp0 kbp kbp0 100") for line in lines)


# op-amp read-outs

def response(freqs, dc_gain, gbw, p2, zero=math.inf, sign=1.0):
    s = 2j * math.pi * freqs
    w1 = 2 * math.pi * gbw / dc_gain
    return sign * dc_gain * (1 + s / (2 * math.pi * zero)) / ((1 + s / w1) * (1 + s / (2 * math.pi * p2)))


def test_fit_finds_dc_gain_gbw_and_second_pole():
    freqs = np.logspace(3, 9.3, 300)
    dc_gain, gbw, second, zero, third = blocks.fit_opamp(freqs, response(freqs, 2000, 100e6, 150e6))
    assert dc_gain == pytest.approx(2000, rel=1e-3)
    assert gbw == pytest.approx(100e6, rel=0.03)
    # a zero and a pole that cancel may take any place together
    s = 2j * math.pi * np.array([50e6, 150e6])
    fitted = (1 + s / (2 * math.pi * zero)) / ((1 + s / (2 * math.pi * second)) * (1 + s / (2 * math.pi * third)))
    assert np.allclose(fitted, 1 / (1 + s / (2 * math.pi * 150e6)), rtol=0.03)


def test_fit_follows_a_nulling_zero():
    freqs = np.logspace(3, 9.5, 300)
    measured = response(freqs, 4000, 35e6, 30e6, zero=15e6)
    result = blocks.fit_opamp(freqs, measured)
    model = response(freqs, result[0], result[1], result[2], zero=result[3]) / (1 + 2j * math.pi * freqs / (2 * math.pi * result[4]))
    band = (freqs > 1e6) & (freqs < 200e6)
    assert np.allclose(np.abs(model[band]), np.abs(measured[band]), rtol=0.05)


def test_fit_rejects_an_inverted_or_unfinished_response():
    freqs = np.logspace(3, 9.3, 300)
    with pytest.raises(ReadoutError):
        blocks.fit_opamp(freqs, response(freqs, 2000, 100e6, 150e6, sign=-1.0))
    short = freqs < 50e6
    with pytest.raises(ReadoutError):
        blocks.fit_opamp(freqs[short], response(freqs[short], 2000, 100e6, 150e6))


def test_input_capacitance_is_per_side_of_a_differential_drive():
    freqs = np.logspace(3, 8, 50)
    # 1 pF on each side: the differential source sees 0.5 pF
    admittance = 2j * math.pi * freqs * 0.5e-12
    assert blocks.input_capacitance(freqs, admittance) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(ReadoutError):
        blocks.input_capacitance(freqs, -admittance)


def clipped(drive, gain, low, high, centre=0.5):
    """Outputs of a differential inverting amplifier whose sides clip at centre - low and centre + high."""
    positive = np.clip(centre - gain * drive, centre - low, centre + high)
    negative = np.clip(centre + gain * drive, centre - low, centre + high)
    return positive, negative


@pytest.mark.parametrize("low, high", [(0.3, 0.45), (0.45, 0.3)])
def test_swing_is_the_nearer_rail_in_either_order(low, high):
    drive = np.linspace(-0.2, 0.2, 401)
    positive, negative = clipped(drive, 4.0, low, high)
    limit = blocks.swing_limit(drive, positive, negative)
    assert limit == pytest.approx(min(low, high), rel=0.02)
    assert blocks.swing_limit(drive, negative, positive) == pytest.approx(limit)


def test_swing_fails_without_compression_or_with_a_garbled_sweep():
    drive = np.linspace(-0.2, 0.2, 401)
    positive, negative = clipped(drive, 4.0, 5.0, 5.0)
    with pytest.raises(ReadoutError):
        blocks.swing_limit(drive, positive, negative)
    with pytest.raises(ReadoutError):
        blocks.swing_limit(drive[::-1], positive, negative)
    with pytest.raises(ReadoutError):
        blocks.swing_limit(drive[200:], positive[200:], negative[200:])


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    good = "* good\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho \"current = $&v1#branch\"\n.endc\n.end\n"
    log = blocks.run_deck(good, str(tmp_path), "good")
    assert os.path.isfile(log)
    bad = "* bad\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck(bad, str(tmp_path), "bad")


# bench read-outs

def one_pole(freqs, bw):
    return 1e4 / (1 + 1j * freqs / bw)


def test_attenuation_of_a_known_response():
    freqs = np.logspace(4, 8, 401)
    z = one_pole(freqs, 1e6)
    expected = 20 * math.log10(abs(one_pole(np.array([1e5]), 1e6)[0]) / abs(one_pole(np.array([5e6]), 1e6)[0]))
    assert bench.attenuation_db(freqs, z, 1e6) == pytest.approx(expected, abs=0.01)
    assert bench.response_db(freqs, z, 1e5) == pytest.approx(80 - 10 * math.log10(1.01), abs=0.01)
    with pytest.raises(ReadoutError):
        bench.attenuation_db(freqs, z, 40e6)


def test_bench_needs_its_environment():
    with pytest.raises(ReadoutError):
        bench.environment({"SIGNOFF_DIR": "/tmp", "SIGNOFF_RANGE_MHZ": "4"})
    env = {name: "x" for name in bench.REQUIRED}
    env.update(SIGNOFF_RANGE_MHZ="4", SIGNOFF_TEMP="85")
    assert bench.environment(env)[1:] == (4, 85.0)


# sweeps

def test_one_db_level_up_from_nominal():
    # compression grows as the square of the level and is 1 dB at 400 uA
    level, tried = sweeps.one_db_level(lambda a: (a / 400e-6) ** 2)
    assert level == pytest.approx(400e-6, rel=0.02)
    assert tried == sorted(tried)


def test_one_db_level_down_from_nominal_and_none_when_never():
    level, _ = sweeps.one_db_level(lambda a: (a / 40e-6) ** 2)
    assert level == pytest.approx(40e-6, rel=0.02)
    never, _ = sweeps.one_db_level(lambda a: 0.0)
    assert never is None


def test_unit_arrays_expand_into_their_units():
    devices = netlist.instances(os.path.join(CASES, "model_array.sp"))
    caps = netlist.matching(devices, netlist.units("xarr"))
    loads = netlist.matching(devices, netlist.units("xarr", "xw"))
    assert caps == ["xarr.xa.xa.xc", "xarr.xa.xb.xc", "xarr.xb.xc"]
    assert len(loads) == 3
    for name in caps:
        assert devices[name]["params"] == {"w": pytest.approx(20e-6), "l": pytest.approx(20e-6)}
        assert devices[name]["nodes"] == ["a", "b"]
    assert devices[loads[0]]["params"]["c"] == pytest.approx(4e-15)
    assert devices[loads[0]]["nodes"] == ["b", "vss"]
    assert "xplain" in devices and "xr" in devices
    assert not any(name in devices for name in ("xc", "xw", "xa", "xb"))


def test_unit_array_with_an_unknown_parameter_fails(tmp_path):
    text = open(os.path.join(CASES, "model_array.sp")).read().replace("(size / 1u)", "(side / 1u)")
    (tmp_path / "bad.sp").write_text(text)
    with pytest.raises(ReadoutError):
        netlist.instances(str(tmp_path / "bad.sp"))


# known point of the block decks

RC_DECK = """* rc
v1 a 0 dc 1
r1 a b 1k
c1 b 0 1n
r2 a c 1k
c2 c 0 100n
"""


def test_settled_voltages_keep_the_nodes_that_stopped_moving(tmp_path):
    text = RC_DECK + ".control\ntran 0.1u 20u 0 0.1u uic\nwrite rc.raw\n.endc\n.end\n"
    blocks.run_deck(text, str(tmp_path), "rc")
    voltages = blocks.settled_voltages(str(tmp_path / "rc.raw"), window=1e-6, drift=1e-4)
    assert voltages["a"] == pytest.approx(1.0)
    assert voltages["b"] == pytest.approx(1.0, abs=1e-6)
    # 100 us time constant: still rising at 20 us
    assert "c" not in voltages


def test_known_point_gives_node_sets_that_plain_newton_keeps(tmp_path):
    nodesets = blocks.known_point(RC_DECK.splitlines()[1:], {}, str(tmp_path), "rc")
    values = dict(line.removeprefix(".nodeset ").split("=") for line in nodesets)
    assert float(values["v(b)"]) == pytest.approx(1.0, abs=1e-6)
    assert "v(c)" not in values
    text = RC_DECK + "\n".join(nodesets) + "\n.control\nop\n.endc\n.end\n"
    blocks.run_deck(text, str(tmp_path), "rc_op", known_point=True)


def test_run_deck_fails_on_stepping_from_a_known_point(tmp_path):
    text = RC_DECK + '.control\nop\necho "Note: Starting dynamic gmin stepping"\n.endc\n.end\n'
    blocks.run_deck(text, str(tmp_path), "stepped")
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck(text, str(tmp_path), "stepped", known_point=True)


def test_read_raw_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
                     b"\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(ReadoutError):
        blocks.read_raw(str(path))
    path.write_text("Title: x\nValues:\n")
    with pytest.raises(ReadoutError):
        blocks.read_raw(str(path))


def test_swing_sweeps_join_into_one_rising_sweep(tmp_path):
    (tmp_path / "swing_up.txt").write_text("v-sweep v(a)\n0 0.5\n0.1 0.6\n0.2 0.65\n")
    (tmp_path / "swing_down.txt").write_text("v-sweep v(a)\n0 0.5\n-0.1 0.3\n-0.2 0.2\n")
    table = blocks.read_swing(str(tmp_path))
    assert list(table["v-sweep"]) == pytest.approx([-0.2, -0.1, 0, 0.1, 0.2])
    assert list(table["v(a)"]) == pytest.approx([0.2, 0.3, 0.5, 0.6, 0.65])
    (tmp_path / "swing_down.txt").write_text("v-sweep v(a)\n-0.2 0.2\n-0.1 0.3\n0 0.5\n")
    with pytest.raises(ReadoutError):
        blocks.read_swing(str(tmp_path))
