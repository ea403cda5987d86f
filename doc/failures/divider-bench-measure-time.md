# divider bench: the measures outlast the simulation at slow and cold

The divider bench ran past its 20-minute limit at the `slow_cold` crossing (ss, -40 C, VDDA 2.375 V) and gave no figure, while the one-stage bench counted correctly there.

## Cause

The transient was not the slow part. At `slow_cold` ngspice wrote the waveform file after 12 minutes, and at `mos_fast_passive_slow` after 7 minutes, which then took another 8 minutes to finish. The time went into the `.meas` lines that take the maximum of `par('v(a)-v(b)')` over all 58,574 time points, five of them for the Vce figures. The supply figure `supply_ma` also failed to parse as a `.meas` parameter.

## Fix

The differences are now formed as vectors in the control block and measured there, and the supply current is scaled with `let`. The divider bench at `slow_cold` then finished in 8.6 minutes of CPU time with `fb_periods = 32` (`signoff sim benches/crossings.toml divider --corner slow_cold`, schematic), and `supply_ma` prints 3.79 mA.
