bias_dvbe start-up on a supply ramp

* supply ramp with the enable tied to VDDA
vdda vdda 0 pwl(0 0 10u {vdd})
xbias vdda 0 vdda ib_cp ib_dac ib_neg ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win bias_dvbe

* diode-connected npn loads behind 0 V meters
vm_cp ib_cp d_cp 0
xq_cp d_cp d_cp 0 0 npn13G2 Nx=1
vm_dac ib_dac d_dac 0
xq_dac d_dac d_dac 0 0 npn13G2 Nx=1
vm_neg ib_neg d_neg 0
xq_neg d_neg d_neg 0 0 npn13G2 Nx=1
vm_div1 ib_div1 d_div1 0
xq_div1 d_div1 d_div1 0 0 npn13G2 Nx=2
vm_div2 ib_div2 d_div2 0
xq_div2 d_div2 d_div2 0 0 npn13G2 Nx=2
vm_div3 ib_div3 d_div3 0
xq_div3 d_div3 d_div3 0 0 npn13G2 Nx=1
vm_c2c ib_c2c d_c2c 0
xq_c2c d_c2c d_c2c 0 0 npn13G2 Nx=1
vm_buf ib_buf d_buf 0
xq_buf d_buf d_buf 0 0 npn13G2 Nx=1
vm_win ib_win d_win 0
xq_win d_win d_win 0 0 npn13G2 Nx=1

.control
set num_threads=1
option method=trap
tran 10n 15u

* read every output at 15 us and stop on a failed measure
let i_cp = -1e99
meas tran i_cp find i(vm_cp) at=15u
if i_cp = -1e99
  echo measure i_cp failed
  quit 1
end
let ib_cp_ua = i_cp*1e6
let i_dac = -1e99
meas tran i_dac find i(vm_dac) at=15u
if i_dac = -1e99
  echo measure i_dac failed
  quit 1
end
let ib_dac_ua = i_dac*1e6
let i_neg = -1e99
meas tran i_neg find i(vm_neg) at=15u
if i_neg = -1e99
  echo measure i_neg failed
  quit 1
end
let ib_neg_ua = i_neg*1e6
let i_div1 = -1e99
meas tran i_div1 find i(vm_div1) at=15u
if i_div1 = -1e99
  echo measure i_div1 failed
  quit 1
end
let ib_div1_ua = i_div1*1e6
let i_div2 = -1e99
meas tran i_div2 find i(vm_div2) at=15u
if i_div2 = -1e99
  echo measure i_div2 failed
  quit 1
end
let ib_div2_ua = i_div2*1e6
let i_div3 = -1e99
meas tran i_div3 find i(vm_div3) at=15u
if i_div3 = -1e99
  echo measure i_div3 failed
  quit 1
end
let ib_div3_ua = i_div3*1e6
let i_c2c = -1e99
meas tran i_c2c find i(vm_c2c) at=15u
if i_c2c = -1e99
  echo measure i_c2c failed
  quit 1
end
let ib_c2c_ua = i_c2c*1e6
let i_buf = -1e99
meas tran i_buf find i(vm_buf) at=15u
if i_buf = -1e99
  echo measure i_buf failed
  quit 1
end
let ib_buf_ua = i_buf*1e6
let i_win = -1e99
meas tran i_win find i(vm_win) at=15u
if i_win = -1e99
  echo measure i_win failed
  quit 1
end
let ib_win_ua = i_win*1e6
let i_supply = -1e99
meas tran i_supply find i(vdda) at=15u
if i_supply = -1e99
  echo measure i_supply failed
  quit 1
end
let supply_ua = -i_supply*1e6

* time for the pump current to reach 90 % of its final value
let level = 0.9*i_cp
let t_start = -1e99
meas tran t_start when i(vm_cp)=$&level rise=1
if t_start = -1e99
  echo measure t_start failed
  quit 1
end
let startup_us = t_start*1e6

print startup_us ib_cp_ua ib_dac_ua ib_neg_ua ib_div1_ua ib_div2_ua ib_div3_ua ib_c2c_ua ib_buf_ua ib_win_ua supply_ua
.endc
.end
