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
