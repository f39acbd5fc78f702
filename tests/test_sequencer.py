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

    # bias-good and the filter release
    ("flag_ignored", "bgood_meta_q <= bgood_i;", "bgood_meta_q <= 1'b1;", "VALID is high while the flag is low"),
    ("one_synchroniser_flop", "bgood_q      <= bgood_meta_q;", "bgood_q      <= bgood_i;",
     "auto-zero lasted 1023 cycles, expected 1024"),
    ("first_autozero_from_reset", "        if (!bgood_q) begin\n          count_d = '0;\n", "        if (!bgood_q) begin\n",
     "auto-zero lasted 722 cycles, expected 1024"),
    ("filter_early", "count_q == COUNT_BITS'(FILTER_CYCLES - 1)", "count_q == COUNT_BITS'(FILTER_CYCLES - 2)",
     "FILT is 1, expected 0"),
    ("filter_never", "filt_d = 1'b1;", "filt_d = 1'b0;", "FILT is 0, expected 1"),
    ("filter_kept_on_fall", "      filt_d        = 1'b0;\n", "", "FILT is 1, expected 0"),
    ("valid_kept_on_fall", "      have_sample_d = 1'b0;\n", "", "VALID is high while the flag is low"),
    ("fall_not_to_first_autozero", "      first_d       = 1'b1;\n", "", "auto-zero lasted 136 cycles, expected 1024"),
    ("fall_keeps_settling", "      settling_d    = 3'(SETTLE_LINES);\n", "", "VALID is 1, expected 0"),
    ("gap_ignores_fall", "        if (leave) phase_d = AUTOZERO;\n", "", "a reset starts after the flag fell"),
    ("integrate_ignores_fall", "      INTEGRATE: begin\n        if (leave) begin", "      INTEGRATE: begin\n        if (1'b0) begin",
     "a phase goes on after the flag fell"),
    ("cut_reset_opens_trk", "        if (leave || count_q == COUNT_BITS'(RESET_CYCLES - 1)) begin",
     "        if (leave) phase_d = IDLE_TRACK;\n        else if (count_q == COUNT_BITS'(RESET_CYCLES - 1)) begin",
     "TRK does not open alone"),
    ("short_dip_resumes_line", "assign leave = first_q || !bgood_q;", "assign leave = !bgood_q;",
     "a phase goes on after the flag fell"),
]

# Listed misses. The synchroniser resets low, and a low flag sets the first auto-zero, the settling count and
# no sample itself, so these reset values no longer show at any output.
EQUIVALENT = {"valid_kept_over_reset", "short_autozero_after_reset", "settling_lines_valid"}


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
    assert figure(text, "lines") == 17
    assert "FAIL" not in text


def listed(mutation):
    if mutation[0] in EQUIVALENT:
        return pytest.param(*mutation, id=mutation[0], marks=pytest.mark.xfail(
            strict=True, reason="equivalent mutation: the low flag after every reset sets the same state"))
    return pytest.param(*mutation, id=mutation[0])


@pytest.mark.parametrize("name, original, mutated, message", [listed(mutation) for mutation in MUTATIONS])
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


# d_cosim maps the instance's input and output vectors onto the module's ports in declaration order.
RIG_NETS = {"clk_i": "d_clk", "rst_ni": "d_rstn", "range_i": "d_rng", "bgood_i": "d_bgood", "cref_o": "d_cref",
            "az_o": "d_az", "rst_o": "d_rst", "sel_o": "d_sel", "trk_o": "d_trk", "rng_o": "d_rngo",
            "valid_o": "d_valid", "sync_o": "d_sync", "filt_o": "d_filt"}


def test_rig_vectors_follow_the_module_ports():
    header = (ROOT / "rtl" / "fbi_seq.sv").read_text().split(");", 1)[0]
    ports = re.findall(r"(?m)^\s*(input|output)\s+logic\s+(\w+)", header)
    rig = re.sub(r"\n\+", " ", (ROOT / "bench" / "rig" / "sequencer.spice").read_text())
    match = re.search(r"(?m)^aseq \[([^\]]*)\] \[([^\]]*)\] seq_rtl$", rig)
    assert match, "the rig's d_cosim instance has changed its form"
    assert match[1].split() == [RIG_NETS[name] for direction, name in ports if direction == "input"]
    assert match[2].split() == [RIG_NETS[name] for direction, name in ports if direction == "output"]
    bridge = re.search(r"(?m)^aout \[([^\]]*)\] \[([^\]]*)\] seq_out$", rig)
    assert bridge and bridge[1].split() == match[2].split()
    assert bridge[2].split()[-1] == "q_filt"

