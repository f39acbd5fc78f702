"""Structural checks of the benches: the stability deck's copy of the column, and d_cosim's file names."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# each break resistor in the core: the port on the OTA's side, and the net's port on the other
BREAKS = {"ota_out": "out", "ota_azn": "azn"}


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


def core_nets(instances):
    """The nets on the core's ports, by port name."""
    ports = subcircuit((ROOT / "spice" / "fbi_core.spice").read_text(), "fbi_core")[0]
    core = [nets for nets, cell, _ in instances.values() if cell == "fbi_core"]
    if len(core) != 1:
        raise ValueError("no single fbi_core instance")
    return dict(zip(ports, core[0]))


def element(text, name):
    """Nets of one top-level element line of a deck, lowercased."""
    found = re.search(rf"(?im)^{name}\s+(\S+)\s+(\S+)", text)
    if found is None:
        raise ValueError(f"no element {name}")
    return found[1].lower(), found[2].lower()


def column_and_copy():
    column = subcircuit((ROOT / "spice" / "fbi_column.spice").read_text(), "fbi_column")
    copy = subcircuit((ROOT / "bench" / "pm.sp").read_text(), "pm_column")
    return column, copy


def test_stability_copy_has_the_column_wiring():
    (column_ports, column), (copy_ports, copy) = column_and_copy()
    assert copy_ports[:len(column_ports)] == column_ports
    assert sorted(copy_ports[len(column_ports):]) == sorted([*BREAKS, *BREAKS.values()])
    assert copy == column


def joined_breaks(instances):
    """Breaks whose OTA side is the net side, or meets anything outside the core."""
    nets = core_nets(instances)
    used = [net for nets_of, _, _ in instances.values() for net in nets_of]
    return [ota_side for ota_side, net_side in BREAKS.items()
            if nets[ota_side] == nets[net_side] or used.count(nets[ota_side]) != 1]


def test_column_gives_each_break_a_net_of_its_own():
    _, column = column_and_copy()[0]
    assert joined_breaks(column) == []


def test_stability_sources_sit_across_the_breaks():
    _, (copy_ports, copy) = column_and_copy()
    nets = core_nets(copy)
    text = (ROOT / "bench" / "pm.sp").read_text()
    for source, ota_side in (("vbreak", "ota_out"), ("vazbreak", "ota_azn")):
        assert set(element(text, source)) == {nets[ota_side], nets[BREAKS[ota_side]]}


def test_joined_break_is_seen():
    _, column = column_and_copy()[0]
    name = next(name for name, value in column.items() if value[1] == "fbi_core")
    nets, cell, parameters = column[name]
    column[name] = (tuple("out" if net == "ota_out" else net for net in nets), cell, parameters)
    assert joined_breaks(column) == ["ota_out"]


def test_changed_wire_load_is_seen():
    (_, column), (_, copy) = column_and_copy()
    name = next(name for name in copy if name.startswith("xwcol"))
    nets, cell, _ = copy[name]
    copy[name] = (nets, cell, ("c=99f",))
    assert copy != column


def test_missing_element_fails():
    with pytest.raises(ValueError):
        element("* empty\n", "vbreak")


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
