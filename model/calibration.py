"""Gain calibration of the loop

After the band search the logic counts the oscillator's 400 MHz clock (f / 8) over 384 reference
cycles at each of the 0.4 and 0.6 VDDA presets:

    n = floor(f T_count / 8),   T_count = 384 T_ref
    D = n_high - n_low
    Kvco_counted = 8 D / (T_count 0.2 VDDA)

The logic itself does not know VDDA. It takes the count difference D as the measure of the gain and
picks the pump code c that brings (20 + c) D nearest 2640, as pump_code does: at the pump's design
steps (150 uA at code 0, 7.5 uA a code) that sets Icp Kvco to 250 uA x 330 MHz/V at 2.5 V. The current
that the code gives at a corner is the measured one, not the design one.
"""

import math

from model.loop import ModelError

REFERENCE_HZ = 100e6
COUNT_CYCLES = 384
COUNT_PRESCALE = 8
PRESET_LOW = 0.4
PRESET_HIGH = 0.6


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
