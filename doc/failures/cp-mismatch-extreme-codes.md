# cp: mismatch at the highest code at slow

The plan asks for UP/DN mismatch of at most 2% across the middle half at the lowest and highest icp codes. The model bench's pump runs (one pump a deck, fed from `bias_dvbe`) give 6.96% at slow at code 31, where UP falls to 350.0 uA at 0.65 VDDA while DN is 375.3 uA, and 3.18% at 0.5 VDDA (run `blocks_dev/run5`, schematic). Code 0 is within 0.93% and code 14 within 1.57% at every corner, and code 31 is within 1.57% at typical and 0.93% at fast.

The cause has not been traced. The UP current falls as vctrl rises, which points to the headroom of the UP source at its highest current and the slow corner's lower VDDA. Not fixed yet. The gain calibration picks codes 17 and 18 at the corners (run `model_t5`), which were not measured themselves.
