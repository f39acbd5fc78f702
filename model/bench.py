#!/usr/bin/env python3
"""Model benches: block decks at signoff's corner, the model in Icarus, and the transistor column."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "bench" / "post"), str(ROOT / "model")]

import column  # noqa: E402
import fit  # noqa: E402
import run_deck  # noqa: E402

SOURCES = ["model/fbi_model_bench.sv", "model/fbi_column_model.sv", "rtl/fbi_seq.sv"]
UNITS = {"GM": "S", "C_A": "F", "C_B": "F", "C_L": "F", "A_SH": "V/V", "V_OS": "V", "I_SKIM": "A"}


class BenchFailure(Exception):
    pass


def fetch_parameters(settings):
    _, narrow = run_deck.simulate_cells(settings, "core_4p", "bench/block/model_core.sp", ["wide=0"])
    _, wide = run_deck.simulate_cells(settings, "core_12p", "bench/block/model_core.sp", ["wide=1"])
    parameters, extra = fit.core(narrow, wide)
    parameters.update(fit.sample_hold(run_deck.simulate_cells(settings, "sh", "bench/block/model_sh.sp")[1]))
    parameters.update(fit.skim(run_deck.simulate_cells(settings, "skim", "bench/block/skim_dc.sp")[1]))
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g} {UNITS.get(name, '')}".rstrip())
    print(f"C_L in the 12 pF range {extra['c_l_12p']:.6g} F, MIM factor {extra['mimk']:.4f}")
    return parameters, extra


def run_model(settings, parameters, schedule):
    """Held values of the model for (range, net current) lines, run by the sequencer."""
    folder = settings["SIGNOFF_DIR"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lines.txt").write_text("".join(f"{range_index} {current:.9e}\n" for range_index, current in schedule))
    (folder / "parameters.sv").write_text(
        "// model parameters for this run, written by model/bench.py\n`timescale 1ns / 1ps\n"
        "module fbi_model_parameters;\n"
        + "".join(f"  defparam fbi_model_bench.column.{name} = {value:.9e};\n" for name, value in parameters.items())
        + "endmodule\n")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "model.vvp", "parameters.sv",
                            *(str(ROOT / source) for source in SOURCES)], cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise BenchFailure(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    held = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "held" and words[2] == "=":
            held[int(words[1])] = float(words[3])
    if done.returncode or sorted(held) != list(range(1, len(schedule) + 1)):
        raise BenchFailure(f"the model gave {len(held)} held values for {len(schedule)} lines ({folder / 'model.log'})")
    return [held[number] for number in sorted(held)]


def model_bench(settings):
    parameters, _ = fetch_parameters(settings)

    # transistors: a first line at zero, then five currents across both ranges
    folder, _ = run_deck.simulate_cells(settings, "column", "bench/model_column.sp")
    try:
        found = column.expect(column.read_waves(folder / "waves.txt"), 6)
    except column.BenchError as error:
        raise BenchFailure(f"column: {error}") from None

    # the model gets the net current that each transistor line received
    held = run_model(settings, parameters, [(line.range_index, line.applied) for line in found])
    print("line  range  net current  transistors  model  difference")
    for number, (line, value) in enumerate(zip(found, held), start=1):
        print(f"{number:4d}  {column.C_RANGE[line.range_index] * 1e12:3.0f} pF  {line.applied * 1e9:9.3f} nA  "
              f"{line.held * 1e3:9.3f} mV  {value * 1e3:9.3f} mV  {(value - line.held) * 1e3:7.3f} mV")
    error = fit.error_pct_fs(held[1:], [line.held for line in found[1:]])
    print(f"err_pct_fs = {error:.4f}")


def full_scale(mim):
    """I_FS of each range at the corner's MIM factor."""
    return {index: 1.5 * capacitance * mim / column.T_PIX for index, capacitance in column.C_RANGE.items()}


def range_ratio(settings, parameters, mim):
    """The model's gain ratio of the two ranges, from lines at +-I_FS/2 after a first line at zero."""
    scale = full_scale(mim)
    schedule = [(0, 0.0)] + [(index, sign * 0.5 * scale[index]) for index in (0, 1) for sign in (1, -1)]
    held = run_model(settings, parameters, schedule)
    gains = [(held[2 * index + 1] - held[2 * index + 2]) / scale[index] for index in (0, 1)]
    return gains[0] / gains[1]


def range_bench(settings):
    parameters, extra = fetch_parameters(settings)
    print(f"gain_ratio = {range_ratio(settings, parameters, extra['mimk']):.5f}")


def main(argv):
    benches = {"model": model_bench, "range": range_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {argv[0]} {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](run_deck.signoff_settings())
    except (BenchFailure, run_deck.CommandBenchError, fit.FitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
