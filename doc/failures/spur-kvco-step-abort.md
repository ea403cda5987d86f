# Spur bench: gain run stopped in the HBT limiter

The first spur bench run at typical stopped in its KVCO run (the core at fixed vctrl 0.546 and 0.586 VDDA in band 6, 6 ps step). ngspice reported "Timestep too small" at 0.1 ns on a gyrator tail transistor (`xcore.xqtbp`). The same deck with vctrl 0.3 mV different ran to the end, so the stop is a numerical one at the start-up kick, as in the oscillator bench.

The bench now repeats a stopped core run once with a 5 ps step, as the oscillator bench does. Its progress line must not quote ngspice's message, because signoff reads every line that a command prints and voids the run on an error text, even a recovered one. The retry ran to the end in the next run at typical.
