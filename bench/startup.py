#!/usr/bin/env python3
"""Start-up bench: the bias block after supply ramps of 10 us and 1 ms, then the whole column from a 10 us
supply ramp, with the product's sequencer, to its first valid line."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "bench" / "post")]

import column  # noqa: E402
import run_deck  # noqa: E402


class BenchFailure(Exception):
    pass


def good_time(text):
    """When bias-good rose on the bias deck's 10 us ramp, in us."""
    found = re.findall(r"(?m)^ramp 10u: bias-good at (\S+) us", text)
    if len(found) != 1:
        raise BenchFailure(f"the bias deck printed bias-good on the 10 us ramp {len(found)} times")
    return float(found[0])


def figure(text, name):
    """One of the bias deck's own figures, printed once when every ramp settled."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchFailure(f"the bias deck printed {name} {len(found)} times")
    return float(found[0])


# From bias-good the sequencer syncs (2 cycles), auto-zeroes for 1024 and runs four lines of 275; the run
# stops some 18 us after the fourth hold, half-way to the fifth line's reset.
AFTER_GOOD_US = 516


def main():
    try:
        where = run_deck.signoff_settings()
        _, text = run_deck.simulate_cells(where, "bias", "bench/startup.sp")
        good_us = good_time(text)
        figures = {"t_start_us": figure(text, "t_start_us"), "t_good_us": good_us,
                   "bgood_vref_pct": figure(text, "bgood_vref_pct"), "bgood_bias_pct": figure(text, "bgood_bias_pct")}
        folder, _ = run_deck.simulate_cells(where, "column", "bench/first_line.sp",
                                            [f"tstop={good_us + AFTER_GOOD_US:.3f}u"])
        figures.update(column.first_line(folder))
    except (BenchFailure, run_deck.CommandBenchError, column.BenchError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
