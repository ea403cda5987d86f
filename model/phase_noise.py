"""Phase noise by source (an estimate)

Units are SI unless a name says otherwise. Every density is single-sided. S_phi is the phase-noise
density in rad^2/Hz, and L = 10 log10(S_phi / 2) in dBc/Hz.

Free-running oscillator, impulse-sensitivity method (Hajimiri and Lee). A current i into a node of
largest charge q_max = C V_swing moves the phase by Gamma(phi) i dt / q_max, so

    white:    S_phi(df) = <Gamma(phi)^2 S_i(phi)> / (q_max^2 (2 pi df)^2)
    flicker:  S_phi(df) = <Gamma(phi) sqrt(S_f(phi, df))>^2 / (q_max^2 (2 pi df)^2)

where < > is the mean over the cycle and S_i(phi) the density at the bias point of phase phi, so that
Gamma_eff = Gamma alpha. For a stationary source the two are Gamma_rms^2 S_i and Gamma_dc^2 S_f, which is
L = 10 log10(Gamma_rms^2 S_i / (2 q_max^2 (2 pi df)^2)).

The oscillator is measured by differential pairs (the tank, the gyrator's internal node). Gamma_dm is
the sensitivity to a charge q into one node of a pair and out of the other, q_max = C_dm V_dm is the
differential capacitance times the differential peak, and i_dm is the short-circuit current through
the source that holds the pair's difference. The bench also weights i_dm of every pair by
Gamma_dm / q_max in one output, the phase rate r = sum of Gamma_dm i_dm / q_max (1/s), whose density
keeps the correlation of a device that drives both pairs, so that

    white:    S_phi(df) = <S_r,white(phi)> / (2 pi df)^2

The white level is taken around the carrier's harmonics. Flicker is taken device by device and the
devices' powers added: device k reaches the phase through its own effective ISF, the sum over the
pairs of Gamma_dm(phi) alpha_k(phi) / q_max, where alpha_k is the signed amplitude of its flicker
current in that pair, and its term is the square of that ISF's mean c0,k:

    flicker:  S_phi(df) = sum over k of c0,k^2 S_f,k(df) / (2 pi df)^2

Adding the two halves of a pair first would give a density periodic in half a cycle, against which
the differential ISF averages to zero. A density from .noise has no sign, so each device's current
is taken as of one sign in its larger pair over the cycle (as a device that feeds one side does),
unless its density there repeats every half cycle and dips twice, as a tail's that steers between the
two sides, whose sign changes at the dips. The sign in the other pair at each bias point comes from
the cross term of the phase rate. S_f,k is the density's excess over its white level, so a bias
noise that a filter confines below the white band goes through c0,k too. The coherent bound
<sqrt(S_r,flicker(phi))>^2 of each device, as if its current took the sign of Gamma at every bias
point, is given apart. Bias nodes that move the frequency (K in Hz/V) add S_phi = K^2 S_v / df^2.

Closed loop, with L(s) the sampled open-loop gain of the loop model:

    oscillator            S_phi,out = S_phi,free |1 / (1 + L)|^2
    voltage into the VCO  S_phi,out = K^2 S_v / f^2 |1 / (1 + L)|^2              (K in Hz/V)
    filter resistor       S_v = 4 k T R |C1 / (C1 + C2 + s R C1 C2)|^2 into Kvco
    pump                  S_phi,out = (2 pi N / Icp)^2 S_i t_on / T |L / (1 + L)|^2
    reference, edges      S_phi,out = N^2 S_phi,in |L / (1 + L)|^2

The pump's charge in lock is Icp theta_e T / (2 pi) a period, so a noise current i averaged over the
period is an input phase 2 pi i / Icp; it flows only during the reset overlap t_on.

Leeson's form serves as a check of the free-running level from the tank's loss alone:

    L(df) = 10 log10(2 F k T / P (f0 / (2 Q df))^2),  P = V_dm^2 G / 2,  Q = 2 pi f0 C_dm / G
"""

import csv
import math

import numpy as np

from model import loop, noise
from model.loop import ModelError

BOLTZMANN = 1.380649e-23
# around the carrier and its first harmonics
WHITE_BAND_HZ = (1e9, 1e10)
# a density over the cycle whose first harmonic is under this share of its second, and whose second
# is at least this share of its mean, is that of a device that steers between a pair's sides
STEERING_ODD_SHARE = 0.2
STEERING_DEPTH = 0.5
JITTER_BAND_HZ = (1e5, 5e7)


def _array(value, label):
    if value is None:
        raise ModelError(f"{label} is missing")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{label} is not numeric") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{label} is empty or not finite")
    return array


def _positive(value, label):
    if value is None:
        raise ModelError(f"{label} is missing")
    return loop._positive(value, label)


# free-running oscillator

def white_phase_noise_rad2_per_hz(offset_hz, gamma_rms, s_i_a2_per_hz, q_max_c):
    """S_phi = Gamma_rms^2 S_i / (q_max^2 (2 pi df)^2) for a stationary white current."""
    offset_hz = _array(offset_hz, "offset")
    return (_array(gamma_rms, "Gamma_rms") ** 2 * _array(s_i_a2_per_hz, "S_i")
            / (_positive(q_max_c, "q_max") ** 2 * (2 * math.pi * offset_hz) ** 2))


def flicker_phase_noise_rad2_per_hz(offset_hz, gamma_dc, s_f_a2_per_hz, q_max_c):
    """S_phi = Gamma_dc^2 S_f(df) / (q_max^2 (2 pi df)^2) for a stationary flicker current."""
    offset_hz = _array(offset_hz, "offset")
    return (_array(gamma_dc, "Gamma_dc") ** 2 * _array(s_f_a2_per_hz, "S_f")
            / (_positive(q_max_c, "q_max") ** 2 * (2 * math.pi * offset_hz) ** 2))


def phase_from_weighted_current(offset_hz, weighted_a2_per_hz, q_max_c):
    """S_phi = W / (q_max^2 (2 pi df)^2), W the Gamma-weighted current density."""
    offset_hz = _array(offset_hz, "offset")
    return _array(weighted_a2_per_hz, "weighted density") / (_positive(q_max_c, "q_max") ** 2
                                                              * (2 * math.pi * offset_hz) ** 2)


def isf_at(phase_rad, isf_phase_rad, isf, shift_rad=0.0):
    """Gamma at the given phases from its samples, taken as periodic, at phase - shift."""
    isf_phase_rad, isf = _array(isf_phase_rad, "ISF phases"), _array(isf, "ISF")
    if isf_phase_rad.shape != isf.shape or isf.size < 4:
        raise ModelError("the ISF needs four or more samples matching its phases")
    return np.interp(np.asarray(phase_rad, dtype=float) - shift_rad, isf_phase_rad, isf, period=2 * math.pi)


def cyclostationary_white_a2_per_hz(gamma, s_i_a2_per_hz):
    """<Gamma(phi)^2 S_i(phi)> over bias points spread evenly over the cycle."""
    gamma, s_i = _array(gamma, "Gamma"), _array(s_i_a2_per_hz, "S_i")
    if gamma.shape != s_i.shape:
        raise ModelError("Gamma and S_i must be sampled at the same bias points")
    return float(np.mean(gamma ** 2 * s_i))


def cyclostationary_flicker_a2_per_hz(gamma, s_f_a2_per_hz):
    """<Gamma(phi) sqrt(S_f(phi, f))>^2 for densities [bias point, frequency]."""
    gamma, s_f = _array(gamma, "Gamma"), _array(s_f_a2_per_hz, "S_f")
    if s_f.ndim != 2 or s_f.shape[0] != gamma.size:
        raise ModelError("S_f must be [bias point, frequency] at the Gamma bias points")
    return np.mean(gamma[:, None] * np.sqrt(np.clip(s_f, 0, None)), axis=0) ** 2


def white_and_flicker(frequency_hz, density, band_hz=WHITE_BAND_HZ):
    """White level of each bias point (median over the band) and the flicker rest, [bias point, frequency]."""
    frequency_hz, density = _array(frequency_hz, "frequencies"), _array(density, "density")
    density = np.atleast_2d(density)
    inside = (frequency_hz >= band_hz[0]) & (frequency_hz <= band_hz[1])
    if density.shape[1] != frequency_hz.size or np.count_nonzero(inside) < 2:
        raise ModelError("the density does not cover the white band")
    white = np.median(density[:, inside], axis=1)
    return white, np.clip(density - white[:, None], 0, None)


def phase_rate_white(frequency_hz, rate, band_hz=WHITE_BAND_HZ):
    """<S_r,white(phi)> (1/s^2/Hz) of a phase-rate density [bias point, frequency]."""
    white, _ = white_and_flicker(frequency_hz, rate, band_hz)
    return float(np.mean(white))


def _log_interpolate(x, xp, fp):
    """Log-log interpolation; beyond the last point a flicker density falls as 1/f."""
    fp = np.clip(fp, 1e-300, None)
    inside = np.exp(np.interp(np.log(np.clip(x, xp[0], xp[-1])), np.log(xp), np.log(fp)))
    return np.where(x > xp[-1], fp[-1] * xp[-1] / x, inside)


def _pairs(measured):
    pairs = [key[len("q_max_c_"):] for key in measured if key.startswith("q_max_c_")]
    if not pairs:
        raise ModelError("the measurement has no node pairs")
    return pairs


def _groups(measured, exclude):
    groups = [g for g in measured.get("groups", []) if g not in exclude]
    if not groups:
        raise ModelError("the measurement has no noise groups")
    return groups


def _devices(measured, group):
    rates = measured.get("psd_rate_by_device")
    owners = measured.get("device_group")
    if not rates or not owners:
        raise ModelError("the measurement has no phase-rate densities by device")
    return {d: _array(r, f"phase rate of {d}") for d, r in rates.items() if owners.get(d) == group}


def transfer_sign(density):
    """Sign of a device's current in a pair at bias points spread evenly over the cycle, from its
    density there: one sign, unless the density repeats every half cycle and dips twice, as that of a
    device that steers its current between the pair's two sides (a tail), whose sign changes at the
    dips."""
    density = _array(density, "density over the cycle")
    count = density.size
    if density.ndim != 1 or count < 8 or count % 2:
        raise ModelError("the density needs an even count of eight or more bias points")
    harmonics = np.fft.rfft(density) / count
    mean, odd, even = harmonics[0].real, abs(harmonics[1]), harmonics[2]
    if mean <= 0 or odd > STEERING_ODD_SHARE * abs(even) or 2 * abs(even) < STEERING_DEPTH * mean:
        return np.ones(count)
    # a density mean - B cos(2 (phi - theta)) dips at theta and theta + pi
    theta = -np.angle(-even) / 2
    return np.sign(np.sin(2 * np.pi * np.arange(count) / count - theta))


def device_flicker_rate(frequency_hz, rate, pair_densities, weights, band_hz=WHITE_BAND_HZ):
    """c0^2 S_f (1/s^2/Hz) of one device and its coherent bound, each at the noise frequencies.

    rate is the device's phase-rate density [bias point, frequency], pair_densities its differential
    short-circuit current density in each pair (A^2/Hz), and weights Gamma_dm / q_max (1/C) of each
    pair at the bias points."""
    frequency_hz = _array(frequency_hz, "frequencies")
    rate = np.atleast_2d(_array(rate, "phase rate"))
    pairs = list(weights)
    if not 1 <= len(pairs) <= 2 or set(pair_densities) != set(pairs):
        raise ModelError("one or two pairs, each with its weights and the device's density, are needed")
    _, rate_flicker = white_and_flicker(frequency_hz, rate, band_hz)
    terms, excesses = {}, {}
    for pair in pairs:
        weight = _array(weights[pair], f"weights of {pair}")
        density = np.atleast_2d(_array(pair_densities[pair], f"density in {pair}"))
        if density.shape != rate.shape or weight.shape != (rate.shape[0],):
            raise ModelError(f"the density in {pair} and its weights must match the phase rate")
        _, excesses[pair] = white_and_flicker(frequency_hz, density, band_hz)
        terms[pair] = weight[:, None] * np.sqrt(excesses[pair])

    # sign of the device's phase-rate amplitude at each bias point and frequency
    reference = max(pairs, key=lambda pair: float(np.sum(terms[pair] ** 2)))
    steering = transfer_sign(np.sum(excesses[reference], axis=1))
    signed = steering[:, None] * terms[reference]
    for pair in pairs:
        if pair != reference:
            cross = rate_flicker - terms[reference] ** 2 - terms[pair] ** 2
            together = np.where(cross * terms[reference] * terms[pair] < 0, -1.0, 1.0)
            signed = signed + together * terms[pair]
    amplitude = np.where(signed < 0, -1.0, 1.0) * np.sqrt(rate_flicker)
    return np.mean(amplitude, axis=0) ** 2, np.mean(np.abs(amplitude), axis=0) ** 2


def flicker_by_device(measured, exclude=("dac",)):
    """Per-device flicker phase rate (1/s^2/Hz) and its coherent bound at the noise frequencies, with
    the device's group: {device: (group, flicker, bound)}."""
    frequency_hz = _array(measured.get("frequency_hz"), "noise frequencies")
    phases = _array(measured.get("bias_phase_rad"), "bias-point phases")
    weights = {}
    for pair in _pairs(measured):
        gamma = isf_at(phases, measured.get(f"isf_phase_rad_{pair}"), measured.get(f"isf_{pair}"))
        weights[pair] = gamma / _positive(measured.get(f"q_max_c_{pair}"), f"q_max of {pair}")
    by_pair = {}
    for pair in weights:
        found = measured.get(f"psd_a2_per_hz_by_device_{pair}")
        if not found:
            raise ModelError(f"the measurement has no densities by device in {pair}")
        by_pair[pair] = found
    result = {}
    for group in _groups(measured, exclude):
        for device, rate in _devices(measured, group).items():
            if any(device not in found for found in by_pair.values()):
                raise ModelError(f"{device} has a phase rate but no density in every pair")
            densities = {pair: by_pair[pair][device] for pair in weights}
            flicker, bound = device_flicker_rate(frequency_hz, rate, densities, weights)
            result[device] = (group, flicker, bound)
    return result


def free_running_by_group(offset_hz, measured, exclude=("dac",), bound=False):
    """S_phi (rad^2/Hz) of the free-running oscillator by noise group: the white phase rate of the
    group's devices, and the sum of its devices' flicker terms (their coherent bounds if bound).

    The DAC drives the gyrator's degeneration gates, so its noise reaches the phase as frequency
    modulation through gyr (free_running_fm) and is left out here."""
    offset_hz = _array(offset_hz, "offset")
    frequency_hz = _array(measured.get("frequency_hz"), "noise frequencies")
    devices = flicker_by_device(measured, exclude)
    result = {}
    for group in _groups(measured, exclude):
        rates = list(_devices(measured, group).values())
        white = phase_rate_white(frequency_hz, sum(rates)) if rates else 0.0
        flicker = np.zeros(frequency_hz.size)
        for owner, device_flicker, device_bound in devices.values():
            if owner == group:
                flicker += device_bound if bound else device_flicker
        rate = white + _log_interpolate(offset_hz, frequency_hz, flicker)
        result[group] = rate / (2 * math.pi * offset_hz) ** 2
    return result


def white_phase_rate(measured, exclude=("dac",)):
    """White phase rate (1/s^2/Hz) of every group's devices together."""
    frequency_hz = _array(measured.get("frequency_hz"), "noise frequencies")
    rates = [rate for group in _groups(measured, exclude) for rate in _devices(measured, group).values()]
    if not rates:
        raise ModelError("the measurement has no devices in its groups")
    return phase_rate_white(frequency_hz, sum(rates))


def free_running_fm(offset_hz, measured):
    """S_phi (rad^2/Hz) of the bias nodes that move the frequency: gyr (every group's noise on it times
    K_gyr), the varactor gate groups (added coherently, because their bias legs share a mirror and a
    ladder) and the base line of the gyrator's tails."""
    offset_hz = _array(offset_hz, "offset")
    frequency_hz = _array(measured.get("frequency_hz"), "noise frequencies")
    groups = _groups(measured, ())

    def density(node):
        total = sum(_array(measured.get(f"psd_v2_per_hz_{node}_{g}"), f"noise on {node}") for g in groups)
        return _log_interpolate(offset_hz, frequency_hz, total)

    nodes = list(measured.get("fm_nodes", ()))
    gates = [n for n in nodes if "_vg" in n]
    others = [n for n in nodes if n not in gates]
    if not gates:
        raise ModelError("the measurement has no varactor gate gains")
    result = {"gyrator_bias": _array(measured.get("k_gyr_hz_per_v"), "K_gyr") ** 2 * density("gyr")}
    coherent = sum(abs(_array(measured.get(f"k_hz_per_v_{n}"), f"K of {n}")) * np.sqrt(density(n)) for n in gates)
    result["varactor_gates"] = coherent ** 2
    for node in others:
        result[node.removeprefix("xcore_")] = _array(measured.get(f"k_hz_per_v_{node}"), f"K of {node}") ** 2 * density(node)
    return {source: s_v / offset_hz ** 2 for source, s_v in result.items()}


def leeson_l_dbc_per_hz(offset_hz, carrier_hz, capacitance_f, conductance_s, swing_v, noise_factor=1.0,
                        temperature_k=300.0):
    """Leeson's L (dBc/Hz) of a tank of capacitance C_dm and loss G at differential peak V_dm."""
    offset_hz = _array(offset_hz, "offset")
    conductance_s = _positive(conductance_s, "tank loss")
    power_w = 0.5 * _positive(swing_v, "swing") ** 2 * conductance_s
    quality = 2 * math.pi * _positive(carrier_hz, "carrier") * _positive(capacitance_f, "capacitance") / conductance_s
    level = (2 * _positive(noise_factor, "noise factor") * BOLTZMANN * _positive(temperature_k, "temperature")
             / power_w * (carrier_hz / (2 * quality * offset_hz)) ** 2)
    return 10 * np.log10(level)


# closed loop

def loop_gain(frequency_hz, icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f, reference_hz):
    """Sampled open-loop gain L(j 2 pi f) of the loop model."""
    frequency_hz = _array(frequency_hz, "frequencies")
    reference_hz = _positive(reference_hz, "reference frequency")
    if np.any(frequency_hz <= 0) or np.any(frequency_hz > reference_hz / 2):
        raise ModelError("the sampled gain is evaluated between 0 and half the reference frequency")
    numerator, denominator = loop.open_loop_polynomials(icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f)
    return loop.sampled_gain(numerator, denominator, 2j * math.pi * frequency_hz, 1.0 / reference_hz)


def error_transfer_squared(gain):
    """|1 / (1 + L)|^2"""
    return np.abs(1.0 / (1.0 + np.asarray(gain, dtype=complex))) ** 2


def input_transfer_squared(gain):
    """|L / (1 + L)|^2"""
    gain = np.asarray(gain, dtype=complex)
    return np.abs(gain / (1.0 + gain)) ** 2


def oscillator_output(s_phi_free, gain):
    return _array(s_phi_free, "free-running S_phi") * error_transfer_squared(gain)


def fm_output(frequency_hz, s_v_v2_per_hz, k_hz_per_v, gain):
    """Voltage noise that moves the oscillator frequency by K (Hz/V): K^2 S_v / f^2 |1 / (1 + L)|^2."""
    frequency_hz = _array(frequency_hz, "frequencies")
    k_hz_per_v = float(_array(k_hz_per_v, "K"))
    return k_hz_per_v ** 2 * _array(s_v_v2_per_hz, "S_v") / frequency_hz ** 2 * error_transfer_squared(gain)


def resistor_vctrl_v2_per_hz(frequency_hz, r_ohm, c1_f, c2_f, temperature_k):
    """4 k T R in series with C1, seen on vctrl across C2: |C1 / (C1 + C2 + s R C1 C2)|^2."""
    frequency_hz = _array(frequency_hz, "frequencies")
    r_ohm, c1_f = _positive(r_ohm, "R"), _positive(c1_f, "C1")
    c2_f = loop._not_negative(c2_f, "C2")
    s = 2j * math.pi * frequency_hz
    transfer = c1_f / (c1_f + c2_f + s * r_ohm * c1_f * c2_f)
    return 4 * BOLTZMANN * _positive(temperature_k, "temperature") * r_ohm * np.abs(transfer) ** 2


def resistor_output(frequency_hz, r_ohm, c1_f, c2_f, kvco_hz_per_v, temperature_k, gain):
    return fm_output(frequency_hz, resistor_vctrl_v2_per_hz(frequency_hz, r_ohm, c1_f, c2_f, temperature_k),
                     _positive(kvco_hz_per_v, "Kvco"), gain)


def pump_output(s_i_a2_per_hz, t_on_s, reference_hz, icp_a, divide, gain):
    """(2 pi N / Icp)^2 S_i t_on / T |L / (1 + L)|^2"""
    period_s = 1.0 / _positive(reference_hz, "reference frequency")
    t_on_s = _positive(t_on_s, "pump on-time")
    if t_on_s > period_s:
        raise ModelError("the pump on-time is longer than the reference period")
    s_effective = _array(s_i_a2_per_hz, "pump S_i") * t_on_s / period_s
    constant = 2 * math.pi * _positive(divide, "N") / _positive(icp_a, "Icp")
    return constant ** 2 * s_effective * input_transfer_squared(gain)


def reference_output(l_reference_dbc_per_hz, divide, gain):
    """Reference phase noise (L in dBc/Hz, flat) times N^2 |L / (1 + L)|^2."""
    s_phi_in = 2 * 10 ** (_array(l_reference_dbc_per_hz, "reference L") / 10)
    return edge_floor_output(s_phi_in, divide, gain)


def edge_floor_output(s_phi_in_rad2_per_hz, divide, gain):
    """Input-referred phase noise at the reference (rad^2/Hz) times N^2 |L / (1 + L)|^2."""
    return (_positive(divide, "N") ** 2 * _array(s_phi_in_rad2_per_hz, "input S_phi")
            * input_transfer_squared(gain))


def edge_input_rad2_per_hz(white_jitter_s, flicker_s2_per_hz, reference_hz):
    """Input phase density (rad^2/Hz) of an edge taken once a reference period: its white jitter
    sigma spread over half the reference frequency, 8 pi^2 f_ref sigma^2, and its slow time noise
    S_t (s^2/Hz, below half the reference frequency) as (2 pi f_ref)^2 S_t."""
    reference_hz = _positive(reference_hz, "reference frequency")
    white = _array(white_jitter_s, "white edge jitter")
    if white.size != 1 or white.item() < 0:
        raise ModelError("the white edge jitter must be one number of at least 0")
    white = white.item()
    flicker = _array(flicker_s2_per_hz, "edge time-noise density")
    if np.any(flicker < 0):
        raise ModelError("an edge time-noise density is negative")
    return 8 * math.pi ** 2 * reference_hz * white ** 2 + (2 * math.pi * reference_hz) ** 2 * flicker


def charge_edge_noise(frequency_hz, current_a2_per_hz, capacitance_f, slew_v_per_s, window_s,
                      band_hz=WHITE_BAND_HZ):
    """Time noise of an edge on a node of capacitance C that slews at slew, from the node's
    short-circuit noise current integrated over the edge's window T: the white part gives
    sigma^2 = S_i T / (2 (C slew)^2), and the rest a time-noise density S_i,f (T / (C slew))^2.
    Returns sigma (s) and that density (s^2/Hz) at the given frequencies."""
    white, flicker = white_and_flicker(frequency_hz, current_a2_per_hz, band_hz)
    charge_slew = _positive(capacitance_f, "node capacitance") * _positive(abs(slew_v_per_s), "slew")
    window_s = _positive(window_s, "edge window")
    sigma = math.sqrt(float(white[0]) * window_s / 2) / charge_slew
    return sigma, flicker[0] * (window_s / charge_slew) ** 2


# figures and table

def l_dbc_per_hz(s_phi_rad2_per_hz):
    """L = 10 log10(S_phi / 2)"""
    s_phi = _array(s_phi_rad2_per_hz, "S_phi")
    if np.any(s_phi <= 0):
        raise ModelError("S_phi must be positive")
    return 10 * np.log10(s_phi / 2)


def jitter_by_source(frequency_hz, s_phi_by_source, carrier_hz, low_hz=JITTER_BAND_HZ[0],
                     high_hz=JITTER_BAND_HZ[1]):
    """rms jitter (s) of each source over the band and the root sum of squares as 'total'."""
    if not s_phi_by_source:
        raise ModelError("no sources given")
    jitter = {}
    for source, s_phi in s_phi_by_source.items():
        jitter[source] = noise.jitter_s(frequency_hz, l_dbc_per_hz(s_phi), carrier_hz, low_hz, high_hz)
    jitter["total"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return jitter


def total_rad2_per_hz(s_phi_by_source):
    return sum(_array(s, "S_phi") for s in s_phi_by_source.values())


def write_phase_noise_csv(path, frequency_hz, s_phi_by_source):
    """Table of frequency_hz and L (dBc/Hz) of each source and of the total, one row a frequency."""
    frequency_hz = _array(frequency_hz, "frequencies")
    columns = {source: l_dbc_per_hz(s) for source, s in s_phi_by_source.items()}
    columns["total"] = l_dbc_per_hz(total_rad2_per_hz(s_phi_by_source))
    if any(c.shape != frequency_hz.shape for c in columns.values()):
        raise ModelError("every source must be given at every frequency")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"l_{source}_dbc_per_hz" for source in columns])
        for k, frequency in enumerate(frequency_hz):
            writer.writerow([f"{frequency:.6e}"] + [f"{c[k]:.3f}" for c in columns.values()])
