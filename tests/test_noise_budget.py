"""Tests of the readout noise budget against spectra with closed-form answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import noise  # noqa: E402

K = noise.BOLTZMANN
T = noise.T_PIX
C = 4e-12
R = 100e3
FREQ = np.geomspace(0.1, 1e9, 2001)


def white_integrated(resistance=R, kelvin=300.0, c_int=C):
    """Output of an ideal integrator fed by a resistor's current noise."""
    return (4 * K * kelvin / resistance) / (2 * math.pi * FREQ * c_int) ** 2


def test_white_current_gives_2kT_t_over_R_C2():
    power = noise.windowed_power(FREQ, white_integrated())
    assert power == pytest.approx(2 * K * 300 * T / (R * C**2), rel=0.01)


def test_white_answer_is_not_off_by_two_in_either_direction():
    power = noise.windowed_power(FREQ, white_integrated())
    answer = 2 * K * 300 * T / (R * C**2)
    assert abs(power / answer - 1) < 0.02


def test_scaling_with_c_int_and_temperature():
    base = math.sqrt(noise.windowed_power(FREQ, white_integrated()))
    assert math.sqrt(noise.windowed_power(FREQ, white_integrated(c_int=12e-12))) == pytest.approx(base / 3, rel=0.01)
    hot = math.sqrt(noise.windowed_power(FREQ, white_integrated(kelvin=358.15)))
    assert hot == pytest.approx(base * math.sqrt(358.15 / 300), rel=0.01)


def test_one_pole_autozero_loop_gives_nf_kT_over_N_C():
    n_f, null_ratio, c_az, g_m, kelvin = 1.6, 64.0, 32e-12, 600e-6, 300.0
    corner = g_m / (2 * math.pi * null_ratio * c_az)
    level = null_ratio**2 * 4 * K * kelvin * n_f / g_m
    spectrum = level / (1 + (FREQ / corner) ** 2)
    referred = noise.autozero_power(FREQ, spectrum, null_ratio)
    assert referred == pytest.approx(n_f * K * kelvin / (null_ratio * c_az), rel=0.01)


def test_flicker_current_from_f1():
    # S_i = K_f / f integrated: K_f (T/C)^2 (ln(1 / (2 pi f1 T)) + 3/2 - Euler's gamma)
    k_flicker = 1e-24
    spectrum = (k_flicker / FREQ) / (2 * math.pi * FREQ * C) ** 2
    power = noise.windowed_power(FREQ, spectrum, f_low=noise.F1)
    answer = k_flicker * (T / C) ** 2 * (math.log(1 / (2 * math.pi * noise.F1 * T)) + 1.5 - np.euler_gamma)
    assert power == pytest.approx(answer, rel=0.01)


def test_autozero_highpass_removes_low_frequency_flicker():
    spectrum = (1e-24 / FREQ) / (2 * math.pi * FREQ * C) ** 2
    plain = noise.windowed_power(FREQ, spectrum)
    passed = noise.windowed_power(FREQ, spectrum, weight=noise.autozero_highpass(34.25e-6))
    assert passed < 0.5 * plain


def test_estimate_adds_terms_in_quadrature():
    groups = {"skim": white_integrated(), "ota": white_integrated(resistance=4 * R)}
    spectrum = np.full_like(FREQ, 1e-30)
    terms = noise.estimate(FREQ, groups, FREQ, spectrum, 64.0, 27.0, C, 34.25e-6)
    named = [value for name, value in terms.items() if name != "total"]
    assert terms["total"] == pytest.approx(math.sqrt(sum(v**2 for v in named)))
    assert terms["reset"] == pytest.approx(math.sqrt(K * 300.15 / C))
    assert terms["skim"] > terms["ota"]


def test_extracted_core_is_one_term_and_schematic_blocks_stay_apart():
    spectra = {"onoise_total": np.ones(5) * 4, "onoise_m.xcol.xcore.x12.nsg13_hv_pmos": np.ones(5),
               "onoise_m.xcol.xcore.xota.xp5.nsg13_hv_pmos": np.ones(5) * 2, "onoise_m.xcol.xcore.xsw.xmrn": np.ones(5)}
    groups = noise.group_spectra(spectra)
    assert set(groups) == {"core", "ota", "switches"}
    assert groups["core"][0] == 1 and groups["ota"][0] == 2


def test_extracted_core_takes_the_autozero_highpass_as_the_ota_does():
    spectrum = 1e-12 / FREQ**2
    as_ota = noise.estimate(FREQ, {"ota": spectrum}, FREQ, spectrum, 64.0, 27.0, C, 34.25e-6)
    as_core = noise.estimate(FREQ, {"core": spectrum}, FREQ, spectrum, 64.0, 27.0, C, 34.25e-6)
    as_skim = noise.estimate(FREQ, {"skim": spectrum}, FREQ, spectrum, 64.0, 27.0, C, 34.25e-6)
    assert as_core["core"] == pytest.approx(as_ota["ota"])
    assert as_skim["skim"] > 1.2 * as_core["core"]


def test_groups_must_add_up():
    spectra = {"onoise_total": np.ones(5) * 2, "onoise_xcol.xskim.xm1": np.ones(5), "onoise_xcol.xota.xm1": np.ones(5)}
    groups = noise.group_spectra(spectra)
    assert set(groups) == {"skim", "ota"}
    spectra["onoise_xcol.xota.xm1"] = np.ones(5) * 0.5
    with pytest.raises(noise.BudgetError, match="add up"):
        noise.group_spectra(spectra)


def test_short_spectrum_fails():
    with pytest.raises(noise.BudgetError, match="spans"):
        noise.windowed_power(np.geomspace(1, 1e5, 50), np.ones(50))


def write_raw(path, names, values, plotname="Noise Spectral Density Curves"):
    """A binary raw file as ngspice writes it: the values are densities, in V/rtHz."""
    header = [f"Title: test", f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, "<f8").tobytes())


def test_raw_spectra_are_read_as_power(tmp_path):
    frequency = np.geomspace(1, 1e6, 30)
    write_raw(tmp_path / "n.raw", ["frequency", "onoise_spectrum"], np.column_stack([frequency, 3e-9 * np.ones(30)]))
    read_frequency, spectra = noise.read_raw(tmp_path / "n.raw")
    assert read_frequency == pytest.approx(frequency)
    assert spectra["onoise_spectrum"] == pytest.approx(np.full(30, 9e-18))


def test_device_totals_are_kept_and_their_parts_dropped():
    ones = np.ones(3)
    spectra = {"onoise_spectrum": 3 * ones, "onoise_n.x.m1": ones, "onoise_n.x.m1_flicker": 0.5 * ones,
               "onoise_n.x.m1_idid": 0.5 * ones, "onoise_r.x.r1": 2 * ones}
    kept = noise.device_spectra(spectra)
    assert set(kept) == {"onoise_total", "onoise_n.x.m1", "onoise_r.x.r1"}
    assert sum(value for name, value in kept.items() if name != "onoise_total") == pytest.approx(3 * ones)


def test_missing_and_garbled_spectra_fail(tmp_path):
    with pytest.raises(noise.BudgetError, match="no spectrum"):
        noise.read_raw(tmp_path / "absent.raw")
    frequency = np.geomspace(1, 1e6, 30)
    values = np.column_stack([frequency, np.ones(30)])
    write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], values)
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(noise.BudgetError, match="bytes"):
        noise.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "integrated.raw", ["frequency", "onoise_spectrum"], values, plotname="Integrated Noise")
    with pytest.raises(noise.BudgetError, match="not a real noise spectrum"):
        noise.read_raw(tmp_path / "integrated.raw")
    values[5, 1] = np.nan
    write_raw(tmp_path / "nan.raw", ["frequency", "onoise_spectrum"], values)
    with pytest.raises(noise.BudgetError, match="finite"):
        noise.read_raw(tmp_path / "nan.raw")
    (tmp_path / "text.raw").write_text("frequency onoise\n1 2\n")
    with pytest.raises(noise.BudgetError, match="binary raw"):
        noise.read_raw(tmp_path / "text.raw")


def test_empty_setting_fails(tmp_path):
    (tmp_path / "run.log").write_text("null_ratio = 64\nmimk = \n")
    with pytest.raises(noise.BudgetError, match="mimk is not a number"):
        noise.read_settings(tmp_path / "run.log")


def test_missing_settings_fail(tmp_path):
    (tmp_path / "run.log").write_text("null_ratio = 64\n")
    with pytest.raises(noise.BudgetError, match="mimk"):
        noise.read_settings(tmp_path / "run.log")
