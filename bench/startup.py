#!/usr/bin/env python3
"""Start-up bench: the bias block after supply ramps of 10 us and 1 ms, then the whole column from a 10 us
supply ramp, with the product's sequencer, to its first valid line."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "bench" / "post")]

import column  # noqa: E402
import run_deck  # noqa: E402


class BenchFailure(Exception):
    pass


def settings():
    found = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchFailure(f"{name} is not set; run through signoff")
        found[name] = Path(os.environ[name])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise BenchFailure(f"no file {found[name]}")
    return found


def simulate(where, name, deck):
    folder = where["SIGNOFF_DIR"] / name
    head = [f".include {where['SIGNOFF_HEADER']}", f".include {where['SIGNOFF_NETLIST']}"]
    clean, text = run_deck.simulate(ROOT / deck, head, folder)
    if not clean:
        raise BenchFailure(f"ngspice failed on {deck} ({folder / 'run.log'})")
    return folder, text


def start_time(text):
    """The bias deck's own figure, printed once when every ramp settled."""
    found = re.findall(r"(?m)^t_start_us = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchFailure(f"the bias deck printed t_start_us {len(found)} times")
    return float(found[0])


def main():
    try:
        where = settings()
        _, text = simulate(where, "bias", "bench/startup.sp")
        figures = {"t_start_us": start_time(text)}
        folder, _ = simulate(where, "column", "bench/first_line.sp")
        figures.update(column.first_line(folder))
    except (BenchFailure, column.BenchError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
