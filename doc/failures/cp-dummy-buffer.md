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
