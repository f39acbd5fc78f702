"""The sequencer's self-checking bench and reset test, run in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# RTL faults that the bench must catch: (name, text in rtl/fbi_seq.sv, its replacement, a FAIL message)
MUTATIONS = [
    ("sel_with_trk", "(phase_d == INTEGRATE) || (phase_d == IDLE_TRACK);", "(phase_d == INTEGRATE);",
     "TRK does not open alone"),
    ("t_pix_short", "INT_CYCLES      = 128", "INT_CYCLES      = 127", "integrate lasted 127 cycles"),
    ("range_late", "if (count_q == '0) rng_d = range_i;", "if (count_q == 1) rng_d = range_i;",
     "RNG moves after the first auto-zero cycle"),
    ("valid_kept_over_reset", "      have_sample_q <= 1'b0;\n", "", "VALID is 1, expected 0"),
    ("short_autozero_after_reset", "      first_q       <= 1'b1;", "      first_q       <= 1'b0;",
     "auto-zero lasted 136 cycles, expected 1024"),
    ("settling_lines_valid", "      settling_q    <= 3'(SETTLE_LINES);", "      settling_q    <= 3'(SETTLE_LINES - 1);",
     "VALID is 1, expected 0"),
]


def run(bench, tmp_path, root=ROOT):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    done = subprocess.run(["bash", str(root / "tb" / "run.sh"), bench], capture_output=True, text=True,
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


def test_sequencer_bench_checks_every_complete_line(tmp_path):
    text = run("seq", tmp_path)
    assert figure(text, "lines") == 10
    assert "FAIL" not in text


@pytest.mark.parametrize("name, original, mutated, message", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_sequencer_bench_catches_rtl_fault(tmp_path, name, original, mutated, message):
    copy = tmp_path / "project"
    for folder in ("tb", "rtl", "model"):
        shutil.copytree(ROOT / folder, copy / folder)
    rtl = copy / "rtl" / "fbi_seq.sv"
    source = rtl.read_text()
    assert source.count(original) == 1, f"{name} no longer applies to rtl/fbi_seq.sv"
    rtl.write_text(source.replace(original, mutated))
    text = run("seq", tmp_path / "out", root=copy)
    assert figure(text, "failures") > 0
    assert message in text
