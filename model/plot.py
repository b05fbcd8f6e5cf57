"""Model against transistors at one corner, both ranges: doc/plots/model_response.png."""

import json
import os
import sys

import matplotlib
import numpy as np

from measure import records
from measure.signals import read_table
from model import blocks, filter as model

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def curves(folder):
    with open(os.path.join(folder, "model.json")) as handle:
        run = json.load(handle)
    banks = blocks.range_values(run["values"], run["range_mhz"], run["trim_code"])
    tia = blocks.build_filter(run["values"], banks, blocks.read_opamps(folder), run["temp_c"])
    table = read_table(os.path.join(folder, "tia.txt"))
    freqs = table["frequency"]
    transistors = np.abs(table["vd_re"] + 1j * table["vd_im"])
    return run["range_mhz"], freqs, transistors, np.abs(model.transimpedance(tia, freqs))


def main(runs, corner, path, command):
    run_name = f"{command}, commit {records.stamped(runs)}"
    figure, axis = plt.subplots(figsize=(8, 4.5))
    for range_mhz in (1, 4):
        _, freqs, transistors, predicted = curves(os.path.join(runs, f"{corner}_range_mhz_{range_mhz}"))
        scale = freqs / (range_mhz * 1e6)
        line, = axis.semilogx(scale, 20 * np.log10(transistors), label=f"{range_mhz} MHz, transistors")
        axis.semilogx(scale, 20 * np.log10(predicted), "--", color=line.get_color(), label=f"{range_mhz} MHz, model")
    axis.axvline(5, color="k", lw=0.8, ls=":")
    axis.set_xlim(0.01, 50)
    axis.set_ylim(20, 85)
    axis.set_xlabel("frequency / nominal bandwidth")
    axis.set_ylabel("transimpedance, dBOhm")
    axis.set_title(f"Model against transistors, {corner} ({run_name})", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:5])
    except records.ReadoutError as error:
        print(f"model plot: {error}", file=sys.stderr)
        sys.exit(1)
