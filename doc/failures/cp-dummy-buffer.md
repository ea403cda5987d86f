# Charge pump: dummy-node buffer cannot carry a one-sided current

With up held high and dn low in a DC check, the dummy node `vdum` fell to 25 mV. The steered-off DN sink pulls its full 255 uA out of `vdum`, and the unity-gain buffer (a 5-transistor OTA with a 30 uA tail) can only source about 15 uA. The current delivered to `vctrl` is not affected, so the static UP and DN figures stay valid.

In lock, a pulse of 0.4 ns moves `vdum` by about 0.1 V on its 1 pF capacitor and the buffer recovers within a reference cycle. During acquisition, long one-sided pulses still drive `vdum` to a rail. This is not fixed yet. A class-AB output stage on the buffer, or a tail of a few hundred microamps, is the expected fix, within the 0.9 mA budget because the pump draws about 0.57 mA from VDDA today.
