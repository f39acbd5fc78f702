#!/usr/bin/env python3
"""Datasheet plots from a signoff run's folders: transfer curve and INL (inl), output noise terms (noise), loop
gain in the column (pm) and the model's agreement with the transistors (model).

usage: python3 doc/plots/make_plots.py [build/signoff/fbi_column/spec]   (needs matplotlib)
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "post"))
sys.path.insert(0, str(ROOT / "budget"))
import column  # noqa: E402
import noise  # noqa: E402

CORNERS = {"tt_3v3_27": 27, "ss_3v0_m40": -40, "ff_3v6_85": 85}


def transfer(spec, out):
    waves = column.read_waves(spec / "inl" / "tt_3v3_27" / "waves.txt")
    found = column.lines(waves)[1:]  # the first line is the warm-up at zero
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for range_index, label in ((0, "4 pF"), (1, "12 pF")):
        chosen = [line for line in found if line.range_index == range_index]
        axis.plot([line.applied * 1e9 for line in chosen], [line.held for line in chosen], "o-", label=label)
    axis.set_xlabel("net current I_bolo - I_skim (nA)")
    axis.set_ylabel("held output (V)")
    axis.set_title("Transfer at tt_3v3_27 (extracted core, inl bench)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "transfer_tt.png")


def inl(spec, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for corner in CORNERS:
        found = column.lines(column.read_waves(spec / "inl" / corner / "waves.txt"))[1:]
        for axis, range_index in zip(axes, (0, 1)):
            chosen = [line for line in found if line.range_index == range_index]
            currents = np.array([line.applied for line in chosen])
            held = np.array([line.held for line in chosen])
            slope, offset = np.polyfit(currents, held, 1)
            axis.plot(currents / chosen[0].full_scale_current, 100 * (held - slope * currents - offset) / 1.5, "o-",
                      label=corner)
    for axis, title in zip(axes, ("4 pF", "12 pF")):
        axis.set_title(f"INL, {title} (extracted core, inl bench)", fontsize=9)
        axis.set_xlabel("net current (fraction of I_FS)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("deviation from best fit (% of 1.5 V)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "inl.png")


def loop_gain(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=100, sharex=True)
    for number, label in ((1, "integrate, 4 pF"), (2, "integrate, 12 pF"), (3, "auto-zero"), (4, "reset, 4 pF"),
                          (5, "reset, 12 pF")):
        data = np.loadtxt(spec / "pm" / "tt_3v3_27" / f"loop_gain_{number}.txt", skiprows=1)
        magnitude.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=label)
        phase.semilogx(data[:, 0], data[:, 2], label=label)
    magnitude.axhline(0, color="k", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Loop gain in the column at tt_3v3_27 (extracted core, pm bench)", fontsize=9)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_gain_tt.png")


def model_agreement(spec, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        rows = [line.split() for line in (spec / "model" / corner / "command.log").read_text().splitlines()
                if re.match(r"\s*\d+\s+\d+ pF", line)][1:]
        if len(rows) != 5:
            raise SystemExit(f"make_plots: {corner}: {len(rows)} model lines, 5 expected")
        axis.plot(range(1, 6), [100 * float(row[9]) / 1500 for row in rows], "o-", label=corner)
    axis.axhline(2, color="k", lw=0.8, ls="--")
    axis.axhline(-2, color="k", lw=0.8, ls="--")
    axis.set_xticks(range(1, 6), ["-1/2, 4 pF", "-1/4, 12 pF", "0, 4 pF", "+1/4, 12 pF", "+1/2, 4 pF"], fontsize=7)
    axis.set_xlabel("net current of I_FS and range")
    axis.set_ylabel("model - transistors (% of 1.5 V)")
    axis.set_title("Real-number model against the extracted column (model bench)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_agreement.png")


def noise_terms(spec, out):
    terms = {}
    for corner, temp in CORNERS.items():
        terms[corner] = noise.estimate_folder(spec / "noise" / corner, temp)[0]
    names = [name for name in terms["tt_3v3_27"] if name not in ("total", "total_sink", "other", "switches")]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    width = 0.25
    for offset, corner in enumerate(CORNERS):
        axis.bar([index + (offset - 1) * width for index in range(len(names) + 1)],
                 [terms[corner][name] * 1e6 for name in names] + [terms[corner]["total"] * 1e6], width, label=corner)
    axis.axhline(650, color="k", lw=0.8, ls="--")
    axis.set_xticks(range(len(names) + 1), names + ["total"], fontsize=8)
    axis.set_ylabel("output noise (uV rms)")
    axis.set_title("Readout noise estimate, 4 pF, extracted core (frozen-phase .noise)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise_terms.png")


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/fbi_column/spec"
    out = Path(__file__).resolve().parent
    transfer(spec, out)
    inl(spec, out)
    noise_terms(spec, out)
    loop_gain(spec, out)
    model_agreement(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
