#!/usr/bin/env python3
"""Markdown table of a signoff run's figures (spec/values.csv) by row and corner, for the README."""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt_3v3_27", "ss_3v0_m40", "ff_3v6_85")
ROOT = Path(__file__).resolve().parents[1]


# benches whose figure is not a transistor run of the column
SOURCES = {"model": "model against the column (drawn blocks extracted)",
           "model_range": "model, parameters from block decks (drawn blocks extracted)",
           "seq": "RTL and model", "seq_reset": "RTL", "flow": "routed sequencer"}


def limits(config):
    """Each row's bound and bench as written in the configuration and the locked limits it includes."""
    found = {}
    locked = tomllib.loads((ROOT / "signoff/fbi_column.limits.toml").read_text())
    for source in (locked, config):
        for row in source.get("spec", []):
            if row.get("stretch") and "max" not in row and "min" not in row:
                bound = "reported"
            else:
                parts = [f"min {row['min']:g}"] if "min" in row else []
                parts += [f"max {row['max']:g}"] if "max" in row else []
                bound = ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")
            found[row["name"]] = (bound, row["figure"].split(".")[0])
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/fbi_column/spec")
    values = folder / "values.csv"
    if not values.is_file():
        print(f"results_table.py: no {values}", file=sys.stderr)
        return 1
    rows = {}
    for record in csv.DictReader(values.open()):
        corner = next((name for name in CORNERS if record["where"].startswith(name)), record["where"])
        cell = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"]})
        # mismatch rows give several samples at one corner: keep the range
        low, high = cell.get(corner, (None, None))
        value = float(record["value"])
        cell[corner] = (value if low is None else min(low, value), value if high is None else max(high, value))
    config = tomllib.loads((ROOT / "signoff/fbi_column.toml").read_text())
    bounds = limits(config)
    # signoff calls a run "schematic" unless every block is drawn; name the drawn cells the runs simulated
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    mixed = f"{', '.join(drawn)} extracted, rest schematic" if drawn else "schematic"
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, cell in rows.items():
        shown = []
        for corner in CORNERS:
            if corner not in cell:
                shown.append("")
            elif cell[corner][0] == cell[corner][1]:
                shown.append(f"{cell[corner][0]:.4g}")
            else:
                shown.append(f"{cell[corner][0]:.4g} to {cell[corner][1]:.4g}")
        bound, bench = bounds.get(name, ("", ""))
        netlist = SOURCES.get(bench, mixed if cell["netlist"] == "schematic" else cell["netlist"])
        print(f"| {name} | {bound} | {cell['unit']} | " + " | ".join(shown) + f" | {netlist} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
