#!/usr/bin/env python3
"""Run one ngspice deck outside signoff, at one corner, with every leaf block included."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# A transient operating point is ngspice's fallback when gmin and source stepping fail, and leaves the column
# in an unsettled state, so it fails a run too.
ERRORS = re.compile(r"(?im)^(error|.*fatal|.*could not find|.*simulation interrupted|.*timestep too small"
                    r"|note: transient op started)")


def flatten(path, seen=()):
    """The deck with the project's own .include files read in and $ROOT replaced, as signoff does."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    for line in text.split("\n"):
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = Path(match[1])
            found = path.parent / name if (path.parent / name).exists() else ROOT / name
            if not found.exists():
                raise SystemExit(f"run_deck: {path}: no file {name}")
            if found.resolve() not in seen:
                yield from flatten(found, (*seen, found.resolve()))
            continue
        yield line


def simulate(deck, head, out, parameters=()):
    """Run one deck in OUT with HEAD lines after its title and PARAMETERS ahead of its .end; returns whether
    ngspice ran clean, and its log."""
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text((ROOT / "bench" / "spiceinit").read_text().replace("@ROOT@", str(ROOT)))
    body = list(flatten(Path(deck).resolve()))
    lines = [body[0], *head, *body[1:]]
    # ngspice takes the last .param, so these go after the deck, ahead of its .end
    end = max((index for index, line in enumerate(lines) if line.strip().lower() == ".end"), default=len(lines))
    lines[end:end] = [f".param {setting}" for setting in parameters]
    (out / "run.sp").write_text("\n".join(lines) + "\n")
    # ngspice writes its notes to stderr unbuffered, and they broke echoed rows in two when both streams
    # shared one file. The log keeps stdout whole, with stderr after it.
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(out)})
    text = done.stdout + done.stderr
    (out / "run.log").write_text(text)
    return not (done.returncode or ERRORS.search(text)), text


class CommandBenchError(Exception):
    pass


def signoff_settings():
    """A command bench's run folder, corner header and cells' netlist, as signoff hands them over."""
    found = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise CommandBenchError(f"{name} is not set; run through signoff")
        found[name] = Path(os.environ[name])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise CommandBenchError(f"no file {found[name]}")
    return found


def simulate_cells(settings, name, deck, parameters=()):
    """One deck of a command bench in its own folder, with signoff's header and netlist in place of the
    project's own includes."""
    folder = settings["SIGNOFF_DIR"] / name
    head = [f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    clean, text = simulate(ROOT / deck, head, folder, parameters)
    if not clean:
        raise CommandBenchError(f"ngspice failed on {deck} ({folder / 'run.log'})")
    return folder, text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("corner", nargs="?", default="tt_3v3_27")
    parser.add_argument("outdir", nargs="?", type=Path)
    parser.add_argument("--include", action="append", default=[], help="one more file to include after the leaves")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, set after the deck's own")
    arguments = parser.parse_args()
    header = ROOT / "bench" / "corner" / f"{arguments.corner}.spice"
    if not header.is_file():
        raise SystemExit(f"run_deck: no corner {arguments.corner}")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("run_deck: PDK_ROOT is not set")
    out = arguments.outdir or ROOT / "build" / "run" / f"{arguments.deck.stem}_{arguments.corner}"
    leaves = [leaf for leaf in sorted((ROOT / "spice").glob("fbi_*.spice")) if leaf.name != "fbi_column.spice"]
    leaves.append(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    head = [header.read_text(), *(f".include {leaf}" for leaf in leaves),
            *(f".include {Path(extra).resolve()}" for extra in arguments.include)]
    clean, text = simulate(arguments.deck, head, out, arguments.param)
    print(text)
    if not clean:
        print(f"run_deck: ngspice failed on {arguments.deck} at {arguments.corner} (see {out}/run.log)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
