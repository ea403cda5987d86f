# cml_buf: tail base currents loaded the reference

The first cut mirrored the 20 uA input straight into the tails, whose bases hung on the reference diode. The buffer drew 2.46 mA instead of 3.0 mA, and the reference degeneration showed 0.29 V instead of 0.4 V, because about 2.4 mA of tail current at the HBT's current gain takes several microamperes of base current out of 20 uA. The ratio then follows beta from corner to corner.

The input current is now copied into a 50 uA local reference with an emitter-follower helper that supplies the tail base currents. The supply current came to 2.98 mA at typical.
