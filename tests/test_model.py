"""The real-number model, its parameter fit and its benches' arithmetic."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "model")]

import bench  # noqa: E402
import fit  # noqa: E402
import records  # noqa: E402

R_BOLO = 100e3
T_PIX = 32e-6

# g_m gives L = 20 at 4 pF with C_L = 1 pF, and A0 is flat at 1000
KNOWN = {"GM": 2.5e-4, "C_A": 4e-12, "C_B": 8e-12, "C_L": 1e-12, "A_SH": 0.95, "V_OS": 2e-3, "I_SKIM": 10e-6,
         **{name: 1000.0 for name in fit.A0_NAMES}}


def run_model(tmp_path, parameters, schedule):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return bench.run_model({"SIGNOFF_DIR": tmp_path}, parameters, schedule)


def expected(parameters, current, wide, a0):
    c_int = parameters["C_A"] + (parameters["C_B"] if wide else 0.0)
    loop_gain = parameters["GM"] * R_BOLO * c_int / (c_int + parameters["C_L"])
    ideal = current * T_PIX / c_int
    return parameters["A_SH"] * ideal / (1 + 1 / loop_gain + T_PIX / (2 * R_BOLO * c_int * a0)) + parameters["V_OS"]


def test_model_with_known_loop_gain_and_a0_in_both_ranges(tmp_path):
    held = run_model(tmp_path, KNOWN, [(0, 93.75e-9), (1, -281.25e-9), (0, 0.0)])
    # 4 pF: 1 + 1/20 + 0.04; 12 pF: L = 23.08 and 1/75 for the finite gain
    assert held[0] == pytest.approx(0.95 * 0.75 / 1.09 + 2e-3, rel=1e-6)
    assert held[1] == pytest.approx(-0.95 * 0.75 / (1 + 13 / 300 + 1 / 75) + 2e-3, rel=1e-6)
    assert held[2] == pytest.approx(2e-3, abs=1e-9)


def test_model_takes_a0_along_the_ramp(tmp_path):
    # the gain halves from VREF to the top of the swing, so a line to +0.75 V sees the harmonic mean of A0
    parameters = dict(KNOWN, A0_N750=1000.0, A0_N375=1000.0, A0_0=1000.0, A0_P375=750.0, A0_P750=500.0)
    held = run_model(tmp_path, parameters, [(0, 93.75e-9), (0, -93.75e-9)])
    level = 0.75
    for _ in range(6):
        fine = np.linspace(0, level, 20001)
        a0 = level / np.trapezoid(1 / np.interp(fine, [0, 0.375, 0.75], [1000, 750, 500]), fine)
        level = (expected(parameters, 93.75e-9, False, a0) - parameters["V_OS"]) / parameters["A_SH"]
    assert a0 < 850
    assert held[0] == pytest.approx(expected(parameters, 93.75e-9, False, a0), rel=1e-5)
    assert held[1] == pytest.approx(expected(parameters, -93.75e-9, False, 1000.0), rel=1e-6)


def test_core_fit_reads_both_ranges():
    parameters, extra = fit.core((CASES / "model_core_4p.log").read_text(), (CASES / "model_core_12p.log").read_text())
    assert parameters["GM"] == pytest.approx(4e-4)
    assert parameters["C_A"] == pytest.approx(4.2e-12)
    assert parameters["C_B"] == pytest.approx(8.4e-12)
    assert parameters["C_L"] == pytest.approx(1.5e-12)
    assert [parameters[name] for name in fit.A0_NAMES] == [20000, 30000, 40000, 30000, 10000]
    assert extra["mimk"] == pytest.approx(1.05) and extra["c_l_12p"] == pytest.approx(1.4e-12)


def test_core_fit_fails_on_swapped_ranges():
    with pytest.raises(fit.FitError):
        fit.core((CASES / "model_core_12p.log").read_text(), (CASES / "model_core_4p.log").read_text())


@pytest.mark.parametrize("damage", ["garbled", "missing_level", "missing_mimk", "empty"])
def test_core_fit_fails_on_a_bad_log(damage):
    narrow = (CASES / "model_core_4p.log").read_text()
    wide = (CASES / "model_core_12p.log").read_text()
    if damage == "garbled":
        wide = (CASES / "model_core_garbled.log").read_text()
    elif damage == "missing_level":
        wide = "\n".join(line for line in wide.splitlines() if not line.startswith("level 0.375"))
    elif damage == "missing_mimk":
        narrow = narrow.replace("mimk = 1.05", "")
    else:
        narrow = ""
    with pytest.raises(fit.FitError):
        fit.core(narrow, wide)


def test_core_fit_fails_on_a_failed_operating_point():
    # an ss_3v0_m40 run whose bias had not started: VREF 0.85 V and g_m collapsed at four of five levels
    with pytest.raises(fit.FitError, match="operating point"):
        fit.core((CASES / "model_core_bias_off.log").read_text(), (CASES / "model_core_12p.log").read_text())


def test_sample_hold_fit_gives_gain_and_offset():
    found = fit.sample_hold((CASES / "model_sh.log").read_text())
    assert found["A_SH"] == pytest.approx(0.95, abs=1e-9)
    assert found["V_OS"] == pytest.approx(-2e-3, abs=1e-9)


def test_skim_fit_fails_without_its_figure():
    assert fit.skim("i_out_ua = 10.02\n")["I_SKIM"] == pytest.approx(10.02e-6)
    with pytest.raises(fit.FitError):
        fit.skim("i_dump_on_na = 0.1\n")


def test_error_is_the_worst_line_in_either_order():
    assert fit.error_pct_fs([0.1, 0.5], [0.1, 0.47]) == pytest.approx(2.0)
    assert fit.error_pct_fs([0.5, 0.1], [0.47, 0.1]) == pytest.approx(2.0)
    assert fit.error_pct_fs([0.1, -0.5], [0.115, -0.47]) == pytest.approx(2.0)
    with pytest.raises(fit.FitError):
        fit.error_pct_fs([0.1, 0.2], [0.1])


def test_model_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["bench.py", "model"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_model_rejects_a_garbled_schedule(tmp_path):
    (tmp_path / "model").mkdir()
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"),
                           *(str(ROOT / source) for source in bench.SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (tmp_path / "lines.txt").write_text("0 1e-7\n2 garbled\n")
    done = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 or "held 2" not in done.stdout


def test_records_read_parameters_and_fail_on_a_missing_one(tmp_path):
    log = tmp_path / "command.log"
    lines = [f"parameter {name} {value:g}" for name, value in KNOWN.items()]
    log.write_text("\n".join(lines) + "\nC_L in the 12 pF range 1e-12 F, MIM factor 1.0000\n")
    parameters, mim = records.read_parameters(log)
    assert parameters["GM"] == pytest.approx(2.5e-4) and mim == 1.0
    log.write_text("\n".join(line for line in lines if not line.startswith("parameter C_B")))
    with pytest.raises(fit.FitError):
        records.read_parameters(log)
