One CML divide-by-2 stage at 3.2 GHz

* supplies
vdda_div vdda_div 0 {vdd}
vdda_fix vdda_fix 0 {vdd}

* stage references
iref1 vdda_div ib1 40u
iref2 vdda_fix ib2 30u

* tank stand-in: out-of-phase sines through 300 ohm at the tank common mode and swing
vtkp srcp 0 dc 1.65 sin(1.65 0.2 3.2e9 0 0 0)
vtkn srcn 0 dc 1.65 sin(1.65 0.2 3.2e9 0 0 180)
rtkp srcp tkp 300
rtkn srcn tkn 300
xcwp tkp 0 cparasitic C=10f
xcwn tkn 0 cparasitic C=10f

* stage under test, loaded by the next stage and its wire
xdiv1 vdda_div 0 tkp tkn d1p d1n ib1 cml_div2
xdiv2 vdda_fix 0 d1p d1n d2p d2n ib2 cml_div2
xcw1p d1p 0 cparasitic C=8f
xcw1n d1n 0 cparasitic C=8f

.tran 6.25p 25n

* edges for the count, read by the post script
.control
run
set wr_singlescale
set wr_vecnames
wrdata div2.txt v(srcp) v(d1p) v(d1n)
.endc
.end
