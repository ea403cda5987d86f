# Charge pump: level shifters gave a 370 ps static phase offset

The first whole transistor loop at typical locked in frequency but settled with the feedback edge 366 ps behind the reference (`loop` bench, 600 ns, lock_error_ps 369). vctrl stood still, so the pump's net charge per cycle was zero at that offset.

Each up and dn level shifter is a latch whose output falls fast through a 4 um nmos and rises slowly through a 0.6 um pmos. Both shifters drove their switch gates through one inverter. The DN switches are nmos, so DN turned on with the fast edge and off with the slow one, and each DN pulse was stretched by the difference. The UP switches are pmos, so the same wiring turned UP on with the slow edge and off with the fast one, and each UP pulse was shortened by as much. The loop then needed a longer UP pulse, which is a static offset of twice the difference.

UP now drives its switches through two inversions and DN through three, from a small first inverter that loads both latch nodes alike. Every switch is turned on by a falling latch edge and off by a rising one, so both pulses stretch by the same time. In the pump bench icp_ua moved by less than 0.03% at typical and slow, the overlap by under 6 ps, and the mismatch at slow went from 1.83 to 1.65%.

## DN off edge

The spur bench later found the DN switches still leaving conduction about 45 ps after UP at lock, because the DN off edge passes one more inverter (`dnz1`). MKdn13, the PMOS of that inverter, went from 2 um to 4 um, which moved the static offset from +53 ps to +5 ps at icp code 15 and from +32 ps to -9 ps at code 0 (spur bench, typical, schematic). The trim depends on the dummy-node buffer: with a buffer that holds `vdum` at `vctrl`, the spur bench puts the centre near 3.5 um.
