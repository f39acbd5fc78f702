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
GROUPS = (("reference", "onoise_rnref"), ("skim", ".xskim."), ("ota", ".xota."), ("bias", ".xbias."),
          ("hold", ".xsh."), ("switches", ".xsw."), ("core", ".xcore."))
# terms whose flicker the auto-zero cancels
AUTOZEROED = ("ota", "core")
# ngspice names each part of a device's noise after the model's source: PSP103 "flicker" (channel and edge
# alike), r3_cmc "body 1/f noise", the SPICE resistor "1overf", the HBT "1overfbe" and "1overfbep". The rest
# of a device's noise is white.
FLICKER_LABELS = ("flicker", "body 1/f noise", "1overf", "1overfbe", "1overfbep")
SETTINGS = ("null_ratio", "mimk", "iref_ua", "iref_v", "iref_noise_pa")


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

    # PSP103 lists its channel and edge flicker under one name, so parts of one name add.
    spectra = {}
    for index, name in enumerate(names[1:], 1):
        spectra[name] = spectra.get(name, 0) + values[:, index] ** 2
    return values[:, 0], spectra


def device_spectra(spectra):
    """The output power of each device and the total. ngspice lists each device's total and then its parts
    (the same name with a suffix), so a name that another extends is a total and its parts are dropped."""
    if "onoise_spectrum" not in spectra:
        raise BudgetError("no onoise_spectrum")
    names = {name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"}
    parts = {name for name in names
             if any(name[:index] in names for index, letter in enumerate(name) if letter == "_")}
    return {"onoise_total": spectra["onoise_spectrum"]} | {name: spectra[name] for name in spectra
                                                           if name in names and name not in parts}


def flicker_spectra(spectra):
    """The flicker power of each device that has flicker parts."""
    flicker = {}
    for device in device_spectra(spectra):
        parts = [spectra[f"{device}_{label}"] for label in FLICKER_LABELS if f"{device}_{label}" in spectra]
        if parts:
            flicker[device] = sum(parts)
    return flicker


def group_of(name):
    return next((label for label, mark in GROUPS if mark in name), "other")


def sum_groups(spectra):
    groups = {}
    for name, values in spectra.items():
        groups[group_of(name)] = groups.get(group_of(name), 0) + values
    return groups


def group_spectra(spectra, total_name="onoise_total"):
    """Sum each device's output power spectrum into its block; the groups must add up to the total."""
    if total_name not in spectra:
        raise BudgetError(f"no {total_name} column")
    total = spectra[total_name]
    groups = sum_groups({name: values for name, values in spectra.items() if name != total_name})
    if not groups:
        raise BudgetError("no device spectra")
    summed = sum(groups.values())
    if np.max(np.abs(summed - total) / np.maximum(total, 1e-60)) > 0.02:
        raise BudgetError("the device spectra do not add up to the total")
    return groups


def sink_floor(current, level, kelvin):
    """White current noise of the quietest sink of a given current with a given voltage across it, A/rtHz."""
    if current <= 0 or level <= 0:
        raise BudgetError(f"a sink of {current:g} A at {level:g} V has no noise floor")
    return math.sqrt(4 * BOLTZMANN * kelvin * current / level)


def split_power(frequency, spectrum, flicker, weight, power):
    """Power of a spectrum whose flicker part alone takes the weight."""
    white = np.maximum(spectrum - flicker, 0)
    return power(frequency, white, None) + power(frequency, flicker, weight)


def estimate(frequency, groups, az_frequency, az_spectrum, null_ratio, temp_c, c_int, autozero_interval,
             t_pix=T_PIX, flicker=None, az_flicker=None, reference=None):
    """Output noise terms in V rms, each named, and their root-sum-square as total.

    flicker (by group) and az_flicker are the flicker parts of the spectra. The store cancels only what it
    holds alike at auto-zero and at the hold, so the high-pass takes the flicker of the auto-zeroed groups
    and of the store, and their white noise passes whole. reference, the integrate and auto-zero spectra of
    a real reference sink, adds the term sink and total_sink."""
    flicker = flicker or {}
    kelvin = temp_c + 273.15
    highpass = autozero_highpass(autozero_interval)

    def integrated(grid, spectrum, weight):
        return windowed_power(grid, spectrum, t_pix, F1, weight)

    def stored(grid, spectrum, weight):
        return autozero_power(grid, spectrum, null_ratio, weight)

    terms = {}
    for group, spectrum in groups.items():
        if group in AUTOZEROED and group in flicker:
            power = split_power(frequency, spectrum, flicker[group], highpass, integrated)
        else:
            power = integrated(frequency, spectrum, None)
        terms[group] = math.sqrt(power)

    gain = t_pix / (R_BOLOMETER * c_int)
    az_slow = np.zeros_like(az_spectrum) if az_flicker is None else az_flicker
    terms["autozero"] = gain * math.sqrt(split_power(az_frequency, az_spectrum, az_slow, highpass, stored))
    terms["reset"] = math.sqrt(BOLTZMANN * kelvin / c_int)
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))

    if reference is not None:
        sink_integrate, sink_autozero = reference
        terms["sink"] = math.sqrt(integrated(frequency, sink_integrate, None)
                                  + gain**2 * stored(az_frequency, sink_autozero, None))
        terms["total_sink"] = math.hypot(terms["total"], terms["sink"])
    return terms


def estimate_folder(folder, temp_c, autozero_interval=AUTOZERO_INTERVAL):
    """The estimate from a noise bench's run folder: its terms, its settings and C_int at the corner.

    The bench drives IREF with a probe of known white density. Its share is taken out of both spectra for
    the ideal reference, and scaled to a sink's floor at the corner's IREF level for the sink term."""
    folder = Path(folder)
    settings = read_settings(folder / "run.log")
    frequency, spectra = read_raw(folder / "noise_integrate.raw")
    az_frequency, az_spectra = read_raw(folder / "noise_autozero.raw")

    groups = group_spectra(device_spectra(spectra))
    az_groups = group_spectra(device_spectra(az_spectra))
    flicker = sum_groups(flicker_spectra(spectra))
    az_flicker = sum_groups(flicker_spectra(az_spectra))
    if not any(group in flicker for group in AUTOZEROED) or not az_flicker:
        raise BudgetError("the spectra list no flicker parts of the OTA")
    if "reference" not in groups or "reference" not in az_groups or settings["iref_noise_pa"] <= 0:
        raise BudgetError("no reference probe in the spectra")

    floor = sink_floor(settings["iref_ua"] * 1e-6, settings["iref_v"], temp_c + 273.15)
    scale = (floor / (settings["iref_noise_pa"] * 1e-12)) ** 2
    reference = (groups.pop("reference") * scale, az_groups.pop("reference") * scale)
    az_flicker.pop("reference", None)
    settings["sink_floor_pa"] = floor * 1e12

    c_int = C_INT * settings["mimk"]
    terms = estimate(frequency, groups, az_frequency, sum(az_groups.values()), settings["null_ratio"], temp_c,
                     c_int, autozero_interval, flicker=flicker, az_flicker=sum(az_flicker.values()),
                     reference=reference)
    return terms, settings, c_int


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--autozero-interval", type=float, default=AUTOZERO_INTERVAL,
                        help="from the end of auto-zero to the hold, s (gap, reset and integrate)")
    parser.add_argument("--name", default="noise_4p_uv")
    parser.add_argument("--sink-name", default="noise_4p_sink_uv")
    arguments = parser.parse_args(argv)
    try:
        terms, settings, c_int = estimate_folder(arguments.folder, arguments.temp, arguments.autozero_interval)
    except BudgetError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print(f"readout noise estimate at {arguments.temp:g} C, C_int {c_int * 1e12:.3f} pF, N {settings['null_ratio']:.1f}")
    for name, value in terms.items():
        if not name.startswith("total"):
            print(f"  term {name:9s} {value * 1e6:8.1f} uV rms")
    print(f"  sink at IREF {settings['iref_v']:.3f} V, {settings['iref_ua']:g} uA: {settings['sink_floor_pa']:.3f} pA/rtHz")
    print(f"{arguments.name} = {terms['total'] * 1e6:.2f}")
    print(f"{arguments.sink_name} = {terms['total_sink'] * 1e6:.2f}")
    return 0


def read_settings(log):
    """The deck prints its settings as name = value lines."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    settings = {}
    for name in SETTINGS:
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
