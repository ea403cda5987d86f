Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault below was shown by a worked case (hand calculation or the kit's model files; no circuit simulation at that stage). The fix is in the architecture, and the last column names the row or test that covers it. Rows not built yet are listed in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At the slow corner adjacent bands overlapped by 25 to 30% of a step, because cap_cmim +10%, thicker oxide and the smaller middle half at 2.375 V shrink a 1.5-step span.
     - serious
     - Each band spans two steps across the middle half (one step of overlap), KVCO 330 MHz/V at 3.2 GHz.
     - ``band_overlap`` in the ``osc`` bench at every corner at -40, 25 and 125 C.
   * - Thin-oxide varactors saw 1.3 to 2.1 V gate to channel with vctrl railed, and leaked into the filter.
     - serious
     - Thick-oxide varactors (sg13_hv_nmos, rfmode=1), because sg13_hv_svaricap stops transients above 50 C. Stress limits for every HBT and MOS.
     - ``stress_oscillator`` (vctrl 0 to VDDA) and ``stress_loop``.
   * - An undegenerated gyrator pair compresses to 0.25 to 0.41 of its small-signal Gm at 0.2 V swing, so f moved 28% over temperature and 5% for a 10% amplitude change.
     - serious
     - Emitter-degenerated transconductors (at most 5% compression), current-limited cross pair.
     - ``osc`` bench prints f against cross-pair tail +-20% (``tail_sensitivity_pct``).
   * - Kit flip-flop reset delay gives 0.39 to 0.6 ns of PFD overlap, and with 5% pump mismatch the static offset reached 40 to 60 ps.
     - serious
     - Budget 0.6 ns of overlap, pump mismatch at most 2% and skew at most 10 ps.
     - ``pump`` bench (``pfd_overlap``, ``pump_mismatch``) and ``static_offset`` in the ``spur`` bench.
   * - At slow and 125 C the top band reached only 3.24 to 3.3 GHz.
     - serious
     - Bands cover 2.45 to 4.3 GHz at the preset DAC code.
     - ``reach_3g2``; the ``osc`` bench prints ``top_band_ghz``.
   * - Bias noise frequency-modulates the gyrator: a plain delta-Vbe bias gives 3.3 to 6.6 ps.
     - serious
     - RC low-pass after the DAC, bypassed during start-up; calibration waits at least four filter time constants.
     - ``jitter`` in the ``model`` bench, by source.
   * - A band-indexed pump table left the loop bandwidth at 3.9 to 6.3 MHz.
     - serious
     - The logic measures KVCO after the search and sets icp[3:0]; rows are extremes over the calibration window.
     - ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` in the ``model`` bench.
   * - The loop bench of about 500 devices ran past the 30-minute default, and its fallback compared the model with itself.
     - serious
     - ``loop`` measures only the lock point and runs 1.2 us with ``minutes`` set. CPU time is recorded for each corner, and a fallback judges model agreement on ten transistor cycles.
     - ``doc/runtime.md``; ``model_agreement``.
   * - A 0.5 ns phase step read 493 ps at its first edge, under the 500 ps row, and its first pulse could kick vctrl past the window top.
     - serious
     - 0.7 ns step placed from a deterministic pre-run, signed so the first pulse moves vctrl toward the centre; row at 400 ps.
     - ``lock_from_step`` in the ``loop`` bench; edge tests in ``tests/test_measure.py``.
   * - A stopped reference left ``locked`` high while the PFD pulled vctrl to the rail.
     - moderate
     - Feedback-domain watchdog clears ``locked``, sets ``ref_lost`` and disables the pump.
     - Logic bench case with the reference stopped for 2 us (not built yet).
   * - A count at 100 MHz resolution (25 MHz) could lock 85 MHz away from 3.2 GHz.
     - moderate
     - Count at 400 MHz resolution with the ``cmos_div4`` Gray state.
     - Logic bench case with 3.2 GHz midway between bands (not built yet).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In lock the ``cmos_div4`` state rolls over at the feedback edge while the Gray counter changes one clock-to-output later. Where the reference-domain sample falls between the two, one window end reads the old count with the new state, so a 128-cycle count reads 508 or 516 and lock is declared lost.
     - serious
     - The logic keeps a second copy of the count on the falling feedback edge and lets the sampled state select the copy that is not changing, with rollover correction.
     - Logic bench sweep of every reference-to-feedback phase with skewed delays (not built yet).
   * - A degenerated gyrator that meets the 5% compression rule has its Gm set by the emitter resistor, so the bias DAC moves f far less than 0.3% a step at the upper codes.
     - serious
     - See the failure note "aivco_core: bias DAC range lost to emitter degeneration" for the simulation and the fix.
     - ``osc`` bench prints ``dac_range_pct`` and ``dac_step_pct``.
   * - After a loss of lock the search restarts with an undefined DAC code and the DAC filter still slow, so the first counts are off by about 1.7 bands.
     - moderate
     - Every automatic search loads DAC code 32 and asserts ``dac_fast`` for the start-up settling time before its first count.
     - Logic bench relock case from a drifted code (not built yet).

Review of the gyrator-bias change
---------------------------------

The plan's DAC set the gyrator bias current. After the second review the gyrator tails were made constant and ``gyr`` became a filtered voltage, referred to VDDA, on the gates of thick-oxide NMOS devices across each transconductor's degeneration resistor (the failure note "aivco_core: bias DAC range lost to emitter degeneration"). The band bank was also made non-binary to cancel the switch parasitics. That change was reviewed in the same way, with operating points and DC sweeps at the typical process and three temperatures (no transient). The fixes are not made yet, and each case is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At -40 C the DAC is not monotonic: the step from code 31 to 32 is -1.34 mV and from 3 to 4 is 17.0 mV (1.8 LSB), because its bits are unlike devices in weak inversion. A 0.95% frequency step gives an estimated 210 to 340 ps of phase error, against the 300 ps ``perr`` threshold.
     - serious
     - Build every bit from one unit device with at least 0.2 V of overdrive, repeated, and let the model use a measured step table.
     - DAC 64-code sweep at every corner and both temperature ends, with mismatch, and rows on DNL and the largest step (not built yet).
   * - At 25 C the tank common mode does not follow VDDA while ``gyr`` does, so f moves about 1 GHz/V with VDDA at a fixed code.
     - serious
     - Refer the DAC load and its filter capacitor to a replica of the gyrator emitter common mode.
     - df/dVDDA row at a fixed code at every corner (not built yet).
   * - The DAC range falls from an estimated 28% at -40 C to 12% at 125 C, and at code 0 the Gm1 device's MOS is off, so the bottom codes trim only Gm2.
     - serious
     - Mend the core's bias headroom first, then give each MOS its own gate offset.
     - ``dac_range`` row in the ``osc`` bench at -40, 25 and 125 C.
   * - The MOS conductance compresses to 0.84 to 0.93 of its small-signal value over the tank swing, so about 2% of frequency follows amplitude.
     - moderate
     - Lengthen the MOS (2 um or more) and give it a smaller share of the degeneration.
     - ``tail_sensitivity_pct`` of the ``osc`` bench at codes 0 and 63 (not built yet).

Checked and found sound: the DAC end points (1.592 and 2.189 V, 9.48 mV a step at 25 C), the stress on the MOS devices (at most about 2.63 V gate to source), the DAC's own noise through its 318 kHz filter, and the filter time constant against the calibration wait.

Review of the first transistor loop
-----------------------------------

The first closed loop locked at typical, but several blocks stopped working away from typical 25 C. Its netlists and results were read, some benches were rerun (``osc`` at typical 25, 85 and 125 C, ``pump`` at fast, ``buffer`` at fast 125 C with 30 samples), and the revised plan was read once more by a reviewer with no part in it. Each finding below has the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1. The tank and internal-node common modes were PTAT currents times loads from VDDA, so every drop grew 34% from 25 to 125 C and the ``osc`` bench stopped at t = 0 at typical 85 and 125 C, slow 25 and 125 C and fast 125 C.
     - serious
     - Planned: the tank and internal-node common modes held by common-mode feedback against a Vbe-plus-ZTAT reference that ``gyr`` shares, with ZTAT tails. A trial netlist of that core oscillates at typical, but its operating point does not converge at every corner with self-heating on, so the committed core is unchanged and the rows stay open (the failure note "aivco_core: no operating point for the common-mode-controlled core").
     - ``reach_3g2``, ``band_overlap`` and ``stress_oscillator`` at all nine corner and temperature points; the crossings.
   * - R2. f moved 18% for a +-20% cross-pair tail change at typical 25 C, because the MOS trim lowered the effective degeneration to about 0.24 V, below the half-swing.
     - serious
     - Planned: each transconductor with a degeneration voltage at least twice the half-swing of its own input node, and the trim MOS a small share of it. Open with the core.
     - ``tail_sensitivity`` (at most 3%) in the ``osc`` bench.
   * - R3. ``gyr`` was referred to VDDA and the tank common mode was not, so f moved about 1 GHz/V with VDDA.
     - serious
     - Planned: the loads on a rail regulated against the same reference, so that neither the common modes nor ``gyr`` follow VDDA. The ``osc`` bench now measures the pushing of the present core (178 to 673 MHz/V). Open with the core.
     - ``supply_pushing`` (at most 100 MHz/V) in the ``osc`` bench.
   * - R4. KVCO at 3.2 GHz spanned 119 to 518 MHz/V over corners, while 150 to 375 uA of pump current holds Icp x KVCO only for 220 to 550 MHz/V.
     - serious
     - Planned: varactor gates biased by threshold replicas, the upper groups on vctrl shifted by a source follower, and a band plan re-centred from the measured curves (the failure note "aivco_core: varactor bias runs out of headroom, KVCO low at 3.2 GHz", the failure note "aivco_core: frequency spread over corners exceeds the band range"). Open with the core.
     - ``kvco_at_target`` (220 to 550 MHz/V) in the ``osc`` bench; the bandwidth rows of the model.
   * - R5. The whole loop settled towards about 50 ps of static offset, against about 22 ps with vctrl held, and a disabled pump moved 90 fC onto vctrl. A charge that does not scale with Icp gives an offset of Q/Icp.
     - serious
     - The spur bench found the cause in the pump, not the PFD: the up and dn level shifters are slower than a lock pulse, so the dummy switches stay on and DN turns off about 45 ps after UP, and the dummy-node buffer lets ``vdum`` sag at high Icp. The DN driver PMOS (MKdn13) was widened from 2 to 4 um, which brought the offset at typical from 32 and 53 ps to 9.4 and 1.5 ps at the lowest and highest codes, and the whole transistor loop's lock error at typical from 46.0 to 12.8 ps. A two-stage buffer now holds ``vdum``, and with it the offset is 17.1 ps at typical and 4.6 ps at fast (the failure note "Spur bench: static offset set by the pump's switch drivers", the failure note "Charge pump: dummy-node buffer cannot carry a one-sided current").
     - ``static_offset`` and ``ref_spur`` in the ``spur`` bench at the lowest and highest icp codes at every corner.
   * - R6. CI took 101 of its 120 minutes, bound by a 67-minute lock run at typical and a 19-minute divider fault.
     - serious
     - The crossed-latch fault now runs a one-stage ``cml_div2`` bench (``div2_count``) in about 15 s a corner. The two-run lock method comes with the loop model.
     - CI time in ``doc/runtime.md``.
   * - R7. The pump bench found no operating point at fast, and a disabled pump still followed up and dn.
     - serious
     - The fast-corner failure was traced to the Newton search inside the rppd model of ``RN``, the only path for the bias current at the start (an ideal resistor in its place solves at once). A bias clamp, keepers on the preset switches' inner nodes and a two-stage dummy-node buffer let the bench solve at fast, and KLU brings its run there under 2 minutes, so every pump row has a figure at every corner. At fast ``pump_current`` (271.9 uA) and ``perr_threshold`` (220 ps) miss. The switch drivers are now gated by ``en`` and the pump sources stay on, so a disabled pump keeps both halves on the dummy side; the ``hold`` bench gives 0.005 to 0.080 mV over 1 us (the failure note "Pump bench: no operating point at the fast corner", the failure note "Charge pump: vctrl moves when the disabled pump sees DN").
     - Pump rows at every corner; ``pump_hold`` (at most 1 mV in 1 us) in the ``hold`` bench.
   * - R8. A thin-oxide device inside the ``perr`` flag flop saw 1.56 V (117% of its rating) in the typical lock run.
     - serious
     - The stress comes from the kit cell itself. A bench of bare kit cells driven by kit inverters shows 116% (nand2_1) and 111% (dfrbp_1 with reset toggling) at 1.2 V and 25 C, and 121% and 116% at 1.26 V and -40 C, between inner nodes of the cells, so no change around the PFD removes it (the failure note "PFD: thin-oxide stress inside kit cells").
     - ``stress_loop``; the ``kit_cells`` bench, which no row uses, so it runs with ``signoff sim`` (110.3 to 124.9% at the three corners).
   * - R9. A 256-cycle gain count and 15 uA pump steps left the gain calibration at +-6.8 to +-8%, outside its +-5%.
     - moderate
     - The pump has a fifth current bit (150 to 382.5 uA in 7.5 uA steps), carried through ``lvl_up``, the top level and the benches. The 384-cycle count belongs to the logic.
     - ``pump_current`` at the 255 uA code; logic-bench cold starts print the calibrated Icp x KVCO error (not built yet).
   * - R10. A stopped reference drained C1 for the 80 ns that the watchdog counted, so the held vctrl fell about 0.37 V.
     - moderate
     - The logic disables the pump as soon as DN is still high at a second feedback edge, and a disabled pump holds vctrl.
     - ``pump_hold``; logic-bench stopped-reference case (not built yet).
   * - R11. The DAC was not monotonic at -40 C (31 to 32 stepped -1.34 mV) and its range was 13.9 to 18.3% at fast.
     - moderate
     - Planned: bit k made of 2^k identical PMOS unit sources steered between the load and a buffered ``gref``, with a PTAT unit current so that the step follows mobility. The ``dac`` bench now sweeps all 64 codes of the present DAC, which is not yet rebuilt (the failure note "gyro_dac: code steps uneven in the 64-code sweep").
     - ``dac_monotonic`` in the ``dac`` bench (64-code DC sweep); ``dac_range``.
   * - R12. Every leaf schematic was written by a program from a device list.
     - moderate
     - The committed ``.sch`` files are the source, edited as text or in xschem. The writer, its device lists and its test are gone, and the netlists were compared before and after (identical).
     - Read.
   * - R13. The duty-cycle bench drives ``cml_buf`` from two ideal sines through 250 Ohm, and with 30 samples at fast 125 C the duty cycle spans 47.50 to 52.54%.
     - moderate
     - Drive the buffer from the core once the core is drawn and extracted, so that its own asymmetry is included.
     - ``duty_cycle_mismatch`` with the extracted core as the source (with the layout, not built yet).

Review of the common-mode-controlled core
-----------------------------------------

The redesign of ``aivco_core`` and ``gyro_dac`` changes the architecture, so its plan was reviewed before any of it was drawn: common-mode feedback on the tank and the internal node against a Vbe-tracking reference, 1.25 mA a side with about 1 kOhm between the emitters, ``gref`` from the core so that the DAC adds code x step to a replica of the emitter common mode, threshold-replica varactor bias and a re-centred band plan. The reviewer worked cases from the plan's numbers with single-device operating-point, AC and noise runs at the kit's corners (no core bench). The core is not built yet. The third column gives the change made in the trial netlist, and every case stays open until the drawn core meets its row.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The internal node swings sqrt(C Gm1 / (Cg Gm2)) = 1.66 times the tank with C 110 fF and Cg 40 fF, so Gm2's degeneration (0.6 V) is only 1.45 times its input peak, and 0.31 V at code 63 and fast -40 C with PTAT tails.
     - serious
     - Size each transconductor for its own input swing and apply the rule at code 63 and -40 C. The trial gives Gm2 1.8 mA a side against 1.5 mA for Gm1 (measured swing ratio 1.43 to 1.55).
     - ``tail_sensitivity`` at every corner and temperature; the ``osc`` bench prints both swings.
   * - The stack does not fit at 2.375 V: a PTAT V0 puts the reference at 1.54 to 1.83 V, the PMOS loads keep 0.14 V at the peak at slow 125 C and a Gm2 tail keeps 0.04 V at slow -40 C.
     - serious
     - ZTAT tails and a ZTAT V0, so the emitters stay near 0.55 V at every temperature. The trial's least tail Vce is 0.15 V (fast -40 C, band 15), still short.
     - ``stress_oscillator`` and the operating point at all nine points and the crossings.
   * - PMOS current sources large enough for their headroom add 50 to 95 fF of drain capacitance that moves with VDDA, about 1245 MHz/V of pushing at slow 125 C.
     - serious
     - Small thin-oxide loads on a rail regulated from the same reference, so that their drain voltages do not follow VDDA.
     - ``supply_pushing`` at every corner and temperature.
   * - The DAC follows the threshold but not the mobility, so its range is 34.9% at slow -40 C and 13.4% at fast 125 C, and at slow f drifts 12.5% from -40 to 125 C at a fixed code.
     - serious
     - A unit current that follows mobility (PTAT in the trial, 16.5 to 19.9% of range in device runs), or a conductance servo.
     - ``dac_range`` at every corner and temperature; the model's temperature ramp.
   * - With NMOS units the DAC output falls with code, and a micro-amp ``gref`` moves more than half an LSB as the code changes.
     - moderate
     - PMOS units from VDDA, each steered either into the load or into ``gref``, so ``gref`` carries a constant current.
     - ``dac_monotonic`` (the ``dac`` bench prints ``gref`` when it exists).
   * - The replica's noise on ``gref`` bypasses the DAC filter, about 1.2 to 1.8 ps against the 1.5 ps share for bias and DAC (estimate).
     - moderate
     - Filter ``gref`` and the common-mode reference with rppd and cap_cmim, and use a larger replica. Not done in the trial.
     - Jitter by source in the model (not built yet).
   * - A PTAT cross-pair tail changes 1.71 to 1 over temperature, wider than the 0.3 to 0.5 V swing window.
     - moderate
     - ZTAT cross-pair tail. The trial's swing is 0.23 to 0.37 V at typical and fast and 0.11 to 0.22 V at slow, so start-up margin at slow is still short.
     - ``osc`` swing figures at all nine points.
   * - A common-mode loop with 100 MHz unity gain keeps only 56 degrees at fast -40 C, because the tank common-mode pole is near 147 MHz.
     - minor
     - Unity gain of 20 to 30 MHz in the trial. The loop AC has not been run.
     - Common-mode loop AC at fast -40 C and slow 125 C.

First drawn core
~~~~~~~~~~~~~~~~

The plan above has been drawn, with the unit-device DAC, and both are kept on the ``cmfb-core`` branch because the whole loop does not yet lock with them. The drawn core sets its varactor taps from a small Brokaw reference through an rppd ladder (1.00 to 1.62 V, five groups), follows its tail reference with an npn so that the reference carries no tail base current, regulates its load rail through a 1200 um PMOS pass device, and has 670 Ohm of gyrator degeneration. Four rounds were run on the ``osc`` bench (schematic, ``signoff sim``). In the fourth, every row is met at eight of the nine points (failure note "aivco_core: drawn core loses its operating point in some runs", section "Fourth round"). In the second, where the bench ran through, ``tail_sensitivity`` was 0.09 to 0.69% of f (8.9 to 18.1% for the core in the main line), ``supply_pushing`` 5 to 51 MHz/V, ``kvco_at_target`` 269 to 310 MHz/V and ``band_overlap`` at least 48%.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failing case on the drawn core
     - Cause and next step
   * - The operating-point search fails at typical and fast 125 C on the first deck, and part way at typical -40 C and slow 125 C.
     - The operating point exists (a DC sweep of VDDA reaches it), but gmin stepping, source stepping and the transient start all fail while the rail regulator, the tap reference, the tail reference and both common-mode loops start together. In a third round every osc deck starts from a sweep of VDDA, as the chip powers up, and all 154 decks run found their start (failure note "aivco_core: drawn core loses its operating point in some runs", section "Start from a supply sweep"). In the fourth, every deck found its start at all nine points.
   * - ``supply_pushing`` 251 MHz/V at typical 25 C in the first round, and no oscillation at 0.95 VDDA at slow -40 C.
     - Mended in the second round: the rail pass device dropped out at 0.95 VDDA and is now 1200 um wide (failure note "aivco_core: rail reference follows VDDA, supply pushing too high").
   * - Tank swing 230 to 451 mV over bands and corners, under the 0.3 V floor at fast and in the top bands at typical.
     - The spread is wider than the 0.3 to 0.5 V window, so a fixed cross-pair tail cannot meet it. It needs an amplitude loop or a tail that follows the band (failure note "aivco_core: tank swing below 0.3 V").
   * - ``band_overlap`` 18.6% and ``kvco_at_target`` 134 MHz/V at slow 25 C in the first round.
     - Mended in the second round by the rail change and heavier low bank bits: 48.1% and 270 MHz/V (failure note "aivco_core: band overlap and KVCO short at slow 25 C").
   * - ``dac_range`` 18.7% at fast -40 C in the second round, and 15.0 to 18.0% at fast 25 C and at typical and fast 125 C in the third.
     - The ``osc`` bench now takes ``ib_ref`` from a copy of the bias cell's PTAT resistor, and the step is 7.5 mV a unit: 20.2 to 26.8% in the fourth round. That raised the frequency at code 32 by about 5%, so band 15 misses 3.2 GHz at fast -40 C, and at slow 125 C the top codes run out of headroom (0.48 LSB of step error). Next, keep code 32 where it was and spread the range around it (failure note "aivco_core: DAC range falls short at 125 C", section "Drawn unit-device DAC").
   * - The ``dac`` bench's 64-code DC sweep lost the drawn core's operating point at typical 25 C, and found none at code 0 at -40 and 125 C.
     - The sweep starts from a supply sweep at code 0, and the bits move in a line over 50 points a code; eight of nine points run through, and fast 25 C still stops in the first code (failure note "dac bench: the code sweep loses the core's operating point").
   * - The ``osc`` bench took 32 to 34 CPU-minutes at 125 C, over its 30.
     - Only the first run at each supply sweeps, the others take its point as nodesets, and the bands run at the ends of the middle half. The slowest point now takes 27 CPU-minutes (slow 125 C).
   * - With the drawn core the ``loop`` bench stops in its pre-run at typical: the feedback edges come 3.37 to 3.42 GHz apart, against the 3.2 GHz of the search.
     - The core's frequency settles over tens of nanoseconds after start (+9% in the loop deck, -4.4% in the oscillator deck, time constant about 15 ns), through the HBTs' self-heating. The loop tracks such a drift, but the bench's 8 ns search runs do not see it. Searching after the settling would make the typical run about 7,000 CPU-s, so the core waits for the two-run method (failure note "aivco_core: the drawn core's frequency settles for tens of nanoseconds after start").

Review of the drawn core
------------------------

The first drawn common-mode-controlled core and its unit-device DAC were kept off the main line, and that drawing was not carried to this tree, so the core and the DAC were drawn again in the main line from the subsection "First drawn core" above and the failure notes. The drawing changed the architecture in several places, so the failing cases met on the way are recorded here with their fixes, followed by the findings of the review of that work.

Changes against the first drawing, each a failing case found in simulation (schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failing case
     - Fix
   * - The tank and y common-mode loops rang with the rail regulator at about 15 MHz and never settled (failure note "aivco_core: common-mode loops ring with the rail regulator").
     - One loop sets the rail from the tank common mode, with the tank loads on a fixed gate referred to ground; a 3 kOhm zero in the Miller capacitor; a faster y loop.
   * - Ten-emitter tails loaded the gyrator's emitter nodes, and band 0 barely oscillated at slow 125 C (failure note "aivco_core: tail capacitance adds tank loss").
     - Tails of 3 and 4 emitters, a short trim device.
   * - With temperature-independent tails the frequency at a fixed code fell 12% from -40 to 125 C (failure note "aivco_core: fixed-code drift with temperature-independent tails").
     - PTAT tails, and a PTAT cross-pair current from a Vbe-plus-PTAT base bias, so the swing also holds over temperature.
   * - The emitter follower of the trim replica saw 1.9 V from collector to emitter (stress 116% at typical, run ``osc_t1``).
     - Its collector, and that of the tail reference's follower, is on the rail.
   * - Varactor groups 1 and up on vctrl itself need replica gates near 2.1 V, which the 0.5 uA sources cannot reach at 0.95 VDDA at slow 125 C.
     - Only group 0 sits on vctrl; groups 1 to 4 sit on the follower-shifted vctrl.
   * - The first whole-loop run with the drawn core missed ``lock_typical`` (69.8 ps over the last 20 cycles, run ``loop_t1``): ``gyr`` started from the oscillator bench's settled run and drifted behind the DAC filter (432 ns) through the lock run (failure note "loop bench: the gyrator bias drifted behind the DAC filter through the lock run").
     - The pre-run solves ``gyr`` and the DAC's nodes in the loop deck's own bias and holds ``dac_fast`` high, as the start-up sequence does before its first count.
   * - The oscillator bench stopped or ran past its time-out at fast 25 and 125 C: no supply sweep reached the supply for the 80% tail and 105% VDDA, band decks and the stress deck at vctrl 0 stopped at their first step on the anchor's varactor state, and a start at 105% from a neighbour's snapshot stopped on the supply step (runs ``osc_t4`` to ``osc_t7``; failure note "osc bench: warm starts that carried the wrong state").
     - A setting whose sweep fails starts from a neighbour's snapshot, with the supply-scaled levels ramped over 2 ns from the neighbour's supply; fixed-vctrl decks solve the varactor nodes afresh (under 0.02% from holding them at typical 25 C); the stress deck ramps vctrl to its rail over 2 ns where the step stops; the bench's time-out is 45 minutes.

Findings T1 to T7 of the review of that work, each with the run or test that answers it (schematic, ``signoff sim`` on the working tree of commit 8411de3 unless a commit is named):

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Finding
     - Change
     - Run or test and result
   * - T1. The working core is not in the product.
     - The redrawn core (``cells/aivco_core.sch``) and unit-device DAC (``cells/gyro_dac.sch``) replace the old core and DAC in the cells and in the top level; nothing is kept on a branch.
     - ``osc`` at all nine points (runs ``osc_t4``, ``osc_t9``, ``osc_t10`` and ``osc_t11``), ``dac`` at all nine (run ``dac_t1``), and the whole loop with the drawn core (T5).
   * - T2. Oscillator figures are cold.
     - Every deck of ``osc``, the ``spur`` bench's lock-point search and ``loop`` starts from a ``wrnodev`` snapshot of every node, thermal nodes included, at the end of a 60 ns settled run made by the same script at the nearest setting; the bench reads f from 1.2 to 3 ns of that deck. The ``dac`` bench reads no frequency: its row comes from a DC sweep.
     - ``make warmcheck`` (``benches/warm_check.py``, run ``warm_t3``) at typical 25 C and slow 125 C: for the target band at code 32, codes 0 and 63, tails of 80 and 120% and VDDA of 95 and 105%, every warm figure lies within 0.042% (typical) and 0.024% (slow) of a 100 ns run of the same setting, against 0.3%, while the cold figures at 1.2 to 3 ns lie up to 5.8% and 1.9% away (failure note "aivco_core: the drawn core's frequency settles for tens of nanoseconds after start").
   * - T3. The oscillator bench's bias is not the loop's.
     - ``bias_dvbe`` is one of the cells of the ``osc`` and ``dac`` benches and feeds the core and the DAC there, as in the loop.
     - ``supply_pushing`` 46.9 to 66.6 MHz/V and ``dac_range`` 27.7 to 30.8% at the seven points of run ``osc_t4``, and 64.4 and 84.0 MHz/V, 28.5 and 26.1% at fast 25 and 125 C (runs ``osc_t9`` and ``osc_t10``); the figures of the CI run at all nine points are in the README.
   * - T4. The band plan is centred on cold figures.
     - The ends of the bank are judged on warm figures with the bias cell in the deck, code 32 stays the DAC's centre with the range spread round it, and the bench prints each end band's edges.
     - At fast -40 C band 15 starts at 3.1287 GHz at 0.35 VDDA, 71 MHz under 3.2 GHz against a half band step of 36 MHz; at slow 125 C band 0 ends at 3.6407 GHz at 0.65 VDDA, 441 MHz over it against 75 MHz (run ``osc_t4``). ``reach_3g2`` and ``band_overlap`` are met at all nine points (runs ``osc_t4``, ``osc_t9``, ``osc_t10`` and ``osc_t11``). The fourth round's misses are gone: band 15 reaches 3.2 GHz at fast -40 C (41.7% of the window), the DAC's worst step error is 0.0047 LSB at slow 125 C, and the ``dac`` sweep runs at fast 25 C (run ``dac_t1``).
   * - T5. The loop bench's search is cold and its run fills CI.
     - The search runs from settled core runs (a settled middle band, short runs from its snapshot, a settled run at the chosen band), then one settled 60 ns pre-run of the whole deck at the lock point with the pump off and ``dac_fast`` high; the edge and lock runs start from its snapshot. The lock run is 500 ns.
     - ``lock_typical`` 42.76 ps over the last 20 reference cycles of the 500 ns run, ``lock_from_step`` 700.1 ps and ``power`` 33.46 mW at typical (run ``loop_t2``); the first whole run, before the fix of the pre-run's ``gyr``, gave 69.8 ps (run ``loop_t1``). The search, settled runs, pre-run and edge run took 405 CPU-s and the lock run 1,545 CPU-s; 20 ns slices of the lock deck at slow and fast extrapolate to 31 and 35 CPU-minutes for 500 ns (run ``loopslices``), so those corners wait for the two-run method. The CI run and its time are recorded in "Run time of the benches", section "CI".
   * - T6. The divider is not tested where the tank goes.
     - ``div2`` drives the first stage through a source of 400 Ohm and 60 fF a side at the lowest tank common mode (1.25 V), with 0.16 V differential peak, under the least warm swing of the ``osc`` bench (164 mV, slow 125 C), at 3.2 GHz and at 5.2 GHz, above the highest band edge (5.089 GHz, band 0 at fast -40 C); ``divider_fast`` runs the whole divider there. The source impedance is a stand-in, not measured from the core.
     - ``div2_count`` 32 at both points at every corner (run ``div2_t1``), ``divider_count_fast`` 32 at every corner (run ``divf_t2``). With a source of 1.3 kOhm and 110 fF a side the stage also counted 32 at both points at slow and fast (scratch copies of the ``div2_t1`` decks).
   * - T7. The pump current is centred on ideal references.
     - The ``pump`` bench feeds each pump from its own ``bias_dvbe`` and reads the settled current; the pump's NMOS mirror is cut into 0.5 um fingers; ``ib_cp`` takes a Vbe/rhigh share off its rppd shares, because rhigh moves 2.5 times as far (failure note "Charge pump: code-14 current above nominal and spread by the bias resistors").
     - ``pump_current`` 257.05, 249.17 and 253.97 uA at typical, slow and fast (runs ``a2_pump_typical``, ``a2_pump_slow``, ``a2_pump_fast``), 249.2 to 257.4 uA at every temperature of the corners, and 249.58 to 252.52 uA at the four crossings (runs ``a2_crossings_1`` and ``a2_crossings_2``). The larger PTAT share raises the mismatch spread of the current from 8.7 to 14.4 uA (failure note, section "Second attempt").

Review of the loop model
------------------------

The model bench and the two-run loop bench measured every block at the three corners, so the plan's loop budgets could be read against figures of the drawn circuits for the first time. Each finding below names its run (``signoff sim`` on the working tree after commit 6bb60e5, schematic; phase noise and jitter are estimates).

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Case
     - Run and what stands
   * - M1. The bandwidth budget leaves out the filter resistor.
     - The plan spends the 4 to 6 MHz window on the calibration error, KVCO across the calibration window and the ZTAT current. The rppd zero resistor moves -10.8% at fast and +12.2% at slow (10.89 and 13.70 kOhm against 12.20), and the bandwidth follows R above the zero, while the gain calibration sees only Icp x KVCO. The warm KVCO also varies from 257 to 318 MHz/V across the window at typical.
     - ``bandwidth_low`` and ``bandwidth_high`` are met with 4.08 MHz at fast and 5.86 MHz at slow, 2% from each limit (run ``model_t5``). No change is made; a resistor-tracking pump reference would take it out but moves ``pump_current`` with R.
   * - M2. Jitter at slow.
     - The oscillator's device noise gives 5.40 ps at slow (125 C), where q_max is 20.8 fC against 33.4 fC at typical.
     - ``jitter`` 5.72 ps at slow against 5 ps, 3.67 and 3.79 ps at typical and fast (run ``model_t5``); pending, failure note "aivco_core: oscillator noise sets the jitter at slow".
   * - M3. Pump mismatch at the highest code.
     - The plan asks for 2% at the lowest and highest codes across the middle half. Code 31 gives 6.96% at slow at 0.65 VDDA.
     - Pump runs of run ``blocks_dev/run5``; pending under ``pump_skew``, failure note "cp: mismatch at the highest code at slow". The calibration picks codes 16 to 18 at the corners.
   * - M4. Short tuning runs are not warm away from their anchor.
     - 3 ns runs at vctrl away from the settled 0.5 VDDA point read up to 0.4% off the settled frequency at the ends of the middle half (fast), and their local slopes scatter by 1 to 2 MHz rms.
     - The model bench reads a slow up-and-down ramp a band (failure note "model: tuning curve from short runs is not warm"). The loop bench keeps the 3 ns curve for its settling run and step comparison, so at fast its gain calibration picks code 16 where the model bench's picks 18.

Review of the controller
------------------------

``dulgyro_ctrl`` (the controller description, ``doc/logic.md``) was built with its cycle-level Python reference and run in the logic bench around the model's plant (run by hand on the working tree of commit 5f17b91, ``build/logic``), and the model bench's cold start and temperature ramp now run the Python reference (runs ``logic_model_typical``, ``plant_t1`` at slow and ``plant_t3`` at fast, schematic). The plan's logic findings each have a bench case, and one new fault was found.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Case
     - Run and what stands
   * - L1. A count read while the feedback counter changes is off by a whole feedback period.
     - A 128-cycle count that reads the rising-edge counter just as it steps gives 508 or 516 in lock and a false loss of lock.
     - The counter keeps a copy on the falling ``fb`` edge and the divider state selects the copy that is not changing. Logic-bench case ``count_phase`` (every reference-to-feedback phase with skewed state and ``fb`` delays) passes, with COUNT reading 127 to 129.
   * - L2. A relock from a drifted DAC code counts at the wrong gyrator bias.
     - A relock that keeps the drifted code searches the band at a frequency that the drift calibration has moved.
     - Every search enters at Start, which loads code 32 with ``dac_fast`` for 100 cycles. Logic-bench case ``relock`` passes.
   * - L3. A stopped reference drains C1 (plan finding R10).
     - DN still high at a second ``fb`` edge disables the pump from the feedback domain; ``ref_lost`` follows after 8 ``fb`` cycles.
     - Logic-bench case ``reference_stop`` passes and prints the held frequency error.
   * - L4. The gain calibration follows VDDA.
     - The presets are shares of VDDA, so the count difference is KVCO x 0.2 VDDA, and the logic cannot know VDDA. At 2.375 V it counts 5% fewer and sets 5% more pump current, at 2.625 V the reverse.
     - With the logic's own rule the model bench gives 6.147 MHz at slow (run ``plant_t1``) and 3.876 MHz at fast (run ``plant_t3``) against the 4 to 6 MHz window, both pending. A fix must tie the presets or the count target to a reference that does not follow VDDA.
   * - L5. The gain calibration counted before the preset had settled.
     - The cold start in the model picked icp 22 at typical and 29 at slow, 14.8% and 24.9% over nominal against the chord gain that it counts, while the model bench's counts on the settled curve pick icp 18 at typical. ``ctrl_gain_cal`` waited 32 cycles after each preset step, and the preset drives vctrl through about 30 kOhm and the loop filter (0.63 us at typical), so each count saw vctrl still moving and the count difference came out about 15% small.
     - The wait after each preset step is 200 cycles (2 us) in the RTL and the reference, so the step takes 1,201 cycles and the cold start about 18 us. Logic-bench cases ``cold_start_typical``, ``cold_start_slow`` and ``cold_start_fast`` (working tree of the commit that made the change, ``build/logic``): icp 17, 21 and 16, calibration error +1.25%, +5.36% and -5.16%, the last two from L4. Failure note "Controller: the gain calibration counted before the preset had settled". This changes the plan's start-up sequence: the gain calibration takes 12 us, not 8.4.

Review after the model and the controller
-----------------------------------------

The project was read again at commit 4517d43, after the model and the controller had landed: a clean-clone ``.ci/run`` (68.5 minutes and 429 CPU-minutes on 8 cores) and the analog netlists, the model and the logic, with short runs of their own. Findings V1 to V4 concern the core and the jitter estimate and are answered below (``signoff sim`` on the working tree between commits 4517d43 and da60d9e, schematic; phase noise and jitter are estimates). V6, the pump-stop flop, is answered below (logic bench on the working tree after commit c8b7637), and V7 and V8 in part. V5 and V9 (the loop gain over supply and resistor corners and a shared bias) are not answered yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Case
     - Run and what stands
   * - V1. The core over-stresses with its bias off.
     - With ``bias_en`` low and VDDA up nothing pulled ``pgate`` up, MPASS turned fully on, the rail reached VDDA, and with the bias cell disabled at 2.625 V QCP saw 164.0% of its Vce rating at typical 25 C and fast -40 C and 161.9% at slow 125 C (runs ``v1_scratch/osc_before_newcheck`` and ``offchk_b_*``).
     - The core now clamps itself while its own bias current is absent: two current comparators (MCLN against MCLH, MCLP against MCLL) release the rail clamp MCLR, the ``pcy`` and ``bc1`` clamps and the pass-gate pull-up MCLG at 5 to 16% of ``ib_neg`` at every corner (doc ``Oscillator core with its bias off``). No logic level takes part. The ``osc`` bench's ``stress_oscillator`` now includes a DC sweep to 2.625 V with the bias cell disabled: 72.3% at every point it ran (runs ``v2_osc3_*``, ``v2_osc2_*``, ``v1_osc_*``), against 80.1 to 84.2% with the bias on. The enabled core moved by under 0.5% (runs ``v1_scratch/osc_before`` and ``osc_after5``). ``make biasoff`` runs the top level with ``bias_en`` low at slow 125 C and fast -40 C, 2.625 V, and VDDA rising with VDDD at 0. Its first runs found HBTs of ``bias_dvbe``, ``cml_buf``, ``cml2cmos`` and ``cml_div2`` whose collectors floated to VDDA at 138 to 164% of the Vce rating with no current. Those four blocks now run from switched local rails (the CML blocks' released by their own bias current, the bias cell's by ``en`` through a slewed header), and every block but the core stays at or below 72.3% in both runs, the kit logic cells at 95.5% (runs ``biasoff/slow_hot_high`` and ``biasoff/fast``, doc ``Oscillator core with its bias off``, section "CML blocks with switched rails"). The core's QB2 still reaches 129 to 155% during a 1 us supply ramp before its tap reference starts, with three attempts recorded, and stands in ``signoff/pending`` under ``bias_off``. The ``bias_en`` transient, read with the loop bench's 6.25 ps step for 1 us after the edge at fast -40 C, finished on commit 1ac543f (run ``biasoff_enable``, 6,049 CPU-s): after the edge ``xdiv3``'s QBIAS reaches 103.8%, ``cml2cmos``'s QN 101.2% and the kit logic cells up to 102.2%, and no device of the core passes its rating; these stood under ``bias_off`` and ``div_qbias_high_supply`` in ``signoff/pending``. The dividers' QBIAS has since taken a 14 kOhm collector resistor and stays at or below 91.9% at 2.625 V with the bias on and 91.6% in a 100 ns bias step (block chain alone, schematic, runs ``qb/after/clock_*`` and ``qb/after/startclock_*``), so ``div_qbias_high_supply`` is closed (failure note "cml_div2: bias sink over its Vce rating at the highest supply"). The converter's pair now takes its bases from a divider off its collectors' common node instead of a replica hung from its rail, and no HBT of it passes 93.8% with its bias stepped on in 100 ns or 1 us and falling over 100 ns at fast -40 C, typical 25 C and slow 125 C (block alone, runs ``c2c/a_*``; 104.7% and 123.9% before, failure note "cml2cmos: HBTs over their rating while the bias starts and stops"). Three diode-connected clamps in the output buffer take its partial-bias stress at shutdown from about 160% to 106.4 and 108.3% on the follower tails at fast -40 C and slow 125 C, with its bench and the oscillator's frequency unchanged; this stands under ``bias_off`` after three recorded attempts (runs ``pb/tran_b_*``, failure note "cml_buf: partial bias above the Vce limit"). Repeated with the divider's collector resistor but the earlier converter and buffer, the top-level enable run gave ``cml_div2`` 95.8% at most after the edge (run ``biasoff_enable2``); it has not been repeated on the converter's and the buffer's changes. The bias cell's missing operating point at fast -40 C is the solver's start with every node held by fA leakage (failure note "bias_dvbe: no operating point while disabled at fast -40 C").
   * - V2. The gyrator's internal node had no wire load.
     - 8 fF on ``yp``/``yn`` (about 65 um at 0.12 fF/um) and 2.5 fF on each emitter node lowered the top band at 0.65 VDDA at slow 125 C from 3.6407 to 3.3761 GHz and the bottom band at 0.35 VDDA at fast -40 C from 3.1287 to 3.0061 GHz (runs ``v2_osc1_*``).
     - The loads are in the schematic with their lengths, and 3% less degeneration in both transconductors re-centres the plan without a wider bank. The ``osc`` bench prints both extraction margins: the top band at slow 125 C is 3.4363 GHz, 2.02% over 3.2 GHz after a further 5% loss, and the bottom band at fast -40 C is 104.3 MHz under 3.2 GHz beyond the half step. Every ``osc`` row holds at all nine points (runs ``v2_osc2_*`` and ``v2_osc3_*``, failure note "aivco_core: the gyrator's internal node had no wire load"). No cap_cmim was put on ``y``: 10 fF there would cost about 7% of f in the top band.
   * - V3. The jitter estimate lost the oscillator's flicker.
     - Adding both halves' densities before the differential ISF made the flicker term zero by construction, so the estimate gave 3.67 ps at typical (run ``pn_model_typ``).
     - Each device's flicker now goes through its own effective ISF and the devices' powers add, with the coherent bound printed beside it. The edge flicker, the CML stages' own noise, a median white floor and the measured tank common mode (1.26 to 1.41 V) are in. Known-answer tests: two mirror-image devices give twice one device's term, and a stationary device gives the ISF's mean squared times its density. ``jitter`` is 5.65 ps at typical, 6.93 ps at slow and 7.45 ps at fast in the clean-clone CI run of commit 321a570 (5.73 ps at typical in run ``pn_model_typ2``, before the wire loads), set by bias-network flicker that reaches the gyrator's tails as a common current (failure note "aivco_core: bias-network flicker sets the jitter"). The phase-noise plot is redrawn with its 1/f^3 part.
   * - V4. Jitter at slow.
     - The tank's charge swing is lowest at slow 125 C (band 1, swing 213 mV against 297 mV at typical 25 C, runs ``v2_osc3_slow_125`` and ``v2_osc3_typical_25``).
     - Three attempts are recorded and none is kept. Longer y loads cost 10.6% of f for no swing, and a cross-pair tail raised by ``band3`` lifted the swing at slow 125 C from 226 to 307 mV but made band 7 fall under band 8 at typical 25 C (failure note "aivco_core: oscillator noise sets the jitter at slow"). After V3 the jitter is set at every corner by bias-network flicker, not by the swing at slow alone, and an RC low-pass of about 100 kHz on the core's two mirror gate lines took the estimate at slow only from 6.93 to 6.61 ps, because the filter resistors' thermal noise replaced the flicker it removed (run ``v4c_model_slow`` on a copy of the netlist, failure note "aivco_core: bias-network flicker sets the jitter"). ``jitter`` stays pending with its figures at every corner.
   * - V6. The pump-stop flop races the PFD's DN pulse.
     - ``pump_stop`` sampled ``dn`` on the rising ``fb`` edge, which starts the DN pulse 271, 380 and 530 ps later at fast, typical and slow. With ``fb`` 0.5 ns late into the logic the flop caught the pulse on every cycle: the typical cold start did not lock in 4,000 cycles, and in manual mode on the ideal feedback the pump was off on all 300 locked cycles (run ``v6_logic_oldrtl``).
     - ``dn`` is sampled on the falling ``fb`` edge, armed only while the reference domain's ``locked`` flag, synchronised to ``fb``, is set, and the Python reference follows. Logic-bench cases ``fb_delay_locked``, ``fb_delay_cold_start`` and ``cold_start_dn_lead`` pass, and ``reference_stop`` stops the pump 5.165 ns after the first missing reference edge (10.41 ns before) with f 0.466% low after 2 us (0.738% before) (runs ``v6_logic`` and ``v6_logic_before``). Failure note "Controller: the pump stop raced the PFD's DN pulse".
   * - V7. The logic bench's plant sets do not follow the circuit.
     - ``tests/cases/plant_*.json`` came from three hand runs on older trees.
     - ``make plant`` runs the ``model`` bench at typical, slow and fast and rewrites the three sets, each naming the command and the commit it came from, and the logic bench stops when a set is missing or malformed. The sets are not regenerated yet, because the presets of V5 will move them again.
   * - V8. CI on two cores.
     - The clean-clone run of commit 321a570 took 461 CPU-minutes, against 200.
     - The run-time record gives every bench and fault a share of the 200 CPU-minutes with the lever that is to bring it there (section "Budget for two cores"). The first lever is built: the planted C1 fault is judged on ``loop_gain_phase_margin`` from the short ``loop_gain`` bench, which gives the model bench's bandwidth and phase margin to the last digit at typical in 855 CPU-s and 49.5 deg under the fault in 753 CPU-s (runs ``lg_typ`` and ``c1_typ``). Benches that run decks side by side size their workers to their CPU affinity. The clean-clone run of commit 1ac543f took 95.1 minutes and 628 CPU-minutes and ended in an error, the ``osc`` bench at fast 125 C past its 45-minute wall-clock time-out with up to 17 ngspice runs on 8 cores, though it takes 1,739 CPU-s alone (run ``osc_f125``; failure note "CI: a row's bench ran past its wall-clock time-out"); the ``osc``, ``model`` and ``spur`` time-outs are now 60, 40 and 30 minutes. The clean-clone run of commit bfbedce then passed (SIGNOFF OPEN) in 84.1 minutes and 550 CPU-minutes, the faults in 983 s, the C1 fault caught at every corner (49.5, 52.7 and 44.4 deg). The ``loop_gain`` bench now takes the 3 ns curve in place of the warm ramp, which halves its CPU time (374, 557 and 499 CPU-s in the rows and 378, 555 and 490 under the fault, at typical, slow and fast) and catches the fault at 49.1, 52.6 and 43.6 deg (runs ``lg_slow_3ns``, ``lg_tf_3ns`` and their ``_c1`` copies). At fast 125 C the ``osc`` bench spends 40% of its CPU time in settled runs and 20% in transients stopped in the kit's HBT code and repeated (run ``osc_f125``, run-time record section "The oscillator bench at fast 125 C"). ``ci_two_cores`` and ``ci_runtime`` stay in ``signoff/pending``.
   * - V10. The DAC started microseconds after ``bias_en``.
     - Over the first band count the tank ran 31 to 33% low.
     - A start kick, precharge and bypass hold in ``gyro_dac`` (failure note "gyro_dac: the DAC started microseconds after bias_en"), row ``start_frequency``.
