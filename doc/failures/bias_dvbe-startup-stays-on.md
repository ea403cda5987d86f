# bias_dvbe: start-up leg stayed on

The first operating point gave 12.2 uA in the PTAT unit instead of 10 uA, and 66 mV across the dVbe resistor instead of 54 mV. The start-up sense node sat at 0.59 V, so the injecting pmos kept pushing current into the unit diode after the core had started.

The sense pmos (0.5 um wide) sourced less than the weak pull-down nmos (0.3/20 um, gate at the enable level) sank. The sense device was widened to half a PTAT unit (about 5 uA) and the pull-down lengthened to 50 um. The sense node now sits within 50 mV of VDDA in operation and the injection is off.
