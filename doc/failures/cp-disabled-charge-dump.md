# Charge pump: vctrl moves when the disabled pump sees DN

In the loop bench's pre-run (typical corner, pump disabled with cp_en low, no reference) vctrl fell from 1.25 V to 1.06 V within 1 ns of the first feedback edge, when the PFD raised DN, and then recovered through the filter resistor in about 10 ns. About 90 fC reached vctrl. A disabled pump must hold vctrl, for example while the reference is stopped.

The steering switches follow up and dn even with en low, while the current sources that feed them are off and their drains float. Steering then connects a floating drain to vctrl and shares its charge. Gating the last stage of each switch driver with en, so that both halves stay on the dummy side while the pump is disabled, left the pump bench's figures within 0.05% at typical and slow. It was not adopted, because a short deck of the pump and filter did not reproduce the droop (its initial condition on vctrl was not held with the pump attached), so the change is unproven. The fault stays open.
