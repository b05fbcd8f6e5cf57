"""Interferer sweeps with the model: the in-band tone's compression against interferer frequency and level."""

import argparse
import json
import math
import os
import sys

from . import blocks, transient
from measure import records
from measure.signals import ReadoutError

RATIOS = (2, 2.5, 3, 3.5, 4, 5, 6, 8, 10, 14, 20)
NOMINAL_A = 100e-6
LIMIT_DB = 1.0
LEVEL_STEP = 2.0
TOP_A = 20e-3
BISECTIONS = 5
SUPPLY_V = 1.08


def load(folder):
    """The model of one bench run, rebuilt from its block runs."""
    path = os.path.join(folder, "model.json")
    if not os.path.isfile(path):
        raise ReadoutError(f"no model bench run in {folder}")
    with open(path) as handle:
        run = json.load(handle)
    if abs(run["vdd"] - SUPPLY_V) > 1e-6:
        raise ReadoutError(f"{folder}: run at {run['vdd']} V, the sweeps need {SUPPLY_V} V")
    banks = blocks.range_values(run["values"], run["range_mhz"], run["trim_code"])
    return blocks.build_filter(run["values"], banks, blocks.read_opamps(folder), run["temp_c"]), run


def one_db_level(compression, start=NOMINAL_A, limit_db=LIMIT_DB, top=TOP_A, step=LEVEL_STEP,
                 bisections=BISECTIONS):
    """Interferer level at which compression(level) reaches limit_db, or None below top.

    Steps by factors of step from start, up or down, then bisects in log
    level. Returns the level and every (level, compression) tried.
    """
    tried = []

    def at(level):
        value = compression(level)
        tried.append((level, value))
        return value

    level = start
    value = at(level)
    if value >= limit_db:
        low, high = level / step, level
        while at(low) >= limit_db:
            high, low = low, low / step
            if low < start / 100:
                raise ReadoutError("tone compresses with no interferer")
    else:
        low = level
        high = level * step
        while at(high) < limit_db:
            low, high = high, high * step
            if high > top:
                return None, sorted(tried)
    for _ in range(bisections):
        middle = math.sqrt(low * high)
        if at(middle) >= limit_db:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), sorted(tried)


def sweep(model, range_mhz):
    bw_hz = range_mhz * 1e6
    reference, _ = transient.tone_gain(model, bw_hz / 4, transient.REFERENCE_PER_SIDE_A)
    rows = []
    for ratio in RATIOS:
        print(f"sweeps: {range_mhz} MHz range, interferer at {ratio} x BW", file=sys.stderr, flush=True)
        row = {"ratio": ratio}
        try:
            nominal, _, levels = transient.compression_db(model, bw_hz, NOMINAL_A, ratio, reference)
            row["nominal_db"] = nominal
            window = levels[-transient.MEASURED_PERIODS * transient.SAMPLES_PER_PERIOD:]
            row["peaks_mv"] = [float(abs(window[:, k]).max() * 1e3) for k in range(3)]
            row["level_a"], row["curve"] = one_db_level(
                lambda level: transient.compression_db(model, bw_hz, level, ratio, reference)[0])
        except ReadoutError as error:
            row["error"] = str(error)
        rows.append(row)
    return rows


def run_name(command, runs):
    return f"`{command}` on commit {records.stamped(runs)}"


def _level(row):
    if "error" in row:
        return "failed"
    if row["level_a"] is None:
        return f"over {TOP_A * 1e3:.0f} mA"
    return f"{row['level_a'] * 1e6:.0f}"


def record(results, corner, command):
    lines = [
        "# Interferer sweeps",
        "",
        "The in-band tone (20 uA peak differential at a quarter of the bandwidth) is simulated with the"
        " model in time beside an interferer of 2 to 20 times the nominal bandwidth, and its gain is"
        " compared with that of a 2 uA tone alone. Every op-amp's output is held within the swing that"
        " its block run measured (the output where its DC gain error reaches 10 %), through a smooth"
        " limiter. The level at which the tone compresses by 1 dB is found by stepping the interferer"
        " up by 6 dB from 100 uA peak per side and then bisecting.",
        "",
        f"Every figure here is from the model, with the block runs of the model bench at {corner}"
        f" ({SUPPLY_V} V), made by {command}. Note that the model has no limit other than the op-amp"
        " swings, so the input switches and the photodiode are taken as linear, and OpampA's first-stage"
        " current is not modelled either. That current limits the circuit first, so the levels for 1 dB"
        " here are the model's and lie far above the circuit's.",
        "",
    ]
    for range_mhz, (run, rows) in sorted(results.items()):
        lines += [f"## {range_mhz} MHz range", "",
                  f"Trim code {run['trim_code']:.0f}, {run['temp_c']:.0f} C. Swings per side: OpampA"
                  f" {run['swings'][0]:.0f} mV, OpampB {run['swings'][1]:.0f} mV, OpampC {run['swings'][2]:.0f} mV.",
                  "",
                  "| Interferer / BW | Compression at 100 uA (dB) | Level for 1 dB (uA per side) |"
                  " Peak OpampA, B, C at 100 uA, per side (mV) | Result |",
                  "|---|---|---|---|---|"]
        for row in rows:
            if "error" in row:
                lines.append(f"| {row['ratio']} | | | | failed: {row['error']} |")
                continue
            peaks = ", ".join(f"{p:.0f}" for p in row["peaks_mv"])
            verdict = "within 1 dB" if row["nominal_db"] <= LIMIT_DB else "over 1 dB at 100 uA"
            nominal = round(row["nominal_db"], 3) + 0.0
            lines.append(f"| {row['ratio']} | {nominal:.3f} | {_level(row)} | {peaks} | {verdict} |")
        case = next((row for row in rows if row["ratio"] == 3.5 and "error" not in row), None)
        if case is not None:
            lines += ["", f"At 3.5 times the bandwidth, the specification's case, the tone compresses by"
                      f" {round(case['nominal_db'], 3) + 0.0:.3f} dB beside 100 uA per side, and by 1 dB beside"
                      f" {_level(case)} uA per side."]
        lines.append("")
    lines += ["![Compression against interferer level and frequency, model](plots/sweeps.png)", ""]
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(14, 4.2))
    for index, (range_mhz, (_, rows)) in enumerate(sorted(results.items())):
        for row in rows:
            if "curve" in row and row["ratio"] in (2, 3.5, 5, 10, 20):
                levels, values = zip(*row["curve"])
                axes[index].semilogx([x * 1e6 for x in levels], values, "o-", ms=3,
                                     label=f"{row['ratio']} x BW")
        axes[index].axhline(LIMIT_DB, color="k", lw=0.8, ls="--")
        axes[index].set_title(f"{range_mhz} MHz range")
        axes[index].set_xlabel("interferer, uA peak per side")
        axes[index].set_ylabel("tone compression, dB")
        axes[index].legend(fontsize=8)
        found = [(row["ratio"], row["level_a"] * 1e6) for row in rows if row.get("level_a")]
        if found:
            axes[2].loglog(*zip(*found), "o-", label=f"{range_mhz} MHz range")
    axes[2].axhline(NOMINAL_A * 1e6, color="k", lw=0.8, ls="--")
    axes[2].set_xticks(RATIOS[::2], [f"{ratio:g}" for ratio in RATIOS[::2]])
    axes[2].minorticks_off()
    axes[2].set_xlabel("interferer frequency / bandwidth")
    axes[2].set_ylabel("level for 1 dB, uA peak per side")
    axes[2].set_title("1 dB compression level (model)")
    axes[2].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="spec/model folder of a model bench run in both ranges")
    parser.add_argument("corner")
    parser.add_argument("markdown")
    parser.add_argument("plot")
    parser.add_argument("--command", default="make sweeps")
    args = parser.parse_args(argv)
    results = {}
    failed = False
    for range_mhz in (1, 4):
        folder = os.path.join(args.runs, f"{args.corner}_range_mhz_{range_mhz}")
        model, run = load(folder)
        run["swings"] = [m.swing_v * 1e3 for m in (model.opampa, model.opampb, model.opampc)]
        rows = sweep(model, range_mhz)
        failed |= any("error" in row for row in rows)
        results[range_mhz] = (run, rows)
    with open(args.markdown, "w") as handle:
        handle.write(record(results, args.corner, run_name(args.command, args.runs)))
    plot(results, args.plot)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReadoutError as error:
        print(f"sweeps failed: {error}", file=sys.stderr)
        sys.exit(1)
