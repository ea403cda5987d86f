# aivco_core: tap reference held off by CB during a fast supply ramp

With the bias off and VDDA ramped from 0 to 2.625 V in 1 us, QB2 of the tap reference reached 155.3% of its Vce rating at slow 125 C and 129.5% at fast -40 C (the oscillator bench's circuit, bias cell disabled, scratch runs `build/hb/vd_s` and `build/hb/vd_f`, schematic). The whole top level gave 154.6% and 129.0% in the same ramp (`make biasoff`).

## Cause

CB (3 pF from `bc1` to VDDA) carries about 8 uA while VDDA rises at 2.6 V/us, and holds `bc1` near VDDA, so MPL stays off and `vbg` stays at 0. The only pull-down on `bc1` with the bias off was MCLB (0.5/5 um), a few microamperes, so the reference started only once the ramp had ended. Until then QB2 carried no current and its collector followed VDDA through the MPB2 diode. With the 10 us ramp of the bias cell's start-up the same circuit stays at 87.2% (slow 125 C) and 80.1% (fast -40 C) (runs `build/hb/vd10_s` and `vd10_f`).

## Attempt: a stronger MCLB

MCLB at 1/2, 1/1 and 2/1 um brought QB2 to 110.1%, 96.1% and 89.6% at slow 125 C in the 1 us ramp (runs `b1_s`, `b3_s`, `b2_s`). A constant sink that large also pulls `bc1` down once the reference runs, so with the bias off the reference left its operating point: at 2/1 um `bc1` fell from 1.48 to 0.34 V, the rail rose from 0.05 to 0.66 V and VDDA drew 0.80 mA instead of 0.31 mA. It is not kept.

## Attempt: a start-up switched by vbg, withdrawn

A start-up that lets go once the reference runs: MSD (hv NMOS 2/1 um, gate `vbg`) against MSH (hv PMOS 0.3/10 um, about 1.5 uA) makes `refoff`, and MSS (hv NMOS 2/1 um, gate `refoff`) pulls `bc1` down while `vbg` is low. In the 1 us ramp QB2 reached 84.3% at slow 125 C, 75.7% at fast -40 C and 80.2% at typical 25 C (runs `b4_s`, `b4_f`, `b4_t`), and the final bias-off state was unchanged (`bc1` 1.477 V, rail 0.050 V, 0.31 mA at slow 125 C). With the bias on, `refoff` sits at 10 to 12 mV at typical 25 C, slow -40 and 125 C and fast -40 and 125 C, so MSS is off (runs `on_*`).

An earlier switched start-up of this reference, gating a pull-down on `bc1` from `vbg` alone, made the core's operating point fail at fast -40 C (failure note "aivco_core: tap reference start-up loses the operating point"). MST, the constant 0.5 uA sink from `ib_neg`, is kept. With MSS in, the oscillator bench at typical 25 C, slow 125 C and fast -40 C meets every row with the same figures within its noise, band 15 at fast -40 C included (runs `build/hb_osc_typ_25`, `build/hb_osc_slow_125` and `build/hb_osc_fast_m40`). In the whole top level QB2 reached 84.1% in the dc run at slow 125 C and 75.5% in the supply run at fast -40 C (`make biasoff` runs in `build/biasoff`).

The clean-clone CI run of commit 678449d, which held this start-up, failed at fast: the `loop` bench's pre-run stopped with "Transient op failed, timestep too small" on xcore.xqd, and the `model` bench's drift run at 125 C aborted. That is the same failure as the earlier switched start-up, so MSD, MSH and MSS were taken out again and the core is as in commit 173df2f. QB2 still reaches 129 to 155% on a 1 us supply ramp, and the row stays in `signoff/pending` under `bias_off`.
