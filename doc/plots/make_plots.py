#!/usr/bin/env python3
"""Datasheet plots from a signoff run's folders: transfer curve (inl, tt) and output noise terms (noise, three corners).

usage: python3 doc/plots/make_plots.py [build/signoff/fbi_column/spec]   (needs matplotlib)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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


def noise_terms(spec, out):
    terms = {}
    for corner, temp in CORNERS.items():
        terms[corner] = noise.estimate_folder(spec / "noise" / corner, temp)[0]
    names = [name for name in terms["tt_3v3_27"] if name not in ("total", "other", "switches")]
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
    noise_terms(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
