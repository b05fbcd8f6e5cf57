import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import readout  # noqa: E402
from model.measure import ReadoutError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def tone_case(folder, reference_gain, test_shape):
    """Deck outputs for a 1 MHz tone; test_shape maps the ideal output to the real one."""
    step = 1e-9
    time = np.arange(0, 5e-6 + step / 2, step)
    (folder / "run.log").write_text("tone_hz = 1e6\nwindow_start_s = 3e-6\n")
    tone = np.sin(2 * math.pi * 1e6 * time)
    vd_reference = reference_gain * readout.TONE_REFERENCE_A * tone
    write_table(folder / "tone_reference.txt",
                {"time": time, "v(outp)": 0.48 + vd_reference / 2, "v(outn)": 0.48 - vd_reference / 2})
    vd = test_shape(1e4 * readout.TONE_TEST_A * tone)
    blocker = 0.03 * np.sin(2 * math.pi * 14e6 * time)
    columns = {"time": time, "v(outp)": 0.48 + vd / 2 + blocker, "v(outn)": 0.48 - vd / 2 - blocker}
    for node, amplitude in (("xdut.b1", 0.05), ("xdut.b2", -0.04), ("xdut.c1", 0.1),
                            ("xdut.c2", -0.12), ("iinp", 0.002), ("iinn", -0.003)):
        columns[f"v({node})"] = 0.48 + amplitude * np.sin(2 * math.pi * 14e6 * time)
    write_table(folder / "tone_test.txt", columns)


def test_linear_tone_reads_80_dbohm_and_no_compression(tmp_path):
    tone_case(tmp_path, 1e4, lambda v: v)
    figures = readout.run_tone(str(tmp_path), compression=True)
    assert figures["tone_dbohm"] == pytest.approx(80.0, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["peak_opampb_mv"] == pytest.approx(50.0, rel=1e-2)
    assert figures["peak_opampc_mv"] == pytest.approx(120.0, rel=1e-2)
    assert figures["peak_input_mv"] == pytest.approx(3.0, rel=1e-2)


def test_tone_that_clips_on_its_own_reports_compression(tmp_path):
    # the 20 uA tone clips at 150 mV differential even without the blocker
    tone_case(tmp_path, 1e4, lambda v: 0.15 * np.tanh(v / 0.15))
    figures = readout.run_tone(str(tmp_path), compression=True)
    assert figures["compression_db"] > 1.0
    assert figures["tone_dbohm"] < 79.0


def test_gain_rise_is_negative_compression(tmp_path):
    tone_case(tmp_path, 1e4 / 1.122, lambda v: v)
    figures = readout.run_tone(str(tmp_path), compression=True)
    assert figures["compression_db"] == pytest.approx(-1.0, abs=0.01)


def test_function_needs_its_data(tmp_path):
    (tmp_path / "run.log").write_text("tone_hz = 1e6\nwindow_start_s = 3e-6\n")
    with pytest.raises(ReadoutError):
        readout.run_tone(str(tmp_path), compression=False)


def loop_files(folder, loop, mode, margin_deg):
    """Double-injection data of a loop with one pole and a delay setting its margin.

    Both halves are injected, in antiphase or in phase, 2 in all.
    """
    freqs = np.logspace(4, 9.3, 300)
    s = 2j * math.pi * freqs
    crossing = 1e8
    lag = math.radians(90 - margin_deg)
    gain = (2 * math.pi * crossing / s) * np.exp(-s * lag / (2 * math.pi * crossing))
    # unilateral loop, driver and load both resistive and equal, so the
    # controlled source is twice the loop gain
    source = 2 * gain
    vb = 2 / (source + 2)
    ia = 2 * (1 + source) / (source + 2)
    write_table(folder / f"loop_{loop}_{mode}_voltage.txt",
                {"frequency": freqs, "vb_re": vb.real, "vb_im": vb.imag})
    write_table(folder / f"loop_{loop}_{mode}_current.txt",
                {"frequency": freqs, "ia_re": ia.real, "ia_im": ia.imag})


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
