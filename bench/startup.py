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


def start_time(text):
    """The bias deck's own figure, printed once when every ramp settled."""
    found = re.findall(r"(?m)^t_start_us = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchFailure(f"the bias deck printed t_start_us {len(found)} times")
    return float(found[0])


def main():
    try:
        where = run_deck.signoff_settings()
        _, text = run_deck.simulate_cells(where, "bias", "bench/startup.sp")
        figures = {"t_start_us": start_time(text)}
        folder, _ = run_deck.simulate_cells(where, "column", "bench/first_line.sp")
        figures.update(column.first_line(folder))
    except (BenchFailure, run_deck.CommandBenchError, column.BenchError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
