import math
import os
import sys

import numpy as np
import pytest

from measure import readout
from measure.signals import ReadoutError


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


TONE_REFERENCE_A = 2e-6
TONE_TEST_A = 20e-6
TONE_LOG = f"tone_hz = 1e6\nwindow_start_s = 3e-6\ntone_reference_a = {TONE_REFERENCE_A}\ntone_test_a = {TONE_TEST_A}\n"


def tone_case(folder, reference_gain, test_shape):
    """Deck outputs for a 1 MHz tone; test_shape maps the ideal output to the real one."""
    step = 1e-9
    time = np.arange(0, 5e-6 + step / 2, step)
    (folder / "run.log").write_text(TONE_LOG)
    tone = np.sin(2 * math.pi * 1e6 * time)
    vd_reference = reference_gain * TONE_REFERENCE_A * tone
    write_table(folder / "tone_reference.txt",
                {"time": time, "v(outp)": 0.48 + vd_reference / 2, "v(outn)": 0.48 - vd_reference / 2})
    vd = test_shape(1e4 * TONE_TEST_A * tone)
    blocker = 0.03 * np.sin(2 * math.pi * 14e6 * time)
    columns = {"time": time, "v(outp)": 0.48 + vd / 2 + blocker, "v(outn)": 0.48 - vd / 2 - blocker}
    for node, amplitude in (("xdut.b1", 0.05), ("xdut.b2", -0.04), ("xdut.c1", 0.1),
                            ("xdut.c2", -0.12), ("iinp", 0.002), ("iinn", -0.003)):
        columns[f"v({node})"] = 0.48 + amplitude * np.sin(2 * math.pi * 14e6 * time)
    write_table(folder / "tone_test.txt", columns)


def test_linear_tone_reads_80_dbohm_and_no_compression(tmp_path):
    tone_case(tmp_path, 1e4, lambda v: v)
    figures = readout.run_compression(str(tmp_path))
    assert figures["tone_dbohm"] == pytest.approx(80.0, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["peak_opampb_mv"] == pytest.approx(50.0, rel=1e-2)
    assert figures["peak_opampc_mv"] == pytest.approx(120.0, rel=1e-2)
    assert figures["peak_input_mv"] == pytest.approx(3.0, rel=1e-2)


def test_tone_that_clips_on_its_own_reports_compression(tmp_path):
    # the 20 uA tone clips at 150 mV differential even without the blocker
    tone_case(tmp_path, 1e4, lambda v: 0.15 * np.tanh(v / 0.15))
    figures = readout.run_compression(str(tmp_path))
    assert figures["compression_db"] > 1.0
    assert figures["tone_dbohm"] < 79.0


def test_gain_rise_is_negative_compression(tmp_path):
    tone_case(tmp_path, 1e4 / 1.122, lambda v: v)
    figures = readout.run_compression(str(tmp_path))
    assert figures["compression_db"] == pytest.approx(-1.0, abs=0.01)


def test_compression_needs_its_reference(tmp_path):
    tone_case(tmp_path, 1e4, lambda v: v)
    (tmp_path / "tone_reference.txt").unlink()
    with pytest.raises(ReadoutError):
        readout.run_compression(str(tmp_path))


def injection_files(folder, loop, mode, amplifier, beta, output_resistance=0.01):
    """Double-injection data of a unilateral loop around one amplifier.

    The amplifier drives a unit load through output_resistance, and its input
    sees -beta times the load side. Both halves are injected, in antiphase or
    in phase, 2 in all, so the loop gain is amplifier * beta / (1 +
    output_resistance).
    """
    freqs = np.logspace(4, math.log10(2e9), 300)
    source = amplifier(freqs) * beta
    vb = 2 / (1 + output_resistance + source)
    ia = 2 * (1 + source) / (1 + output_resistance + source)
    vin = -beta * vb
    write_table(folder / f"loop_{loop}_{mode}_voltage.txt",
                {"frequency": freqs, "vb_re": vb.real, "vb_im": vb.imag,
                 "vin_re": vin.real, "vin_im": vin.imag})
    write_table(folder / f"loop_{loop}_{mode}_current.txt",
                {"frequency": freqs, "ia_re": ia.real, "ia_im": ia.imag})


def delayed_integrator(crossing, margin_deg, beta):
    """Amplifier whose loop crosses unity at crossing with the given margin."""
    lag = math.radians(90 - margin_deg)

    def amplifier(freqs):
        s = 2j * math.pi * freqs
        gain = (2 * math.pi * crossing * 1.01 / beta) / s
        return gain * np.exp(-s * lag / (2 * math.pi * crossing))
    return amplifier


def loop_files(folder, loop, mode, margin_deg):
    injection_files(folder, loop, mode, delayed_integrator(1e8, margin_deg, 0.5), 0.5)


def single_pole(gbw, dc_gain=1e4):
    def amplifier(freqs):
        return dc_gain / (1 + 1j * freqs * dc_gain / gbw)
    return amplifier


def stability_case(folder, amplifier=None, beta=0.4):
    for loop in "abck":
        if amplifier is None:
            loop_files(folder, loop, "diff", 60)
        else:
            injection_files(folder, loop, "diff", amplifier, beta)
    for loop in "abc":
        loop_files(folder, loop, "cm", 70)


@pytest.mark.parametrize("order", [(50, 70), (70, 50)])
def test_stability_reports_each_loop_and_worst_cmfb(tmp_path, order):
    margins = {"a": 61, "b": 55, "c": 75, "k": 48}
    for loop, value in margins.items():
        loop_files(tmp_path, loop, "diff", value)
    loop_files(tmp_path, "a", "cm", order[0])
    loop_files(tmp_path, "b", "cm", order[1])
    loop_files(tmp_path, "c", "cm", 80)
    figures = readout.run_stability(str(tmp_path))
    assert figures["pm_opampa_deg"] == pytest.approx(61, abs=0.5)
    assert figures["pm_opampb_deg"] == pytest.approx(55, abs=0.5)
    assert figures["pm_outer_deg"] == pytest.approx(48, abs=0.5)
    assert figures["pm_cmfb_deg"] == pytest.approx(50, abs=0.5)


def test_opampb_loop_reads_its_margin(tmp_path):
    loop_files(tmp_path, "b", "diff", 58)
    assert readout.run_opampb_loop(str(tmp_path))["pm_deg"] == pytest.approx(58, abs=0.5)


def test_opampb_loop_refuses_a_garbled_run(tmp_path):
    loop_files(tmp_path, "b", "diff", 58)
    current = tmp_path / "loop_b_diff_current.txt"
    lines = current.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    current.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReadoutError):
        readout.run_opampb_loop(str(tmp_path))


def test_stability_reads_crossover_and_gain_bandwidth(tmp_path):
    # 100 MHz of GBW in a loop with a feedback factor of 0.4: the loop crosses
    # at 0.4 / 1.01 of the GBW, so either figure off by 2 fails
    stability_case(tmp_path, single_pole(100e6), beta=0.4)
    figures = readout.run_stability(str(tmp_path))
    for name in ("opampa", "opampb", "opampc"):
        assert figures[f"gbw_{name}_mhz"] == pytest.approx(100, rel=0.03)
        assert figures[f"fc_{name}_mhz"] == pytest.approx(39.6, rel=0.03)
        assert figures[f"pm_{name}_deg"] == pytest.approx(90, abs=2)
    assert figures["fc_outer_mhz"] == pytest.approx(39.6, rel=0.03)
    assert "gbw_outer_mhz" not in figures


def test_stability_crossover_follows_the_loop(tmp_path):
    stability_case(tmp_path)
    figures = readout.run_stability(str(tmp_path))
    assert figures["fc_opampa_mhz"] == pytest.approx(100, rel=0.03)
    # 100 MHz crossing at a feedback factor of 0.5, behind 1 % of output resistance
    assert figures["gbw_opampa_mhz"] == pytest.approx(202, rel=0.03)


def test_stability_without_input_columns_fails(tmp_path):
    stability_case(tmp_path)
    path = tmp_path / "loop_b_diff_voltage.txt"
    table = readout.read_table(str(path))
    write_table(path, {name: table[name] for name in ("frequency", "vb_re", "vb_im")})
    with pytest.raises(ReadoutError):
        readout.run_stability(str(tmp_path))


def test_stability_garbled_or_missing_file_fails(tmp_path):
    stability_case(tmp_path)
    garbled = os.path.join(os.path.dirname(__file__), "cases", "garbled_table.txt")
    (tmp_path / "loop_c_diff_voltage.txt").write_text(open(garbled).read())
    with pytest.raises(ReadoutError):
        readout.run_stability(str(tmp_path))
    stability_case(tmp_path)
    (tmp_path / "loop_a_diff_current.txt").unlink()
    with pytest.raises(ReadoutError):
        readout.run_stability(str(tmp_path))


def test_compression_reads_the_amplitudes_that_the_deck_printed(tmp_path):
    # the same waveforms with a reference tone said to be twice as large
    tone_case(tmp_path, 1e4, lambda v: v)
    (tmp_path / "run.log").write_text(TONE_LOG.replace(f"tone_reference_a = {TONE_REFERENCE_A}",
                                                       f"tone_reference_a = {2 * TONE_REFERENCE_A}"))
    assert readout.run_compression(str(tmp_path))["compression_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("old,new", [("tone_test_a = 2e-05", "tone_test_a = 0"),
                                     ("tone_reference_a = 2e-06", "tone_reference_a = -2e-06"),
                                     ("tone_test_a = 2e-05\n", "")])
def test_compression_without_a_tone_amplitude_fails(tmp_path, old, new):
    tone_case(tmp_path, 1e4, lambda v: v)
    assert old in TONE_LOG
    (tmp_path / "run.log").write_text(TONE_LOG.replace(old, new))
    with pytest.raises(ReadoutError):
        readout.run_compression(str(tmp_path))


def test_compression_garbled_record_fails(tmp_path):
    tone_case(tmp_path, 1e4, lambda v: v)
    lines = (tmp_path / "tone_test.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "tone_test.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ReadoutError):
        readout.run_compression(str(tmp_path))


def startup_file(folder, order, settle_at):
    time = np.linspace(0, 30e-6, 1501)
    vcm = np.full_like(time, 0.432)
    cm = np.where(time < settle_at, 0.8, 0.432)
    columns = {"time": time, "v(outp)": cm, "v(outn)": cm, "v(xdut.b1)": vcm, "v(xdut.b2)": vcm,
               "v(xdut.c1)": vcm, "v(xdut.c2)": vcm, "v(xdut.xcore.vcm)": vcm}
    write_table(folder / f"startup_{order}.txt", columns)


@pytest.mark.parametrize("first,second", [(12e-6, 15e-6), (15e-6, 12e-6)])
def test_startup_takes_worse_order(tmp_path, first, second):
    (tmp_path / "run.log").write_text("ramp_end_s = 1e-05\n")
    startup_file(tmp_path, 1, first)
    startup_file(tmp_path, 0, second)
    assert readout.run_startup(str(tmp_path))["settle_us"] == pytest.approx(5.0, abs=0.05)


def test_startup_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("ramp_end_s = 1e-05\n")
    startup_file(tmp_path, 1, 12e-6)
    with pytest.raises(ReadoutError):
        readout.run_startup(str(tmp_path))


def overload_log(starts, until=None):
    until = list(until or list(starts[1:]) + [starts[-1] + 11.31e-6])
    lines = [f"pulses = {len(starts)}"]
    for k, (start, stop) in enumerate(zip(starts, until), start=1):
        lines += [f"pulse_{k}_at_s = {start}", f"pulse_{k}_end_s = {start + 0.31e-6}",
                  f"pulse_{k}_until_s = {stop}"]
    return "\n".join(lines) + "\n"


PULSES = (1e-6, 12.3e-6, 23.6e-6)


def overload_file(folder, settles, diff=True, starts=PULSES):
    """Overload record whose output leaves its window at each pulse and comes back at the given times."""
    (folder / "run.log").write_text(overload_log(starts[:len(settles)]))
    time = np.linspace(0, starts[len(settles) - 1] + 11.31e-6, 3600)
    vcm = np.full_like(time, 0.432)
    out = np.zeros_like(time, dtype=bool)
    for start, settle in zip(starts, settles):
        out |= (time >= start) & (time < settle)
    vd = np.where(out, 0.5, 0.0) if diff else np.zeros_like(time)
    bcm = vcm if diff else np.where(out, 0.8, 0.432)
    columns = {"time": time, "v(outp)": vcm + vd / 2, "v(outn)": vcm - vd / 2, "v(xdut.b1)": bcm,
               "v(xdut.b2)": bcm, "v(xdut.c1)": vcm, "v(xdut.c2)": vcm, "v(xdut.xcore.vcm)": vcm}
    write_table(folder / "overload.txt", columns)


@pytest.mark.parametrize("first,second,worst", [(3.31e-6, 14.61e-6, 2.0), (5.31e-6, 13.61e-6, 4.0)])
def test_overload_takes_worse_pulse(tmp_path, first, second, worst):
    overload_file(tmp_path, (first, second))
    figures = readout.run_overload(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(worst, abs=0.03)
    assert figures["settle_pulse_1_us"] == pytest.approx((first - 1.31e-6) * 1e6, abs=0.03)
    assert figures["settle_pulse_2_us"] == pytest.approx((second - 12.61e-6) * 1e6, abs=0.03)


@pytest.mark.parametrize("settles,worst", [((2.31e-6, 13.61e-6, 30.91e-6), 7.0),
                                           ((8.31e-6, 13.61e-6, 24.91e-6), 7.0)])
def test_overload_reads_every_pulse_of_the_reset_states(tmp_path, settles, worst):
    overload_file(tmp_path, settles)
    figures = readout.run_overload(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(worst, abs=0.03)
    assert figures["settle_pulse_3_us"] == pytest.approx((settles[2] - 23.91e-6) * 1e6, abs=0.03)


def test_overload_window_ends_at_the_pin_change_before_the_next_pulse(tmp_path):
    # the second pulse settles at 14.61 us; a pin change kicks the outputs at 23.1 us
    overload_file(tmp_path, (2.31e-6, 14.61e-6, 25e-6))
    table = readout.read_table(str(tmp_path / "overload.txt"))
    kick = (table["time"] > 23.1e-6) & (table["time"] < 23.3e-6)
    table["v(outp)"] = table["v(outp)"] + np.where(kick, 0.05, 0.0)
    write_table(tmp_path / "overload.txt", table)
    until = (12.3e-6, 23.1e-6, 23.6e-6 + 11.31e-6)
    (tmp_path / "run.log").write_text(overload_log(PULSES, until))
    figures = readout.run_overload(str(tmp_path))
    assert figures["settle_pulse_2_us"] == pytest.approx(2.0, abs=0.03)
    (tmp_path / "run.log").write_text(overload_log(PULSES))
    assert readout.run_overload(str(tmp_path))["settle_pulse_2_us"] > 10


def test_overload_sees_a_common_mode_that_stays_out(tmp_path):
    # OpampB's common mode never comes back after the second pulse: the whole window
    overload_file(tmp_path, (2e-6, 1.0), diff=False)
    assert readout.run_overload(str(tmp_path))["settle_us"] == pytest.approx(11.0, abs=0.03)


def test_overload_oscillation_that_never_ends_reads_the_whole_window(tmp_path):
    overload_file(tmp_path, (2e-6, 13e-6, 25e-6))
    table = readout.read_table(str(tmp_path / "overload.txt"))
    ring = 0.9 * np.sin(2 * math.pi * 6.4e6 * table["time"]) * (table["time"] > 23.6e-6)
    table["v(outp)"] = table["v(xdut.xcore.vcm)"] + ring / 2
    table["v(outn)"] = table["v(xdut.xcore.vcm)"] - ring / 2
    write_table(tmp_path / "overload.txt", table)
    figures = readout.run_overload(str(tmp_path))
    assert figures["settle_us"] > 10 and figures["settle_pulse_2_us"] < 1


def test_overload_missing_line_or_file_fails(tmp_path):
    overload_file(tmp_path, (2e-6, 13e-6))
    (tmp_path / "run.log").write_text(overload_log(PULSES[:2]).replace("pulse_2_at_s", "pulse_two"))
    with pytest.raises(ReadoutError):
        readout.run_overload(str(tmp_path))
    (tmp_path / "run.log").write_text(overload_log(PULSES[:3]))
    with pytest.raises(ReadoutError):
        readout.run_overload(str(tmp_path))
    (tmp_path / "run.log").write_text(overload_log(PULSES[:2]))
    (tmp_path / "overload.txt").unlink()
    with pytest.raises(ReadoutError):
        readout.run_overload(str(tmp_path))


def test_overload_pulses_out_of_order_fail(tmp_path):
    overload_file(tmp_path, (2e-6, 13e-6))
    (tmp_path / "run.log").write_text(overload_log((12.3e-6, 1e-6)))
    with pytest.raises(ReadoutError):
        readout.run_overload(str(tmp_path))
