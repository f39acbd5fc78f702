"""The sequencer's self-checking bench and reset test, run in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(bench, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    done = subprocess.run(["bash", str(ROOT / "tb" / "run.sh"), bench], capture_output=True, text=True,
                          env={"PATH": subprocess.os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    return done.stdout


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


def test_sequencer_bench_finds_no_failure(tmp_path):
    assert figure(run("seq", tmp_path), "failures") == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    assert figure(run("reset", tmp_path), "unknown_outputs") == 0
