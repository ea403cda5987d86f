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
     - See ``doc/failures/aivco_core-dac-range.md`` for the simulation and the fix.
     - ``osc`` bench prints ``dac_range_pct`` and ``dac_step_pct``.
   * - After a loss of lock the search restarts with an undefined DAC code and the DAC filter still slow, so the first counts are off by about 1.7 bands.
     - moderate
     - Every automatic search loads DAC code 32 and asserts ``dac_fast`` for the start-up settling time before its first count.
     - Logic bench relock case from a drifted code (not built yet).

Review of the gyrator-bias change
---------------------------------

The plan's DAC set the gyrator bias current. After the second review the gyrator tails were made constant and ``gyr`` became a filtered voltage, referred to VDDA, on the gates of thick-oxide NMOS devices across each transconductor's degeneration resistor (``doc/failures/aivco_core-dac-range.md``). The band bank was also made non-binary to cancel the switch parasitics. That change was reviewed in the same way, with operating points and DC sweeps at the typical process and three temperatures (no transient). The fixes are not made yet, and each case is listed in ``signoff/pending``.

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
