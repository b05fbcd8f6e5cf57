import math
from dataclasses import replace

import numpy as np
import pytest

from model import filter as model
from model import transient
from model.filter import Filter, Opamp

KT4 = 4 * 1.380649e-23 * 300.15


def fast(gbw=1e15, **extra):
    return Opamp(dc_gain=1e9, gbw_hz=gbw, second_pole_hz=1e17, **extra)


def simple(**changes):
    values = dict(rf=10e3, cf=[(1e-12, 0.0)], r1=20e3, r2=5e3, r3=5e3, r4=20e3, r5=30e3,
                  c1=[(2e-12, 0.0)], c2=[(2e-12, 0.0)], c3=[(3e-12, 0.0)], cin=[(30e-12, 0.0)],
                  opampa=fast(), opampb=fast(), opampc=fast(), photodiode_cap=1e-18,
                  demod_resistance=1e-3, temp_c=27.0)
    values.update(changes)
    return Filter(**values)


def by_hand(f, hz):
    """A, H2 and T of simple() with ideal op-amps, written out from the schematic."""
    s = 2j * math.pi * hz
    a = f.rf / (1 + s * f.rf * 1e-12)
    h2 = ((s * s * 2e-12 * 3e-12 + s * 2e-12 / f.r4 + 1 / (f.r2 * f.r5))
          / (s * s * 2e-12 * 2e-12 + s * 2e-12 / f.r1 + 1 / (f.r2 * f.r3)))
    h = s * 30e-12 * h2
    return a, h2, a / (1 + a * h)


@pytest.mark.parametrize("hz", [1e5, 3e6, 2e7])
def test_a_h_and_t_match_the_hand_computed_case(hz):
    f = simple()
    a, h2, t = by_hand(f, hz)
    assert model.tia_a(f, [hz])[0] == pytest.approx(a, rel=1e-5)
    assert model.biquad_h2(f, [hz])[0] == pytest.approx(h2, rel=1e-5)
    assert model.feedback_h(f, [hz])[0] == pytest.approx(2j * math.pi * hz * 30e-12 * h2, rel=1e-5)
    assert model.transimpedance(f, [hz])[0] == pytest.approx(t, rel=1e-5)


def test_python_control_transfer_functions_match_the_hand_computed_case():
    f = simple()
    a, h, t = model.ideal(f)
    hz = 3e6
    hand_a, hand_h2, hand_t = by_hand(f, hz)
    s = 2j * math.pi * hz
    assert a(s) == pytest.approx(hand_a, rel=1e-9)
    assert h(s) == pytest.approx(s * 30e-12 * hand_h2, rel=1e-9)
    assert t(s) == pytest.approx(hand_t, rel=1e-6)


def test_passband_is_plus_rf_and_crossed_c_in_feeds_back_negative():
    f = simple()
    t = model.transimpedance(f, [1e3])[0]
    assert t.real == pytest.approx(10e3, rel=1e-3)
    # with C_IN's sign reversed the loop would add current, not remove it
    assert abs(model.transimpedance(f, [2e7])[0]) < abs(model.tia_a(f, [2e7])[0])


def test_finite_gbw_of_opampa_lowers_the_passband_edge():
    ideal = simple()
    slow = simple(opampa=Opamp(dc_gain=3000, gbw_hz=20e6, second_pole_hz=60e6))
    hz = 2e6
    assert abs(model.transimpedance(slow, [hz])[0]) != pytest.approx(abs(model.transimpedance(ideal, [hz])[0]), rel=0.01)
    assert abs(model.transimpedance(slow, [1e3])[0]) == pytest.approx(10e3, rel=1e-3)


def test_opamp_transfer_has_its_dc_gain_gbw_and_second_pole():
    opamp = Opamp(dc_gain=1000, gbw_hz=100e6, second_pole_hz=200e6)
    assert abs(opamp.gain([1.0])[0]) == pytest.approx(1000, rel=1e-6)
    assert abs(opamp.gain([10e6])[0]) * 10e6 == pytest.approx(100e6 / math.hypot(1, 10e6 / 200e6), rel=1e-3)
    # at the second pole its phase adds 45 deg to the first pole's 90
    assert math.degrees(np.angle(opamp.gain([200e6])[0])) == pytest.approx(-90 - 45, abs=0.1)
    with_zero = replace(opamp, zero_hz=200e6, third_pole_hz=400e6)
    assert abs(with_zero.gain([200e6])[0]) == pytest.approx(abs(opamp.gain([200e6])[0]) * math.sqrt(2) / math.hypot(1, 0.5), rel=1e-6)


def test_attenuation_reads_passband_over_the_stop_band():
    f = simple()
    z = np.abs(model.transimpedance(f, [1e5, 5e6]))
    assert model.attenuation_db(f, 5, 1e6) == pytest.approx(20 * math.log10(z[0] / z[1]), abs=1e-9)


def test_rf_thermal_noise_reaches_the_output_at_low_frequency():
    f = simple()
    density = model.output_noise(f, [1e3])[0]
    # both sides' Rf, each 4kT/Rf into Rf
    assert density == pytest.approx(math.sqrt(2 * KT4 * f.rf), rel=0.02)


def test_opampa_noise_appears_at_the_output_with_unity_noise_gain():
    noisy = fast(noise_freqs=np.array([1.0, 1e9]), noise_density=np.array([1e-6, 1e-6]))
    f = simple(opampa=noisy, rf=1e-3)
    assert model.output_noise(f, [10.0])[0] == pytest.approx(1e-6, rel=0.02)


def test_noise_referred_to_input_is_near_rf_alone_for_a_quiet_biquad():
    f = simple(r1=1e12, r2=1e12, r3=1e12, r4=1e12, r5=1e12)
    expected = math.sqrt(2 * KT4 / f.rf * 1e4) * 1e9
    assert model.input_noise_na(f, low_hz=1.0, high_hz=1e4, reference_hz=1e3) == pytest.approx(expected, rel=0.01)


def test_small_tone_in_time_matches_the_frequency_response():
    f = simple(opampa=Opamp(3000, 40e6, 100e6, swing_v=0.3), opampb=Opamp(2000, 200e6, 400e6, swing_v=0.3),
               opampc=Opamp(2000, 100e6, 300e6, swing_v=0.3), photodiode_cap=10e-12, demod_resistance=100.0)
    gain, _ = transient.tone_gain(f, 1e6, 1e-6)
    assert gain == pytest.approx(abs(model.transimpedance(f, [1e6])[0]), rel=5e-3)


def test_a_small_swing_compresses_the_tone_and_a_large_one_does_not():
    def with_swing(volts):
        return simple(opampa=Opamp(3000, 40e6, 100e6, swing_v=volts), opampb=Opamp(2000, 200e6, 400e6, swing_v=volts),
                      opampc=Opamp(2000, 100e6, 300e6, swing_v=volts), photodiode_cap=10e-12, demod_resistance=100.0)
    tight, _, _ = transient.compression_db(with_swing(0.06), 4e6, 100e-6, 3.5)
    loose, _, _ = transient.compression_db(with_swing(2.0), 4e6, 100e-6, 3.5)
    assert tight > 1.0
    assert abs(loose) < 0.05


def test_limiter_is_linear_below_and_flat_above_its_level():
    assert transient.limit(0.01, 1.0)[0] == pytest.approx(0.01, rel=1e-9)
    assert transient.limit(10.0, 1.0)[0] == pytest.approx(1.0, rel=1e-6)
    assert transient.limit(-10.0, 1.0)[0] == pytest.approx(-1.0, rel=1e-6)
    # the measured swing sits where the gain error is 10 %
    knee = transient.KNEE
    ratio = knee / 0.9
    assert transient.limit(ratio, 1.0)[0] == pytest.approx(knee, rel=1e-6)
