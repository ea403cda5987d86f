# aivco_core: no operating point for the common-mode-controlled core

A trial core with common-mode control was simulated as a plain netlist (not yet a schematic) with the `osc` bench's loads. Its PMOS loads sit on a regulated rail (an hv PMOS pass device with a Miller-compensated error amplifier), each node pair has a CMFB amplifier that compares the midpoint of a split sense resistor with a Vbe-plus-ZTAT reference, the gyrator tails are ZTAT, and the varactor gates are biased by threshold replicas. At typical 25 C it oscillated (band 0, code 32, 0.5 VDDA: 4.09 to 4.43 GHz depending on sizes, 5.4 to 6.4 mA from VDDA).

The operating point then failed at most corner and temperature points ("trouble with xcore.xqr", every node NaN, "the temperature limiting function received NaN"). The failure came and went with changes that have no DC effect, such as the gyrator capacitor (Cg 70 fF converged at all nine points, 10 fF failed at slow 125 C). Larger `itl1`, smaller `gmin`, `rshunt` and more gmin and source steps did not help.

Two causes were found. Tail and cross-pair emitter resistors shorter than 1 um (the 65 Ohm tails at w = 4 um, l = 0.77 um) made the fast -40 C operating point fail; they are now at least 1 um long, with a wider strip. The rest comes from the VBIC self-heating network during Newton iterations on the many high-impedance nodes (tank and internal node between PMOS and npn current sources, the rail, the CMFB outputs). With selft=0 on the reference, helper and tail transistors only, slow 125 C converged, but the nine points still did not all converge, and a 20 kOhm common-mode return from each sense midpoint to the reference converged at only 2 of 9 points.

With selft=0 on every npn13G2 of the trial core, the operating point converged at 6 of the 9 points, and at all 9 once nodesets were given for the rail (1.85 V), the pass-device gate (1.1 V), both CMFB outputs (0.9 V), the tank and internal nodes (1.35 and 1.33 V) and the common-mode reference (1.37 V). This is not adopted yet: self-heating of the gyrator and cross-pair devices (about 1.5 mW each) is real and must stay in the model, so the fix still needed is a start-up path that defines the rail and both common modes before the loops take over, so that the operating point converges with selft on.
