"""Tests of the column bench post-processing on synthetic waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "post"))
import column  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 20e-9
VDDL = 1.2
SKIM_UA = 10.0


def build(lines, supply_ua=50.0, gain_error=0.0, offset=0.0, swap_edges=False):
    """Waves of consecutive lines. Each line is (range_index, fraction); the held output is
    fraction * 1.5 V * (1 - gain_error) + offset, so the answers are known in closed form. offset may
    also be a list with one value a line."""
    t_line, t_reset, t_int, t_autozero = 38.75e-6, 2e-6, 32e-6, 4e-6
    first = 5e-6
    total = first + len(lines) * t_line + 5e-6
    time = np.arange(0, total, STEP)
    wave = {name: np.zeros_like(time) for name in column.COLUMNS}
    wave["v(vref)"][:] = 1.2
    wave["v(vdet_s)"][:] = 1.2
    wave["v(mimk)"][:] = 1.0
    wave["i(vidd)"][:] = supply_ua * 1e-6
    wave["v(isk_held)"][:] = SKIM_UA * 1e-6 / column.SKIM_SCALE
    wave["v(gsch)"][:] = SKIM_UA
    wave["v(out_h)"][:] = 1.2
    for number, (range_index, fraction) in enumerate(lines):
        reset = first + number * t_line
        start, end = reset + t_reset, reset + t_reset + t_int
        autozero = reset - 1.25e-6 - t_autozero
        full_scale = 1.5 * column.C_RANGE[range_index] / column.T_PIX
        bolometer = SKIM_UA * 1e-6 + fraction * full_scale
        # conductance that gives this current with 1.0 V across bolometer and driver
        conductance = 1.0 / (1.0 / bolometer - column.R_DRIVER)
        window = (time > reset - 2e-6) & (time < reset + t_line - 2e-6)
        wave["v(gsch)"][window] = conductance * 1e6
        wave["v(fsch)"][window] = fraction
        wave["v(rng)"][window] = VDDL * range_index
        pulse = (time > reset + 0.25e-6) & (time < end + 0.4e-6)
        wave["v(vdet_s)"][pulse] = 0.2
        wave["v(rst)"][(time >= reset) & (time < start)] = VDDL
        wave["v(trk)"][(time >= reset) & (time < end)] = VDDL
        wave["v(cref)"][(time >= autozero) & (time < autozero + t_autozero)] = VDDL
        held = fraction * 1.5 * (1 - gain_error) + (offset[number] if np.ndim(offset) else offset)
        ramp = (time >= start) & (time < end)
        wave["v(out_h)"][ramp] = 1.2 + held * (time[ramp] - start) / t_int
        wave["v(out_h)"][(time >= end) & (time < end + 4e-6)] = 1.2 + held
    if swap_edges:
        wave["v(rst)"], wave["v(trk)"] = wave["v(trk)"].copy(), wave["v(rst)"].copy()
    return time, wave


def write(folder, time, wave, name="waves.txt", extra=()):
    names = ["time", *column.COLUMNS, *extra]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                for row in zip(time, *(wave[name] for name in names[1:]))]
    (folder / name).write_text("\n".join(rows) + "\n")


def test_func_exact_lines_have_zero_error(tmp_path):
    write(tmp_path, *build([(0, 0.5), (1, -0.5), (0, 0.0)]))
    figures = column.func(tmp_path)
    assert figures["err_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(50.0, rel=1e-3)
    assert figures["reset_az_us"] == pytest.approx(4.0 + 1.25 + 2.0, abs=0.05)


def test_func_gain_error_reads_as_percent(tmp_path):
    write(tmp_path, *build([(0, 0.5), (1, -0.5), (0, 0.0)], gain_error=0.04))
    assert column.func(tmp_path)["err_pct"] == pytest.approx(4.0, abs=0.05)


def test_func_offset_on_zero_line_counts_against_half_scale(tmp_path):
    write(tmp_path, *build([(0, 0.5), (1, -0.5), (0, 0.0)], offset=0.015))
    assert column.func(tmp_path)["err_pct"] == pytest.approx(2.0, abs=0.05)


def test_worst_line_is_picked_in_either_order():
    def line(held, fraction):
        return column.Line(0, 1, 0, fraction, 1.0, held, 0)
    small, large = line(0.75 * 1.01, 0.5), line(-0.75 * 1.03, -0.5)
    assert column.error_pct([small, large]) == pytest.approx(3.0)
    assert column.error_pct([large, small]) == pytest.approx(3.0)


def test_swapped_reset_and_track_edges_fail(tmp_path):
    write(tmp_path, *build([(0, 0.5), (1, -0.5), (0, 0.0)], swap_edges=True))
    with pytest.raises(column.BenchError):
        column.func(tmp_path)


def test_wrong_net_current_fails(tmp_path):
    time, wave = build([(0, 0.5), (1, -0.5), (0, 0.0)])
    wave["v(gsch)"] *= 1.002
    write(tmp_path, time, wave)
    with pytest.raises(column.BenchError, match="received"):
        column.func(tmp_path)


def test_implausible_skim_reading_fails(tmp_path):
    time, wave = build([(0, 0.5), (1, -0.5), (0, 0.0)])
    wave["v(isk_held)"][:] = 0.0
    write(tmp_path, time, wave)
    with pytest.raises(column.BenchError, match="plausible"):
        column.func(tmp_path)


def test_inl_of_a_bowed_transfer(tmp_path):
    fractions = [-0.5, -0.25, 0.0, 0.25, 0.5]
    time, wave = build([(0, 0.0)] + [(0, f) for f in fractions] + [(1, f) for f in fractions])
    write(tmp_path, time, wave)
    figures = column.inl(tmp_path)
    assert figures["inl_4p_pct"] == pytest.approx(0.0, abs=0.01)
    # gain: 1.5 V over I_FS, in mV/nA
    assert figures["gain_4p_mv_na"] == pytest.approx(1.5e3 / 187.5, rel=2e-3)
    assert figures["gain_12p_mv_na"] == pytest.approx(1.5e3 / 562.5, rel=2e-3)


def test_fit_residual_of_a_known_bow():
    currents = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    volts = currents + 0.01 * currents**2
    slope, worst = column.fit(currents, volts)
    # best-fit line of x + 0.01 x^2 over these points is x + 0.02; residual at x = 0 is 0.02
    assert slope == pytest.approx(1.0)
    assert worst == pytest.approx(0.02)


def test_ratio_of_the_two_ranges(tmp_path):
    # the first line is read by no figure, so a large error there must not move the ratio
    time, wave = build([(0, 0.25), (0, 0.5), (0, -0.5), (1, 0.5), (1, -0.5)])
    first = (time > 30e-6) & (time < 40e-6)
    wave["v(out_h)"][first] += 0.05
    write(tmp_path, time, wave)
    assert column.ratio(tmp_path)["gain_ratio"] == pytest.approx(3.0, rel=1e-3)


def test_ratio_needs_its_first_line(tmp_path):
    write(tmp_path, *build([(0, 0.5), (0, -0.5), (1, 0.5), (1, -0.5)]))
    with pytest.raises(column.BenchError):
        column.ratio(tmp_path)


def test_ratio_with_a_gain_error_in_one_range(tmp_path):
    time, wave = build([(0, 0.5), (0, -0.5)], gain_error=0.02)
    time2, wave2 = build([(1, 0.5), (1, -0.5)])
    lines = column.lines(wave | {"time": time}) + column.lines(wave2 | {"time": time2})
    assert column.range_gain(lines, 0) / column.range_gain(lines, 1) == pytest.approx(3.0 * 0.98, rel=1e-3)


def geometric(steady, first_step, ratio, count):
    """Held values that settle toward steady by ratio a line."""
    return [steady + first_step * ratio ** k for k in range(count)]


def test_offset_is_the_steady_state_of_its_own_last_three_lines(tmp_path):
    held = [0.0084, *geometric(-0.004, 0.003, 0.3, 3)]
    write(tmp_path, *build([(0, 0.0)] * 4, offset=held))
    figures = column.offset(tmp_path)
    assert figures["offset_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["settle_ratio"] == pytest.approx(0.3, abs=0.01)
    assert figures["offset_line3_mv"] == pytest.approx(1e3 * held[2], abs=0.01)
    assert figures["line3_from_steady_mv"] == pytest.approx(3.0 * 0.3, abs=0.01)


def test_offset_settling_from_either_side(tmp_path):
    for step in (0.002, -0.002):
        write(tmp_path, *build([(0, 0.0)] * 4, offset=[0.0, *geometric(0.001, step, 0.2, 3)]))
        figures = column.offset(tmp_path)
        assert figures["offset_mv"] == pytest.approx(1.0, abs=0.01)
        assert figures["line3_from_steady_mv"] == pytest.approx(1e3 * step * 0.2, abs=0.01)


def test_settled_ratio_and_steady_state_of_known_lines():
    ratio, steady = column.settled(geometric(0.5, -0.3, 0.25, 3))
    assert ratio == pytest.approx(0.25)
    assert steady == pytest.approx(0.5)
    ratio, steady = column.settled([9.0, *geometric(-1.0, 0.4, 0.4, 3)])
    assert ratio == pytest.approx(0.4)
    assert steady == pytest.approx(-1.0)


def test_lines_that_alternate_or_stand_still_are_settled():
    assert column.settled([0.3, -0.1, -0.09]) == (0.0, -0.09)
    assert column.settled([0.3, 0.3, 0.2]) == (0.0, 0.2)


def test_lines_within_the_resolution_stand_still():
    """Steps of 7 and 9 uV, as the nominal die at ss reads once the store settles within a line."""
    assert column.settled([0.400e-3, 0.393e-3, 0.384e-3]) == (0.0, 0.384e-3)
    assert column.settled([-0.400e-3, -0.393e-3, -0.384e-3]) == (0.0, -0.384e-3)
    assert column.settled([0.384e-3, 0.393e-3, 0.400e-3]) == (0.0, 0.400e-3)


def test_steps_past_the_resolution_are_still_judged():
    with pytest.raises(column.BenchError, match="do not settle"):
        column.settled([0.0, 12e-6, 23e-6])
    with pytest.raises(column.BenchError, match="do not settle"):
        column.settled([0.0, 5e-6, 50e-6])
    with pytest.raises(column.BenchError, match="do not settle"):
        column.settled([0.0, -5e-6, -50e-6])
    ratio, steady = column.settled([0.0, 40e-6, 50e-6])
    assert ratio == pytest.approx(0.25)
    assert steady == pytest.approx(50e-6 + 10e-6 / 3)


def test_a_slow_store_fails_the_steady_state():
    with pytest.raises(column.BenchError, match="do not settle"):
        column.settled(geometric(0.0, 1.0, 0.85, 3))
    with pytest.raises(column.BenchError, match="three or more"):
        column.settled([0.1, 0.2])


def test_fitted_ratio_and_steady_state_of_a_long_run():
    ratio, steady = column.fitted([7.0, *geometric(0.5, -0.3, 0.35, 7)])
    assert ratio == pytest.approx(0.35, abs=0.002)
    assert steady == pytest.approx(0.5, abs=0.002)
    ratio, steady = column.fitted([0.0, *geometric(-1.0, 0.4, 0.7, 7)])
    assert ratio == pytest.approx(0.7, abs=0.002)
    assert steady == pytest.approx(-1.0, abs=0.002)
    with pytest.raises(column.BenchError, match="five or more"):
        column.fitted([0.1, 0.2, 0.3, 0.35])


def test_offset_method_matches_a_long_run_of_one_sample():
    """Mismatch sample 3 at tt, eight zero lines: the offset bench's reading of lines two to four lands within
    0.02 mV of the mean of lines five to eight, and line three is already within 0.1 mV of it."""
    words = [word for line in (CASES / "settle_tt_sample3.txt").read_text().split("\n")
             if not line.startswith("#") for word in line.split()]
    held = [float(word) for word in words]
    assert len(held) == 8
    tail = float(np.mean(held[4:]))
    _, steady = column.settled([value * 1e-3 for value in held[1:4]])
    assert tail == pytest.approx(-0.486, abs=0.002)
    assert steady * 1e3 == pytest.approx(tail, abs=0.02)
    assert abs(held[2] - tail) < 0.1
    assert abs(held[0] - tail) > 0.1


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(column.BenchError, match="no waveform"):
        column.func(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    with pytest.raises(column.BenchError, match="not a row of numbers"):
        column.read_waves(CASES / "waves_garbled.txt")


def test_missing_column_fails(tmp_path):
    time, wave = build([(0, 0.5)])
    del wave["v(vref)"]
    names = ["time", *wave]
    rows = [" ".join(names)] + [" ".join(f"{v:.6e}" for v in row) for row in zip(time, *wave.values())]
    (tmp_path / "waves.txt").write_text("\n".join(rows))
    with pytest.raises(column.BenchError, match="v\\(vref\\)"):
        column.read_waves(tmp_path / "waves.txt")


def pairs(level, shifts):
    """Held values of the ripple lines: {tone: (in phase, quadrature)} around a shared level, which may be one
    value or one a line."""
    levels = dict(zip(column.RIPPLE_LINES, np.broadcast_to(level, len(column.RIPPLE_LINES))))
    held = {}
    for tone, (in_phase, quadrature) in shifts.items():
        for phase, shift in ((0, in_phase), (180, -in_phase), (90, quadrature), (270, -quadrature)):
            held[f"{tone}_p{phase}"] = levels[f"{tone}_p{phase}"] + shift
    return held


def test_ripple_peak_from_phase_pairs_at_the_worse_frequency_in_either_order():
    worse, better = (0.003, -0.004), (0.001, 0.0)
    assert column.ripple_shift(pairs(0.1, {"f1": worse, "f2": better})) == pytest.approx(0.005)
    assert column.ripple_shift(pairs(0.1, {"f1": better, "f2": worse})) == pytest.approx(0.005)


def test_ripple_pair_reads_half_its_difference():
    held = pairs(0.0, {"f1": (0.002, 0.0), "f2": (0.0, 0.0)})
    assert held["f1_p0"] - held["f1_p180"] == pytest.approx(0.004)
    assert column.ripple_components(held)["f1"] == pytest.approx((0.002, 0.0))
    assert column.ripple_shift(held) == pytest.approx(0.002)


def test_level_shared_by_a_pair_cancels():
    # a large common level, and a store that still drifts 0.3 mV a pair, leave the shift alone
    drift = 0.0075 + 0.0003 * np.repeat(np.arange(4), 2)
    held = pairs(drift, {"f1": (0.0006, 0.0008), "f2": (0.0, 0.0002)})
    assert column.ripple_shift(held) == pytest.approx(0.001)
    assert column.ripple_shift(pairs(drift, {"f1": (0.0, 0.0), "f2": (0.0, 0.0)})) == pytest.approx(0.0, abs=1e-12)


def test_swapped_pair_gives_the_opposite_component():
    held = pairs(0.1, {"f1": (0.002, 0.001), "f2": (0.0, 0.0)})
    swapped = held | {"f1_p0": held["f1_p180"], "f1_p180": held["f1_p0"]}
    assert column.ripple_components(held)["f1"] == pytest.approx((0.002, 0.001))
    assert column.ripple_components(swapped)["f1"] == pytest.approx((-0.002, 0.001))


def test_ripple_needs_every_line():
    held = pairs(0.0, {"f1": (0.0, 0.0), "f2": (0.0, 0.0)})
    del held["f2_p270"]
    with pytest.raises(column.BenchError, match="f2_p270"):
        column.ripple_shift(held)


def ripple_waves(held, iref):
    """Waves of the ripple bench: a first line at +I_FS/4 reading 5 mV off, the ripple lines with the given
    offsets, and an IREF pin at a fixed level."""
    offsets = [0.005, *(held[name] for name in column.RIPPLE_LINES)]
    time, wave = build([(0, 0.25)] * len(offsets), offset=offsets)
    wave["v(iref)"] = np.full_like(time, iref)
    return time, wave


def test_ripple_bench_reads_nine_lines(tmp_path):
    time, wave = ripple_waves(pairs(0.0002, {"f1": (0.0003, -0.0004), "f2": (0.0006, 0.0008)}), 0.4)
    write(tmp_path, time, wave, extra=["v(iref)"])
    figures = column.ripple(tmp_path)
    assert figures["shift_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["iref_v"] == pytest.approx(0.4)


def test_iref_low_reads_the_ripple_lines_only(tmp_path):
    time, wave = ripple_waves(pairs(0.0, {"f1": (0.0, 0.0), "f2": (0.0, 0.0)}), 0.4)
    found = column.lines(wave | {"time": time})
    ripple = time > found[0].end
    wave["v(iref)"][ripple] -= 0.05 * np.sin(2 * np.pi * 1e6 * time[ripple]) ** 2
    # a dip before the first line is read belongs to no ripple line
    wave["v(iref)"][time < found[0].start] = 0.2
    write(tmp_path, time, wave, extra=["v(iref)"])
    assert column.ripple(tmp_path)["iref_v"] == pytest.approx(0.35, abs=1e-3)


def test_ripple_needs_the_iref_column(tmp_path):
    time, wave = ripple_waves(pairs(0.0, {"f1": (0.0, 0.0), "f2": (0.0, 0.0)}), 0.4)
    write(tmp_path, time, wave)
    with pytest.raises(column.BenchError, match="v\\(iref\\)"):
        column.ripple(tmp_path)


def test_ripple_with_a_line_missing_fails(tmp_path):
    time, wave = build([(0, 0.25)] * len(column.RIPPLE_LINES))
    wave["v(iref)"] = np.full_like(time, 0.4)
    write(tmp_path, time, wave, extra=["v(iref)"])
    with pytest.raises(column.BenchError, match="9 expected"):
        column.ripple(tmp_path)


def test_wrong_line_count_fails(tmp_path):
    write(tmp_path, *build([(0, 0.5), (1, -0.5)]))
    with pytest.raises(column.BenchError, match="3 expected"):
        column.func(tmp_path)


def with_valid(time, wave, rise):
    """The waves with a VALID column that rises at one time and stays high."""
    names = ["time", *column.COLUMNS, "v(valid)"]
    valid = np.where(time >= rise, VDDL, 0.0)
    return names, [time, *(wave[name] for name in column.COLUMNS), valid]


def write_with_valid(folder, time, wave, rise):
    names, columns = with_valid(time, wave, rise)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "waves.txt").write_text("\n".join(rows) + "\n")


def test_first_line_reads_the_first_valid_line_against_steady_state(tmp_path):
    count = column.SETTLE_LINES + 3
    held = [0.003] * column.SETTLE_LINES + geometric(0.0005, 0.0004, 0.3, 3)
    time, wave = build([(0, 0.0)] * count, offset=held)
    rise = 5e-6 + column.SETTLE_LINES * 38.75e-6 + 2e-6 + 32e-6 + 0.25e-6
    write_with_valid(tmp_path, time, wave, rise)
    figures = column.first_line(tmp_path)
    assert figures["t_first_line_us"] == pytest.approx(1e6 * rise, abs=0.05)
    assert figures["first_valid_mv"] == pytest.approx(1e3 * held[column.SETTLE_LINES], abs=0.01)
    assert figures["steady_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["first_valid_error_mv"] == pytest.approx(0.4, abs=0.01)


def test_first_line_fails_when_valid_comes_early_or_late(tmp_path):
    count = column.SETTLE_LINES + 3
    time, wave = build([(0, 0.0)] * count)
    for line in (column.SETTLE_LINES, column.SETTLE_LINES + 2):
        write_with_valid(tmp_path, time, wave, 5e-6 + line * 38.75e-6 - 2.5e-6)
        with pytest.raises(column.BenchError, match="VALID rises"):
            column.first_line(tmp_path)


def test_first_line_needs_valid(tmp_path):
    write(tmp_path, *build([(0, 0.0)] * (column.SETTLE_LINES + 3)))
    with pytest.raises(column.BenchError, match="v\\(valid\\)"):
        column.first_line(tmp_path)
