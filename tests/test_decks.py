"""Structural checks of the benches: the stability deck's copy of the column, and d_cosim's file names."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# nets that the stability copy cuts at the OTA's outputs, and the column net each belongs to
CUT_NETS = {"drive": "out", "azn_ota": "azn"}


def subcircuit(text, name):
    """Ports and instances of one subcircuit: {instance: (nets, cell and parameters)}, lowercased."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if body is None:
        raise ValueError(f"no subcircuit {name}")
    ports = body[1].lower().split()
    instances = {}
    for line in body[2].split("\n"):
        line = line.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if not line.startswith("x"):
            raise ValueError(f"{name}: unexpected line {line!r}")
        words = line.split()
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nets, cell, parameters = words[1:split - 1], words[split - 1], words[split:]
        instances[words[0]] = (tuple(nets), cell, tuple(parameters))
    return ports, instances


def joined(instances):
    """The copy's instances with the cut nets joined again."""
    return {name: (tuple(CUT_NETS.get(net, net) for net in nets), cell, parameters)
            for name, (nets, cell, parameters) in instances.items()}


def column_and_copy():
    column = subcircuit((ROOT / "spice" / "fbi_column.spice").read_text(), "fbi_column")
    copy = subcircuit((ROOT / "bench" / "pm.sp").read_text(), "pm_column")
    return column, copy


def test_stability_copy_has_the_column_wiring():
    (column_ports, column), (copy_ports, copy) = column_and_copy()
    assert copy_ports[:len(column_ports)] == column_ports
    assert sorted(copy_ports[len(column_ports):]) == sorted(["out", "azn", *CUT_NETS])
    assert joined(copy) == column


def test_stability_copy_cuts_both_ota_outputs():
    _, (_, copy) = column_and_copy()
    cut = {net for nets, _, _ in copy.values() for net in nets if net in CUT_NETS}
    assert cut == set(CUT_NETS)


def test_changed_wire_load_is_seen():
    (_, column), (_, copy) = column_and_copy()
    name = next(name for name in copy if name.startswith("xwcol"))
    nets, cell, _ = copy[name]
    copy[name] = (nets, cell, ("c=99f",))
    assert joined(copy) != column


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        subcircuit("* empty\n", "fbi_column")


def test_d_cosim_names_have_no_case_to_lose():
    """ngspice lowercases d_cosim's file names, so each must be a bare name that the rig links in."""
    decks = [*ROOT.glob("bench/*.sp"), *ROOT.glob("bench/rig/*.spice")]
    found = 0
    for deck in decks:
        text = deck.read_text()
        for name in re.findall(r'(?i)d_cosim\b.*?sim_args\s*=\s*\[\s*"([^"]+)"', text):
            found += 1
            assert name == name.lower() and "/" not in name and "$" not in name, f"{deck.name}: {name}"
            assert re.search(rf"(?m)^shell ln -sf \$ROOT/\S+ {re.escape(name)}$", text), f"{deck.name}: {name} not linked"
    assert found, "no d_cosim model in the benches"
