# ------------------------------------------------------------------------------
# mairect.py    behavioural model of the mairect rectifier
# ------------------------------------------------------------------------------
"""Behavioural model of mairect, with its parameters fitted at the core's ports.

The differential input v reaches the rectifiers through the Z mirrors and the
rectifiers' own mirrors, whose poles are lumped into two equal poles at fz.
With u the filtered input plus the rectified input offset vos, each sign of
u has its own gain:

    s(u)  = sqrt(u^2 + Vs^2)                 Vs = 4 Is RT / G, the standing current
    y(u)  = G+ s(u) + c s(u)^2    for u >= 0
    y(u)  = G- s(u) + c s(u)^2    for u < 0

G+ and G- carry the gain error and the asymmetry of the half-cycles, c the
amplitude nonlinearity, and G Vs is the zero-input output. A carrier of peak
A at frequency f reaches the rectifiers with the peak a = A / (1 + (f/fz)^2),
and every zero crossing loses the output area Q (in volt-seconds) while the
splitter nodes swing between their two states:

    mean(A, f) = <y(a sin(wt))> - 2 f Q a^2 / (a^2 + Vs^2)

The factor a^2 / (a^2 + Vs^2) takes the loss away smoothly below the
standing level, where the splitters no longer change state. Noise is an
input-referred density en, an estimate from .noise about a DC point.
"""

import dataclasses
import math

import numpy as np
from scipy import optimize

PHASES = 8192


@dataclasses.dataclass
class Parameters:
    gain_pos: float     # G+, V/V
    gain_neg: float     # G-, V/V
    curvature: float    # c, 1/V
    offset: float       # vos, V at the input
    standing: float     # Vs, V at the input
    pole: float         # fz, Hz, of two equal poles
    crossing: float     # Q, V s at the output for each zero crossing
    noise: float        # en, V/sqrt(Hz) at the input, at 1 MHz

    @property
    def gain(self):
        return (self.gain_pos + self.gain_neg) / 2.0

    @property
    def asymmetry(self):
        return (self.gain_pos - self.gain_neg) / self.gain

    @property
    def zero_output(self):
        return static(self, 0.0)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def static(p, v):
    """Output of the rectifier for a slow input v, in volts."""
    u = np.asarray(v, float) + p.offset
    s = np.sqrt(u ** 2 + p.standing ** 2)
    gain = np.where(u >= 0, p.gain_pos, p.gain_neg)
    return gain * s + p.curvature * s ** 2


def static_mean(p, vpeak):
    """Mean of static() over one period of a sine of peak vpeak."""
    phase = 2.0 * math.pi * (np.arange(PHASES) + 0.5) / PHASES
    return float(np.mean(static(p, vpeak * np.sin(phase))))


def reached_peak(p, vpeak, frequency):
    return vpeak / (1.0 + (frequency / p.pole) ** 2)


def crossing_loss(p, peak, frequency):
    return 2.0 * frequency * p.crossing * peak ** 2 / (peak ** 2 + p.standing ** 2)


def mean(p, vpeak, frequency):
    """Rectified mean of a carrier of peak vpeak at frequency, in volts."""
    peak = reached_peak(p, vpeak, frequency)
    return static_mean(p, peak) - crossing_loss(p, peak, frequency)


def drop_db(p, vpeak, frequency, reference=100e3):
    return 20.0 * math.log10(mean(p, vpeak, reference) / mean(p, vpeak, frequency))


def gain_error(p, vpeak, frequency):
    """Rectified mean against (2/pi) vpeak, as a fraction."""
    return mean(p, vpeak, frequency) / (2.0 / math.pi * vpeak) - 1.0


def output_noise(p, bandwidth):
    """Output noise in V rms over a bandwidth in Hz, from the input-referred density."""
    return p.gain * p.noise * math.sqrt(bandwidth)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

class FitError(Exception):
    pass


def fit_static(vin, vout):
    """G+, G-, c, vos and Vs from a DC sweep of the core's transfer."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.size < 20 or vin.min() >= 0 or vin.max() <= 0:
        raise FitError("the transfer sweep must cross zero with twenty or more points")

    def residual(x):
        trial = Parameters(x[0], x[1], x[2], x[3], x[4], math.inf, 0.0, 0.0)
        return static(trial, vin) - vout

    zero = float(np.interp(0.0, vin, vout))
    start = [1.0, 1.0, 0.0, 0.0, max(abs(zero), 1e-4)]
    result = optimize.least_squares(residual, start, x_scale=[1.0, 1.0, 1.0, 1e-3, 1e-3])
    if not result.success:
        raise FitError(f"the static fit did not converge ({result.message})")
    gain_pos, gain_neg, curvature, offset, standing = result.x
    return dict(gain_pos=gain_pos, gain_neg=gain_neg, curvature=curvature, offset=offset,
                standing=abs(standing)), float(np.max(np.abs(result.fun)))


def fit_dynamic(static_parameters, vpeak, frequencies, means):
    """fz and Q from the rectified means at two carrier frequencies.

    Q follows from the lower frequency for each trial fz, and fz is then the
    root that gives the mean at the higher frequency.
    """
    (low, high), (low_mean, high_mean) = frequencies, means

    def trial(pole):
        p = Parameters(**static_parameters, pole=pole, crossing=0.0, noise=0.0)
        peak = reached_peak(p, vpeak, low)
        unit = crossing_loss(dataclasses.replace(p, crossing=1.0), peak, low)
        p.crossing = (static_mean(p, peak) - low_mean) / unit
        return p

    def miss(log_pole):
        return mean(trial(10.0 ** log_pole), vpeak, high) - high_mean

    bounds = (math.log10(high), 11.0)
    if miss(bounds[0]) * miss(bounds[1]) > 0:
        raise FitError(f"no pole between {high:g} Hz and 100 GHz gives both means "
                       f"({low_mean:g} V at {low:g} Hz, {high_mean:g} V at {high:g} Hz)")
    p = trial(10.0 ** optimize.brentq(miss, *bounds, xtol=1e-6))
    if p.crossing < 0:
        raise FitError(f"the fitted crossing loss is negative ({p.crossing:g} V s)")
    return p.pole, p.crossing
