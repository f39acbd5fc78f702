#!/usr/bin/env python3
"""Readout noise estimate of the column from .noise spectra of its frozen phases."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T_PIX = 32e-6
F1 = 0.25
R_BOLOMETER = 100e3
GROUPS = (("skim", ".xskim."), ("ota", ".xota."), ("bias", ".xbias."), ("hold", ".xsh."), ("switches", ".xsw."))


class BudgetError(Exception):
    pass


def window(frequency, t_pix=T_PIX):
    return 4 * np.sin(np.pi * frequency * t_pix) ** 2


def interpolate(frequency, spectrum, at):
    """Log-log interpolation of a positive spectrum."""
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(spectrum, 1e-60))))


def windowed_power(frequency, spectrum, t_pix=T_PIX, f_low=F1, weight=None):
    """Integral of S(f) |1 - exp(-j 2 pi f t_pix)|^2 from f_low to the top of the spectrum, in V^2.

    The window oscillates with period 1/t_pix, so it is resolved on a linear grid up to 64/t_pix and
    replaced by its mean of 2 above, where the spectrum changes slowly over one period."""
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency[0] > f_low * 1.0001 or frequency[-1] < 100 / t_pix:
        raise BudgetError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {f_low:g} Hz to {100 / t_pix:g} Hz")
    split_low, split_high = 0.5 / t_pix, 64 / t_pix
    low = np.geomspace(f_low, split_low, 400)
    middle = np.arange(split_low, split_high, 1 / (64 * t_pix))
    high = np.geomspace(split_high, frequency[-1], 40 * max(1, int(math.log10(frequency[-1] / split_high) * 10)))
    total = 0.0
    for grid, averaged in ((low, False), (middle, False), (high, True)):
        values = interpolate(frequency, spectrum, grid) * (2.0 if averaged else window(grid, t_pix))
        if weight is not None:
            values = values * weight(grid)
        total += np.trapezoid(values, grid)
    return total


def autozero_highpass(interval):
    """Auto-zero subtracts the OTA's low-frequency noise sampled one interval before the hold: a first-order
    high-pass at 1 / (2 pi interval) stands in for the exact |1 - exp(-s interval)|^2 below that corner."""
    corner = 1 / (2 * math.pi * interval)
    return lambda grid: (grid / corner) ** 2 / (1 + (grid / corner) ** 2)


def anchor_correction(c_int, r_anchor):
    """The frozen integrate deck holds OUT's DC level with r_anchor across C_int, which turns the integrator
    into a low-pass at 1 / (2 pi r_anchor C_int); this weight restores the ideal integrator's spectrum."""
    corner = 1 / (2 * math.pi * r_anchor * c_int)
    return lambda grid: 1 + (corner / grid) ** 2


def autozero_power(frequency, spectrum, null_ratio):
    """Noise left on the auto-zero store, referred to the column line: integral of S_AZN over N^2, in V^2."""
    if null_ratio <= 1:
        raise BudgetError(f"nulling ratio {null_ratio} is not above 1")
    return np.trapezoid(np.asarray(spectrum, float), np.asarray(frequency, float)) / null_ratio**2


def read_spectra(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no spectrum file {path}")
    rows = [row.split() for row in path.read_text().split("\n") if row.strip()]
    if len(rows) < 20:
        raise BudgetError(f"{path}: only {len(rows)} rows")
    names = [name.lower() for name in rows[0]]
    if names[0] != "frequency":
        raise BudgetError(f"{path}: the first column is not frequency")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BudgetError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BudgetError(f"{path}: rows and columns disagree")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise BudgetError(f"{path}: a value is negative or not finite, or frequency does not increase")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


def group_spectra(spectra, total_name="onoise_total"):
    """Sum each device's output power spectrum into its block; the groups must add up to the total."""
    if total_name not in spectra:
        raise BudgetError(f"no {total_name} column")
    total = spectra[total_name]
    groups = {}
    for name, values in spectra.items():
        if name == total_name:
            continue
        group = next((label for label, mark in GROUPS if mark in name), "other")
        groups[group] = groups.get(group, 0) + values
    if not groups:
        raise BudgetError("no device spectra")
    summed = sum(groups.values())
    if np.max(np.abs(summed - total) / np.maximum(total, 1e-60)) > 0.02:
        raise BudgetError("the device spectra do not add up to the total")
    return groups


def estimate(frequency, groups, az_frequency, az_spectrum, null_ratio, temp_c, c_int, autozero_interval,
             r_anchor=None, t_pix=T_PIX):
    """Output noise terms in V rms, each named, and their root-sum-square."""
    kelvin = temp_c + 273.15
    anchor = anchor_correction(c_int, r_anchor) if r_anchor else None
    highpass = autozero_highpass(autozero_interval)
    terms = {}
    for group, spectrum in groups.items():
        if group == "ota":
            weight = (lambda grid: highpass(grid) * anchor(grid)) if anchor else highpass
        else:
            weight = anchor
        terms[group] = math.sqrt(windowed_power(frequency, spectrum, t_pix, F1, weight))
    gain = t_pix / (R_BOLOMETER * c_int)
    terms["autozero"] = gain * math.sqrt(autozero_power(az_frequency, az_spectrum, null_ratio))
    terms["reset"] = math.sqrt(BOLTZMANN * kelvin / c_int)
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--autozero-interval", type=float, default=137 * 250e-9,
                        help="from the end of auto-zero to the hold, s (gap, reset and integrate)")
    parser.add_argument("--name", default="noise_4p_uv")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        settings = read_settings(folder / "run.log")
        frequency, spectra = read_spectra(folder / "noise_integrate.txt")
        az_frequency, az_spectra = read_spectra(folder / "noise_autozero.txt")
        if "onoise_total" not in az_spectra:
            raise BudgetError("the auto-zero spectrum has no onoise_total column")
        c_int = 4e-12 * settings["mimk"]
        terms = estimate(frequency, group_spectra(spectra), az_frequency, az_spectra["onoise_total"],
                         settings["null_ratio"], arguments.temp, c_int, arguments.autozero_interval,
                         settings["r_anchor"])
    except BudgetError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print(f"readout noise estimate at {arguments.temp:g} C, C_int {c_int * 1e12:.3f} pF, N {settings['null_ratio']:.1f}")
    for name, value in terms.items():
        if name != "total":
            print(f"  term {name:9s} {value * 1e6:8.1f} uV rms")
    print(f"{arguments.name} = {terms['total'] * 1e6:.2f}")
    return 0


def read_settings(log):
    """The deck prints the nulling ratio, the MIM factor and the DC anchor as name = value lines."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    settings = {}
    for name in ("null_ratio", "mimk", "r_anchor"):
        found = [line.split("=", 1)[1] for line in text.split("\n") if line.strip().startswith(name + " ")]
        if len(found) != 1:
            raise BudgetError(f"{log}: no single {name} line")
        try:
            settings[name] = float(found[0])
        except ValueError:
            raise BudgetError(f"{log}: {name} is not a number") from None
    return settings


if __name__ == "__main__":
    sys.exit(main())
