"""The start-up bench's own parts: the bias deck's figure and its refusal to run outside signoff."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import startup  # noqa: E402


def test_figure_is_read_once():
    assert startup.figure("ramp 10u: settled\nt_start_us = 11.54\n", "t_start_us") == pytest.approx(11.54)
    assert startup.figure("bgood_vref_pct = 0.31\nbgood_bias_pct = 0.56\n", "bgood_bias_pct") == pytest.approx(0.56)


def test_figure_missing_or_repeated_fails():
    with pytest.raises(startup.BenchFailure):
        startup.figure("startup: a measure failed, no figure\n", "t_start_us")
    with pytest.raises(startup.BenchFailure):
        startup.figure("t_start_us = 11.5\nt_start_us = 12.0\n", "t_start_us")


GOOD = ("ramp 10u: bias-good at 263.777 us with VDD 3.29984 V, vref off by 0.0002 %, ib_ota off by 0.001 %\n"
        "ramp 1m: bias-good at 1101.56 us with VDD 3.29984 V, vref off by 0.0002 %, ib_ota off by 0.001 %\n")


def test_good_time_is_the_short_ramps():
    assert startup.good_time(GOOD) == pytest.approx(263.777)
    assert startup.good_time("\n".join(reversed(GOOD.splitlines()))) == pytest.approx(263.777)


def test_good_time_missing_fails():
    with pytest.raises(startup.BenchFailure):
        startup.good_time(GOOD.splitlines()[1])
    with pytest.raises(startup.BenchFailure):
        startup.good_time(GOOD + GOOD)


def test_bench_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "startup.py")], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "run through signoff" in done.stderr
