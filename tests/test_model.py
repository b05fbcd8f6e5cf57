import math
from dataclasses import replace

import numpy as np
import pytest

from model import loop_budget, tia
from model.mna import Circuit


def test_crossed_element_matches_full_differential_circuit():
    freqs = [1e3, 1e6]
    full = Circuit()
    full.current("a1", 1.0)
    full.current("a2", -1.0)
    for side, other in (("1", "2"), ("2", "1")):
        full.resistor(f"a{side}", "0", 1e3)
        full.resistor(f"b{side}", "0", 2e3)
        full.resistor(f"a{side}", f"b{side}", 5e3)
        full.capacitor(f"a{side}", f"b{other}", 1e-9)
    half = Circuit()
    half.current("a", 1.0)
    half.resistor("a", "0", 1e3)
    half.resistor("b", "0", 2e3)
    half.resistor("a", "b", 5e3)
    half.crossed("a", "b", lambda s: s * 1e-9)
    v_full = full.solve(freqs)
    v_half = half.solve(freqs)
    assert np.allclose(full.voltage(v_full, "a1"), half.voltage(v_half, "a"))
    assert np.allclose(full.voltage(v_full, "b2"), -half.voltage(v_half, "b"))


def test_loop_gain_of_inverting_stage():
    c = Circuit()
    c.current("in", 1.0)
    c.resistor("in", "0", 1e3)
    c.resistor("in", "x", 1e3)
    c.resistor("x", "out", 1e4)
    c.vccs("out", "0", "x", 1e-2, name="amp")
    c.resistor("out", "0", 1e5)
    loop = c.loop_gain([10.0], "amp")[0]
    # output resistance 1e5 // 12k, divided down to x by 2k/12k
    expected = 1e-2 * (1e5 * 12e3 / 112e3) * (2e3 / 12e3)
    assert loop.real == pytest.approx(expected, rel=1e-9)
    with pytest.raises(KeyError):
        c.loop_gain([10.0], "nothing")


def ideal(params):
    def big(m):
        return replace(m, gbw_hz=m.gbw_hz * 1e3, input_cap=1e-18, output_cap=1e-18,
                       first_stage_cap=1e-18, dc_gain=1e6)
    return replace(params, opampa=big(params.opampa), opampb=big(params.opampb),
                   opampc=big(params.opampc), photodiode_cap=1e-15, parked_cap=1e-18,
                   q_h2=1e4, ron_cin=1e-3, ron_bank=1e-3, trim_rc_4m=1e-15, trim_rc_1m=1e-15, cf_scale=1.0, cin_scale=1.0, r4_scale=1.0, r5_scale=1.0)


@pytest.mark.parametrize("range_mhz", [4, 1])
def test_ideal_prototype_bandwidth_and_notch(range_mhz):
    freqs = np.logspace(4, 8.5, 6000)
    params = ideal(tia.TiaParams())
    response = tia.transimpedance(params, range_mhz, freqs)
    assert abs(response[0]) == pytest.approx(1e4, rel=1e-3)
    assert tia.bandwidth(freqs, response) / 1e6 == pytest.approx(3.86 * range_mhz / 4, rel=5e-3)
    notch = freqs[np.argmin(np.abs(response))]
    assert notch / (range_mhz * 1e6) == pytest.approx(2.85, rel=0.01)


def test_gate_fails_when_opampb_is_as_slow_as_opampa():
    params = tia.TiaParams()
    slow = replace(params, opampb=replace(params.opampb, gbw_hz=params.opampa.gbw_hz))
    rows = loop_budget.evaluate(slow)
    assert not loop_budget.passed(rows)


def test_gate_fails_when_the_top_code_carries_too_much_c_in():
    # a trim step six times too large: the centred C_IN is unchanged, the
    # top code carries 5.1 times it
    params = replace(tia.TiaParams(), trim_step=0.3)
    rows = loop_budget.evaluate(params)
    assert not loop_budget.passed(rows)
    four = next(row for row in rows if row["range_mhz"] == 4)
    assert four["ends"][15]["outer"] < loop_budget.SPREAD_LIMIT_DEG
    assert four["worst"]["outer"][0] >= loop_budget.SPREAD_LIMIT_DEG
