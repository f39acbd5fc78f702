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
    as_ota = noise.estimate(FREQ, {"ota": spectrum}, FREQ, spectrum, 64.0, 27.0, C, 34.25e-6, flicker={"ota": spectrum})
    as_core = noise.estimate(FREQ, {"core": spectrum}, FREQ, spectrum, 64.0, 27.0, C, 34.25e-6,
                             flicker={"core": spectrum})
    as_skim = noise.estimate(FREQ, {"skim": spectrum}, FREQ, spectrum, 64.0, 27.0, C, 34.25e-6,
                             flicker={"skim": spectrum})
    assert as_core["core"] == pytest.approx(as_ota["ota"])
    assert as_skim["skim"] > 1.2 * as_core["core"]


def test_white_noise_passes_the_autozero_window_unreduced():
    white = white_integrated()
    terms = noise.estimate(FREQ, {"core": white}, FREQ, np.full_like(FREQ, 1e-30), 64.0, 27.0, C, 34.25e-6,
                           flicker={"core": np.zeros_like(FREQ)})
    assert terms["core"] ** 2 == pytest.approx(2 * K * 300 * T / (R * C**2), rel=0.01)


def test_only_the_flicker_part_takes_the_highpass():
    white = white_integrated()
    flicker = (1e-24 / FREQ) / (2 * math.pi * FREQ * C) ** 2
    terms = noise.estimate(FREQ, {"ota": white + flicker}, FREQ, np.full_like(FREQ, 1e-30), 64.0, 27.0, C, 34.25e-6,
                           flicker={"ota": flicker})
    passed = noise.windowed_power(FREQ, flicker, weight=noise.autozero_highpass(34.25e-6))
    assert passed < 0.5 * noise.windowed_power(FREQ, flicker)
    assert terms["ota"] ** 2 == pytest.approx(2 * K * 300 * T / (R * C**2) + passed, rel=0.01)


def test_white_store_noise_passes_and_its_flicker_is_cut():
    n_f, null_ratio, c_az, g_m, kelvin = 1.6, 64.0, 32e-12, 600e-6, 300.15
    corner = g_m / (2 * math.pi * null_ratio * c_az)
    white = null_ratio**2 * 4 * K * kelvin * n_f / g_m / (1 + (FREQ / corner) ** 2)
    flicker = white * 1e3 / FREQ
    gain = T / (R * C)
    plain = noise.estimate(FREQ, {}, FREQ, white, null_ratio, 27.0, C, 34.25e-6)
    assert plain["autozero"] ** 2 == pytest.approx(gain**2 * n_f * K * kelvin / (null_ratio * c_az), rel=0.01)
    split = noise.estimate(FREQ, {}, FREQ, white + flicker, null_ratio, 27.0, C, 34.25e-6, az_flicker=flicker)
    cut = noise.autozero_power(FREQ, flicker, null_ratio, noise.autozero_highpass(34.25e-6))
    assert cut < 0.5 * noise.autozero_power(FREQ, flicker, null_ratio)
    assert split["autozero"] ** 2 == pytest.approx(plain["autozero"] ** 2 + gain**2 * cut, rel=0.01)


def test_sink_floor_at_the_pin_level():
    assert noise.sink_floor(30e-6, 0.87, 300.15) == pytest.approx(0.756e-12, rel=0.01)
    assert noise.sink_floor(30e-6, 1.43, 358.15) == pytest.approx(0.644e-12, rel=0.01)
    with pytest.raises(noise.BudgetError, match="no noise floor"):
        noise.sink_floor(30e-6, 0.0, 300.15)


def test_sink_term_adds_in_quadrature_to_the_ideal_total():
    current = (0.3e-12) ** 2
    sink = current / (2 * math.pi * FREQ * C) ** 2
    terms = noise.estimate(FREQ, {"skim": white_integrated()}, FREQ, np.full_like(FREQ, 1e-30), 64.0, 27.0, C,
                           34.25e-6, reference=(sink, np.zeros_like(FREQ)))
    assert terms["sink"] ** 2 == pytest.approx(current * T / (2 * C**2), rel=0.01)
    assert terms["total_sink"] == pytest.approx(math.hypot(terms["total"], terms["sink"]))
    assert terms["total"] == pytest.approx(math.hypot(terms["skim"], terms["autozero"], terms["reset"]))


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


def test_duplicate_flicker_names_add_up(tmp_path):
    frequency = np.geomspace(1, 1e6, 30)
    names = ["frequency", "onoise_spectrum", "onoise_n.x.m1", "onoise_n.x.m1_flicker", "onoise_n.x.m1_flicker",
             "onoise_n.x.m1_idid", "onoise_n.x.r1", "onoise_n.x.r1_body 1/f noise", "onoise_n.x.r1_body thermal noise"]
    densities = [frequency] + [np.full(30, value) for value in (3.0, 2.0, 1.0, 1.0, np.sqrt(2), np.sqrt(5), 2.0, 1.0)]
    write_raw(tmp_path / "n.raw", names, np.column_stack(densities))
    _, spectra = noise.read_raw(tmp_path / "n.raw")
    flicker = noise.flicker_spectra(spectra)
    assert flicker["onoise_n.x.m1"] == pytest.approx(np.full(30, 2.0))
    assert flicker["onoise_n.x.r1"] == pytest.approx(np.full(30, 4.0))


def write_folder(folder, probe_pa=2.0, iref_v=0.75):
    """A run folder whose core is white plus flicker and whose reference probe gives a known share."""
    frequency = np.geomspace(0.1, 1e9, 2001)
    white = white_integrated()
    flicker = (1e-24 / frequency) / (2 * math.pi * frequency * C) ** 2
    probe = (probe_pa * 1e-12) ** 2 / (2 * math.pi * frequency * C) ** 2
    small = np.full_like(frequency, 1e-30)
    spectra = {"noise_integrate.raw": (white, flicker, probe), "noise_autozero.raw": (small, small, small)}
    for name, (device_white, device_flicker, device_probe) in spectra.items():
        columns = {"onoise_spectrum": device_white + device_flicker + device_probe,
                   "onoise_n.xcol.xcore.x1.nsg13_hv_pmos": device_white + device_flicker,
                   "onoise_n.xcol.xcore.x1.nsg13_hv_pmos_flicker": device_flicker,
                   "onoise_n.xcol.xcore.x1.nsg13_hv_pmos_idid": device_white,
                   "onoise_rnref": device_probe, "onoise_rnref_thermal": device_probe}
        write_raw(folder / name, ["frequency", *columns], np.column_stack([frequency, *np.sqrt(list(columns.values()))]))
    (folder / "run.log").write_text(f"null_ratio = 64\nmimk = 1\niref_ua = 30\niref_v = {iref_v}\n"
                                    f"iref_noise_pa = {probe_pa}\n")
    return white, flicker


def test_folder_takes_the_probe_out_and_scales_it_to_the_floor(tmp_path):
    white, flicker = write_folder(tmp_path)
    terms, settings, _ = noise.estimate_folder(tmp_path, 27.0, 34.25e-6)
    floor = math.sqrt(4 * K * 300.15 * 30e-6 / 0.75)
    assert settings["sink_floor_pa"] == pytest.approx(floor * 1e12)
    assert terms["sink"] ** 2 == pytest.approx(floor**2 * T / (2 * C**2), rel=0.02)
    highpassed = noise.windowed_power(FREQ, flicker, weight=noise.autozero_highpass(34.25e-6))
    assert terms["core"] ** 2 == pytest.approx(2 * K * 300 * T / (R * C**2) + highpassed, rel=0.01)
    assert "reference" not in terms


def test_folder_without_flicker_parts_or_probe_fails(tmp_path):
    write_folder(tmp_path, probe_pa=0.0)
    with pytest.raises(noise.BudgetError, match="probe"):
        noise.estimate_folder(tmp_path, 27.0)
    write_folder(tmp_path)
    frequency, spectra = noise.read_raw(tmp_path / "noise_integrate.raw")
    names = [name for name in spectra if not name.endswith("_flicker")]
    write_raw(tmp_path / "noise_integrate.raw", ["frequency", *names],
              np.column_stack([frequency, *[np.sqrt(spectra[name]) for name in names]]))
    with pytest.raises(noise.BudgetError, match="flicker"):
        noise.estimate_folder(tmp_path, 27.0)


def test_missing_settings_fail(tmp_path):
    (tmp_path / "run.log").write_text("null_ratio = 64\n")
    with pytest.raises(noise.BudgetError, match="mimk"):
        noise.read_settings(tmp_path / "run.log")
