cml_buf duty cycle and supply current into the forwarded-clock driver fixture

* supplies, each metered on its own
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
vfcd vfcd 0 {vdd}

* buffer bias from the bias cell, with the other outputs on diode loads
xbias vbias 0 vbias ib_cp ib_dac ib_neg ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win bias_dvbe
vm_ib ib_buf ib 0
xq_cp ib_cp ib_cp 0 0 npn13G2 Nx=1
xq_dac ib_dac ib_dac 0 0 npn13G2 Nx=1
xq_neg ib_neg ib_neg 0 0 npn13G2 Nx=1
xq_div1 ib_div1 ib_div1 0 0 npn13G2 Nx=2
xq_div2 ib_div2 ib_div2 0 0 npn13G2 Nx=2
xq_div3 ib_div3 ib_div3 0 0 npn13G2 Nx=1
xq_c2c ib_c2c ib_c2c 0 0 npn13G2 Nx=1
xq_win ib_win ib_win 0 0 npn13G2 Nx=1

* tank stand-in: two out-of-phase 3.2 GHz sines at the tank common mode, 0.2 V peak a side,
* each through 250 ohm of rppd as the tank's own impedance. The core replaces it once the oscillator exists.
.param f_clk=3.2e9 v_cm=1.65 v_side=0.2
vsp sp 0 sin({v_cm} {v_side} {f_clk} 0 0 0)
vsn sn 0 sin({v_cm} {v_side} {f_clk} 0 0 180)
xrsp sp inp 0 rppd w=4e-6 l=3.6e-6 b=0 m=1
xrsn sn inn 0 rppd w=4e-6 l=3.6e-6 b=0 m=1
xcwp inp 0 cparasitic c=5f
xcwn inn 0 cparasitic c=5f

xbuf vdda 0 inp inn outp outn ib cml_buf
xload outp outn vfcd 0 fcd_load

.control
set num_threads=1
option method=trap
tran 6.25p 11n 0 6.25p

* skip 3 ns of coupling settling, then time 20 cycles of outp - outn
let vdiff = v(outp) - v(outn)
let t_rise1 = -1e99
meas tran t_rise1 when vdiff=0 rise=1 td=3n
if t_rise1 = -1e99
  echo measure t_rise1 failed
  quit 1
end
let t_rise21 = -1e99
meas tran t_rise21 when vdiff=0 rise=21 td=3n
if t_rise21 = -1e99
  echo measure t_rise21 failed
  quit 1
end
let high_time = 0
let k = 1
while k <= 20
  let t_up = -1e99
  let t_down = -1e99
  meas tran t_up when vdiff=0 rise=$&k td=3n
  meas tran t_down when vdiff=0 fall=$&k td=$&t_rise1
  if t_up = -1e99
    echo measure of rise $&k failed
    quit 1
  end
  if t_down = -1e99
    echo measure of fall $&k failed
    quit 1
  end
  let high_time = high_time + t_down - t_up
  let k = k + 1
end
let duty_pct = 100*high_time/(t_rise21 - t_rise1)
let period_ps = 1e12*(t_rise21 - t_rise1)/20

* supply current over the same window, the bias current included
let i_avg = -1e99
meas tran i_avg avg i(vdda) from=$&t_rise1 to=$&t_rise21
let i_bias = -1e99
meas tran i_bias avg i(vm_ib) from=$&t_rise1 to=$&t_rise21
if i_avg = -1e99
  echo measure i_avg failed
  quit 1
end
if i_bias = -1e99
  echo measure i_bias failed
  quit 1
end
let supply_ma = 1e3*(i_bias - i_avg)
let ib_ua = 1e6*i_bias
print duty_pct period_ps supply_ma ib_ua
.endc
.end
