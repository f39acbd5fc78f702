#!/usr/bin/env python3
"""Figures of the column benches, from the waveforms that their decks write with wrdata."""
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

T_PIX = 32e-6
FULL_SCALE = 1.5
C_RANGE = {0: 4e-12, 1: 12e-12}
R_DRIVER = 100.0
READ_BEFORE_RESET = 20e-9
READ_AFTER_HOLD = 0.5e-6
SKIM_SCALE = 100e-6
APPLIED_TOLERANCE = 0.005
COLUMNS = ("v(out_h)", "v(rst)", "v(trk)", "v(cref)", "v(vref)", "v(vdet_s)", "v(gsch)", "v(fsch)",
           "v(mimk)", "v(rng)", "v(isk_held)", "i(vidd)")


class BenchError(Exception):
    pass


@dataclass
class Line:
    start: float
    end: float
    range_index: int
    fraction: float
    mim_factor: float
    held: float
    applied: float

    @property
    def full_scale_current(self):
        return FULL_SCALE * C_RANGE[self.range_index] * self.mim_factor / T_PIX

    @property
    def target(self):
        return self.fraction * self.full_scale_current

    @property
    def ideal(self):
        return self.fraction * FULL_SCALE


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: the first line names no columns")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        try:
            fields = [float(word) for word in row.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers") from None
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        values.append(fields)
    if len(values) < 10:
        raise BenchError(f"{path}: only {len(values)} rows")
    data = np.array(values)
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: time does not increase or a value is not finite")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if missing := [name for name in COLUMNS if name not in waves]:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return waves


def crossings(time, signal, direction):
    level = 0.5 * (np.max(signal) + np.min(signal))
    if np.max(signal) - np.min(signal) < 0.1:
        return np.array([])
    above = signal > level
    if direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def average(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {start:g} and {end:g} s")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def lines(waves):
    """Each line runs from RST falling (integration starts) to the next TRK falling (hold)."""
    time = waves["time"]
    resets = crossings(time, waves["v(rst)"], "fall")
    holds = crossings(time, waves["v(trk)"], "fall")
    logic_high = np.max(waves["v(rst)"])
    conductance = waves["v(gsch)"] * 1e-6
    bolometer = (waves["v(vref)"] - waves["v(vdet_s)"]) / (1.0 / conductance + R_DRIVER)
    net = bolometer - waves["v(isk_held)"] * SKIM_SCALE
    found = []
    for start in resets:
        later = holds[holds > start]
        if not len(later):
            break
        end = later[0]
        if found and start < found[-1].end:
            raise BenchError("a reset falls inside the previous line")
        if time[-1] < end + READ_AFTER_HOLD:
            raise BenchError(f"the run ends before the hold of the line at {start:g} s is read")
        range_level = average(time, waves["v(rng)"], start, end)
        held = (np.interp(end + READ_AFTER_HOLD, time, waves["v(out_h)"])
                - np.interp(start - READ_BEFORE_RESET, time, waves["v(out_h)"]))
        found.append(Line(start=start, end=end, range_index=int(range_level > 0.5 * logic_high),
                          fraction=average(time, waves["v(fsch)"], start, end),
                          mim_factor=average(time, waves["v(mimk)"], start, end), held=held,
                          applied=average(time, net, start, end)))
    return found


def check_applied(found):
    for number, line in enumerate(found, start=1):
        allowed = APPLIED_TOLERANCE * max(abs(line.target), 0.5 * line.full_scale_current)
        if abs(line.applied - line.target) > allowed:
            raise BenchError(f"line {number} received {line.applied * 1e9:.3f} nA, not {line.target * 1e9:.3f} nA")


def error_pct(found):
    return max(100 * abs(line.held - line.ideal) / (0.5 * FULL_SCALE) for line in found)


def supply_ua(waves):
    """Mean VDD current over the last whole line, from one reset to the next."""
    starts = crossings(waves["time"], waves["v(rst)"], "rise")
    if len(starts) < 2:
        raise BenchError("no whole line to average the supply current over")
    return 1e6 * average(waves["time"], waves["i(vidd)"], starts[-2], starts[-1])


def reset_autozero_us(waves):
    """From CREF closing to RST opening, in the last line."""
    time = waves["time"]
    autozero = crossings(time, waves["v(cref)"], "rise")
    release = crossings(time, waves["v(rst)"], "fall")
    before = autozero[autozero < release[-1]] if len(release) else autozero[:0]
    if not len(before):
        raise BenchError("no auto-zero followed by a reset")
    return 1e6 * (release[-1] - before[-1])


def vref_swing_mv(waves, found):
    time, vref = waves["time"], waves["v(vref)"]
    swing = 0.0
    for line in found:
        inside = (time >= line.start) & (time <= line.end)
        swing = max(swing, np.max(np.abs(vref[inside] - np.interp(line.start, time, vref))))
    return 1e3 * swing


def fit(currents, volts):
    """Least-squares line; returns slope, and the largest residual."""
    currents, volts = np.asarray(currents), np.asarray(volts)
    if len(currents) < 3 or np.ptp(currents) == 0:
        raise BenchError("a fit needs three or more distinct currents")
    slope, offset = np.polyfit(currents, volts, 1)
    return slope, np.max(np.abs(volts - (slope * currents + offset)))


def range_gain(found, range_index):
    chosen = [line for line in found if line.range_index == range_index]
    currents = [line.applied for line in chosen]
    if len(chosen) < 2 or np.ptp(currents) == 0:
        raise BenchError(f"fewer than two distinct currents in the {C_RANGE[range_index] * 1e12:g} pF range")
    return np.polyfit(currents, [line.held for line in chosen], 1)[0]


def check_skim(waves):
    """The bench holds the skim current read at ISK_DUMP; a reading far from 10 uA means the rig is wrong."""
    held = waves["v(isk_held)"][-1] * SKIM_SCALE * 1e6
    if not 1 <= held <= 100:
        raise BenchError(f"skim current {held:g} uA is not a plausible reading")
    print(f"skim current read at ISK_DUMP: {held:.4f} uA")


def print_lines(found):
    for number, line in enumerate(found, start=1):
        print(f"line {number}: {C_RANGE[line.range_index] * 1e12:.0f} pF, target {line.target * 1e9:.3f} nA, "
              f"applied {line.applied * 1e9:.3f} nA, held {line.held * 1e3:.3f} mV, ideal {line.ideal * 1e3:.1f} mV")


def expect(waves, count):
    check_skim(waves)
    found = lines(waves)
    if len(found) != count:
        raise BenchError(f"{len(found)} lines found, {count} expected")
    check_applied(found)
    print_lines(found)
    return found


def func(folder):
    waves = read_waves(folder / "waves.txt")
    found = expect(waves, 3)
    return {"err_pct": error_pct(found), "idd_ua": supply_ua(waves), "reset_az_us": reset_autozero_us(waves),
            "vref_swing_mv": vref_swing_mv(waves, found)}


def inl(folder):
    waves = read_waves(folder / "waves.txt")
    found = expect(waves, 11)[1:]
    figures = {}
    for range_index, tag in ((0, "4p"), (1, "12p")):
        chosen = [line for line in found if line.range_index == range_index]
        if len(chosen) != 5:
            raise BenchError(f"{len(chosen)} lines in the {tag}F range, 5 expected")
        slope, worst = fit([line.applied for line in chosen], [line.held for line in chosen])
        figures[f"inl_{tag}_pct"] = 100 * worst / FULL_SCALE
        figures[f"gain_{tag}_mv_na"] = slope * 1e3 * 1e-9
    return figures


def ratio(folder):
    waves = read_waves(folder / "waves.txt")
    found = expect(waves, 5)[1:]
    return {"gain_ratio": range_gain(found, 0) / range_gain(found, 1)}


def offset(folder):
    """Offset in periodic steady state, from the last three of four zero lines with the settling ratio fitted
    in the same run. The first line after the operating point is left out."""
    waves = read_waves(folder / "waves.txt")
    found = expect(waves, 4)
    if any(line.fraction != 0 for line in found):
        raise BenchError("the offset lines must have zero net current")
    ratio, steady = settled([line.held for line in found[1:]])
    return {"offset_mv": 1e3 * steady, "offset_line3_mv": 1e3 * found[2].held,
            "line3_from_steady_mv": 1e3 * (found[2].held - steady), "settle_ratio": ratio}


# Past this ratio a line, three lines no longer tell the steady state. From a supply ramp the lines settle by
# about half a line at tt, set by the bias block's 100 us gate filter rather than by the store.
LARGEST_RATIO = 0.8

# Two steps both under this stand still. It is below what a held value resolves in the column decks: two
# time-step settings moved func's held values by up to 28 uV at tt (design notes, Bench run times).
STILL_V = 10e-6


def settled(held):
    """Settling ratio and periodic steady state from the last three of a run of zero lines, held values in volts.

    The store moves a fixed share of its error in each auto-zero, so the held values follow y_k = y_inf + a r^k
    and r is the ratio of the last two steps. Steps that alternate or stand still settle faster than
    any ratio can show, and count as r = 0."""
    if len(held) < 3:
        raise BenchError(f"{len(held)} lines, three or more needed for a steady state")
    first, second, third = held[-3:]
    step, last_step = second - first, third - second
    if abs(step) < STILL_V and abs(last_step) < STILL_V:
        return 0.0, third
    ratio = last_step / step if step != 0 else 0.0
    ratio = max(ratio, 0.0)
    if ratio >= LARGEST_RATIO:
        raise BenchError(f"the store keeps {ratio:.3g} of its error a line, so the lines do not settle")
    return ratio, third + last_step * ratio / (1 - ratio)


def fitted(held):
    """Settling ratio and steady state fitted to a long run of zero lines, the first line left out.

    r is found on a grid, with y_inf and a by least squares at each r."""
    held = np.asarray(held, float)[1:]
    if len(held) < 4:
        raise BenchError(f"{len(held) + 1} lines, five or more needed for a fitted settling")
    best = None
    for ratio in np.arange(0.0, 0.9905, 0.001):
        basis = np.vstack([ratio ** np.arange(len(held)), np.ones(len(held))]).T
        solution, *_ = np.linalg.lstsq(basis, held, rcond=None)
        residual = np.sum((basis @ solution - held) ** 2)
        if best is None or residual < best[0]:
            best = (residual, ratio, solution[1])
    _, ratio, steady = best
    return ratio, steady


def settle(folder):
    waves = read_waves(folder / "waves.txt")
    found = expect(waves, 8)
    if any(line.fraction != 0 for line in found):
        raise BenchError("the settling lines must have zero net current")
    ratio, steady = fitted([line.held for line in found])
    _, three_line = settled([line.held for line in found[:3]])
    return {"settle_ratio": ratio, "steady_mv": 1e3 * steady, "three_line_mv": 1e3 * three_line,
            "first_mv": 1e3 * found[0].held, "second_mv": 1e3 * found[1].held, "third_mv": 1e3 * found[2].held}


# lines after a reset whose samples the sequencer does not mark valid (SETTLE_LINES in rtl/fbi_seq.sv)
SETTLE_LINES = 1


def first_line(folder):
    """From a supply ramp: when VALID first rises, and how far the first valid line reads from the steady
    state that it and the two lines after it settle to."""
    waves = read_waves(folder / "waves.txt")
    if "v(valid)" not in waves:
        raise BenchError("no column v(valid)")
    found = expect(waves, SETTLE_LINES + 3)
    if any(line.fraction != 0 for line in found):
        raise BenchError("the first-line lines must have zero net current")
    rises = crossings(waves["time"], waves["v(valid)"], "rise")
    if not len(rises):
        raise BenchError("VALID never rises")
    first, after = found[SETTLE_LINES], found[SETTLE_LINES + 1]
    if not first.end < rises[0] < after.end:
        raise BenchError(f"VALID rises at {rises[0] * 1e6:.3f} us, not between line {SETTLE_LINES + 1}'s hold and "
                         f"line {SETTLE_LINES + 2}'s")
    ratio, steady = settled([line.held for line in found[SETTLE_LINES:]])
    return {"t_first_line_us": 1e6 * rises[0], "first_line_mv": 1e3 * found[0].held,
            "first_valid_mv": 1e3 * first.held, "steady_mv": 1e3 * steady, "first_settle_ratio": ratio,
            "first_valid_error_mv": 1e3 * (first.held - steady)}


# ripple lines after the first, each a frequency and a phase against the start of integration
RIPPLE_LINES = ("f1_p0", "f1_p180", "f1_p90", "f1_p270", "f2_p0", "f2_p180", "f2_p90", "f2_p270")
RIPPLE_TONES = {"f1": "1 MHz", "f2": "1.015625 MHz"}


def ripple_components(held):
    """In-phase and quadrature shift at each frequency. The shift is odd in the ripple, so a pair 180 degrees
    apart moves by twice the shift, and the level that both lines share cancels."""
    if missing := [name for name in RIPPLE_LINES if name not in held]:
        raise BenchError(f"no ripple line {', '.join(missing)}")
    return {tone: (0.5 * (held[f"{tone}_p0"] - held[f"{tone}_p180"]),
                   0.5 * (held[f"{tone}_p90"] - held[f"{tone}_p270"])) for tone in RIPPLE_TONES}


def ripple_shift(held):
    """Peak shift over ripple phase at the worse frequency."""
    return max(math.hypot(*pair) for pair in ripple_components(held).values())


def iref_low(waves, found):
    """Lowest IREF pin level from the first line's hold to the last line's, over every ripple line."""
    if "v(iref)" not in waves:
        raise BenchError("no column v(iref)")
    time = waves["time"]
    inside = (time >= found[0].end) & (time <= found[-1].end)
    return float(np.min(waves["v(iref)"][inside]))


def ripple(folder):
    waves = read_waves(folder / "waves.txt")
    found = expect(waves, 1 + len(RIPPLE_LINES))
    held = {name: line.held for name, line in zip(RIPPLE_LINES, found[1:])}
    for tone, (in_phase, quadrature) in ripple_components(held).items():
        shared = [0.5 * (held[f"{tone}_p{a}"] + held[f"{tone}_p{b}"]) for a, b in ((0, 180), (90, 270))]
        print(f"{RIPPLE_TONES[tone]}: in phase {in_phase * 1e3:.4f} mV, quadrature {quadrature * 1e3:.4f} mV, "
              f"pair levels {shared[0] * 1e3:.4f} and {shared[1] * 1e3:.4f} mV")
    return {"shift_mv": 1e3 * ripple_shift(held), "iref_v": iref_low(waves, found)}


BENCHES = {"func": func, "inl": inl, "ratio": ratio, "offset": offset, "ripple": ripple, "settle": settle,
           "first_line": first_line}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: column.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except BenchError as error:
        print(f"column.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
