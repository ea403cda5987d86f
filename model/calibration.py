"""Gain calibration of the loop

After the band search the logic counts the oscillator's 400 MHz clock (f / 8) over 384 reference
cycles at each of the 0.4 and 0.6 VDDA presets and picks the pump code that sets Icp Kvco to nominal:

    n = floor(f T_count / 8),   T_count = 384 T_ref
    Kvco_counted = 8 (n_high - n_low) / (T_count 0.2 VDDA)
    code = round((Icp_nominal Kvco_nominal / Kvco_counted - I0) / I_step),  0 <= code <= 31

The logic knows only the pump's design steps (I0 = 150 uA, I_step = 7.5 uA), so the current that the
code gives at a corner is the measured one, not the intended one.

The logic itself does not know VDDA. It takes the count difference D as the measure of the gain and
picks the code c that brings (20 + c) D nearest 2640, as pump_code does.
"""

import math

from model.loop import ModelError

REFERENCE_HZ = 100e6
COUNT_CYCLES = 384
COUNT_PRESCALE = 8
PRESET_LOW = 0.4
PRESET_HIGH = 0.6
ICP_NOMINAL_A = 250e-6
KVCO_NOMINAL_HZ_PER_V = 330e6
ICP_ZERO_A = 150e-6
ICP_STEP_A = 7.5e-6
ICP_CODES = 32


def count(frequency_hz, reference_hz=REFERENCE_HZ, cycles=COUNT_CYCLES, prescale=COUNT_PRESCALE):
    """Whole periods of f / prescale in cycles reference periods."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ModelError(f"a counted frequency must be positive, got {frequency_hz}")
    return math.floor(frequency_hz * cycles / reference_hz / prescale)


def counted_gain(f_low_hz, f_high_hz, vdda, reference_hz=REFERENCE_HZ):
    """Kvco (Hz/V) from the counts at the two presets."""
    if not (math.isfinite(vdda) and vdda > 0):
        raise ModelError(f"VDDA must be positive, got {vdda}")
    counts = count(f_high_hz, reference_hz) - count(f_low_hz, reference_hz)
    kvco = counts * COUNT_PRESCALE * reference_hz / COUNT_CYCLES / ((PRESET_HIGH - PRESET_LOW) * vdda)
    if not kvco > 0:
        raise ModelError(f"the counts at the presets give no positive gain ({counts} counts)")
    return kvco


def gain_calibration_code(f_low_hz, f_high_hz, vdda, reference_hz=REFERENCE_HZ):
    """Pump code that the gain calibration picks, and the counted Kvco it picked it from."""
    kvco = counted_gain(f_low_hz, f_high_hz, vdda, reference_hz)
    icp_target = ICP_NOMINAL_A * KVCO_NOMINAL_HZ_PER_V / kvco
    code = round((icp_target - ICP_ZERO_A) / ICP_STEP_A)
    return min(max(code, 0), ICP_CODES - 1), kvco


def count_difference(f_low_hz, f_high_hz, reference_hz=REFERENCE_HZ):
    """D = count at the 0.6 VDDA preset less the count at 0.4 VDDA, each over COUNT_CYCLES."""
    return count(f_high_hz, reference_hz) - count(f_low_hz, reference_hz)


def pump_code(difference):
    """Pump code that the logic picks from the count difference, by its own integer rule."""
    from model.logic_ref import gain_code

    try:
        return gain_code(int(difference))
    except ValueError as error:
        raise ModelError(str(error)) from None
