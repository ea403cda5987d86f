# Controller: the pump stop raced the PFD's DN pulse

`pump_stop` in `ctrl_watchdog` sampled `dn` on the rising edge of `fb`, which is also the edge that starts the PFD's DN pulse. In the transistor circuit DN rises 271, 380 and 530 ps after `fb` at fast, typical and slow, and the PFD's reset overlap gives a DN pulse on every cycle in lock. Once the insertion delay of the `fb` clock into the logic passes about 270 ps less the flop's hold time, the flop catches the new pulse on every cycle, `cp_en` stays low and the loop never locks. The logic bench clocked the RTL with no insertion delay, so none of its cases showed it.

## Cause

The flop sampled `dn` at the start of the pulse that it was meant to ignore, so the margin was the PFD's clock-to-output delay less the clock insertion delay. With `fb` 0.5 ns late into the logic against `dn`, the RTL as it was gave these results (logic bench, run `v6_logic_oldrtl`):

| Case | Result |
|---|---|
| `fb_delay_locked` (manual mode on the ideal feedback) | pump stopped on all 300 locked cycles |
| `fb_delay_cold_start` (typical plant) | no lock in 4,000 cycles, 114 pump stops |
| `reference_stop` (no insertion delay) | pump off 10.41 ns after the first missing reference edge, f 0.738% low after 2 us |

## Fix

`dn` is now sampled on the falling edge of `fb`, where it is low in lock. The stop is armed only while locked, by the reference domain's `locked` flag, which is taken before `ref_lost` gates it and passes a two-flop synchroniser on `fb`. A stopped reference freezes that flag, so the stop stays armed. Without the arming, the falling edge would catch every DN-side phase error over about 4.5 ns, and such errors are common while the pump is first enabled. With 3 MHz left at 3.2 GHz and a 9 ns error the pump would stay off for about 470 cycles (4.7 us), past the cold start's margin. `dn` still passes a single flop, so C1 drains for no more than half a feedback period.

`FeedbackDomain` in the Python reference samples the same way, and `test_rtl_matches_reference` compares it with the RTL over 56,786 feedback edges with no mismatch, with random `dn` levels in and out of lock. The logic bench gave these results after the fix (run `v6_logic`):

| Case | Result |
|---|---|
| `fb_delay_locked` | no pump stop in 300 locked cycles |
| `fb_delay_cold_start` | locked after 18.01 us, no pump stop before lock |
| `cold_start_dn_lead` (fb 8.5 ns ahead and 3 MHz slow at pump enable) | locked after 18.39 us, no pump stop before lock |
| `reference_stop` | pump off 5.165 ns after the first missing reference edge, f 0.466% low after 2 us |
| `count_phase` | no pump stop in 5 cycle slips |

A falling-edge stop without the arming (the same RTL with `pump_stop <= dn`, run `v6_unarmed`) locked `cold_start_dn_lead` after 18.82 us with 22 pump stops before lock, and `fb_delay_cold_start` after 18.01 us with 21. Both cases fail on their check of no pump stop before lock, although neither start ran past the 20 us limit in the model.
