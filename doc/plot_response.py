#!/usr/bin/env python3
"""Plot the transimpedance of both ranges from the ac testbench's typical runs.

Reads build/signoff/tia.sim.ac/spec/ac/typical_range_mhz_{1,4}/response.txt,
which `make sim BENCH=ac CORNER=typical` leaves, and writes doc/plots/ac_response.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.measure import read_table  # noqa: E402

RUNS = "build/signoff/tia.sim.ac/spec/ac"


def main():
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for range_mhz in (4, 1):
        table = read_table(os.path.join(RUNS, f"typical_range_mhz_{range_mhz}", "response.txt"))
        axis.semilogx(table["frequency"], table["zdb"], label=f"{range_mhz} MHz range")
    axis.axhline(80 - 25, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(1e4, 1e9)
    axis.set_ylim(20, 90)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBOhm)")
    axis.set_title("Schematic, typical corner (tt, 1.20 V, 27 C)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    os.makedirs("doc/plots", exist_ok=True)
    figure.savefig("doc/plots/ac_response.png")


if __name__ == "__main__":
    main()
