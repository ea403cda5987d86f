# osc: transient stops in the HBT temperature limiter

At fast -40 C the run of band 3 with vctrl at 0.65 VDDA stopped 121 ps into the transient ("temperature limiting function received NaN", then "timestep too small" on the reference HBT XQR), and the whole bench failed. The same deck with the maximum step at 5 ps instead of 6 ps, or with a slower start-up kick, ran through. The message also appears during the operating point of runs that complete, so the kit's VBIC model meets a NaN on some Newton iterations in this circuit.

The bench now repeats a run that stops early once, with a 5 ps maximum step, and says so in its progress output. A run that stops again fails the bench. At slow 25 C and slow 125 C the repeat stops as well, because there the gyrator is deeply saturated at its operating point (see "aivco_core: gyrator saturated at DC, transient aborts when hot").
