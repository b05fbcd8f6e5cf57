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

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.measure import (ReadoutError, crossover, gain_bandwidth, middlebrook,  # noqa: E402
                           peak_deviation, phase_margin, read_log_value, read_table,
                           settle_time, tone_amplitude)

TONE_REFERENCE_A = 2e-6
TONE_TEST_A = 20e-6
CM_WINDOW_V = 20e-3
DIFF_WINDOW_V = 25e-3


def _vd(table, positive, negative):
    return table[f"v({positive})"] - table[f"v({negative})"]


def run_tone(folder, compression):
    log = os.path.join(folder, "run.log")
    frequency = read_log_value(log, "tone_hz")
    start = read_log_value(log, "window_start_s")
    test = read_table(os.path.join(folder, "tone_test.txt"))
    gain_test = tone_amplitude(test["time"], _vd(test, "outp", "outn"), frequency, start) / TONE_TEST_A
    figures = {}
    if not compression:
        figures["tone_dbohm"] = 20 * math.log10(gain_test)
        return figures
    reference = read_table(os.path.join(folder, "tone_reference.txt"))
    gain_reference = tone_amplitude(reference["time"], _vd(reference, "outp", "outn"),
                                    frequency, start) / TONE_REFERENCE_A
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
        limits = [CM_WINDOW_V] * 3 + [DIFF_WINDOW_V]
        worst = max(worst, settle_time(table["time"], _op_amp_deviations(table), limits, ramp_end))
    return {"settle_us": worst * 1e6}


def run_overload(folder):
    """Recovery after each of the two pulses, the worse of the two.

    The first pulse's window ends where the second pulse starts. A recovery
    that never comes counts as the whole window.
    """
    log = os.path.join(folder, "run.log")
    first_end = read_log_value(log, "first_end_s")
    second_at = read_log_value(log, "second_at_s")
    second_end = read_log_value(log, "second_end_s")
    if not first_end < second_at < second_end:
        raise ReadoutError("pulse times out of order")
    table = read_table(os.path.join(folder, "overload.txt"))
    time = table["time"]
    limits = [CM_WINDOW_V] * 3 + [DIFF_WINDOW_V]
    deviations = _op_amp_deviations(table)
    first = time < second_at
    first_settle = settle_time(time[first], [d[first] for d in deviations], limits, first_end)
    second_settle = settle_time(time, deviations, limits, second_end)
    return {"settle_small_us": first_settle * 1e6, "settle_large_us": second_settle * 1e6,
            "settle_us": max(first_settle, second_settle) * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description="TIA testbench read-outs")
    parser.add_argument("bench", choices=("function", "compression", "stability", "opampb_loop", "startup",
                                          "overload"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if args.bench in ("function", "compression"):
        figures = run_tone(args.folder, args.bench == "compression")
    elif args.bench == "stability":
        figures = run_stability(args.folder)
    elif args.bench == "opampb_loop":
        figures = run_opampb_loop(args.folder)
    elif args.bench == "overload":
        figures = run_overload(args.folder)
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
