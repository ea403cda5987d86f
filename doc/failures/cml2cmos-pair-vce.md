# cml2cmos: input pair above the Vce limit

The first cml2cmos had its two 2 kOhm loads tied straight to VDDA, and its input pair showed 1.79 V of Vce at the typical corner, over the kit's 1.6 V. The pair's bases are biased from the replica, 0.3 V and one Vbe below VDDA, so the shared emitter sits about 0.3 V plus two Vbe below VDDA. The collectors dropped only the load's share of the 0.25 mA tail, about 0.25 V at balance, and that left close to two Vbe across each device.

A 2.2 kOhm rppd (RC) was placed between VDDA and the top of both loads. It carries the whole tail current, so it lowers both collectors by about 0.55 V whichever side is on and leaves the swing unchanged. The pair's Vce at the typical corner is now 1.29 V.
