"""The start-up bench's own parts: the bias deck's figure and its refusal to run outside signoff."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import startup  # noqa: E402


def test_start_time_is_read_once():
    assert startup.start_time("ramp 10u: settled\nt_start_us = 11.54\n") == pytest.approx(11.54)


def test_start_time_missing_or_repeated_fails():
    with pytest.raises(startup.BenchFailure):
        startup.start_time("startup: a measure failed, no figure\n")
    with pytest.raises(startup.BenchFailure):
        startup.start_time("t_start_us = 11.5\nt_start_us = 12.0\n")


def test_bench_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "startup.py")], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "run through signoff" in done.stderr
