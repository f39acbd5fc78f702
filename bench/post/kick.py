#!/usr/bin/env python3
"""Steps of the auto-zero store (AZN against VREF) and the lowest OTA cascode bias at each AZ edge."""
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("v(xcol.azn)", "v(vref)", "v(xcol.az_h)", "v(xcol.xcore.xota.casc_n)")
# The store is read 200 to 20 ns before an edge. After an edge that ends auto-zero it floats, and is read
# 0.5 to 1.5 us later; after one that starts auto-zero the loop moves it, so it is read at 150 to 240 ns.
BEFORE = (-200e-9, -20e-9)
AFTER_END = (0.5e-6, 1.5e-6)
AFTER_START = (150e-9, 240e-9)
CASCODE_WINDOW = 0.5e-6


class KickError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise KickError(f"no waveform file {path}")
    rows = path.read_text().split("\n")
    names = [name.lower() for name in rows[0].split()]
    if not names or names[0] != "time" or any(name not in names for name in COLUMNS):
        raise KickError(f"{path}: the first line does not name time and {', '.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise KickError(f"{path}: a row is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise KickError(f"{path}: rows do not match the columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def mean(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise KickError(f"no samples between {start:g} and {end:g} s")
    return float(np.mean(signal[inside]))


def steps(waves):
    """One (time, 'start' or 'end', store step in V, lowest cascode bias in V) for each AZ edge."""
    time, control = waves["time"], waves["v(xcol.az_h)"]
    store = waves["v(xcol.azn)"] - waves["v(vref)"]
    level = 0.5 * (np.max(control) + np.min(control))
    above = control > level
    found = []
    # the first edge ends the auto-zero that starts at the operating point, and is left out
    for index in np.nonzero(above[:-1] != above[1:])[0][1:]:
        edge = time[index]
        kind = "start" if above[index + 1] else "end"
        after = AFTER_START if kind == "start" else AFTER_END
        if edge + BEFORE[0] < time[0] or edge + after[1] > time[-1]:
            continue
        step = mean(time, store, edge + after[0], edge + after[1]) - mean(time, store, edge + BEFORE[0], edge + BEFORE[1])
        near = (time >= edge - 20e-9) & (time <= edge + CASCODE_WINDOW)
        found.append((edge, kind, step, float(np.min(waves["v(xcol.xcore.xota.casc_n)"][near]))))
    if not any(kind == "start" for _, kind, _, _ in found) or not any(kind == "end" for _, kind, _, _ in found):
        raise KickError("the run shows no AZ edge of each kind")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = steps(read(folder / "kick.txt"))
    except KickError as error:
        print(f"kick.py: {error}", file=sys.stderr)
        return 1
    for edge, kind, step, cascode in found:
        print(f"edge at {edge * 1e6:.3f} us, {kind}: store step {step * 1e3:+.3f} mV, casc_n down to {cascode:.3f} V")
    for kind in ("start", "end"):
        chosen = [step for _, other, step, _ in found if other == kind]
        print(f"kick_{kind}_mv = {1e3 * max(chosen, key=abs):.6g}")
    print(f"casc_n_min_v = {min(cascode for *_, cascode in found):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
