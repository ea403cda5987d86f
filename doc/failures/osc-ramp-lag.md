# osc: tuning curve read from a vctrl ramp lags the static curve

A short vctrl ramp was tried to make the `osc` bench faster. In band 8 at typical, a one-way ramp from 0.3 to 0.7 VDDA in 8 ns read 2.885 GHz at 0.5 VDDA, and the same ramp in 24 ns read 2.912 GHz. With vctrl held at 0.5 VDDA the frequency settled at 2.941 GHz within 1.5 ns. A ramp up and back down (6 ns each way) read 2.879 GHz going up and 2.948 GHz going down, so averaging the two directions did not cancel the error either.

The varactor gates are AC-coupled to the tank and biased through 30 kOhm, so they follow a moving vctrl with a time constant of about 1 to 2 ns, and the rectified tank swing shifts that bias differently in each direction. The error (about a quarter of a band step) was too large for the overlap figure.

The bench now holds vctrl at fixed values in separate runs (0.35, 0.5 and 0.65 VDDA in each band, then two points 0.04 VDDA apart around the 3.2 GHz crossing of the target band). Each run starts from its own operating point, and the frequency is taken from whole cycles between 1.2 and 3.8 ns.
