"""The store's step at each AZ edge, on synthetic waves with known steps."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "post"))
import kick  # noqa: E402


def waves(start_step, end_step, dip=0.3):
    """Auto-zero from 0 to 4 us and from 20 to 24 us; the store steps at each edge after the first, and
    casc_n dips for 100 ns after each edge."""
    time = np.arange(0, 30e-6, 5e-9)
    control = np.where((time < 4e-6) | ((time >= 20e-6) & (time < 24e-6)), 3.3, 0.0)
    store = 1.2 + np.where(time >= 20e-6, start_step, 0.0) + np.where(time >= 24e-6, end_step, 0.0)
    cascode = np.full_like(time, 0.9)
    for edge in (4e-6, 20e-6, 24e-6):
        cascode[(time >= edge) & (time < edge + 100e-9)] = 0.9 - dip
    return {"time": time, "v(xcol.azn)": store + 0.01, "v(vref)": np.full_like(time, 0.01),
            "v(xcol.az_h)": control, "v(xcol.xcore.xota.casc_n)": cascode}


def test_steps_of_known_size_and_sign():
    found = kick.steps(waves(0.13e-3, -0.1e-3))
    assert [kind for _, kind, _, _ in found] == ["start", "end"]
    assert found[0][0] == pytest.approx(20e-6, abs=10e-9)
    assert found[0][2] == pytest.approx(0.13e-3, rel=1e-6)
    assert found[1][2] == pytest.approx(-0.1e-3, rel=1e-6)
    assert found[1][3] == pytest.approx(0.6)


def test_steps_in_the_other_order_and_sign():
    found = kick.steps(waves(-0.2e-3, 0.05e-3, dip=0.0))
    assert found[0][2] == pytest.approx(-0.2e-3, rel=1e-6)
    assert found[1][2] == pytest.approx(0.05e-3, rel=1e-6)
    assert found[1][3] == pytest.approx(0.9)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(kick.KickError, match="no waveform"):
        kick.read(tmp_path / "kick.txt")
    (tmp_path / "kick.txt").write_text("time v(xcol.azn) v(vref)\n0 1 2\n")
    with pytest.raises(kick.KickError, match="does not name"):
        kick.read(tmp_path / "kick.txt")
    names = "time " + " ".join(kick.COLUMNS)
    (tmp_path / "kick.txt").write_text(names + "\n" + "0 1 2 3 x\n" * 12)
    with pytest.raises(kick.KickError, match="not all numbers"):
        kick.read(tmp_path / "kick.txt")


def test_a_run_without_both_edges_fails():
    flat = waves(0.0, 0.0)
    flat["v(xcol.az_h)"] = np.where(flat["time"] < 4e-6, 3.3, 0.0)
    with pytest.raises(kick.KickError, match="no AZ edge"):
        kick.steps(flat)
