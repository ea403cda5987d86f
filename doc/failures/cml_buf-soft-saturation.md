# cml_buf: pairs in soft saturation at the supply corners

With the input bias 0.2 V below VDDA, the first-stage bases rose 0.35 V above their collectors' low level at the fast corner, and at the slow corner the PTAT tail current raised the first-stage swing to the point where the second pair's bases rose 0.48 V above its collectors. The mismatch spread of the duty cycle grew to 48.8 to 52.6 % at the slow corner.

The input bias was moved to 0.5 V below VDDA, and a 250 ohm common resistor now drops the first-stage loads by 0.15 V. Both pairs keep their base-collector junctions below about 0.33 V of forward bias at every corner. The duty spread at the slow corner did not improve much (48.7 to 52.4 % over 30 samples), so the remaining spread comes from device mismatch rather than saturation.
