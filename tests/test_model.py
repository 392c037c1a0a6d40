# ------------------------------------------------------------------------------
# test_model.py    behavioural model equations and fits
# ------------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import mairect  # noqa: E402

KNOWN = mairect.Parameters(gain_pos=0.99, gain_neg=0.98, curvature=-0.05, offset=0.4e-3,
                           standing=2.2e-3, pole=33e6, crossing=30e-12, noise=36e-9)


def ideal(**changes):
    base = mairect.Parameters(1.0, 1.0, 0.0, 0.0, 0.0, math.inf, 0.0, 0.0)
    return dataclasses.replace(base, **changes)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_ideal_rectifier_gives_two_over_pi():
    assert mairect.mean(ideal(), 0.1, 1e6) == pytest.approx(2 / math.pi * 0.1, rel=1e-6)


def test_zero_input_output_is_gain_times_standing():
    p = ideal(standing=3e-3)
    assert p.zero_output == pytest.approx(3e-3, rel=1e-12)


def test_two_equal_poles_halve_the_mean_at_the_pole():
    p = ideal(pole=10e6)
    assert mairect.mean(p, 0.1, 10e6) == pytest.approx(0.5 * 2 / math.pi * 0.1, rel=1e-6)


def test_crossing_loss_grows_with_frequency():
    p = ideal(crossing=30e-12, standing=1e-3)
    loss = mairect.mean(ideal(standing=1e-3), 0.1, 5e6) - mairect.mean(p, 0.1, 5e6)
    assert loss == pytest.approx(2 * 5e6 * 30e-12, rel=1e-3)


def test_asymmetry_splits_the_halves():
    p = ideal(gain_pos=1.02, gain_neg=0.98)
    assert p.asymmetry == pytest.approx(0.04, rel=1e-12)
    assert mairect.static(p, 0.05) - mairect.static(p, -0.05) == pytest.approx(0.002, rel=1e-9)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_static_fit_recovers_known_parameters():
    vin = np.linspace(-0.2, 0.2, 201)
    fitted, residual = mairect.fit_static(vin, mairect.static(KNOWN, vin))
    assert residual < 1e-7
    for name in ("gain_pos", "gain_neg", "curvature"):
        assert fitted[name] == pytest.approx(getattr(KNOWN, name), rel=1e-4)
    assert fitted["offset"] == pytest.approx(KNOWN.offset, abs=1e-6)
    assert fitted["standing"] == pytest.approx(KNOWN.standing, rel=1e-3)


def test_dynamic_fit_recovers_pole_and_crossing():
    frequencies = (5e6, 20e6)
    means = [mairect.mean(KNOWN, 0.1, f) for f in frequencies]
    static = {name: getattr(KNOWN, name) for name in ("gain_pos", "gain_neg", "curvature", "offset", "standing")}
    pole, crossing = mairect.fit_dynamic(static, 0.1, frequencies, means)
    assert pole == pytest.approx(KNOWN.pole, rel=1e-4)
    assert crossing == pytest.approx(KNOWN.crossing, rel=1e-3)


def test_static_fit_needs_a_sweep_through_zero():
    vin = np.linspace(0.01, 0.2, 50)
    with pytest.raises(mairect.FitError):
        mairect.fit_static(vin, vin)


def test_dynamic_fit_fails_where_no_pole_serves():
    static = {"gain_pos": 1.0, "gain_neg": 1.0, "curvature": 0.0, "offset": 0.0, "standing": 1e-3}
    # a mean that rises with frequency has no pole and no loss to explain it
    with pytest.raises(mairect.FitError):
        mairect.fit_dynamic(static, 0.1, (5e6, 20e6), (0.060, 0.070))
