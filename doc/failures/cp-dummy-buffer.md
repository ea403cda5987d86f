# Charge pump: dummy-node buffer cannot carry a one-sided current

With up held high and dn low in a DC check, the dummy node `vdum` fell to 25 mV. The steered-off DN sink pulls its full 255 uA out of `vdum`, and the unity-gain buffer (a 5-transistor OTA with a 30 uA tail) can only source about 15 uA. The current delivered to `vctrl` is not affected, so the static UP and DN figures stay valid.

In lock, a pulse of 0.4 ns moves `vdum` by about 0.1 V on its 1 pF capacitor and the buffer recovers within a reference cycle. During acquisition, long one-sided pulses still drive `vdum` to a rail.

## Class-AB output stage, not kept

A class-AB stage was tried behind the OTA: two 10 uA followers shifted the OTA output up and down by one gate voltage and drove an NMOS source follower and a PMOS sink follower (20 um and 40 um) at `vdum`, with 0.6 pF on the OTA output as the dominant pole. In a DC check at the fast corner (ff, 2.625 V, -40 C, schematic) with UP steered to `vctrl` at 0.35 VDDA, `vdum` then sat 7 mV above `vctrl` at codes 0, 14 and 31 instead of at a rail.

The spur bench measured that version at typical with the static offset at -14.2 ps (code 0) and -15.4 ps (code 31), so with `vdum` held the offset no longer grows with Icp. With the 5-transistor buffer `vdum` sags up to 58 mV below `vctrl` at slow, code 31, while it carries the static UP/DN difference, and the offset then grows with Icp.

It was not kept. With it, the whole pump bench found no operating point even at typical (gmin and source stepping both failed), while the same bench with the 5-transistor buffer solves at typical by dynamic gmin stepping. The one-sided current is therefore still open.

## Operating point with the bias clamp

The push-pull follower was put back behind the OTA in a trial copy of the pump that also has the bias clamp `MNC` (see the fast operating-point note). These are its devices, added to the pump netlist of that copy:

| Device | Type, size | Drain, gate, source |
|---|---|---|
| `MA2`, `MA4` | as in the 5-transistor buffer | drains moved from `vdum` to the OTA output `bo` |
| `XCC` | cap_cmim 20 um by 20 um | `bo` to `vss` |
| `MB1` | sg13_hv_pmos 4 um by 1 um | `gn`, `vbp`, `vdda` |
| `MB2` | sg13_hv_pmos 4 um by 0.45 um | `vss`, `bo`, `gn` |
| `MB3` | sg13_hv_nmos 2 um by 0.45 um | `vdda`, `bo`, `gp` |
| `MB4` | sg13_hv_nmos 2 um by 1 um | `gp`, `vbn`, `vss` |
| `MF1` | sg13_hv_nmos 20 um by 0.45 um, ng=2 | `vdda`, `gn`, `vdum` |
| `MF2` | sg13_hv_pmos 40 um by 0.45 um, ng=4 | `vss`, `gp`, `vdum` |

| Run, corner | Pump | Operating point | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps |
|---|---|---|---|---|---|---|
| run2, typical (25 C) | `MNC`, 5-transistor buffer | solves | 263.19 | 1.37 | 0.432 | 300 |
| run10, typical (25 C) | `MNC`, push-pull follower | solves by source stepping after gmin stepping fails | 266.56 | 0.66 | 0.432 | 300 |
| run3, slow (125 C) | `MNC`, 5-transistor buffer | solves | 257.15 | 1.60 | 0.587 | 420 |
| run11, slow (125 C) | `MNC`, push-pull follower | solves by the transient operating point after gmin and source stepping fail | 258.81 | 1.38 | 0.587 | 420 |

With the clamp the push-pull follower no longer breaks the pump bench at typical, and mismatch_pct falls from 1.37 to 0.66% at typical and from 1.60 to 1.38% at slow. At fast, the push-pull follower and a 300 uA tail on the 5-transistor buffer both fail in dynamic gmin stepping in `.op` decks of the whole bench, as the bare buffer does, so the buffer is not the reason the bench has no operating point at fast. That failure lies between the PFD and the pump it drives. The spur figures of this follower (-14.2 and -15.4 ps at typical with `MKdn13` at 4 um) remain the best measured for a buffer that holds `vdum`.

## Two-stage buffer with a resistor source

A two-stage amplifier, now in `cp.sch`, holds `vdum` (see the sixth attempt of the fast operating-point note for its devices). A PMOS input pair on a 30 uA tail drives the gate of an NMOS sink `MO1`, and the rppd resistor `RO` from VDDA sources current into `vdum`. In operating-point decks of the schematic, `vdum` stays within 1.8 mV of `vctrl` with the whole one-sided current at code 31 in either direction at fast, and with DN steered to `vdum` at 0.65 VDDA and slow.

The resistor takes the place of a PMOS current source, because a 450 uA PMOS mirrored from a bias diode stopped the operating point at fast. It draws 0.43 to 1.12 mA, about 0.64 mA at the typical lock point. With `vdum` held, the pump bench at typical gives 265.40 uA and a mismatch of 0.61% (run5), against 263.19 uA and 1.39% with the 5-transistor buffer (run1). With it the spur bench gives 17.1 ps of static offset at typical and 4.6 ps at fast (`spur_main`, schematic), against 9.3 and 10.7 ps with the 5-transistor buffer, so holding `vdum` has not lowered the offset at typical.
