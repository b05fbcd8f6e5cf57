import math
import os
import sys

import numpy as np
import pytest

from measure import readout
from measure.signals import ReadoutError
from test_readout import write_table  # noqa: E402

SUPPLY = 1.2
VCM = 0.48


def edge(time, at, width=4e-9):
    """0 to 1 with a linear edge centred on at, so the half-way crossing is exactly at."""
    return np.clip((time - at) / width + 0.5, 0.0, 1.0)


def edit_line(path, index, edit):
    lines = path.read_text().splitlines()
    lines[index] = edit(lines[index])
    path.write_text("\n".join(lines) + "\n")


def pin_columns(time, states):
    """Switch pins at the supply's levels; states lists (from, range_1m, code)."""
    columns = {f"v({pin})": np.zeros(len(time)) for pin in readout.SWITCH_PINS}
    for start, range_1m, code in states:
        after = time >= start
        columns["v(sel1m)"][after] = SUPPLY * range_1m
        columns["v(park1m)"][after] = SUPPLY * (not range_1m)
        for k in range(4):
            columns[f"v(trim{k})"][after] = SUPPLY * ((code >> k) & 1)
    columns["v(vdd)"] = np.full(len(time), SUPPLY)
    return columns


# function bench: 1 MHz tone, window from 5 us, ready at 4.2 us

def function_case(folder, ready=None, code=6, shown_code=6, range_1m=0, gain=1e4):
    step = 2e-9
    time = np.arange(0, 8e-6 + step / 2, step)
    (folder / "run.log").write_text(
        f"trim_code = {code}\ntone_hz = 1e6\ntone_test_a = 2e-05\nwindow_start_s = 5e-6\nrange_1m = {range_1m}\n")
    vd = gain * 20e-6 * np.sin(2 * math.pi * 1e6 * time)
    blocker = 0.03 * np.sin(2 * math.pi * 14e6 * time)
    columns = {"time": time, "v(outp)": VCM + vd / 2 + blocker, "v(outn)": VCM - vd / 2 - blocker,
               "v(ready)": edge(time, 4.2e-6) if ready is None else ready(time)}
    columns.update(pin_columns(time, [(0.3e-6, range_1m, shown_code)]))
    write_table(folder / "tone_test.txt", columns)


def test_function_reads_the_tone_and_ready(tmp_path):
    function_case(tmp_path)
    figures = readout.run_function(str(tmp_path))
    assert figures["tone_dbohm"] == pytest.approx(80.0, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(4.2, abs=1e-3)


def test_function_reads_a_gain_of_half(tmp_path):
    function_case(tmp_path, gain=5e3)
    assert readout.run_function(str(tmp_path))["tone_dbohm"] == pytest.approx(80.0 - 6.02, abs=1e-2)


def test_function_in_the_1m_range(tmp_path):
    function_case(tmp_path, code=9, shown_code=9, range_1m=1)
    assert readout.run_function(str(tmp_path))["tone_dbohm"] == pytest.approx(80.0, abs=1e-3)


@pytest.mark.parametrize("ready", [
    lambda t: edge(t, 5.5e-6),                         # after the window start
    lambda t: np.zeros(len(t)),                        # never
    lambda t: edge(t, 2e-6) - edge(t, 3e-6) + edge(t, 4.2e-6),  # twice
    lambda t: edge(t, 4.2e-6) - edge(t, 7e-6),         # drops in the window
    lambda t: np.ones(len(t)),                         # high from the start
])
def test_function_refuses_a_bad_ready(tmp_path, ready):
    function_case(tmp_path, ready=ready)
    with pytest.raises(ReadoutError):
        readout.run_function(str(tmp_path))


@pytest.mark.parametrize("code, shown_code, range_1m", [(6, 9, 0), (6, 7, 0), (9, 6, 1)])
def test_function_refuses_pins_that_differ_from_the_code(tmp_path, code, shown_code, range_1m):
    function_case(tmp_path, code=code, shown_code=shown_code, range_1m=range_1m)
    with pytest.raises(ReadoutError):
        readout.run_function(str(tmp_path))


def test_function_refuses_the_wrong_range_on_the_pins(tmp_path):
    function_case(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("range_1m = 0", "range_1m = 1"))
    with pytest.raises(ReadoutError):
        readout.run_function(str(tmp_path))


def test_function_needs_ready_and_its_log(tmp_path):
    function_case(tmp_path)
    edit_line(tmp_path / "tone_test.txt", 0, lambda line: line.replace("v(ready)", "v(other)"))
    with pytest.raises(ReadoutError):
        readout.run_function(str(tmp_path))
    function_case(tmp_path)
    (tmp_path / "run.log").write_text("tone_hz = 1e6\nwindow_start_s = 5e-6\nrange_1m = 0\n")
    with pytest.raises(ReadoutError):
        readout.run_function(str(tmp_path))


def test_function_refuses_a_garbled_record(tmp_path):
    function_case(tmp_path)
    edit_line(tmp_path / "tone_test.txt", 100, lambda line: line.replace("e", "x", 1))
    with pytest.raises(ReadoutError):
        readout.run_function(str(tmp_path))


def test_ready_time_interpolates_the_edge():
    time = np.linspace(0, 20e-6, 2001)
    assert readout.ready_time(time, edge(time, 13.53e-6, 20e-9)) == pytest.approx(13.53e-6, abs=1e-10)
    assert readout.ready_time(time, 1.2 * edge(time, 13.53e-6, 20e-9), high=1.2) == pytest.approx(13.53e-6,
                                                                                              abs=1e-10)


# range change: requests at 5, 15, 25 and 35 us, record to 45 us; the break
# comes 0.1 us after each request and the new state one clock later

REQUESTS = (5e-6, 15e-6, 25e-6, 35e-6)
BREAK_AFTER = 0.1e-6
START_CODE, NEW_CODE = 2, 13


TONE_HZ, BLOCKER_HZ = 1e6, 14e6


def range_case(folder, settles, cm_settles=(0, 0, 0, 0), readies=(8e-6, 8e-6, 2e-6, 2e-6), log_extra="",
               signal=True):
    step = 5e-9
    time = np.arange(0, 45e-6 + step / 2, step)
    names = [name for name, _ in readout.TRANSITIONS]
    lines = [f"change_{name}_s = {at}" for name, at in zip(names, REQUESTS)]
    lines += [f"trim_code = {START_CODE}", f"word_new = {NEW_CODE}"]
    lines += [f"tone_hz = {TONE_HZ}", f"blocker_hz = {BLOCKER_HZ}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + log_extra)

    states = [(0.6e-6, 0, START_CODE)]
    ready = edge(time, 3e-6)
    vd = np.zeros(len(time))
    cm_c = np.zeros(len(time))
    codes = (START_CODE, NEW_CODE, START_CODE, NEW_CODE)
    for request, (_, range_mhz), code, settle, cm_settle, ready_after in zip(
            REQUESTS, readout.TRANSITIONS, codes, settles, cm_settles, readies):
        broken = request + BREAK_AFTER
        states.append((broken, 0, 0))
        states.append((broken + 50e-9, range_mhz == 1, code))
        ready = ready - edge(time, broken) + edge(time, broken + ready_after)
        vd[(time >= broken) & (time < broken + settle)] = 0.1
        cm_c[(time >= broken) & (time < broken + cm_settle)] = 0.05
        if signal:
            # the steady response of each state: another gain and phase after every change
            after = time >= broken
            gain = 0.2 if range_mhz == 4 else 0.14
            vd[after] = np.where(time[after] < broken + settle, 0.1, 0.0) + 0.001 * code
            vd[after] += gain * np.sin(2 * math.pi * TONE_HZ * time[after] + range_mhz)
            vd[after] += 0.03 * np.cos(2 * math.pi * BLOCKER_HZ * time[after] + code)
    columns = {"time": time, "v(outp)": VCM + vd / 2, "v(outn)": VCM - vd / 2,
               "v(xdut.b1)": np.full(len(time), VCM + 0.01), "v(xdut.b2)": np.full(len(time), VCM + 0.01),
               "v(xdut.c1)": VCM + cm_c, "v(xdut.c2)": VCM + cm_c,
               "v(xdut.xcore.vcm)": np.full(len(time), VCM), "v(ready)": ready}
    columns.update(pin_columns(time, states))
    write_table(folder / "range_change.txt", columns)


def test_range_change_reads_each_transition(tmp_path):
    range_case(tmp_path, settles=(3e-6, 1e-6, 0.5e-6, 0.25e-6))
    figures = readout.run_range_change(str(tmp_path))
    for (name, _), settle, ready in zip(readout.TRANSITIONS, (3, 1, 0.5, 0.25), (8, 8, 2, 2)):
        # the first sample after the edge is where the switch is seen
        assert figures[f"settle_{name}_us"] == pytest.approx(settle, abs=0.011)
        assert figures[f"ready_{name}_us"] == pytest.approx(ready, abs=0.011)


@pytest.mark.parametrize("vd_settle, cm_settle", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_range_change_waits_for_the_last_output(tmp_path, vd_settle, cm_settle):
    range_case(tmp_path, settles=(vd_settle, 0, 0, 0), cm_settles=(cm_settle, 0, 0, 0))
    assert readout.run_range_change(str(tmp_path))["settle_4m_to_1m_us"] == pytest.approx(2.0, abs=0.011)


def test_range_change_never_settled_is_the_whole_segment(tmp_path):
    range_case(tmp_path, settles=(20e-6, 0, 0, 0))
    figures = readout.run_range_change(str(tmp_path))
    assert figures["settle_4m_to_1m_us"] == pytest.approx(10.0 - BREAK_AFTER * 1e6, abs=0.011)


def test_range_change_refuses_a_ready_that_stays_low(tmp_path):
    range_case(tmp_path, settles=(1e-6, 1e-6, 1e-6, 1e-6), readies=(8e-6, 12e-6, 2e-6, 2e-6))
    with pytest.raises(ReadoutError):
        readout.run_range_change(str(tmp_path))


def test_range_change_refuses_the_wrong_word(tmp_path):
    range_case(tmp_path, settles=(1e-6, 1e-6, 1e-6, 1e-6), log_extra=f"word_new = {NEW_CODE - 1}\n")
    with pytest.raises(ReadoutError):
        readout.run_range_change(str(tmp_path))


def test_range_change_needs_every_request(tmp_path):
    range_case(tmp_path, settles=(1e-6, 1e-6, 1e-6, 1e-6))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("change_trim_1m_s", "change_trim_s"))
    with pytest.raises(ReadoutError):
        readout.run_range_change(str(tmp_path))


def test_range_change_refuses_a_garbled_record(tmp_path):
    range_case(tmp_path, settles=(1e-6, 1e-6, 1e-6, 1e-6))
    edit_line(tmp_path / "range_change.txt", 400, lambda line: " ".join(line.split()[:-2]))
    with pytest.raises(ReadoutError):
        readout.run_range_change(str(tmp_path))


def test_switch_edge_finds_the_break():
    time = np.arange(0, 2e-6, 5e-9)
    table = {"time": time, **pin_columns(time, [(0, 0, 5), (1.2e-6, 0, 0), (1.25e-6, 1, 5)])}
    assert readout.switch_edge(table, 1e-6) == pytest.approx(1.2e-6, abs=5e-9)
    with pytest.raises(ReadoutError):
        readout.switch_edge(table, 1.5e-6)


def test_range_change_with_a_flat_output_reads_the_same(tmp_path):
    range_case(tmp_path, settles=(3e-6, 1e-6, 0.5e-6, 0.25e-6), signal=False)
    figures = readout.run_range_change(str(tmp_path))
    assert figures["settle_4m_to_1m_us"] == pytest.approx(3.0, abs=0.011)


def test_range_change_settling_into_the_fit_is_the_whole_segment(tmp_path):
    # 7 us of a 10 us segment reaches into the last 4 us, where the steady response is fitted
    range_case(tmp_path, settles=(7e-6, 0, 0, 0))
    assert readout.run_range_change(str(tmp_path))["settle_4m_to_1m_us"] == pytest.approx(
        10.0 - BREAK_AFTER * 1e6, abs=0.011)


def test_range_change_needs_its_signal_frequencies(tmp_path):
    range_case(tmp_path, settles=(1e-6, 1e-6, 1e-6, 1e-6))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("blocker_hz", "blocker"))
    with pytest.raises(ReadoutError):
        readout.run_range_change(str(tmp_path))
