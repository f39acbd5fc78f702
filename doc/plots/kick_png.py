#!/usr/bin/env python3
"""The store and the OTA's cascode bias around one AZ start and end, before and after source steering.

usage: python3 doc/plots/kick_png.py BEFORE_RUN AFTER_RUN doc/plots/kick.png   (needs matplotlib)
Each run is a folder of bench/kick.sp at tt_3v3_27 on the schematic (tools/run_deck.py).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "post"))
import kick  # noqa: E402


def main(before, after, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    for label, folder, style in (("gate steering", before, "C3"), ("source steering", after, "C0")):
        waves = kick.read(Path(folder) / "kick.txt")
        found = kick.steps(waves)
        time = waves["time"]
        store = 1e3 * (waves["v(xcol.azn)"] - waves["v(vref)"])
        for column, kind in enumerate(("start", "end")):
            edge = next(edge for edge, other, _, _ in found if other == kind)
            near = (time > edge - 0.3e-6) & (time < edge + 1.0e-6)
            shifted = 1e6 * (time[near] - edge)
            axes[0][column].plot(shifted, waves["v(xcol.xcore.xota.casc_n)"][near], style, label=label)
            axes[1][column].plot(shifted, store[near] - store[near][0], style, label=label)
    for column, kind in enumerate(("start", "end")):
        axes[0][column].set_title(f"auto-zero {kind}s", fontsize=9)
        axes[1][column].set_xlabel("time from the AZ edge (us)", fontsize=8)
    axes[0][0].set_ylabel("casc_n (V)", fontsize=8)
    axes[1][0].set_ylabel("AZN - VREF, change (mV)", fontsize=8)
    axes[0][0].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle("Store kick at tt_3v3_27, schematic, bench/kick.sp", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
