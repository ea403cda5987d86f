# Charge pump: dummy-node buffer cannot carry a one-sided current

With up held high and dn low in a DC check, the dummy node `vdum` fell to 25 mV. The steered-off DN sink pulls its full 255 uA out of `vdum`, and the unity-gain buffer (a 5-transistor OTA with a 30 uA tail) can only source about 15 uA. The current delivered to `vctrl` is not affected, so the static UP and DN figures stay valid.

In lock, a pulse of 0.4 ns moves `vdum` by about 0.1 V on its 1 pF capacitor and the buffer recovers within a reference cycle. During acquisition, long one-sided pulses still drive `vdum` to a rail.

## Class-AB output stage, not kept

A class-AB stage was tried behind the OTA: two 10 uA followers shifted the OTA output up and down by one gate voltage and drove an NMOS source follower and a PMOS sink follower (20 um and 40 um) at `vdum`, with 0.6 pF on the OTA output as the dominant pole. In a DC check at the fast corner (ff, 2.625 V, -40 C, schematic) with UP steered to `vctrl` at 0.35 VDDA, `vdum` then sat 7 mV above `vctrl` at codes 0, 14 and 31 instead of at a rail.

The spur bench measured that version at typical with the static offset at -14.2 ps (code 0) and -15.4 ps (code 31), so with `vdum` held the offset no longer grows with Icp. With the 5-transistor buffer `vdum` sags up to 58 mV below `vctrl` at slow, code 31, while it carries the static UP/DN difference, and the offset then grows with Icp.

It was not kept. With it, the whole pump bench found no operating point even at typical (gmin and source stepping both failed), while the same bench with the 5-transistor buffer solves at typical by dynamic gmin stepping. The one-sided current is therefore still open.
