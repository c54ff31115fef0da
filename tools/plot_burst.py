#!/usr/bin/env python3
"""Burst profile plot"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_burst.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]

    # Read the run and its measured window
    print(f"reading {folder}")
    vdown, vup = measure.sweep_edges(measure.read_sweep(folder))
    table = measure.read_table(os.path.join(folder, "burst.txt"))
    time_us = measure.column(table, "time") * 1e6

    # Draw the rail over the window, then the currents
    figure, (rail_axes, current_axes) = plt.subplots(
        2, 1, sharex=True, figsize=(7, 4.2), dpi=100, height_ratios=[3, 2])
    rail_axes.plot(time_us, measure.column(table, "v(out)") * 1e3, lw=0.8, color="k")
    for edge, label in ((vdown, "Vdown"), (vup, "Vup")):
        rail_axes.axhline(edge * 1e3, lw=0.6, ls="--", color="tab:gray")
        rail_axes.annotate(label, (time_us[-1], edge * 1e3), fontsize=7,
                           ha="right", va="bottom", color="tab:gray")
    rail_axes.set_title("burst profile, tt, code 8", fontsize=8)
    rail_axes.set_ylabel("rail (mV)")
    current_axes.plot(time_us, measure.column(table, "v(load_a)") * 1e3,
                      lw=0.6, color="tab:gray", label="load")
    current_axes.plot(time_us, measure.column(table, "mp_a") * 1e3,
                      lw=0.8, color="tab:red", label="MP")
    current_axes.plot(time_us, measure.column(table, "mn_a") * 1e3,
                      lw=0.8, color="tab:blue", label="MN")
    current_axes.set_ylabel("current (mA)")
    current_axes.set_xlabel("time (us)")
    current_axes.legend(loc="upper right", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
