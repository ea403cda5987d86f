"""Plant parameters from the model bench's measurements"""

import math

import numpy as np
from scipy import optimize

from model.loop import ModelError
from model.plant import PlantParameters, preset_step

PRESET_FIT_OHMS = (1e3, 1e6)
SETTLED_SHARE = 0.01


def fit_preset_resistance(time_s, vctrl_v, start_v, target_v, r_ohm, c1_f, c2_f):
    """Source resistance of the preset that best fits vctrl after a step of the preset at t = 0, and
    the fit's rms error (V). The filter is taken at rest at start_v before the step."""
    time_s = np.asarray(time_s, dtype=float)
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    if time_s.ndim != 1 or time_s.shape != vctrl_v.shape or time_s.size < 10:
        raise ModelError("the preset step needs ten or more matching points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(vctrl_v))) or np.any(np.diff(time_s) <= 0):
        raise ModelError("the preset step's record is not finite and rising in time")
    if time_s[0] < 0:
        raise ModelError("the preset step's record must start at the step")

    def error(log_ohms):
        model = preset_step(time_s, start_v, target_v, r_ohm, c1_f, c2_f, math.exp(log_ohms))
        return float(np.sqrt(np.mean((model - vctrl_v) ** 2)))

    bounds = tuple(math.log(ohms) for ohms in PRESET_FIT_OHMS)
    result = optimize.minimize_scalar(error, bounds=bounds, method="bounded", options=dict(xatol=1e-6))
    ohms = math.exp(result.x)
    if not bounds[0] + 1e-3 < result.x < bounds[1] - 1e-3:
        raise ModelError(f"the preset resistance fit ran to its bound ({ohms:.4g} Ohm)")
    return ohms, error(result.x)


def settle_time_s(time_s, vctrl_v, start_v, target_v, share=SETTLED_SHARE):
    """Time after the step from which vctrl stays within share of the step from target_v."""
    time_s = np.asarray(time_s, dtype=float)
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    tolerance = share * abs(target_v - start_v)
    if tolerance <= 0:
        raise ModelError("the preset step has no size")
    outside = np.nonzero(np.abs(vctrl_v - target_v) > tolerance)[0]
    if outside.size == 0:
        return float(time_s[0])
    last = outside[-1]
    if last == time_s.size - 1:
        raise ModelError(f"vctrl is not within {share * 100:g}% of the step by the end of the record")
    return float(time_s[last + 1])


def from_measurements(corner, tuned, bands, drift, pump, pfd, divider, filters, dac_filter, preset_r_ohm, perr,
                      start=None):
    """PlantParameters from the bench's figures.

    bands maps band codes to f at 0.5 VDDA; drift maps temperatures to dicts with middle_hz, chord_hz and
    dac_step_hz, the corner's own included; perr holds threshold_s and measured; start, where given, holds
    the start transient's times_s and share."""
    temperatures = sorted(drift)
    rows = [drift[t] for t in temperatures]
    codes = sorted(bands)
    return PlantParameters(
        corner=str(corner["name"]), vdda_v=float(corner["vdda"]), temperature_c=float(corner["temp"]),
        reference_hz=100e6, lock_band=int(tuned["band"]),
        curve_vctrl_v=[float(v) for v in tuned["curve_v"]], curve_hz=[float(f) for f in tuned["curve_hz"]],
        band_codes=[int(code) for code in codes], band_hz=[float(bands[code]) for code in codes],
        drift_temperatures_c=[float(t) for t in temperatures],
        drift_middle_hz=[float(row["middle_hz"]) for row in rows],
        drift_chord_hz=[float(row["chord_hz"]) for row in rows],
        drift_dac_step_hz=[float(row["dac_step_hz"]) for row in rows],
        dac_filter_r_ohm=float(dac_filter["r_ohm"]), dac_filter_c_f=float(dac_filter["c_f"]),
        pump_codes=[int(code) for code in pump["codes"]], pump_vctrl_v=[float(v) for v in pump["vctrl_v"]],
        pump_up_a=np.asarray(pump["up_a"], dtype=float).tolist(),
        pump_dn_a=np.asarray(pump["dn_a"], dtype=float).tolist(),
        filter_r_ohm=float(filters["r_ohm"]), filter_c1_f=float(filters["c1_f"]), filter_c2_f=float(filters["c2_f"]),
        vctrl_load_f=float(filters["load_f"]), preset_r_ohm=float(preset_r_ohm),
        pfd_clock_to_out_s=float(0.5 * (pfd["clock_to_up_s"] + pfd["clock_to_dn_s"])),
        pfd_reset_s=float(pfd["reset_overlap_s"]), perr_threshold_s=float(perr["threshold_s"]),
        perr_threshold_measured=bool(perr["measured"]), divider_delay_s=float(divider["latency_s"]),
        start_times_s=None if start is None else [float(t) for t in start["times_s"]],
        start_share=None if start is None else [float(share) for share in start["share"]])
