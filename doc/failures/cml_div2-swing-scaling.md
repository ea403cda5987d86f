# cml_div2: output swing scales with the reference

The cell has a fixed current ratio of 40 and fixed rppd loads, so its latch and output swing follow the reference current. Sized for about 0.45 V peak differential at 40 uA, the instance at 20 uA gives only 0.22 to 0.24 V peak, below the 0.3 V floor of the CML interface. That output feeds only cml2cmos, whose AC-coupled input pair works down to that level. Holding the swing constant would need a load that tracks the reference (a replica-biased MOS load), which was not done.
