#!/usr/bin/env python3
"""Generates doc/plots/wakeup.png from the results of make wakeup-characterisation.

Usage: wakeup_plot.py RESULTS PNG, where RESULTS is build/wakeup_characterisation.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure.records import MeasureError  # noqa: E402
from wakeup_characterisation import read_settling, worst_corner  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    results, png = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        rows = read_settling(results / "settling.csv")
        corner, _, line, delay = worst_corner(rows, "lo_running")
    except (OSError, KeyError, ValueError, MeasureError) as error:
        sys.exit(f"wakeup_plot.py: {results}: {error}")
    run = dict(entry.split(": ", 1) for entry in (results / "run.txt").read_text().splitlines())
    waves = np.genfromtxt(results / "waveforms" / "tt_lo_running.csv", delimiter=",", names=True)

    # curves
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    time = waves["time_ns"]
    names = [name for name in waves.dtype.names if name != "time_ns"]
    lines = [name for name in names if name.endswith("_line")]
    stages = [name for name in names if name not in lines]
    shades = plt.get_cmap("Reds")(np.linspace(0.35, 0.95, len(lines)))
    palette = ("tab:gray", "tab:olive", "tab:cyan", "tab:blue", "tab:green", "tab:purple")
    for name, shade in zip(lines, shades):
        axes.plot(time, waves[name], color=shade, linewidth=0.8, label=name)
    for index, name in enumerate(stages):
        colour = "black" if name == "v_if_common" else palette[index % len(palette)]
        axes.plot(time, waves[name], color=colour, linewidth=1.8, linestyle="--" if index % 2 else "-", label=name)

    # worst corner
    axes.axhspan(0.98, 1.02, color="0.85", zorder=0, label="2% band")
    if delay is None:
        axes.set_title(f"{corner} does not settle ({line})", fontsize=9, loc="right")
    else:
        axes.axvline(delay * 1e9, color="black", linestyle="--", linewidth=1)
        axes.annotate(f"slowest corner {corner}: {line}, {delay * 1e9:.0f} ns", (delay * 1e9, 0.05),
                      xytext=(5, 0), textcoords="offset points", fontsize=8)
    limit = max(400.0, 1.5 * (delay or 0.0) * 1e9)
    axes.set_xlim(time[0], limit)
    axes.set_ylim(-0.2, 2.0)
    axes.set_xlabel("time from EN rising (ns)")
    axes.set_ylabel("value / settled value")
    axes.set_title(f"wake-up at tt, LO running, extracted pre-stage core, commit {run['commit']}",
                   fontsize=9, loc="left")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
