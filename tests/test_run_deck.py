"""run_deck.simulate against a stand-in ngspice that writes to both streams."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools")]

import run_deck  # noqa: E402

# Half a row on stdout, a note on stderr, then the rest of the row, as ngspice's buffering can give.
FAKE = """#!/bin/sh
printf 'level 0.75 gm 1e-4 '
echo 'Note: Starting dynamic gmin stepping' >&2
echo 'a0 2e4'
exit {code}
"""


def fake_ngspice(tmp_path, monkeypatch, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE.format(code=code))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    return deck


def test_rows_stay_whole_with_notes_on_stderr(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch)
    clean, text = run_deck.simulate(deck, [], tmp_path / "run")
    assert clean
    assert "level 0.75 gm 1e-4 a0 2e4" in text.splitlines()
    assert "Note: Starting dynamic gmin stepping" in text
    assert (tmp_path / "run" / "run.log").read_text() == text


def test_failed_run_is_not_clean(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, code=1)
    clean, _ = run_deck.simulate(deck, [], tmp_path / "run")
    assert not clean


def test_transient_fallback_is_not_clean(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch)
    program = tmp_path / "bin" / "ngspice"
    program.write_text(program.read_text().replace("exit 0", "echo 'Note: Transient op started' >&2\nexit 0"))
    clean, text = run_deck.simulate(deck, [], tmp_path / "run")
    assert "Transient op started" in text
    assert not clean
