#!/usr/bin/env python3
"""Readout noise estimate of the column from .noise spectra of its frozen phases."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T_PIX = 32e-6
F1 = 0.25
R_BOLOMETER = 100e3
C_INT = 4e-12
AUTOZERO_INTERVAL = 137 * 250e-9
# The drawn core is extracted flat, so its devices carry no block name: its OTA and switches form one term.
# In schematic runs the block names come first and still split it.
GROUPS = (("skim", ".xskim."), ("ota", ".xota."), ("bias", ".xbias."), ("hold", ".xsh."), ("switches", ".xsw."),
          ("core", ".xcore."))
# terms whose low-frequency noise the auto-zero cancels
AUTOZEROED = ("ota", "core")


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


def autozero_power(frequency, spectrum, null_ratio, weight=None):
    """Noise left on the auto-zero store (AZN against VREF), referred to the column line through N, in V^2."""
    if null_ratio <= 1:
        raise BudgetError(f"nulling ratio {null_ratio} is not above 1")
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if weight is not None:
        spectrum = spectrum * weight(frequency)
    return np.trapezoid(spectrum, frequency) / null_ratio**2


def read_raw(path):
    """Spectra of an ngspice binary raw file of a .noise run: frequency, and each vector in V^2/Hz."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no spectrum file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BudgetError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if "Noise Spectral Density" not in fields.get("Plotname", "") or fields.get("Flags", "").strip() != "real":
        raise BudgetError(f"{path}: not a real noise spectrum")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BudgetError(f"{path}: no variable or point count") from None
    names = [line.split("\t")[2].lower() for line in header if line.startswith("\t")]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points or points < 20:
        raise BudgetError(f"{path}: {len(names)} names and {len(body)} bytes for {count} variables of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if names[0] != "frequency" or not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise BudgetError(f"{path}: frequency does not increase or a value is not finite")
    return values[:, 0], {name: values[:, index] ** 2 for index, name in enumerate(names) if index}


def device_spectra(spectra):
    """The output power of each device and the total. ngspice lists each device's total and then its parts
    (the same name with a suffix), so a name that another extends is a total and its parts are dropped."""
    if "onoise_spectrum" not in spectra:
        raise BudgetError("no onoise_spectrum")
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    kept = {name: spectra[name] for name in names
            if name in totals or not any(name.startswith(total + "_") for total in totals)}
    return {"onoise_total": spectra["onoise_spectrum"]} | kept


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
             t_pix=T_PIX):
    """Output noise terms in V rms, each named, and their root-sum-square."""
    kelvin = temp_c + 273.15
    highpass = autozero_highpass(autozero_interval)
    terms = {}
    for group, spectrum in groups.items():
        cancelled = group in AUTOZEROED
        terms[group] = math.sqrt(windowed_power(frequency, spectrum, t_pix, F1, highpass if cancelled else None))
    gain = t_pix / (R_BOLOMETER * c_int)
    # The store's slow part is the OTA's own low-frequency noise, which it cancels, so it takes the same
    # high-pass as the OTA's flicker.
    terms["autozero"] = gain * math.sqrt(autozero_power(az_frequency, az_spectrum, null_ratio, highpass))
    terms["reset"] = math.sqrt(BOLTZMANN * kelvin / c_int)
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))
    return terms


def estimate_folder(folder, temp_c, autozero_interval=AUTOZERO_INTERVAL):
    """The estimate from a noise bench's run folder: its terms, its settings and C_int at the corner."""
    folder = Path(folder)
    settings = read_settings(folder / "run.log")
    frequency, spectra = read_raw(folder / "noise_integrate.raw")
    az_frequency, az_spectra = read_raw(folder / "noise_autozero.raw")
    if "onoise_spectrum" not in az_spectra:
        raise BudgetError("the auto-zero spectrum has no onoise_spectrum")
    c_int = C_INT * settings["mimk"]
    terms = estimate(frequency, group_spectra(device_spectra(spectra)), az_frequency, az_spectra["onoise_spectrum"],
                     settings["null_ratio"], temp_c, c_int, autozero_interval)
    return terms, settings, c_int


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--autozero-interval", type=float, default=AUTOZERO_INTERVAL,
                        help="from the end of auto-zero to the hold, s (gap, reset and integrate)")
    parser.add_argument("--name", default="noise_4p_uv")
    arguments = parser.parse_args(argv)
    try:
        terms, settings, c_int = estimate_folder(arguments.folder, arguments.temp, arguments.autozero_interval)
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
    """The deck prints the nulling ratio and the MIM factor as name = value lines."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    settings = {}
    for name in ("null_ratio", "mimk"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S*)\s*$", text)
        if len(found) != 1:
            raise BudgetError(f"{log}: no single {name} line")
        try:
            settings[name] = float(found[0])
        except ValueError:
            raise BudgetError(f"{log}: {name} is not a number") from None
    return settings


if __name__ == "__main__":
    sys.exit(main())
