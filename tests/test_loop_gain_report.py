"""The loop-gain figures that the model and loop-gain benches print through one function"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402
from model import calibration  # noqa: E402


def test_report_loop_gain_prints_range_and_least_margin(capsys):
    said = []
    rows = [(1.0, 300e6, 250e-6, 4.5e6, 67.0), (1.2, 320e6, 251e-6, 5.25e6, 66.5)]
    model_bench.report_loop_gain(rows, tell=said.append)
    out = capsys.readouterr().out.splitlines()
    assert out == ["bandwidth_min_mhz = 4.5000", "bandwidth_max_mhz = 5.2500", "phase_margin_deg = 66.500"]
    assert len(said) == 2 and said[0].startswith("  1.000 V: Kvco 300.0 MHz/V")


def test_preset_pump_code_follows_the_logic_rule():
    vdda = 2.5
    curve_v = np.linspace(0.3, 0.7, 17) * vdda
    curve_hz = 3.0e9 + 330e6 * (curve_v - 0.5 * vdda)
    tuned = dict(curve_v=curve_v, curve_hz=curve_hz)
    difference, code, kvco = model_bench.preset_pump_code(tuned, vdda)
    f_low = 3.0e9 + 330e6 * (calibration.PRESET_LOW - 0.5) * vdda
    f_high = 3.0e9 + 330e6 * (calibration.PRESET_HIGH - 0.5) * vdda
    assert difference == calibration.count_difference(f_low, f_high)
    assert code == calibration.pump_code(difference)
    assert abs(kvco - calibration.counted_gain(f_low, f_high, vdda)) < 1e-3
