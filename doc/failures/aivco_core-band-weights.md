# aivco_core: band steps not binary, least overlap at the MSB

With the band capacitors sized exactly binary (4.5, 9, 18 and 36 fF on each tank node and each gyrator node), the `osc` bench gave a least band overlap of 34.5% at typical 25 C and 22.4% at slow -40 C, against the 33.34% minimum. Every shortfall was at the step from band 7 to band 8, where bit 3 replaces bits 0 to 2. At slow -40 C that step was 187 MHz, while the steps of bit 0 nearby were 59 to 81 MHz, so bit 3 acted as about 12 LSBs and bits 1 and 2 as 2.5 and 5.6.

Each switched capacitor sees a fixed parasitic at its switch node (the 50 kOhm rppd bias resistors and the switch junctions), which takes a larger share of a small capacitor when the switch is off. The small bits therefore weigh less than their nominal ratio.

Bits 0 to 2 are now 5.9, 10.2 and 18.7 fF, with bit 3 unchanged at 36 fF. At slow -40 C the steps from band 0 to band 15 then ran evenly from 163 MHz down to 55 MHz, and the least overlap rose to 97.8%.
