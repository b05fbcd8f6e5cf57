#!/usr/bin/env python3
"""Read-outs of the TIA testbenches: tone transimpedance, loop margins and settling.

Each subcommand reads the files that its deck wrote in $SIGNOFF_DIR (or the
folder given) and prints figures as "name = value". Anything missing or
malformed raises, so the bench fails instead of printing a figure.
"""

import argparse
import math
import os
import sys

import numpy as np

from measure.signals import (ReadoutError, crossover, gain_bandwidth, middlebrook,
                             peak_deviation, phase_margin, read_log_value, read_table,
                             settle_time, tone_amplitude)

# settling windows of the start-up row, used by every settling figure
CM_WINDOW_V = 20e-3
DIFF_WINDOW_V = 25e-3
SETTLE_LIMITS = (CM_WINDOW_V,) * 3 + (DIFF_WINDOW_V,)
SWITCH_PINS = ("sel1m", "park1m", "trim0", "trim1", "trim2", "trim3")

# steady response of the range-change run, fitted over each segment's last 4 us
FIT_SPAN_S = 4e-6

# Range-change sequence of benches/range_change.sp: name and range after it
TRANSITIONS = (("4m_to_1m", 1), ("trim_1m", 1), ("1m_to_4m", 4), ("trim_4m", 4))


def _vd(table, positive, negative):
    return table[f"v({positive})"] - table[f"v({negative})"]


def _column(table, name):
    if name not in table:
        raise ReadoutError(f"record has no {name} column")
    return table[name]


def _tone_current(log, name):
    """Differential tone current that the deck printed, which must be positive."""
    current = read_log_value(log, name)
    if not current > 0:
        raise ReadoutError(f"{log}: {name} = {current} is no tone")
    return current


def _crossings(time, signal, threshold):
    """Times at which signal crosses threshold, rising and falling, interpolated."""
    above = np.asarray(signal, dtype=float) > threshold
    rising, falling = [], []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        v0, v1 = signal[k] - threshold, signal[k + 1] - threshold
        at = time[k] + (time[k + 1] - time[k]) * v0 / (v0 - v1)
        (rising if above[k + 1] else falling).append(float(at))
    return rising, falling


def ready_time(time, ready, high=1.0):
    """Time at which ready rose after reset; it must rise exactly once and stay high.

    ready swings from 0 to high. A ready that is high from the start, never
    rises, rises twice or ends low raises.
    """
    time = np.asarray(time, dtype=float)
    ready = np.asarray(ready, dtype=float)
    if len(time) != len(ready) or len(time) < 2:
        raise ReadoutError("ready record is empty or misaligned")
    threshold = 0.5 * high
    if ready[0] > threshold:
        raise ReadoutError("ready is high at the start of the record")
    rising, falling = _crossings(time, ready, threshold)
    if not rising:
        raise ReadoutError("ready never rises")
    if len(rising) > 1 or falling:
        raise ReadoutError(f"ready toggles: rises at {rising}, falls at {falling}")
    return rising[0]


def window_after_ready(time, ready, start, high=1.0):
    """Start of the read-out window, which must not begin before ready has risen."""
    rise = ready_time(time, ready, high)
    if rise > start:
        raise ReadoutError(f"ready rises at {rise:.4g} s, after the window start at {start:.4g} s")
    return start, rise


def pin_code(table, index):
    """Range bit, park bit and trim code on the pins at one sample, at half the supply."""
    supply = _column(table, "v(vdd)")[index]
    bits = {pin: bool(_column(table, f"v({pin})")[index] > 0.5 * supply) for pin in SWITCH_PINS}
    code = sum(1 << k for k in range(4) if bits[f"trim{k}"])
    return bits["sel1m"], bits["park1m"], code


def check_pins(table, index, range_1m, code):
    """Raise unless the pins show the range (sel1m high, park1m low for 1 MHz) and the code."""
    sel1m, park1m, applied = pin_code(table, index)
    if sel1m != range_1m or park1m == range_1m or applied != code:
        raise ReadoutError(f"pins show sel1m {sel1m:d}, park1m {park1m:d}, trim {applied}; "
                           f"expected range_1m {range_1m:d} and trim {code}")


def run_function(folder):
    """Tone transimpedance in the window after ready, with ready's time and the pins checked."""
    log = os.path.join(folder, "run.log")
    frequency = read_log_value(log, "tone_hz")
    amplitude = _tone_current(log, "tone_test_a")
    start = read_log_value(log, "window_start_s")
    code = read_log_value(log, "trim_code")
    range_1m = read_log_value(log, "range_1m")
    if code != int(code) or not 0 <= code <= 15 or range_1m not in (0, 1):
        raise ReadoutError(f"trim_code {code} or range_1m {range_1m} is not a pin state")
    test = read_table(os.path.join(folder, "tone_test.txt"))
    time = test["time"]
    start, rise = window_after_ready(time, _column(test, "v(ready)"), start)
    check_pins(test, int(np.searchsorted(time, start)), bool(range_1m), int(code))
    check_pins(test, -1, bool(range_1m), int(code))
    gain = tone_amplitude(time, _vd(test, "outp", "outn"), frequency, start) / amplitude
    return {"tone_dbohm": 20 * math.log10(gain), "ready_us": rise * 1e6}


def switch_edge(table, after):
    """First sample time after the given time at which any switch pin changes its logic level."""
    time = table["time"]
    supply = _column(table, "v(vdd)")
    begin = int(np.searchsorted(time, after))
    if begin >= len(time) - 1:
        raise ReadoutError(f"record ends before {after:.4g} s")
    moved = np.zeros(len(time) - begin, dtype=bool)
    for pin in SWITCH_PINS:
        high = _column(table, f"v({pin})")[begin:] > 0.5 * supply[begin:]
        moved |= high != high[0]
    if not np.any(moved):
        raise ReadoutError(f"no switch pin moves after {after:.4g} s")
    return float(time[begin + int(np.argmax(moved))])


def steady_signal(time, signal, frequencies, span):
    """Least-squares fit of sinusoids at the given frequencies over the last span.

    No constant is fitted, so a differential output that stays away from
    zero is still seen by the start-up row's window.
    """
    time = np.asarray(time, dtype=float)
    window = time >= time[-1] - span
    if np.count_nonzero(window) < 4 * len(frequencies):
        raise ReadoutError(f"too few samples in the last {span:.3g} s to fit the signal")
    def basis(at):
        columns = []
        for frequency in frequencies:
            columns += [np.cos(2 * math.pi * frequency * at), np.sin(2 * math.pi * frequency * at)]
        return np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis(time[window]), np.asarray(signal, dtype=float)[window], rcond=None)
    return basis(time) @ weights


def settle_after_switching(table, start, end, frequencies=(), fit_span=None):
    """Time from start until every op-amp output is back in its start-up window, before end.

    The windows are those of the start-up row. With a signal present the
    differential output is taken less its steady response, a sinusoid at
    each of the frequencies fitted over the segment's last
    fit_span; a settling that reaches into that span counts as the whole
    segment. An output still out at end counts as the whole segment.
    """
    time = table["time"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ReadoutError(f"no samples from {start:.4g} to {end:.4g} s")
    deviations = [d[inside] for d in _op_amp_deviations(table)]
    if frequencies:
        if not 0 < fit_span < end - start:
            raise ReadoutError(f"fit span {fit_span} does not fit the segment")
        deviations[-1] = deviations[-1] - steady_signal(time[inside], deviations[-1], frequencies, fit_span)
    settle = settle_time(time[inside], deviations, SETTLE_LIMITS, start)
    if frequencies and settle > end - fit_span - start:
        return float(end - start)
    return settle


def rise_after(time, signal, after, threshold=0.5):
    """First rising crossing of threshold after the given time."""
    rising, _ = _crossings(time, signal, threshold)
    later = [t for t in rising if t > after]
    if not later:
        raise ReadoutError(f"no rise after {after:.4g} s")
    return later[0]


def run_range_change(folder):
    """Settling and ready after each request of the range-change sequence.

    Each segment runs from its request to the next one (the last to the end
    of the record). Time counts from the first switch edge, the break of
    break-before-make, so it includes the clock that every switch is open.
    """
    log = os.path.join(folder, "run.log")
    table = read_table(os.path.join(folder, "range_change.txt"))
    time = table["time"]
    requests = [read_log_value(log, f"change_{name}_s") for name, _ in TRANSITIONS]
    if any(b <= a for a, b in zip(requests, requests[1:])) or requests[-1] >= time[-1]:
        raise ReadoutError(f"requests out of order or after the record: {requests}")
    frequencies = tuple(read_log_value(log, name) for name in ("tone_hz", "blocker_hz"))
    start_code = read_log_value(log, "trim_code")
    new_code = read_log_value(log, "word_new")
    codes = (start_code, new_code, start_code, new_code)
    ready = _column(table, "v(ready)")
    before = time < requests[0]
    ready_time(time[before], ready[before])
    ends = requests[1:] + [float(time[-1])]
    figures = {}
    for (name, range_mhz), request, end, code in zip(TRANSITIONS, requests, ends, codes):
        edge = switch_edge(table, request)
        if edge >= end:
            raise ReadoutError(f"{name}: the switches move only after the segment")
        check_pins(table, int(np.searchsorted(time, end)) - 1, range_mhz == 1, int(code))
        rise = rise_after(time, ready, edge)
        if rise >= end:
            raise ReadoutError(f"{name}: ready does not rise within the segment")
        figures[f"settle_{name}_us"] = settle_after_switching(table, edge, end, frequencies, FIT_SPAN_S) * 1e6
        figures[f"ready_{name}_us"] = (rise - edge) * 1e6
    return figures


def run_compression(folder):
    log = os.path.join(folder, "run.log")
    frequency = read_log_value(log, "tone_hz")
    start = read_log_value(log, "window_start_s")
    test_current = _tone_current(log, "tone_test_a")
    reference_current = _tone_current(log, "tone_reference_a")
    test = read_table(os.path.join(folder, "tone_test.txt"))
    gain_test = tone_amplitude(test["time"], _vd(test, "outp", "outn"), frequency, start) / test_current
    figures = {}
    reference = read_table(os.path.join(folder, "tone_reference.txt"))
    gain_reference = tone_amplitude(reference["time"], _vd(reference, "outp", "outn"),
                                    frequency, start) / reference_current
    figures["compression_db"] = 20 * math.log10(gain_reference / gain_test)
    figures["tone_dbohm"] = 20 * math.log10(gain_test)
    count = int(np.sum(test["time"] >= start))
    for label, nodes in (("opampa", ("outp", "outn")),
                         ("opampb", ("xdut.b1", "xdut.b2")),
                         ("opampc", ("xdut.c1", "xdut.c2")),
                         ("input", ("iinp", "iinn"))):
        peak = max(peak_deviation(test[f"v({node})"], count) for node in nodes)
        figures[f"peak_{label}_mv"] = peak * 1e3
    return figures


def loop_gain(folder, loop, mode):
    """Frequencies, Middlebrook loop gain and the voltage run of one loop."""
    voltage = read_table(os.path.join(folder, f"loop_{loop}_{mode}_voltage.txt"))
    current = read_table(os.path.join(folder, f"loop_{loop}_{mode}_current.txt"))
    freqs = voltage["frequency"]
    if len(freqs) != len(current["frequency"]) or np.any(freqs != current["frequency"]):
        raise ReadoutError(f"loop {loop} {mode}: runs differ in frequency")
    gain = middlebrook(voltage["vb_re"] + 1j * voltage["vb_im"],
                       current["ia_re"] + 1j * current["ia_im"])
    return freqs, gain, voltage


def loop_margin(folder, loop, mode):
    freqs, gain, _ = loop_gain(folder, loop, mode)
    return phase_margin(freqs, gain)


def _gbw_in_place(voltage):
    """Op-amp gain-bandwidth from the voltage run: driving side over the input pair."""
    for column in ("vin_re", "vin_im"):
        if column not in voltage:
            raise ReadoutError(f"voltage run has no {column} column")
    drive = voltage["vb_re"] + 1j * voltage["vb_im"] - 2.0
    vin = voltage["vin_re"] + 1j * voltage["vin_im"]
    if np.any(vin == 0):
        raise ReadoutError("op-amp input difference is zero")
    # We take |A| f in the -20 dB/dec region rather than the unity-gain frequency,
    # because near unity the output impedance times the load current swamps the gain term.
    return gain_bandwidth(voltage["frequency"], drive / vin)


def run_stability(folder):
    figures = {}
    names = {"a": "opampa", "b": "opampb", "c": "opampc", "k": "outer"}
    cmfb = []
    for mode, loops in (("diff", "abck"), ("cm", "abc")):
        for loop in loops:
            freqs, gain, voltage = loop_gain(folder, loop, mode)
            margin = phase_margin(freqs, gain)
            if mode == "diff":
                figures[f"pm_{names[loop]}_deg"] = margin
                figures[f"fc_{names[loop]}_mhz"] = crossover(freqs, gain) / 1e6
                if loop != "k":
                    figures[f"gbw_{names[loop]}_mhz"] = _gbw_in_place(voltage) / 1e6
            else:
                figures[f"pm_cmfb_{names[loop]}_deg"] = margin
                cmfb.append(margin)
    figures["pm_cmfb_deg"] = min(cmfb)
    return figures


def run_opampb_loop(folder):
    return {"pm_deg": loop_margin(folder, "b", "diff")}


def _op_amp_deviations(table):
    """Each op-amp's output common mode from VCM, and the differential output."""
    vcm = table["v(xdut.xcore.vcm)"]
    return [
        (table["v(outp)"] + table["v(outn)"]) / 2 - vcm,
        (table["v(xdut.b1)"] + table["v(xdut.b2)"]) / 2 - vcm,
        (table["v(xdut.c1)"] + table["v(xdut.c2)"]) / 2 - vcm,
        table["v(outp)"] - table["v(outn)"],
    ]


def run_startup(folder):
    ramp_end = read_log_value(os.path.join(folder, "run.log"), "ramp_end_s")
    worst = 0.0
    for order in (1, 0):
        table = read_table(os.path.join(folder, f"startup_{order}.txt"))
        worst = max(worst, settle_time(table["time"], _op_amp_deviations(table), SETTLE_LIMITS, ramp_end))
    return {"settle_us": worst * 1e6}


def run_overload(folder):
    """Recovery after each input pulse, and the worst of them.

    Each pulse's window runs from its end until the time that the deck gives
    (the next pulse or pin change, or the end of the run). A recovery that
    never comes counts as the whole window.
    """
    log = os.path.join(folder, "run.log")
    count = read_log_value(log, "pulses")
    if count != int(count) or count < 1:
        raise ReadoutError(f"{log}: pulses = {count}")
    times = []
    for k in range(1, int(count) + 1):
        times += [read_log_value(log, f"pulse_{k}_{name}_s") for name in ("at", "end", "until")]
    table = read_table(os.path.join(folder, "overload.txt"))
    time = table["time"]
    if any(b < a for a, b in zip(times, times[1:])) or times[-1] > time[-1] * (1 + 1e-9):
        raise ReadoutError(f"pulse times out of order or after the record: {times}")
    deviations = _op_amp_deviations(table)
    figures = {}
    for k in range(int(count)):
        _, end, until = times[3 * k:3 * k + 3]
        if not end < until:
            raise ReadoutError(f"pulse {k + 1} has no window")
        window = time <= until
        settle = settle_time(time[window], [d[window] for d in deviations], SETTLE_LIMITS, end)
        figures[f"settle_pulse_{k + 1}_us"] = settle * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="TIA testbench read-outs")
    parser.add_argument("bench", choices=("function", "compression", "stability", "opampb_loop", "startup",
                                          "overload", "range_change"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if args.bench == "function":
        figures = run_function(args.folder)
    elif args.bench == "compression":
        figures = run_compression(args.folder)
    elif args.bench == "stability":
        figures = run_stability(args.folder)
    elif args.bench == "opampb_loop":
        figures = run_opampb_loop(args.folder)
    elif args.bench == "overload":
        figures = run_overload(args.folder)
    elif args.bench == "range_change":
        figures = run_range_change(args.folder)
    else:
        figures = run_startup(args.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReadoutError as error:
        print(f"readout error: {error}", file=sys.stderr)
        sys.exit(1)
