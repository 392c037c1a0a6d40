# ------------------------------------------------------------------------------
# test_rectmeas.py    known answers for the bench measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import rectmeas  # noqa: E402

FREQUENCY = 1e6
VPEAK = 0.1


def carrier_wave(shape, periods=4, points=4000):
    """Sample shape(phase) over whole carrier periods on an uneven time grid."""
    grid = np.linspace(0.0, 1.0, points)
    time = periods / FREQUENCY * (grid + 0.01 * np.sin(7 * np.pi * grid) / (7 * np.pi))
    return time, shape(2 * np.pi * FREQUENCY * time)


def write_run(folder, label, time, signal, vpeak=VPEAK, frequency=FREQUENCY, runs="runs.txt"):
    np.savetxt(folder / f"{label}.txt", np.column_stack([time, signal]))
    with open(folder / runs, "a") as handle:
        handle.write(f"{label} {label}.txt {vpeak} {frequency}\n")
    return folder / runs


# ------------------------------------------------------------------------------
# Means
# ------------------------------------------------------------------------------

def test_window_mean_of_ramp_is_midpoint():
    time = np.array([0.0, 0.3, 1.0, 2.5, 4.0])
    assert rectmeas.window_mean(time, 3.0 * time, 1.0, 3.0) == pytest.approx(6.0, rel=1e-12)


def test_window_mean_refuses_window_outside_run():
    time = np.linspace(0, 1, 20)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.window_mean(time, time, 0.5, 1.5)


def test_full_wave_rectified_sine_gives_two_over_pi():
    time, signal = carrier_wave(lambda phase: VPEAK * np.abs(np.sin(phase)))
    positive, negative, whole = rectmeas.period_means(time, signal, FREQUENCY)
    ideal = 2 / math.pi * VPEAK
    for value in (positive, negative, whole):
        assert value == pytest.approx(ideal, rel=2e-4)


def test_half_cycles_follow_the_carrier_phase():
    time, signal = carrier_wave(lambda phase: np.where(np.sin(phase) > 0, 1.0, 3.0))
    positive, negative, whole = rectmeas.period_means(time, signal, FREQUENCY)
    assert positive == pytest.approx(1.0, abs=0.01)
    assert negative == pytest.approx(3.0, abs=0.01)
    assert whole == pytest.approx(2.0, abs=0.01)


def test_run_too_short_to_settle_fails():
    time, signal = carrier_wave(lambda phase: np.abs(np.sin(phase)), periods=2)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.period_means(time, signal, FREQUENCY)


# ------------------------------------------------------------------------------
# rect_1m
# ------------------------------------------------------------------------------

def rect_1m_figures(tmp_path, shape):
    time, signal = carrier_wave(shape)
    return rectmeas.rect_1m(rectmeas.read_runs(write_run(tmp_path, "carrier", time, signal)))


def test_rect_1m_ideal_rectifier_has_no_error(tmp_path):
    figures = rect_1m_figures(tmp_path, lambda phase: VPEAK * np.abs(np.sin(phase)))
    assert abs(figures["half_error_pct"]) < 0.05
    assert abs(figures["gain_error_pct"]) < 0.05


def test_rect_1m_catches_double_gain(tmp_path):
    figures = rect_1m_figures(tmp_path, lambda phase: 2 * VPEAK * np.abs(np.sin(phase)))
    assert figures["gain_error_pct"] == pytest.approx(100.0, abs=0.1)


def test_rect_1m_catches_inverted_output(tmp_path):
    figures = rect_1m_figures(tmp_path, lambda phase: -VPEAK * np.abs(np.sin(phase)))
    assert figures["half_error_pct"] == pytest.approx(-200.0, abs=0.1)


def test_rect_1m_catches_half_wave_output(tmp_path):
    figures = rect_1m_figures(tmp_path, lambda phase: VPEAK * np.maximum(np.sin(phase), 0.0))
    assert figures["half_error_pct"] == pytest.approx(-100.0, abs=0.1)
    assert figures["gain_error_pct"] == pytest.approx(-50.0, abs=0.1)


@pytest.mark.parametrize("positive_gain, negative_gain, expected",
                         [(1.05, 0.97, 5.0), (0.97, 1.05, 5.0), (1.02, 0.94, -6.0), (0.94, 1.02, -6.0)])
def test_rect_1m_reports_worse_half_with_its_sign(tmp_path, positive_gain, negative_gain, expected):
    def shape(phase):
        gain = np.where(np.sin(phase) > 0, positive_gain, negative_gain)
        return gain * VPEAK * np.abs(np.sin(phase))
    assert rect_1m_figures(tmp_path, shape)["half_error_pct"] == pytest.approx(expected, abs=0.05)


# halves at 1.05 and 0.97 of the ideal give errors of +5 and -3 %, so the
# asymmetry is 4 % and the worse half is the gain of 1 % plus 4
@pytest.mark.parametrize("positive_gain, negative_gain, asymmetry, gain",
                         [(1.05, 0.97, 4.0, 1.0), (0.97, 1.05, -4.0, 1.0), (1.02, 0.94, 4.0, -2.0)])
def test_rect_1m_asymmetry_is_half_the_difference_of_the_halves(tmp_path, positive_gain, negative_gain,
                                                                asymmetry, gain):
    def shape(phase):
        scale = np.where(np.sin(phase) > 0, positive_gain, negative_gain)
        return scale * VPEAK * np.abs(np.sin(phase))
    figures = rect_1m_figures(tmp_path, shape)
    assert figures["asymmetry_pct"] == pytest.approx(asymmetry, abs=0.05)
    assert figures["gain_error_pct"] == pytest.approx(gain, abs=0.05)
    worse_half = figures["gain_error_pct"] + np.sign(figures["gain_error_pct"]) * abs(figures["asymmetry_pct"])
    assert figures["half_error_pct"] == pytest.approx(worse_half, abs=1e-9)


def test_rect_1m_ideal_rectifier_has_no_asymmetry(tmp_path):
    figures = rect_1m_figures(tmp_path, lambda phase: VPEAK * np.abs(np.sin(phase)))
    assert abs(figures["asymmetry_pct"]) < 0.05


@pytest.mark.parametrize("first, second, expected", [(1, -3, -3), (-3, 1, -3), (2, -1, 2), (-1, 2, 2)])
def test_worse_keeps_sign_in_both_orders(first, second, expected):
    assert rectmeas.worse(first, second) == expected


# ------------------------------------------------------------------------------
# rect_bw, rect_lin, selftest
# ------------------------------------------------------------------------------

def test_drop_of_half_level_is_six_db():
    assert rectmeas.drop_db(2.0, 1.0) == pytest.approx(20 * math.log10(2), rel=1e-12)
    assert rectmeas.drop_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2), rel=1e-12)


def test_rect_bw_reads_each_carrier(tmp_path):
    for label, frequency, gain in (("f100k", 1e5, 1.0), ("f5m", 5e6, 0.5), ("f20m", 2e7, 0.25)):
        grid = np.linspace(0, 4 / frequency, 4000)
        signal = gain * VPEAK * np.abs(np.sin(2 * np.pi * frequency * grid))
        runs = write_run(tmp_path, label, grid, signal, frequency=frequency)
    figures = rectmeas.rect_bw(rectmeas.read_runs(runs))
    assert figures["drop_5m_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["drop_20m_db"] == pytest.approx(12.041, abs=0.01)
    assert figures["mean_5m_mv"] == pytest.approx(0.5 * 2 / math.pi * VPEAK * 1e3, rel=1e-3)


def test_rect_lin_prints_each_level(tmp_path):
    for step, peak in enumerate((0.01, 0.025, 0.05, 0.1, 0.2)):
        time, signal = carrier_wave(lambda phase: peak * np.abs(np.sin(phase)))
        runs = write_run(tmp_path, f"amplitude_{step}", time, signal, vpeak=peak)
    figures = rectmeas.rect_lin(rectmeas.read_runs(runs))
    assert figures["deviation_pct"] < 0.01
    assert figures["mean_25mv_mv"] == pytest.approx(2 / math.pi * 25, rel=1e-3)
    assert list(figures)[1:] == [f"mean_{peak}mv_mv" for peak in (10, 25, 50, 100, 200)]


def test_line_deviation_of_straight_line_is_zero():
    assert rectmeas.line_deviation_pct([0.01, 0.025, 0.05, 0.1, 0.2], [3, 6, 11, 21, 41]) < 1e-9


def test_line_deviation_known_bump():
    # a bump of 0.5 at the middle point leaves residuals -0.1 and 0.4 about the fit
    assert rectmeas.line_deviation_pct([0, 1, 2, 3, 4], [0, 1, 2.5, 3, 4]) == pytest.approx(10.0, rel=1e-9)


def test_line_deviation_scales_by_largest_peak_in_any_order():
    forward = rectmeas.line_deviation_pct([0, 1, 2, 3, 4], [0, 1, 2.5, 3, 4])
    backward = rectmeas.line_deviation_pct([4, 3, 2, 1, 0], [4, 3, 2.5, 1, 0])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_rect_lin_needs_five_amplitudes(tmp_path):
    for step, peak in enumerate((0.01, 0.1)):
        time, signal = carrier_wave(lambda phase: peak * np.abs(np.sin(phase)))
        runs = write_run(tmp_path, f"amplitude_{step}", time, signal, vpeak=peak)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.rect_lin(rectmeas.read_runs(runs))


@pytest.mark.parametrize("positive, negative, expected",
                         [(0.051, -0.049, 4.0), (0.049, -0.051, -4.0), (-0.051, 0.049, 4.0)])
def test_balance_in_both_orders(positive, negative, expected):
    assert rectmeas.balance_pct(positive, negative) == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_runs_file_fails(tmp_path):
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.read_runs(tmp_path / "runs.txt")


def test_garbled_runs_line_fails(tmp_path):
    (tmp_path / "runs.txt").write_text("carrier carrier.txt 0.1\n")
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.read_runs(tmp_path / "runs.txt")


def test_non_numeric_runs_line_fails(tmp_path):
    (tmp_path / "runs.txt").write_text("carrier carrier.txt 0.1 one-megahertz\n")
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.read_runs(tmp_path / "runs.txt")


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "runs.txt").write_text("carrier carrier.txt 0.1 1e6\n")
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.rect_1m(rectmeas.read_runs(tmp_path / "runs.txt"))


def test_waveform_with_nan_fails(tmp_path):
    time, signal = carrier_wave(lambda phase: np.abs(np.sin(phase)))
    signal[100] = np.nan
    runs = write_run(tmp_path, "carrier", time, signal)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.rect_1m(rectmeas.read_runs(runs))


def test_waveform_with_text_fails(tmp_path):
    (tmp_path / "carrier.txt").write_text("0 0.1\n1e-9 error\n")
    (tmp_path / "runs.txt").write_text("carrier carrier.txt 0.1 1e6\n")
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.rect_1m(rectmeas.read_runs(tmp_path / "runs.txt"))


def test_wrong_label_fails(tmp_path):
    time, signal = carrier_wave(lambda phase: np.abs(np.sin(phase)))
    runs = write_run(tmp_path, "something_else", time, signal)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.rect_1m(rectmeas.read_runs(runs))


def test_command_line_fails_without_printing_a_figure(tmp_path, capsys):
    (tmp_path / "runs.txt").write_text("carrier carrier.txt 0.1 1e6\n")
    assert rectmeas.main(["rectmeas.py", "rect_1m", str(tmp_path / "runs.txt")]) == 1
    assert " = " not in capsys.readouterr().out


def test_command_line_prints_figures(tmp_path, capsys):
    time, signal = carrier_wave(lambda phase: VPEAK * np.abs(np.sin(phase)))
    runs = write_run(tmp_path, "carrier", time, signal)
    assert rectmeas.main(["rectmeas.py", "rect_1m", str(runs)]) == 0
    out = capsys.readouterr().out
    assert "half_error_pct = " in out and "gain_error_pct = " in out and "asymmetry_pct = " in out


# ------------------------------------------------------------------------------
# Windowed benches
# ------------------------------------------------------------------------------

def write_window(folder, label, name, start, stop):
    with open(folder / "runs.txt", "a") as handle:
        handle.write(f"{label} {name} {start} {stop}\n")
    return folder / "runs.txt"


def step_wave(folder, levels, step=1e-6):
    """A staircase of levels, one per step, sampled on an uneven grid."""
    time = np.unique(np.concatenate([np.linspace(0, len(levels) * step, 3001), [0.371e-6, 1.613e-6]]))
    signal = np.array([levels[min(int(t / step), len(levels) - 1)] for t in time])
    np.savetxt(folder / "sequence.txt", np.column_stack([time, signal]))
    return "sequence.txt"


@pytest.mark.parametrize("positive, negative, expected",
                         [(0.051, -0.049, 4.0), (0.049, -0.051, -4.0), (0.049, 0.051, -4.0)])
def test_selftest_reads_each_ready_window(tmp_path, positive, negative, expected):
    name = step_wave(tmp_path, [0.0, positive, 0.0, negative, 0.0, 0.002])
    write_window(tmp_path, "positive", name, 1.1e-6, 1.9e-6)
    write_window(tmp_path, "negative", name, 3.1e-6, 3.9e-6)
    runs = write_window(tmp_path, "zero", name, 5.1e-6, 5.9e-6)
    figures = rectmeas.selftest(rectmeas.read_runs(runs))
    assert figures["pos_neg_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["zero_mv"] == pytest.approx(2.0, rel=1e-6)


def test_selftest_prints_both_readings_and_the_tester_figures(tmp_path):
    name = step_wave(tmp_path, [0.0, 0.052, 0.0, 0.048, 0.0, 0.002])
    write_window(tmp_path, "positive", name, 1.1e-6, 1.9e-6)
    write_window(tmp_path, "negative", name, 3.1e-6, 3.9e-6)
    runs = write_window(tmp_path, "zero", name, 5.1e-6, 5.9e-6)
    figures = rectmeas.selftest(rectmeas.read_runs(runs))
    assert figures["positive_mv"] == pytest.approx(52.0, rel=1e-6)
    assert figures["negative_mv"] == pytest.approx(48.0, rel=1e-6)
    assert figures["tester_gain_mv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["tester_offset_mv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("positive, negative, gain, offset",
                         [(0.052, 0.048, 0.05, 0.002), (0.048, 0.052, 0.05, -0.002), (0.052, -0.048, 0.05, 0.002)])
def test_tester_readings_in_both_orders(positive, negative, gain, offset):
    assert rectmeas.tester_readings(positive, negative) == pytest.approx((gain, offset), rel=1e-9)


def test_selftest_without_negative_window_fails(tmp_path):
    name = step_wave(tmp_path, [0.0, 0.05, 0.0])
    write_window(tmp_path, "positive", name, 1.1e-6, 1.9e-6)
    runs = write_window(tmp_path, "zero", name, 2.1e-6, 2.9e-6)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.selftest(rectmeas.read_runs(runs))


def test_selftest_window_beyond_the_run_fails(tmp_path):
    name = step_wave(tmp_path, [0.0, 0.05, 0.0])
    write_window(tmp_path, "positive", name, 1.1e-6, 1.9e-6)
    write_window(tmp_path, "negative", name, 2.1e-6, 3.9e-6)
    runs = write_window(tmp_path, "zero", name, 2.1e-6, 2.9e-6)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.selftest(rectmeas.read_runs(runs))


def test_power_is_the_window_mean_in_milliwatts(tmp_path):
    name = step_wave(tmp_path, [5e-3, 1.4e-3, 1.4e-3])
    runs = write_window(tmp_path, "supply", name, 1e-6, 3e-6)
    assert rectmeas.power(rectmeas.read_runs(runs))["power_mw"] == pytest.approx(1.4, rel=1e-9)


def test_rect_zero_keeps_its_sign(tmp_path):
    name = step_wave(tmp_path, [0.01, -0.003])
    runs = write_window(tmp_path, "zero", name, 1.2e-6, 2e-6)
    assert rectmeas.rect_zero(rectmeas.read_runs(runs))["output_mv"] == pytest.approx(-3.0, rel=1e-9)


def test_label_listed_twice_fails(tmp_path):
    name = step_wave(tmp_path, [0.01, 0.01])
    write_window(tmp_path, "zero", name, 0.5e-6, 1e-6)
    runs = write_window(tmp_path, "zero", name, 1.2e-6, 2e-6)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.read_runs(runs)


# ------------------------------------------------------------------------------
# rail_test
# ------------------------------------------------------------------------------

def rail_test_figures(tmp_path, reference, reading):
    name = step_wave(tmp_path, [reference, reference, reading, reading])
    write_window(tmp_path, "vcm", name, 1.1e-6, 1.9e-6)
    runs = write_window(tmp_path, "rails", name, 3.1e-6, 3.9e-6)
    return rectmeas.rail_test(rectmeas.read_runs(runs))


@pytest.mark.parametrize("reference, reading, expected", [(0.050, 0.051, 2.0), (0.051, 0.050, -1.9608)])
def test_rail_test_shift_in_both_orders(tmp_path, reference, reading, expected):
    figures = rail_test_figures(tmp_path, reference, reading)
    assert figures["shift_pct"] == pytest.approx(expected, abs=1e-4)
    assert figures["vcm_mv"] == pytest.approx(reference * 1e3, rel=1e-6)
    assert figures["rails_mv"] == pytest.approx(reading * 1e3, rel=1e-6)


def test_rail_test_catches_a_tenfold_reading(tmp_path):
    assert rail_test_figures(tmp_path, 0.05, 0.5)["shift_pct"] == pytest.approx(900.0, rel=1e-6)


def test_rail_test_without_a_positive_reference_fails(tmp_path):
    with pytest.raises(rectmeas.MeasureError):
        rail_test_figures(tmp_path, 0.0, 0.05)


def test_rail_test_without_rails_window_fails(tmp_path):
    name = step_wave(tmp_path, [0.05, 0.05])
    runs = write_window(tmp_path, "vcm", name, 1.1e-6, 1.9e-6)
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.rail_test(rectmeas.read_runs(runs))


# ------------------------------------------------------------------------------
# pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, expected",
                         [((-1.0, -4.0, -10.0), 266.667), ((1.0, 5.0, 11.0), 250.0), ((-2.0, 7.0, -9.0), 293.75)])
def test_overload_interpolates_to_the_limit_crossed(errors, expected):
    peak, bound = rectmeas.overload_peak([0.1, 0.2, 0.3], errors)
    assert peak * 1e3 == pytest.approx(expected, abs=1e-3)
    assert bound == 0


def test_overload_reads_the_steps_in_any_order():
    forward = rectmeas.overload_peak([0.1, 0.2, 0.3, 0.4], [-1.0, -2.0, -6.0, -12.0])
    backward = rectmeas.overload_peak([0.4, 0.3, 0.2, 0.1], [-12.0, -6.0, -2.0, -1.0])
    assert forward == backward
    assert forward[0] == pytest.approx(0.3333333, rel=1e-6)


def test_overload_on_the_limit_is_that_step():
    assert rectmeas.overload_peak([0.1, 0.2, 0.3], [-1.0, -8.0, -20.0]) == (pytest.approx(0.2), 0)


def test_overload_never_reached_gives_the_largest_step_as_a_lower_bound():
    assert rectmeas.overload_peak([0.1, 0.2, 0.3, 0.4], [-1.0, -2.0, -7.9, 7.9]) == (0.4, 1)


def test_overload_already_out_at_the_smallest_step_gives_an_upper_bound():
    assert rectmeas.overload_peak([0.1, 0.2], [-9.0, -12.0]) == (0.1, -1)


@pytest.mark.parametrize("peaks", [[0.2], [0.2, 0.2, 0.3]])
def test_overload_needs_distinct_steps(peaks):
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.overload_peak(peaks, [-1.0] * len(peaks))


def write_ac(folder, label, frequency, load, impedance):
    np.savetxt(folder / f"{label}.txt", [[frequency, impedance.real, impedance.imag]])
    with open(folder / "runs.txt", "a") as handle:
        handle.write(f"{label} {label}.txt {frequency} {load}\n")


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def pins_run(folder, gains, skip=()):
    """A complete pins run, with the rectified gain at each peak (mV) given by gains."""
    levels = {"common_zero": [0.053, 0.053], "idd_idle": [414e-6, 414e-6], "iddd_idle": [1e-9, 1e-9]}
    for label, values in levels.items():
        if label not in skip:
            name = f"{label}.txt"
            time = np.linspace(0, 1e-6, 200)
            np.savetxt(folder / name, np.column_stack([time, np.full_like(time, values[0])]))
            write_window(folder, label, name, 0.5e-6, 1e-6)

    def constant(value):
        return lambda phase: value + 0.01 * np.sin(phase)

    for label, shape, frequency in (("common_100mv", constant(0.054), FREQUENCY),
                                    ("idd_5mhz", constant(555e-6), 5e6),
                                    ("iddd_5mhz", constant(2e-9), 5e6)):
        if label not in skip:
            time, signal = carrier_wave(shape)
            write_run(folder, label, time * FREQUENCY / frequency, signal, vpeak=0.2, frequency=frequency)

    for millivolts, gain in gains.items():
        peak = millivolts * 1e-3
        time, signal = carrier_wave(lambda phase: gain * peak * np.abs(np.sin(phase)))
        write_run(folder, f"output_{millivolts}mv", time, signal, vpeak=peak)

    omega = 2 * np.pi * 1e6
    pins_ac = {"inp_pin": (1e6, 1e3, parallel(1e3, 1 / (1j * omega * 75e-15))),
               "inn_pin": (1e6, 1e3, parallel(1e3, 1 / (1j * omega * 80e-15))),
               "outp_pin": (1e3, 1e6, parallel(1e6, 1580.0, 1 / (1j * 2 * np.pi * 1e3 * 2e-12))),
               "outn_pin": (1e3, 1e6, parallel(1e6, 1600.0))}
    for label, (frequency, load, impedance) in pins_ac.items():
        if label not in skip:
            write_ac(folder, label, frequency, load, impedance)
    return folder / "runs.txt"


GAINS = {100: 0.98, 200: 0.98, 300: 0.96, 400: 0.90, 500: 0.80}


def test_pins_prints_every_figure(tmp_path):
    figures = rectmeas.pins(rectmeas.read_runs(pins_run(tmp_path, GAINS)))
    assert figures["common_zero_mv"] == pytest.approx(53.0, rel=1e-9)
    assert figures["common_100mv_mv"] == pytest.approx(54.0, rel=1e-6)
    assert figures["rout_outp_ohm"] == pytest.approx(1580.0, rel=1e-6)
    assert figures["rout_outn_ohm"] == pytest.approx(1600.0, rel=1e-6)
    assert figures["cin_inp_ff"] == pytest.approx(75.0, rel=1e-4)
    assert figures["cin_inn_ff"] == pytest.approx(80.0, rel=1e-4)
    assert figures["gain_error_400mv_pct"] == pytest.approx(-10.0, abs=0.05)
    assert figures["overload_peak_mv"] == pytest.approx(366.7, abs=0.5)
    assert figures["overload_bound"] == 0
    assert figures["idd_idle_ua"] == pytest.approx(414.0, rel=1e-9)
    assert figures["idd_5mhz_ua"] == pytest.approx(555.0, rel=1e-6)
    assert figures["iddd_idle_ua"] == pytest.approx(1e-3, rel=1e-9)


def test_pins_list_that_never_reaches_the_limit(tmp_path):
    gains = {100: 0.98, 200: 0.98, 300: 0.97, 400: 0.95}
    figures = rectmeas.pins(rectmeas.read_runs(pins_run(tmp_path, gains)))
    assert figures["overload_peak_mv"] == pytest.approx(400.0)
    assert figures["overload_bound"] == 1


@pytest.mark.parametrize("missing", ["common_zero", "idd_5mhz", "inn_pin", "outp_pin"])
def test_pins_missing_measure_fails(tmp_path, missing):
    runs = pins_run(tmp_path, GAINS, skip=(missing,))
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.pins(rectmeas.read_runs(runs))


def test_pins_ac_result_without_its_frequency_fails(tmp_path):
    runs = pins_run(tmp_path, GAINS)
    np.savetxt(tmp_path / "inp_pin.txt", [[2e6, 1000.0, -0.5]])
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.pins(rectmeas.read_runs(runs))


def test_pins_missing_ac_file_prints_no_figure(tmp_path, capsys):
    runs = pins_run(tmp_path, GAINS)
    (tmp_path / "outn_pin.txt").unlink()
    assert rectmeas.main(["rectmeas.py", "pins", str(runs)]) == 1
    assert " = " not in capsys.readouterr().out


def test_pins_without_overload_steps_fails(tmp_path):
    with pytest.raises(rectmeas.MeasureError):
        rectmeas.pins(rectmeas.read_runs(pins_run(tmp_path, {100: 0.98})))
