hold bench: disabled pump on the loop filter

* feed the supplies and the pump bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib vdda ib 20u

* make icp code 14 through lvl_up cells
vlow low 0 0
xone one low vddd 0 sg13g2_inv_1
xcode vdda vddd 0 one hi lo lvl_up

* drop en at 2 ns and release the preset to 0.5 VDDA (pre 10) at 10 ns
ven enoff 0 pwl(0 0 2n 0 2.05n {vddd})
xeninv enlogic enoff vddd 0 sg13g2_inv_1
xen vdda vddd 0 enlogic en enb lvl_up
vpre preoff 0 pwl(0 0 10n 0 10.05n {vddd})
xpreinv prelogic preoff vddd 0 sg13g2_inv_1
xpre vdda vddd 0 prelogic pre1 pre1b lvl_up

* run a 100 MHz reference from 12 ns, with fb 1 ns late and 1 ns early in turn
* Every edge is 50 ps on a 50 ps grid and the pattern repeats every 20 ns, so
* ref and fb edges never come closer than 1 ns.
vref ref0 0 pulse({vddd} 0 12n 50p 50p 4.95n 10n)
vfb fb0 0 pwl(0 {vddd} 1n {vddd} 1.05n 0 6n 0 6.05n {vddd} 9n {vddd} 9.05n 0 14n 0 14.05n {vddd} 20n {vddd}) r=0 td=12n
xref ref ref0 vddd 0 sg13g2_inv_1
xfb fb fb0 vddd 0 sg13g2_inv_1
xpfd vddd 0 ref fb up dn perr pfd

* place the disabled pump on the loop filter
xcp vdda vddd 0 up dn vctrl lo hi hi hi lo lo pre1 en ib cp
xlpf vctrl 0 lpf

* solver
* The default reltol and a 2 ns largest step give the hold_mv of reltol 1e-4 and 200 ps within 4 uV at
* every corner, in less than half the iterations. The level of vctrl then moves by up to 0.1 mV, which the
* span does not see.
.options method=trap klu

.control
set num_threads=1
tran 50p 1040n 0 2n

* take the span of vctrl over 1 us, from 30 ns after the release
let vctrl_max = -1e99
meas tran vctrl_max max v(vctrl) from=40n to=1040n
if vctrl_max = -1e99
  echo measure vctrl_max failed
  quit 1
end
let vctrl_min = -1e99
meas tran vctrl_min min v(vctrl) from=40n to=1040n
if vctrl_min = -1e99
  echo measure vctrl_min failed
  quit 1
end

* read the step left by the release and the drift over the window
let vctrl_preset = -1e99
meas tran vctrl_preset find v(vctrl) at=9n
let vctrl_start = -1e99
meas tran vctrl_start find v(vctrl) at=40n
let vctrl_end = -1e99
meas tran vctrl_end find v(vctrl) at=1040n
if vctrl_preset = -1e99 | vctrl_start = -1e99 | vctrl_end = -1e99
  echo measure of vctrl at 9, 40 or 1040 ns failed
  quit 1
end
let release_mv = 1000*(vctrl_start - vctrl_preset)
let drift_mv = 1000*(vctrl_end - vctrl_start)

* add the window's end values to the span
* The ends fall between time points, and vctrl still falls by about 2 uV a ns at 40 ns, so without them
* the span depends on where the first time point after 40 ns lands.
let vctrl_top = vctrl_max
if vctrl_start > vctrl_top
  let vctrl_top = vctrl_start
end
if vctrl_end > vctrl_top
  let vctrl_top = vctrl_end
end
let vctrl_bottom = vctrl_min
if vctrl_start < vctrl_bottom
  let vctrl_bottom = vctrl_start
end
if vctrl_end < vctrl_bottom
  let vctrl_bottom = vctrl_end
end
let hold_mv = 1000*(vctrl_top - vctrl_bottom)

* time one UP and one DN pulse to show that the pfd toggles
let half = 0.5*v(vddd)[0]
let up_on = -1e99
let up_off = -1e99
let dn_on = -1e99
let dn_off = -1e99
meas tran up_on when v(up)=$&half rise=1 td=511n
meas tran up_off when v(up)=$&half fall=1 td=511n
meas tran dn_on when v(dn)=$&half rise=1 td=500n
meas tran dn_off when v(dn)=$&half fall=1 td=500n
if up_on = -1e99 | up_off = -1e99 | dn_on = -1e99 | dn_off = -1e99
  echo measure of the up or dn pulse failed
  quit 1
end
let up_ns = 1e9*(up_off - up_on)
let dn_ns = 1e9*(dn_off - dn_on)

print hold_mv release_mv drift_mv up_ns dn_ns
rusage time tranpoints traniter
.endc
.end
