# aivco_core: drawn core loses its operating point on XQR in some runs

The drawn core and the unit-device DAC are kept on the `cmfb-core` branch until this is fixed. On the drawn schematic, with QR at two emitters and the bench's nodesets, most `osc` runs find their operating point, but some stop at t = 0 with "Timestep too small; initial timepoint: trouble with xcore.xqr", also after the bench's 5 ps retry. The failures change with the run and its settings rather than with the corner, so the bench stops at a different step each time.

| Run | Corner and temp | DAC | Nodesets | Where it stopped |
|---|---|---|---|---|
| tt25 | typical 25 C | ideal stand-in | rail, CMFB, tank, y, vcm | completed |
| ss-40 | slow -40 C | ideal stand-in | as above | completed |
| ff125 | fast 125 C | ideal stand-in | as above | codes, after all 16 bands |
| run1 | typical 25 C | gyro_dac schematic | as above | codes, after all 16 bands |
| run2 | typical -40 C | gyro_dac schematic | as above and `vbt`, `qref`, `vbg`, `vk4` | band 0, second vctrl |
| run3 | typical 125 C | gyro_dac schematic | as above and `vbt`, `qref`, `vbg`, `vk4` | band 0 |

Single-run checks of the failing decks gave no setting that always converges:

| Deck | Change | Result |
|---|---|---|
| run3 band 0, first vctrl (a125, b125, g125) | no nodesets, extra nodesets, gmin 1e-11 | fails, converges, fails |
| run2 band 0, 0.5 VDDA (v1, v2) | gmin 1e-11, original nodesets only | converges, fails |
| ff125 codes, code 0 (bff125c) | extra nodesets | converges |
| ss-40 band 0, first vctrl (bss-40) | extra nodesets | converges |

## Cause

QR is a diode at a high-impedance node (`qref`, fed by MP1) that carries the base current of all ten tail HBTs through RQ. Newton steps that overshoot `qref` turn on QR and every tail at once, and the kit's VBIC model then leaves its valid range. The failures are not tied to one corner, which points to the solver's path rather than to a missing operating point.

## Fix

Open. Drive `vbt` from a low-impedance source whose input cannot overshoot: an NMOS follower from `qref` (its gate current is zero, so QR no longer carries the tail base current), or a PMOS-mirror reference whose diode is a MOS device. Then run every `osc` step at all nine points, and count the operating points found without the extra nodesets.
