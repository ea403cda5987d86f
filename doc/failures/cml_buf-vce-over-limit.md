# cml_buf: bias devices above the Vce limit

A transient stress probe at the fast corner (2.625 V, -40 C) showed 1.69 V Vce on the sink that sets the input bias node, and the beta-helper reference diode sits at two Vbe of Vce (about 1.8 V when cold). Both exceed the kit's 1.6 V.

A rppd resistor was placed in each collector (45 kOhm for the sink, 10 kOhm for the reference diode) to take up the excess. The highest Vce in the buffer is now 1.51 V (helper follower, fast corner).
