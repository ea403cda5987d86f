"""Linear phase-domain model of the charge-pump loop

Units are SI unless a name says otherwise: amperes, volts, ohms, farads, seconds, hertz.
The loop filter is R in series with C1, both across C2, from vctrl to ground.

    Z(s)  = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    Lc(s) = Icp Kvco Z(s) / (N s)                       continuous open-loop gain (Kvco in Hz/V)
    L(s)  = sum over k of Lc(s + j k w_ref)              sampled open-loop gain, w_ref = 2 pi / T

The pump delivers one charge packet Icp T theta_e / (2 pi) a reference period, so the loop is a
sampled system. Its exact gain is the alias sum above, which the Poisson sum turns into the
z-transform of the sampled impulse response of Lc:

    L(s) = T (sum over n >= 0 of lc(n T) exp(-s n T) - lc(0+) / 2)

and lc(t) follows from the partial fractions of Lc(s).
"""

import math

import numpy as np
from scipy import signal


class ModelError(ValueError):
    """A model input that is missing, not finite or outside what the relation allows."""


def _positive(value, label):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{label} must be a positive finite number, got {value!r}")
    return value


def _not_negative(value, label):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ModelError(f"{label} must be a finite number of at least 0, got {value!r}")
    return value


def filter_impedance_polynomials(r_ohm, c1_f, c2_f):
    """Numerator and denominator of Z(s), highest power first."""
    r_ohm, c1_f = _positive(r_ohm, "R"), _positive(c1_f, "C1")
    c2_f = _not_negative(c2_f, "C2")
    c_total = c1_f + c2_f
    tau_zero = r_ohm * c1_f
    tau_pole = r_ohm * c1_f * c2_f / c_total
    numerator = [tau_zero, 1.0]
    denominator = [c_total * tau_pole, c_total, 0.0]
    return np.trim_zeros(np.array(numerator), "f"), np.trim_zeros(np.array(denominator), "f")


def open_loop_polynomials(icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f):
    """Numerator and denominator of Lc(s) = Icp Kvco Z(s) / (N s)."""
    gain = _positive(icp_a, "Icp") * _positive(kvco_hz_per_v, "Kvco") / _positive(divide, "N")
    numerator, denominator = filter_impedance_polynomials(r_ohm, c1_f, c2_f)
    return gain * numerator, np.polymul(denominator, [1.0, 0.0])


def continuous_gain(numerator, denominator, s):
    """Lc(s) of a rational function."""
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def sampled_gain(numerator, denominator, s, period_s):
    """L(s) = sum over k of Lc(s + j k 2 pi / T), in closed form from the partial fractions of Lc.

    Lc must be strictly proper, with poles of multiplicity 1 or 2."""
    period_s = _positive(period_s, "T")
    if len(np.atleast_1d(numerator)) >= len(np.atleast_1d(denominator)):
        raise ModelError("the open-loop gain must be strictly proper")
    residues, poles, direct = signal.residue(numerator, denominator)
    if np.any(np.abs(direct) > 0):
        raise ModelError("the open-loop gain must be strictly proper")
    z = np.exp(np.asarray(s, dtype=complex) * period_s)
    total = np.zeros_like(z)
    jump = 0.0  # lc(0+)
    order = _multiplicities(poles)
    for residue, pole, power in zip(residues, poles, order):
        decay = np.exp(pole * period_s)
        if power == 1:
            # r exp(p t): sum of r exp(p n T) z^-n = r z / (z - exp(p T))
            total += residue * z / (z - decay)
            jump += residue
        elif power == 2:
            # r t exp(p t): sum of r n T exp(p n T) z^-n = r T z exp(p T) / (z - exp(p T))^2
            total += residue * period_s * z * decay / (z - decay) ** 2
        else:
            raise ModelError(f"a pole of multiplicity {power} is not handled")
    return period_s * (total - jump / 2)


def _multiplicities(poles, tolerance=1e-6):
    """Power of each partial fraction in scipy's residue order: repeated poles count up 1, 2, ..."""
    powers = []
    for index, pole in enumerate(poles):
        scale = max(abs(pole), 1.0)
        if index > 0 and abs(pole - poles[index - 1]) <= tolerance * scale:
            powers.append(powers[-1] + 1)
        else:
            powers.append(1)
    return powers


def unity_gain(frequency_hz, gain):
    """First frequency where |L| falls through 1, by log-log interpolation, and the phase margin
    180 + arg L there, in degrees."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency_hz.shape != gain.shape or frequency_hz.size < 2:
        raise ModelError("frequencies and gains must be matching arrays of two or more")
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if below.size == 0:
        raise ModelError("the loop gain does not fall through 1 in the frequency range")
    i = below[0]
    share = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    crossing_hz = math.exp(math.log(frequency_hz[i]) + share * math.log(frequency_hz[i + 1] / frequency_hz[i]))
    phase = np.unwrap(np.angle(gain[i:i + 2]))
    phase_deg = math.degrees(phase[0] + share * (phase[1] - phase[0]))
    return crossing_hz, 180.0 + phase_deg


def loop_figures(icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f, reference_hz, points=4000):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled loop, searched up to
    half the reference frequency."""
    reference_hz = _positive(reference_hz, "reference frequency")
    numerator, denominator = open_loop_polynomials(icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f)
    frequency_hz = np.logspace(math.log10(reference_hz) - 5, math.log10(reference_hz / 2), points)
    gain = sampled_gain(numerator, denominator, 2j * math.pi * frequency_hz, 1.0 / reference_hz)
    return unity_gain(frequency_hz, gain)


def sampled_gain_delayed(numerator, denominator, s, period_s, delay_s):
    """L(s) = sum over k of Lc(s + j k w_ref) exp(-(s + j k w_ref) tau) for a loop delay 0 < tau < T.

    No sample falls on the step of lc at t = 0, so the Poisson sum needs no half-sample term:

        L(s) = T sum over n >= 1 of lc(n T - tau) z^-n,   z = exp(s T)

    and each partial fraction r t^(m-1) exp(p t) sums in closed form."""
    period_s = _positive(period_s, "T")
    delay_s = _positive(delay_s, "loop delay")
    if delay_s >= period_s:
        raise ModelError(f"the loop delay {delay_s} s must be shorter than the reference period {period_s} s")
    if len(np.atleast_1d(numerator)) >= len(np.atleast_1d(denominator)):
        raise ModelError("the open-loop gain must be strictly proper")
    residues, poles, direct = signal.residue(numerator, denominator)
    if np.any(np.abs(direct) > 0):
        raise ModelError("the open-loop gain must be strictly proper")
    z = np.exp(np.asarray(s, dtype=complex) * period_s)
    total = np.zeros_like(z)
    for residue, pole, power in zip(residues, poles, _multiplicities(poles)):
        ratio = np.exp(pole * period_s) / z
        shift = residue * np.exp(-pole * delay_s)
        if power == 1:
            # r exp(p (n T - tau)): sum over n >= 1 of x^n = x / (1 - x)
            total += shift * ratio / (1 - ratio)
        elif power == 2:
            # r (n T - tau) exp(p (n T - tau)): T sum n x^n - tau sum x^n
            total += shift * (period_s * ratio / (1 - ratio) ** 2 - delay_s * ratio / (1 - ratio))
        else:
            raise ModelError(f"a pole of multiplicity {power} is not handled")
    return period_s * total


def loop_figures_delayed(icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f, reference_hz, delay_s, points=4000):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled loop with a loop delay."""
    reference_hz = _positive(reference_hz, "reference frequency")
    numerator, denominator = open_loop_polynomials(icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f)
    frequency_hz = np.logspace(math.log10(reference_hz) - 5, math.log10(reference_hz / 2), points)
    gain = sampled_gain_delayed(numerator, denominator, 2j * math.pi * frequency_hz, 1.0 / reference_hz, delay_s)
    return unity_gain(frequency_hz, gain)
