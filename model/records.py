#!/usr/bin/env python3
"""Long records on the real-number model, outside CI: a linearity sweep and a range-ratio map."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import fit  # noqa: E402

POINTS = 41
GM_FACTORS = (0.6, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5)
C_L_VALUES = (0.5e-12, 1.0e-12, 1.6e-12, 2.5e-12, 4.0e-12, 6.0e-12)
RATIO_LIMITS = (2.97, 3.03)


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise fit.FitError(f"no log {path}")
    text = path.read_text()
    found = dict(re.findall(rf"^parameter (\w+) ({fit.NUMBER})\b", text, re.M))
    mim = re.search(rf"MIM factor ({fit.NUMBER})", text)
    names = ("GM", "C_A", "C_B", "C_L", *fit.A0_NAMES, "A_SH", "V_OS", "I_SKIM")
    if missing := [name for name in names if name not in found]:
        raise fit.FitError(f"{path}: no parameter {', '.join(missing)}")
    if not mim:
        raise fit.FitError(f"{path}: no MIM factor")
    return {name: float(found[name]) for name in names}, float(mim[1])


def linearity(settings, parameters, mim):
    scale = bench.full_scale(mim)
    fractions = np.linspace(-0.5, 0.5, POINTS)
    schedule = [(0, 0.0)] + [(index, fraction * scale[index]) for index in (0, 1) for fraction in fractions]
    held = np.array(bench.run_model(settings, parameters, schedule)[1:])
    rows = []
    for index, tag in ((0, "4 pF"), (1, "12 pF")):
        currents = fractions * scale[index]
        volts = held[index * POINTS:(index + 1) * POINTS]
        slope, offset = np.polyfit(currents, volts, 1)
        inl = 100 * np.max(np.abs(volts - slope * currents - offset)) / 1.5
        gain_error = 100 * (1 - slope * scale[index] / 1.5)
        rows.append(f"| {tag} | {POINTS} | {gain_error:.3f} | {inl:.4f} | {1e3 * offset:.3f} |")
    return ["| Range | Currents | Gain error (%) | INL (% of 1.5 V) | Offset (mV) |", "|---|---|---|---|---|", *rows]


def ratio_map(settings, parameters, mim):
    header = "| g_m (uS) | " + " | ".join(f"C_L {value * 1e12:.1f} pF" for value in C_L_VALUES) + " |"
    rows, misses = [header, "|---" * (len(C_L_VALUES) + 1) + "|"], 0
    for factor in GM_FACTORS:
        cells = []
        for c_load in C_L_VALUES:
            ratio = bench.range_ratio(settings, dict(parameters, GM=parameters["GM"] * factor, C_L=c_load), mim)
            missed = not RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]
            misses += missed
            cells.append(f"{ratio:.4f}{' (miss)' if missed else ''}")
        rows.append(f"| {parameters['GM'] * factor * 1e6:.0f} | " + " | ".join(cells) + " |")
    return rows, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="command.log of a model or model_range run")
    parser.add_argument("outdir", type=Path)
    arguments = parser.parse_args()
    try:
        parameters, mim = read_parameters(arguments.log)
        arguments.outdir.mkdir(parents=True, exist_ok=True)
        settings = {"SIGNOFF_DIR": arguments.outdir}
        print(f"Model records from {arguments.log}\n")
        print("Linearity sweep\n")
        print("\n".join(linearity(settings, parameters, mim)))
        rows, misses = ratio_map(settings, parameters, mim)
        print(f"\nRange ratio over g_m and C_L ({misses} of {len(GM_FACTORS) * len(C_L_VALUES)} outside "
              f"{RATIO_LIMITS[0]} to {RATIO_LIMITS[1]})\n")
        print("\n".join(rows))
    except (bench.BenchFailure, fit.FitError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
