"""The column benches' playback of the sequencer, held to an Icarus run of the RTL."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import playback  # noqa: E402


def test_committed_playback_is_the_rtl_as_it_stands(tmp_path):
    written = tmp_path / "playback.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "playback.py"), str(written)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert written.read_text() == (ROOT / "bench" / "rig" / "playback.spice").read_text()


def test_rig_schedule_follows_the_rtl_reset_edges():
    rig = (ROOT / "bench" / "rig" / "column_rig.spice").read_text()
    match = re.search(r"\.param tclk=(\d+)n t0=([\d.]+)u tline=\{(\d+)\*tclk\}", rig)
    assert match, "the rig's timing line has changed its form"
    tclk, t0, cycles = float(match[1]) * 1e-9, float(match[2]) * 1e-6, int(match[3])
    rises = [time for time, name, level in playback.trace() if name == "rst" and level == 1]
    assert len(rises) == playback.LINES
    for line, rise in enumerate(rises):
        assert rise == pytest.approx(t0 + line * cycles * tclk, abs=1e-12)


def test_sources_of_a_known_trace():
    changes = [(125e-9, name, level) for name, level in
               (("cref", 1), ("az", 1), ("rst", 0), ("sel", 0), ("trk", 0), ("rng", 0), ("filt", 0))]
    changes += [(375e-9, "rng", 1), (2.375e-6, "filt", 1), (16.125e-6, "cref", 0), (16.125e-6, "az", 0),
                (16.375e-6, "rst", 1), (18.375e-6, "rst", 0), (51.125e-6, "rng", 0)]
    text = "\n".join(playback.sources(sorted(changes, key=lambda change: change[0])))
    assert "VPCREF s_cref 0 PWL(\n+ 0 {vddl}\n+ 16.12605u {vddl} 16.12625u 0)" in text
    assert "VPRST s_rst 0 PWL(\n+ 0 0\n+ 16.37605u 0 16.37625u {vddl}\n+ 18.37605u {vddl} 18.37625u 0)" in text
    assert "+ 0.37605u 0 0.37625u {r1*vddl}\n+ 51.12605u {r1*vddl} 51.12625u {r2*vddl})" in text
    assert "VPFILT s_filt 0 {vddl}" in text


def test_filter_is_in_before_the_first_line():
    changes = playback.trace()
    filt = [(time, level) for time, name, level in changes if name == "filt"]
    first_reset = min(time for time, name, level in changes if name == "rst" and level == 1)
    assert [level for _, level in filt] == [0, 1]
    assert filt[1][0] < first_reset
    assert "\nVPFILT s_filt 0 {vddl}\n" in (ROOT / "bench" / "rig" / "playback.spice").read_text()


@pytest.mark.parametrize("levels", [(0,), (0, 1, 0), (0, 1, 0, 1)])
def test_filter_that_does_not_stay_in_fails(levels):
    changes = [(125e-9, name, level) for name, level in
               (("cref", 1), ("az", 1), ("rst", 0), ("sel", 0), ("trk", 0), ("rng", 0))]
    changes += [(375e-9, "rng", 1), (51.125e-6, "rng", 0)]
    changes += [(125e-9 + index * 1e-6, "filt", level) for index, level in enumerate(levels)]
    with pytest.raises(playback.PlaybackError, match="FILT"):
        playback.sources(sorted(changes, key=lambda change: change[0]))


def test_garbled_or_empty_trace_fails():
    with pytest.raises(playback.PlaybackError, match="unreadable"):
        playback.parse("125000 cref 1\n125000 crf 1\n")
    with pytest.raises(playback.PlaybackError, match="no output edges"):
        playback.parse("0 cref x az x rst x sel x trk x rng x\n")
