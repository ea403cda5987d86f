# Spur bench: static offset set by the pump's switch drivers

The spur bench at typical (25 C, schematic, lock point band 6 at vctrl 1.415 V) found the pump's net charge per cycle at zero with the feedback edge 32.2 ps behind the reference at icp code 0 (155 uA) and 53.2 ps behind at code 15 (385 uA). The limit is 25 ps. The whole transistor loop had settled towards about 50 ps at 255 uA.

## Cause

The PFD is not the cause. Its UP pulse is 4.8 ps longer than its DN pulse at coincident edges, which pushes the other way. Leakage on vctrl, the core's varactors included, is below 0.02 fC a cycle.

The up and dn level shifters are slower than a lock pulse. Each is a latch of 4 um NMOS pull-downs against 0.6 um PMOS pull-ups. A PFD pulse of about 390 ps pulls one latch node down in about 200 ps, but the other node, pulled up by the weak PMOS, reaches only 1.85 V before the pulse ends. The dummy switches, which that node drives, therefore never turn off at lock, and each pump's current splits about evenly between vctrl and the dummy node while the main switch is on. The main switch conducts from about 500 ps after the PFD edge until the latch has pulled back up, about 500 ps later, so the delivered charge is set by the latch and the switch drivers and not by the PFD pulse. The charge slope at lock is 0.60 of the static Icp.

Within that window the DN switch turns off about 45 ps after the UP switch. Its off edge passes one inverter more (the rising edge of `dnz1`, through the 2 um PMOS `MKdn13`), and an NMOS switch leaves conduction later on a falling gate than a PMOS switch on a rising one. Because the dummy share and the switch thresholds move with the pump current, the offset grows with Icp instead of staying constant.

Driving each dummy switch from the same latch node as its main switch, so that the dummy is off while the main is on, made it worse (-12.5 fC a cycle at code 0 with the edges together, against -4.2 fC). At the end of each pulse the main switch opened one inverter before its dummy closed, the source nodes `nup` and `ndn` ran to 2.2 V and 0.85 V, and their charge left through the closing main switch.

## Fix

Widening `MKdn13` speeds the DN off edge and matches the two conduction windows. In a private copy of the first pump, 4 um gave -8.7 ps at code 0 and +5.3 ps at code 15 in the spur bench (typical, schematic). The same pump deck with the core's bias current off (the core does not run at slow, and the varactors keep their own bias) gave these zero-charge offsets at 0.5 VDDA, from runs at 0 and +40 ps:

| Corner | First pump, code 0 / 15 | `MKdn13` at 4 um, code 0 / 15 |
|---|---|---|
| slow (125 C) | +58 / +97 ps | +1.7 / +30.3 ps |
| fast (-40 C) | +23.7 / +38.5 ps | +3.5 / +12.6 ps |

The part that grows with Icp stayed after the trim, 14 ps between the codes at typical and 28 ps at slow. Its cause is the dummy node. Between pulses both currents flow through the dummy switches, and the dummy-node buffer, then a 5-transistor OTA on a 30 uA tail, must carry their static difference. At slow and code 15 that is 10 uA, and `vdum` sat 58 mV below vctrl on average. Because the dummies stay on during the lock pulse, UP then sends more of its current into `vdum` and DN draws more from vctrl. With the buffer replaced by an ideal follower in a diagnostic copy, the spread between the codes at slow fell from 28 to about 7 ps. Doubling the four final switch drivers instead made the offset worse (+74 / +90 ps at slow).

## Result in the cells

With `MKdn13` at 4 um and a push-pull follower on the dummy-node buffer (five icp bits, 150 to 382.5 uA), the charge slope at lock was 1.04 to 1.06 of Icp and the offset hardly depended on Icp:

| `MKdn13`, push-pull buffer | typical, spur bench, code 0 / 31 | slow, core bias off, code 0 / 31 |
|---|---|---|
| 4 um | -14.2 / -15.4 ps | -3.9 / -10.9 ps |
| 3 um (private copy) | +2.9 / +2.8 ps | +16.8 / +10.6 ps |

About 3.5 um centres typical and slow with that buffer. The reference spur at typical was -62.8 and -57.8 dBc with 4 um and -61.4 and -57.0 dBc with 3 um.

The pump now in the cells has `MKdn13` at 4 um and the bare 5-transistor OTA on the dummy node again. The spur bench at typical gives -12.1 ps at code 0 and +0.3 ps at code 31, with the reference spur at -61.9 and -61.1 dBc. The 12 ps between the codes is the dummy-node sag again. At slow, with the core's bias off, it gives -1.9 ps at code 0 and +22.6 ps at code 31, inside the limit with little margin.

At fast the spur bench's pump deck found no operating point with the push-pull pump (gmin and source stepping and the transient operating point all failed), while the first pump solved in the same deck. The pump now in the cells has not been run at fast in this bench yet.

Any later change to the switch drivers must keep the UP and DN chains alike and be trimmed again with this bench. A level shifter that completes within a lock pulse would take the dummy switches out of the lock pulse altogether. It has not been tried.

## Push-pull follower with the bias clamp

The push-pull follower no longer breaks the pump bench's operating point at typical once the bias clamp `MNC` is in the pump (see the dummy-buffer and fast operating-point notes). A pump with `MNC`, the push-pull follower and `MKdn13` at about 3.5 um is therefore the candidate for the next spur bench runs at typical and slow. The spur bench's pump deck has not been run at fast with the clamp, and the pump bench still has no operating point at fast, so fast stays open here.

## With the bias clamp, preset keepers and tracking detector

With `MNC`, the preset keepers `MKp6n` and `MKp6p` (see the fast operating-point note), the tracking perr detector (since withdrawn, see the perr threshold note) and the bare 5-transistor buffer, the spur bench at typical (run7, schematic) gives an offset of -12.0 ps at code 0 and +0.1 ps at code 31, and a reference spur of -62.1 and -61.3 dBc. This is within 0.2 ps and 0.2 dB of the figures above for the pump without these changes, so they leave the pump at lock as it was.

At fast (run8, schematic) the same bench found the core's lock point (band 13, vctrl 1.314 V, 513 MHz/V), but its pump deck at code 0 (PFD, pump on the lpf cell, window comparator and core) found no operating point: gmin and source stepping failed and the transient method stopped with a time step too small, after vmax warnings at `RN` and `RP`. Unlike the pump bench, this deck has no static pump and no held `vctrl`, so its failure has a cause of its own that has not been looked for yet.

## With the drawn core: 30.9 ps at fast

With the drawn core and the pump's reference centred on `bias_dvbe`, the spur bench gave zero-charge offsets of -15.0 and -8.8 ps at typical, +13.4 and +3.5 ps at slow and +30.9 and +18.8 ps at fast (-40 C) for icp codes 0 and 31, so `static_offset` misses at fast (clean-clone signoff run of commit c82023a, schematic; the lock point at fast is band 15 at 0.45 VDDA). It was 4.6 ps at fast with the previous core.

Cause, as far as read: in copies of the fast decks of run `spur_t1`, the PFD's UP pulse is 4.5 ps wider than DN at zero input, yet the pump delivers about -3 fC a cycle at zero offset at both codes, so a charge that does not scale with the current (switch charge, or the dummy-node buffer at -40 C) sets the offset, not the current mismatch. The offset spreads 46 ps over the corners at code 0, so a fixed edge trim could centre it only to about 23 ps.

Fix: none yet; the row stands in the pending list with these figures, and no attempt has been made.

## With the gyrator wire loads: met, at a new lock point

With the gyrator's wire loads in and the band plan re-centred (failure note "aivco_core: the gyrator's internal node had no wire load"), the spur bench locks at band 7 and 1.280 V at typical, band 1 and 1.180 V at slow, and band 15 and 1.418 V at fast, and the zero-charge offsets at icp codes 0 and 31 are -3.2 and -2.1 ps, -1.4 and -7.4 ps, and -12.7 and -4.6 ps (run `reh`, `signoff sim signoff/dulgyro.toml spur --corner typical,slow,fast` on the working tree of commit da60d9e, schematic). `static_offset` is therefore 3.2, 7.4 and 12.7 ps, within 25 ps at every corner, and leaves the pending list. No change was made to the PFD or the pump: the charge that the pump delivers at zero offset follows the lock point's vctrl, and the fast lock point moved from 0.45 VDDA to 0.54 VDDA. The offset will move again when the extracted core re-centres the bands.
