import math
import os

import numpy as np
import pytest

from measure.signals import (ReadoutError, crossover, gain_bandwidth, middlebrook, peak_deviation,
                           phase_margin, read_log_value, read_table, settle_time, tone_amplitude)

CASES = os.path.join(os.path.dirname(__file__), "cases")


# tone read-out

def test_tone_amplitude_rejects_blocker():
    step = 1e-9
    time = np.arange(0, 5e-6 + step / 2, step)
    signal = 0.2 * np.sin(2 * math.pi * 1e6 * time + 0.3) + 0.05 * np.sin(2 * math.pi * 14e6 * time) + 0.48
    assert tone_amplitude(time, signal, 1e6, 3e-6) == pytest.approx(0.2, rel=1e-6)


def test_tone_amplitude_is_peak_not_rms_or_peak_to_peak():
    step = 1e-9
    time = np.arange(0, 3e-6 + step / 2, step)
    signal = 0.1 * np.cos(2 * math.pi * 1e6 * time)
    value = tone_amplitude(time, signal, 1e6, 1e-6)
    assert value == pytest.approx(0.1, rel=1e-6)
    assert abs(value - 0.2) > 0.05 and abs(value - 0.0707) > 0.01


def test_tone_amplitude_rejects_uneven_steps():
    time = np.cumsum(np.r_[0, np.full(999, 1e-9), np.full(1000, 2e-9)])
    with pytest.raises(ReadoutError):
        tone_amplitude(time, np.zeros_like(time), 1e6, 0)


def test_tone_amplitude_needs_a_whole_period():
    time = np.arange(0, 1.5e-6, 1e-9)
    with pytest.raises(ReadoutError):
        tone_amplitude(time, np.zeros_like(time), 1e6, 1e-6)


def test_peak_deviation_takes_window_only():
    signal = np.r_[np.full(10, 5.0), 0.4 + 0.03 * np.sin(np.linspace(0, 2 * math.pi, 101))]
    assert peak_deviation(signal, 101) == pytest.approx(0.03, rel=1e-3)


# loop gain and margin

def two_pole_loop(freqs, gain, p1, p2, sign=1.0):
    s = 2j * math.pi * freqs
    return sign * gain / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def two_pole_crossing(gain, p1, p2):
    """Unity-gain frequency of gain / ((1 + jf/p1)(1 + jf/p2)), from the quadratic in f^2."""
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def test_phase_margin_of_two_pole_loop():
    freqs = np.logspace(3, 10, 4000)
    loop = two_pole_loop(freqs, 1000, 1e5, 2e8)
    crossing = two_pole_crossing(1000, 1e5, 2e8)
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 2e8))
    assert expected == pytest.approx(65.6, abs=0.1)
    assert phase_margin(freqs, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_of_a_low_margin_loop():
    # second pole under the crossing: about 18 deg, which a factor of two in
    # the pole or a swapped sign would move far outside the tolerance
    freqs = np.logspace(3, 10, 4000)
    loop = two_pole_loop(freqs, 1e4, 1e4, 1e7)
    crossing = two_pole_crossing(1e4, 1e4, 1e7)
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e7))
    assert expected == pytest.approx(18.0, abs=0.1)
    assert phase_margin(freqs, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_sign_of_feedback_matters():
    freqs = np.logspace(3, 10, 4000)
    negative = phase_margin(freqs, two_pole_loop(freqs, 1000, 1e5, 2e8))
    positive = phase_margin(freqs, two_pole_loop(freqs, 1000, 1e5, 2e8, sign=-1.0))
    assert positive == pytest.approx(negative - 180, abs=0.5)


def test_phase_margin_uses_highest_crossing():
    freqs = np.logspace(3, 10, 4000)
    s = 2j * math.pi * freqs
    # band-pass loop: rises through unity, then falls through it
    loop = 10 * (s / (2 * math.pi * 1e6)) / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * 1e8)) ** 2)
    margin = phase_margin(freqs, loop)
    falling = np.nonzero((np.abs(loop[:-1]) >= 1) & (np.abs(loop[1:]) < 1))[0][-1]
    assert freqs[falling] > 1e8
    assert margin < 90


def test_phase_margin_without_crossing_fails():
    freqs = np.logspace(3, 9, 100)
    with pytest.raises(ReadoutError):
        phase_margin(freqs, 0.5 / (1 + 1j * freqs / 1e6))


def test_crossover_takes_highest_falling_crossing():
    freqs = np.logspace(3, 10, 4000)
    loop = two_pole_loop(freqs, 1000, 1e5, 2e8)
    assert crossover(freqs, loop) == pytest.approx(two_pole_crossing(1000, 1e5, 2e8), rel=1e-3)


def test_gain_bandwidth_reads_the_plateau_not_the_second_pole():
    freqs = np.logspace(3, 10, 400)
    amplifier = two_pole_loop(freqs, 1e4, 1e4, 2e8)
    assert gain_bandwidth(freqs, amplifier) == pytest.approx(1e8, rel=0.02)


def test_gain_bandwidth_of_flat_gain_fails():
    freqs = np.logspace(3, 9, 100)
    with pytest.raises(ReadoutError):
        gain_bandwidth(freqs, np.full(100, 50.0))


def test_middlebrook_recovers_return_ratio():
    # unilateral loop: source -A vb behind Zd drives load Zl
    freqs = np.logspace(4, 9, 50)
    s = 2j * math.pi * freqs
    gain = 1e4 / (1 + s / (2 * math.pi * 1e4))
    driver = 200 + 0 * s
    load = 1 / (s * 2e-12) + 5e3
    expected = gain * load / (load + driver)
    # per half, unit injection; both halves add up to 2
    delta = gain * load + driver + load
    vb = 2 * load / delta
    ia = 2 * (1 + gain) * load / delta
    assert np.allclose(middlebrook(vb, ia), expected, rtol=1e-9)


def test_middlebrook_rejects_degenerate_data():
    with pytest.raises(ReadoutError):
        middlebrook(np.zeros(3), np.ones(3))


# settling

def test_settle_time_last_excursion():
    time = np.linspace(0, 30e-6, 3001)
    cm = np.where(time < 14e-6, 0.1, 0.001)
    vd = np.where(time < 12e-6, 0.05, 0.0)
    assert settle_time(time, [cm, vd], [0.02, 0.025], 10e-6) == pytest.approx(4e-6, abs=2e-8)
    assert settle_time(time, [vd, cm], [0.025, 0.02], 10e-6) == pytest.approx(4e-6, abs=2e-8)


def test_settle_time_refuses_mismatched_lengths():
    time = np.linspace(0, 30e-6, 301)
    quiet = np.zeros_like(time)
    with pytest.raises(ReadoutError):
        settle_time(time, [quiet, quiet], [0.02], 10e-6)
    with pytest.raises(ReadoutError):
        settle_time(time, [quiet[:-1]], [0.02], 10e-6)


def test_settle_time_never_settled_is_whole_run():
    time = np.linspace(0, 30e-6, 301)
    stuck = np.full_like(time, 0.4)
    assert settle_time(time, [stuck], [0.02], 10e-6) == pytest.approx(20e-6)


def test_settle_time_output_latched_at_rail_is_not_settled():
    # reaches its own final value at once, but far from vcm
    time = np.linspace(0, 30e-6, 301)
    latched = np.full_like(time, 1.08 - 0.45)
    assert settle_time(time, [latched], [0.02], 10e-6) == pytest.approx(20e-6)


# files

def test_read_table_rejects_garbled_file():
    with pytest.raises(ReadoutError):
        read_table(os.path.join(CASES, "garbled_table.txt"))


def test_read_table_rejects_short_file():
    with pytest.raises(ReadoutError):
        read_table(os.path.join(CASES, "short_table.txt"))


def test_read_table_missing_file():
    with pytest.raises(ReadoutError):
        read_table(os.path.join(CASES, "no_such_file.txt"))


def test_read_log_value_takes_last(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tone_hz = 1e6\nother = 2\ntone_hz = 2.5e5\n")
    assert read_log_value(str(log), "tone_hz") == 2.5e5
    with pytest.raises(ReadoutError):
        read_log_value(str(log), "window_start_s")
