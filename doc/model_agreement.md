# Model agreement

The loop model is held to the transistors on one response: the edge errors that follow a phase step. The model is the cycle-level event simulator in `model/events.py`, and its parameters come from block benches at the same corner as the transistor run. These are the tuning curve f(vctrl) of the locked band, the pump's UP and DN currents at a few values of vctrl, R, C1 and C2 read from the netlist, the PFD's reset overlap and clock-to-output delay, and the divider delay. The model must never be fitted to the transistor loop itself.

## The step

Both runs start from the settled lock state at the corner's lock point. vctrl is the voltage at which the oscillator runs at 3.2 GHz and the PFD is idle. C1 is at vctrl, as in a settled loop, unless the transistor run starts from another C1 voltage, which the model then takes as well. The first reference edge is placed 0.7 ns from the first feedback edge, and that feedback edge is the one that the oscillator would give with the pump off. The feedback leads when vctrl is at or above 0.5 VDDA and lags below it, so the first pump pulse moves vctrl toward the window centre.

The edge error of reference edge k is

    e(k) = t_fb(k) - t_ref(k)

and is positive when the feedback lags. In the transistor run each reference edge is paired with its nearest feedback edge within half a period. The model counts feedback edges from the start, which gives the same pairs for a 0.7 ns step.

## The measure

You compare the first ten reference edges of the transistor run with the first ten of the model run from the same state, k = 0 to 9, where edge 0 carries the step. The figure `loop.model_step_error_pct` is the largest difference, cycle by cycle, as a share of the step:

    model_step_error_pct = 100 max over k of |e_model(k) - e_transistor(k)| / |step|

The specification's row `model_agreement` allows at most 20% of the step at every corner. No figure is given, and the check fails, when either run gives fewer than ten edge errors, when the two runs give different numbers of them, when an error is not finite, or when the step is zero.

In Python the model's errors and the figure come from

```python
from model import events

model_errors_s = events.step_response(loop, vctrl_v, c1_v, step_s)
figure_pct = events.step_error_pct(model_errors_s, transistor_errors_s, step_s)
```

where `step_s` is signed as the error of edge 0 (negative when the feedback leads).

## How the model runs

Between PFD events the pump's outputs do not change. The filter is integrated in closed form over each interval of constant current, and the oscillator's phase by Gauss-Legendre quadrature of f(vctrl(t)) on that closed form. Because the pump currents depend on vctrl, a pump pulse is split into sub-steps of at most 0.1 ns, and each sub-step holds the current at the vctrl predicted for its midpoint. The PFD sets UP on a reference edge and DN on a feedback edge after the clock-to-output delay. Both outputs stay high together for the reset overlap after the later one rises, so a mismatch between the UP and DN currents delivers charge even at zero phase error, as it does in the transistor PFD. An edge that arrives while its own flip-flop is still set is lost, which gives the frequency detection of a tristate PFD when the phase error grows beyond half a period.

The unit tests require that cutting the sub-steps and the quadrature pieces eightfold moves no edge of a 0.7 ns step response by 0.05 ps or more, and that a 20 ps step follows the charge-per-cycle recursion of the linear loop to within 0.5% of the step.

If vctrl leaves the range of the measured tuning curve, the model stops with an error instead of extrapolating, because the pump's own saturation near the rails is not in the model.

## At the slow corner

At slow the figure lies just inside the limit. Run `loop_slow` (`signoff sim signoff/dulgyro.toml loop --corner slow`, schematic) locked in band 1 at vctrl 1.1800 V with pump code 19 and gave `model_step_error_pct` 19.698% at 1,685.9 CPU-s. The settling run of the same bench has the same step and the same tuning curve as the model, through its behavioural oscillator, but its PFD, pump and filter are on transistors.

| k | Ten-cycle run, schematic (ps) | Settling run, schematic (ps) | Model (ps) |
|---|---|---|---|
| 0 | +699.1 | +702.0 | +699.1 |
| 1 | +542.7 | +507.1 | +526.5 |
| 2 | +321.4 | +263.0 | +342.9 |
| 3 | +121.2 | +79.0 | +201.9 |
| 4 | -13.2 | -31.2 | +105.3 |
| 5 | -92.9 | -83.6 | +42.3 |
| 6 | -135.7 | -106.9 | +2.0 |
| 7 | -154.0 | -114.4 | -23.8 |
| 8 | -156.7 | -115.2 | -39.8 |
| 9 | -149.7 | -112.7 | -49.1 |

Started from the settling run's state, the model misses it by 19.82%, as much as it misses the ten-cycle run. The oscillator is therefore not what sets the difference, and the pump is. The model treats the pump as its DC currents (UP and DN each held on for nanoseconds in the pump bench), switched on and off by the PFD's output pulses, so that during the reset overlap the UP and DN currents cancel. At slow the pump's output current follows its inputs about 0.9 ns late, and a pulse as short as the reset overlap (550 ps) barely turns it on. For a lead of a few hundred picoseconds, the late side's overlap pulse is lost, so it does not cancel the leading side's current, and the comparison delivers more net charge than the DC currents times the PFD's pulse widths.

The charge per comparison was measured on the PFD and pump at code 19, with vctrl held at 1.179 V and with the loop filter and the core's capacitance on vctrl instead (runs `slow_agreement`, schematic). The last column is the model's charge, the pump's DC currents at 1.179 V times the widths of UP and DN at the PFD.

| Lead of the reference | vctrl held (fC) | Filter on vctrl (fC) | DC currents times PFD widths (fC) |
|---|---|---|---|
| +700 ps | +271.8 | +212.5 | +199.3 |
| +350 ps | +167.2 | +131.7 | +106.7 |
| +100 ps | +33.0 | | +30.1 |
| 0 | +3.8 | | -1.2 |
| -350 ps | -163.9 | -121.0 | -111.5 |

With the filter on vctrl, vctrl rises to 1.554 V during a 700 ps lead, as it does in the loop (1.557 V in the settling run), and the UP current falls with it. The charge is then 7% above the model's at 700 ps and 23% above it at 350 ps.

The candidates were changed in the model one at a time against the ten-cycle run of `loop_slow`. The last two rows replace the net charge of each comparison with the measured one, an extension of the model that the bench does not have. Below 350 ps of lead their table takes the held-vctrl figures.

| Change in the model | Figure (model against `loop_slow`) |
|---|---|
| None, as the bench builds it | 19.70% |
| Warm tuning curve from the slow ramp (run `slow_agreement`, 485 CPU-s) in place of the 3 ns curve | 18.62% |
| vctrl load 0.20 to 0.40 pF in place of the measured 0.14 pF | 18.66 to 19.11% |
| Reset overlap 100 ps shorter or longer | 19.21% and 20.19% |
| Divider and PFD delays set to zero | 20.64% |
| C1 started at vctrl | 19.71% |
| Charge per comparison with vctrl held | 21.24% |
| Charge per comparison with the filter on vctrl | 12.15% |
| The same, with the warm tuning curve | 11.04% |

The 3 ns and warm curves agree closely in band 1 at slow (260.0 and 269.0 MHz/V at the lock point, and 3.19999 and 3.20072 GHz there), so KVCO sets little of the difference. With the filter on vctrl the charge per comparison brings the model to within 8.78% of the settling run as well. The rest of the difference to the ten-cycle run comes from the transistor oscillator itself. Over the first 30 ns after the step its frequency moves by 82 to 93% of what the 3 ns curve gives at the same vctrl, and from 50 to 100 ns it runs about 2 MHz above the curve, a slow settling of the kind described in the failure note "model: tuning curve from short runs is not warm". Neither curve holds this.

The loop bench keeps the model as it is. The pump's charge per comparison needs both a model that takes it and a PFD and pump deck with the filter on vctrl (about 70 CPU-s at slow). The model bench takes the same DC pump table, so its loop figures leave out the same charge at slow.
