#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rectmeas.py    figures of the mairect benches from their waveforms
# ------------------------------------------------------------------------------
"""Turn the waveforms that a bench deck writes into the figures that it prints.

Usage: python3 tools/rectmeas.py BENCH [RUNS_FILE]

BENCH is one of rect_1m, rect_bw, rect_lin, rect_zero, selftest, power,
rail_test or pins.
RUNS_FILE defaults to runs.txt in $SIGNOFF_DIR. Each of its lines names one
waveform that the deck wrote with wrdata, and two numbers:

    LABEL  FILE  VPEAK      FREQUENCY  carrier runs (rect_1m, rect_bw, rect_lin,
                                       pins)
    LABEL  FILE  START      STOP       windowed runs (rect_zero, selftest, power,
                                       rail_test, pins)
    LABEL  FILE  FREQUENCY  LOAD       pin probes (pins)

FILE holds time and one signal (wrdata of one vector). A carrier run is
averaged over whole carrier periods after SETTLE_PERIODS periods, a windowed
run over its window in seconds. A pin probe's FILE holds one AC vector
(frequency, real and imaginary part): the voltage of a pin into which 1 A is
pushed, with the fixture's resistor LOAD (ohms) from that pin to AC ground.
"""

import math
import os
import pathlib
import sys

import numpy as np

SETTLE_PERIODS = 2
GAIN_LIMIT_PCT = 8.0


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_runs(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no runs file")
    runs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected a label, a file and two numbers, got {line!r}")
        label, name, first, second = fields
        try:
            first, second = float(first), float(second)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line!r} holds no numbers") from None
        if label in runs:
            raise MeasureError(f"{path}:{number}: {label} appears twice")
        runs[label] = (path.parent / name, first, second)
    if not runs:
        raise MeasureError(f"{path}: no runs listed")
    return runs


def read_table(path, what, columns):
    """The rows of a wrdata file with the given number of columns, all finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no {what}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable {what} ({error})") from None
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected {columns} finite columns in the {what}, got {data.shape}")
    return data


def load_wave(path):
    data = read_table(path, "waveform", 2)
    if data.shape[0] < 10:
        raise MeasureError(f"{path}: expected two columns and ten or more rows, got {data.shape}")
    time, signal = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, signal


def load_point(path, frequency):
    """The complex value at frequency of one AC vector written by wrdata."""
    data = read_table(path, "AC result", 3)
    rows = data[np.isclose(data[:, 0], frequency, rtol=1e-6, atol=0)]
    if len(rows) != 1:
        raise MeasureError(f"{path}: holds no single point at {frequency:g} Hz")
    return complex(rows[0, 1], rows[0, 2])


def need(runs, label):
    if label not in runs:
        raise MeasureError(f"the runs file lists no {label}")
    return runs[label]


# ------------------------------------------------------------------------------
# Means
# ------------------------------------------------------------------------------

def window_mean(time, signal, start, stop):
    """Exact trapezoidal mean of the piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2.0
    return area / (stop - start)


def period_means(time, signal, frequency):
    """Means over the positive and negative half-cycles and over whole periods.

    The carrier starts at phase zero, so each period opens with its positive
    half-cycle. Returns (positive, negative, whole), each averaged over every
    whole period after the settling periods.
    """
    if frequency <= 0:
        raise MeasureError("a carrier frequency must be positive")
    period = 1.0 / frequency
    start = time[0] + SETTLE_PERIODS * period
    count = int(math.floor((time[-1] - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"the run holds no whole period after {SETTLE_PERIODS} settling periods")

    # the last edge may overshoot the final time point by rounding alone
    def edge(cycles):
        return min(start + cycles * period, time[-1])

    positive = np.mean([window_mean(time, signal, edge(k), edge(k + 0.5)) for k in range(count)])
    negative = np.mean([window_mean(time, signal, edge(k + 0.5), edge(k + 1)) for k in range(count)])
    whole = window_mean(time, signal, start, edge(count))
    return positive, negative, whole


def ideal_mean(vpeak):
    """Rectified mean of a sine of peak vpeak."""
    return 2.0 / math.pi * vpeak


def error_pct(measured, ideal):
    return (measured / ideal - 1.0) * 100.0


def worse(first, second):
    """The value of larger magnitude, signed."""
    return first if abs(first) >= abs(second) else second


def carrier_mean(runs, label):
    path, vpeak, frequency = need(runs, label)
    return vpeak, period_means(*load_wave(path), frequency)


def windowed_mean(runs, label):
    path, start, stop = need(runs, label)
    return window_mean(*load_wave(path), start, stop)


# ------------------------------------------------------------------------------
# Figures of each bench
# ------------------------------------------------------------------------------

def asymmetry_pct(positive_error, negative_error):
    """Half the difference of the half-cycle errors, so that the worse half is gain ± |asymmetry|."""
    return (positive_error - negative_error) / 2.0


def rect_1m(runs):
    vpeak, (positive, negative, whole) = carrier_mean(runs, "carrier")
    ideal = ideal_mean(vpeak)
    positive_error, negative_error = error_pct(positive, ideal), error_pct(negative, ideal)
    return {
        "half_error_pct": worse(positive_error, negative_error),
        "gain_error_pct": error_pct(whole, ideal),
        "asymmetry_pct": asymmetry_pct(positive_error, negative_error),
    }


def drop_db(reference, level):
    if reference <= 0 or level <= 0:
        raise MeasureError(f"a rectified mean is not positive ({reference:g}, {level:g})")
    return 20.0 * math.log10(reference / level)


def rect_bw(runs):
    means = {label: carrier_mean(runs, label)[1][2] for label in ("f100k", "f5m", "f20m")}
    return {
        "drop_5m_db": drop_db(means["f100k"], means["f5m"]),
        "drop_20m_db": drop_db(means["f100k"], means["f20m"]),
        **{f"mean_{label[1:]}_mv": mean * 1e3 for label, mean in means.items()},
    }


def line_deviation_pct(peaks, levels):
    """Largest residual from the least-squares line, in % of the level at the largest peak."""
    if len(peaks) != len(levels) or len(peaks) < 3:
        raise MeasureError(f"a line fit needs three or more pairs, got {len(peaks)} and {len(levels)}")
    peaks, levels = np.asarray(peaks, float), np.asarray(levels, float)
    if np.ptp(peaks) == 0:
        raise MeasureError("the peaks are all equal")
    slope, offset = np.polyfit(peaks, levels, 1)
    residuals = levels - (offset + slope * peaks)
    full_scale = levels[np.argmax(peaks)]
    if full_scale <= 0:
        raise MeasureError(f"the level at the largest peak is {full_scale:g}")
    return float(np.max(np.abs(residuals)) / full_scale * 100.0)


def rect_lin(runs):
    peaks, levels = [], []
    for label in sorted(runs):
        vpeak, (_, _, whole) = carrier_mean(runs, label)
        peaks.append(vpeak)
        levels.append(whole)
    if len(peaks) != 5:
        raise MeasureError(f"the linearity bench needs five amplitudes, got {len(peaks)}")
    figures = {"deviation_pct": line_deviation_pct(peaks, levels)}
    for peak, level in sorted(zip(peaks, levels)):
        figures[f"mean_{round(peak * 1e3)}mv_mv"] = level * 1e3
    return figures


def rect_zero(runs):
    return {"output_mv": windowed_mean(runs, "zero") * 1e3}


def balance_pct(positive, negative):
    """(|pos| - |neg|) over their mean, in %."""
    average = (abs(positive) + abs(negative)) / 2.0
    if average == 0:
        raise MeasureError("both self-test readings are zero")
    return (abs(positive) - abs(negative)) / average * 100.0


def tester_readings(positive, negative):
    """The tester's gain reading (|pos| + |neg|)/2 and offset reading (|pos| - |neg|)/2."""
    return (abs(positive) + abs(negative)) / 2.0, (abs(positive) - abs(negative)) / 2.0


def selftest(runs):
    # each window is one step's READY pulse
    positive, negative, zero = (windowed_mean(runs, label) for label in ("positive", "negative", "zero"))
    gain, offset = tester_readings(positive, negative)
    return {"pos_neg_pct": balance_pct(positive, negative), "zero_mv": zero * 1e3,
            "positive_mv": positive * 1e3, "negative_mv": negative * 1e3,
            "tester_gain_mv": gain * 1e3, "tester_offset_mv": offset * 1e3}


def power(runs):
    return {"power_mw": windowed_mean(runs, "supply") * 1e3}


def shift_pct(reference, reading):
    """reading against a positive reference, in %."""
    if reference <= 0:
        raise MeasureError(f"the reference reading is {reference:g}, not positive")
    return (reading / reference - 1.0) * 100.0


def rail_test(runs):
    reference, reading = (windowed_mean(runs, label) for label in ("vcm", "rails"))
    return {"shift_pct": shift_pct(reference, reading), "vcm_mv": reference * 1e3, "rails_mv": reading * 1e3}


# ------------------------------------------------------------------------------
# Pin figures
# ------------------------------------------------------------------------------

def pin_admittance(runs, label):
    """(frequency, admittance) of a pin, with the fixture's resistor there removed."""
    path, frequency, load = need(runs, label)
    if frequency <= 0 or load <= 0:
        raise MeasureError(f"{label}: frequency {frequency:g} Hz and load {load:g} ohm must be positive")
    impedance = load_point(path, frequency)
    if impedance == 0:
        raise MeasureError(f"{label}: the pin voltage is zero")
    return frequency, 1.0 / impedance - 1.0 / load


def capacitance_ff(frequency, admittance):
    return admittance.imag / (2.0 * math.pi * frequency) * 1e15


def resistance_ohm(admittance):
    if admittance.real <= 0:
        raise MeasureError(f"the pin's conductance is {admittance.real:g} S, not positive")
    return 1.0 / admittance.real


def overload_peak(peaks, errors, limit=GAIN_LIMIT_PCT):
    """(peak, bound) at which the gain error first reaches -limit or +limit.

    bound is 0 when the peak is interpolated between the two runs around the
    crossing, 1 when no run reaches the limit (the peak is then the largest run,
    a lower bound) and -1 when the smallest run is already outside (the peak is
    then that run, an upper bound).
    """
    pairs = sorted(zip(peaks, errors))
    if len(pairs) < 2 or len({peak for peak, _ in pairs}) != len(pairs):
        raise MeasureError(f"the overload search needs two or more distinct peaks, got {sorted(peaks)}")
    if abs(pairs[0][1]) >= limit:
        return pairs[0][0], -1
    for (low_peak, low_error), (high_peak, high_error) in zip(pairs, pairs[1:]):
        if abs(high_error) >= limit:
            target = math.copysign(limit, high_error)
            share = (target - low_error) / (high_error - low_error)
            return low_peak + share * (high_peak - low_peak), 0
    return pairs[-1][0], 1


def pins(runs):
    figures = {"common_zero_mv": windowed_mean(runs, "common_zero") * 1e3,
               "common_100mv_mv": carrier_mean(runs, "common_100mv")[1][2] * 1e3}

    for pin in ("outp", "outn"):
        _, admittance = pin_admittance(runs, f"{pin}_pin")
        figures[f"rout_{pin}_ohm"] = resistance_ohm(admittance)
    for pin in ("inp", "inn"):
        figures[f"cin_{pin}_ff"] = capacitance_ff(*pin_admittance(runs, f"{pin}_pin"))

    steps = sorted((runs[label][1], label) for label in runs if label.startswith("output_"))
    peaks, errors = [], []
    for vpeak, label in steps:
        _, (_, _, whole) = carrier_mean(runs, label)
        peaks.append(vpeak)
        errors.append(error_pct(whole, ideal_mean(vpeak)))
        name = f"gain_error_{round(vpeak * 1e3)}mv_pct"
        if name in figures:
            raise MeasureError(f"{label}: a second run at {vpeak:g} V peak")
        figures[name] = errors[-1]
    peak, bound = overload_peak(peaks, errors)
    figures["overload_peak_mv"] = peak * 1e3
    figures["overload_bound"] = bound

    for supply in ("idd", "iddd"):
        figures[f"{supply}_idle_ua"] = windowed_mean(runs, f"{supply}_idle") * 1e6
        figures[f"{supply}_5mhz_ua"] = carrier_mean(runs, f"{supply}_5mhz")[1][2] * 1e6
    return figures


BENCHES = {"rect_1m": rect_1m, "rect_bw": rect_bw, "rect_lin": rect_lin,
           "rect_zero": rect_zero, "selftest": selftest, "power": power,
           "rail_test": rail_test, "pins": pins}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = argv[2]
    elif "SIGNOFF_DIR" in os.environ:
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "runs.txt"
    else:
        print("rectmeas: no runs file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](read_runs(path))
    except MeasureError as error:
        print(f"rectmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
