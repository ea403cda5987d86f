"""Integrated jitter from a single-sideband phase-noise spectrum

    sigma_t = sqrt(2 * integral of 10^(L(f)/10) df) / (2 pi f0)

L(f) in dBc/Hz is taken as a straight line in dB against log f between its points, that is a
power law S(f) = S1 (f / f1)^a on each segment, whose integral is exact:

    integral from f1 to f2 = S1 f1 ((f2 / f1)^(a + 1) - 1) / (a + 1)     (a != -1)
                           = S1 f1 ln(f2 / f1)                          (a == -1)
"""

import math

import numpy as np

from model.loop import ModelError


def segment_integral(f1_hz, s1, f2_hz, s2):
    """Integral of the power law through (f1, s1) and (f2, s2), both densities in 1/Hz."""
    if not (0 < f1_hz < f2_hz) or not (s1 > 0 and s2 > 0):
        raise ModelError(f"a segment needs 0 < f1 < f2 and positive densities ({f1_hz}, {f2_hz}, {s1}, {s2})")
    slope = math.log(s2 / s1) / math.log(f2_hz / f1_hz)
    if abs(slope + 1.0) < 1e-12:
        return s1 * f1_hz * math.log(f2_hz / f1_hz)
    return s1 * f1_hz * ((f2_hz / f1_hz) ** (slope + 1.0) - 1.0) / (slope + 1.0)


def jitter_s(frequency_hz, l_dbc_per_hz, carrier_hz, low_hz, high_hz):
    """rms jitter (s) of the spectrum integrated from low_hz to high_hz, which must lie inside the
    given frequencies."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    l_dbc_per_hz = np.asarray(l_dbc_per_hz, dtype=float)
    if frequency_hz.shape != l_dbc_per_hz.shape or frequency_hz.size < 2:
        raise ModelError("frequencies and levels must be matching arrays of two or more")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(l_dbc_per_hz))):
        raise ModelError("a frequency or level is not finite")
    if np.any(np.diff(frequency_hz) <= 0):
        raise ModelError("frequencies must rise")
    if not (frequency_hz[0] <= low_hz < high_hz <= frequency_hz[-1]):
        raise ModelError(f"the band {low_hz} to {high_hz} Hz is not inside the spectrum")
    if not carrier_hz > 0:
        raise ModelError(f"the carrier must be positive, got {carrier_hz}")
    level = 10.0 ** (l_dbc_per_hz / 10.0)
    edges = np.unique(np.concatenate([[low_hz, high_hz], frequency_hz[(frequency_hz > low_hz) & (frequency_hz < high_hz)]]))
    at_edges = np.exp(np.interp(np.log(edges), np.log(frequency_hz), np.log(level)))
    power = sum(segment_integral(edges[i], at_edges[i], edges[i + 1], at_edges[i + 1]) for i in range(edges.size - 1))
    return math.sqrt(2.0 * power) / (2.0 * math.pi * carrier_hz)
