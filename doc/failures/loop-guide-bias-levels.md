# loop: the pre-run held the switched rails of div3 and c2c off

After the dividers and the CML-to-CMOS converter had been given rails that their own bias current switches on, the `loop` bench at fast stopped after its pre-run with no fb edge (run `v1r_loop_fast`, schematic). In the pre-run's snapshot `xdiv3.hg` sat at 1.98 V and `xc2c.hg` at 1.83 V, with their rails at 0.35 and 0.70 V.

## Cause

The pre-run starts from the core's settled run in the oscillator bench, mapped to the loop deck's names. The oscillator bench ends `ib_cp`, `ib_div3`, `ib_c2c` and `ib_win` in 20 and 40 kOhm resistors, so they settle there at 0.355 V, and the map handed those levels to the loop deck's bias lines. Held at 0.355 V during the operating point, `ib_div3` and `ib_c2c` kept the two release devices off and the rails down, and the 41 ns pre-run was too short for them to come up. Before the switched rails the wrong levels were forgotten within a nanosecond of release.

## Fix

The four lines are no longer mapped, so the loop deck solves them itself. The pre-run then gave its fb edge at 34.94 ns at fast and 33.10 ns at typical (runs `v1r2_loop_fast`, `v1r2_loop_typical`).

## Then: the model passed the tuning table's end at slow

With the pre-run mended, the `loop` bench at slow stopped in its model part: "vctrl reached 1.545 V, outside the tuning table (0.8312 to 1.544 V)" (run `v1r2_loop_slow`). The transistor run had met its count and signs (edge errors +699.1 to -149.7 ps, icp code 19), and the model's vctrl passes 0.65 VDDA only in the first pump pulse's drop across R. The model's tuning table now extends along its end segments by 5% of its span either side and still stops beyond that (`model/events.py`, with unit tests).
