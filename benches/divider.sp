Divider chain from 3.2 GHz to the 100 MHz feedback clock

* supplies
vdda_div vdda_div 0 {vdd}
vdda_fix vdda_fix 0 {vdd}
vddd vddd 0 {vddd}

* divider references, counted with the chain
iref1 vdda_div ib1 40u
iref2 vdda_div ib2 30u
iref3 vdda_div ib3 20u
iref4 vdda_div ib4 20u

* tank stand-in: out-of-phase sines through 300 ohm at the tank common mode and swing
vtkp srcp 0 dc 1.65 sin(1.65 0.2 3.2e9 0 0 0)
vtkn srcn 0 dc 1.65 sin(1.65 0.2 3.2e9 0 0 180)
rtkp srcp tkp 300
rtkn srcn tkn 300

* output buffer input pair and wire, as the tank sees them
xbufp bcp tkp btail 0 npn13G2 Nx=2
xbufn bcn tkn btail 0 npn13G2 Nx=2
ibtail btail 0 1.5m
xrbp vdda_fix bcp 0 rppd w=2e-6 l=2.7e-6 m=1 b=0
xrbn vdda_fix bcn 0 rppd w=2e-6 l=2.7e-6 m=1 b=0
xcwp tkp 0 cparasitic C=10f
xcwn tkn 0 cparasitic C=10f

* chain under test
xdiv1 vdda_div 0 tkp tkn d1p d1n ib1 cml_div2
xdiv2 vdda_div 0 d1p d1n d2p d2n ib2 cml_div2
xdiv3 vdda_div 0 d2p d2n d3p d3n ib3 cml_div2
xc2c vdda_div vddd 0 d3p d3n c2c ib4 cml2cmos
xdiv4 vddd 0 c2c rst_n fb state0 state1 cmos_div4

* release the counter once the CML chain runs
vrst rst_src 0 pwl(0 0 12n 0 12.1n {vddd})
rrst rst_src rst_n 1k

* next-stage loads: PFD input buffer on fb, logic inputs on the state
xlfb fb_load fb vddd 0 sg13g2_inv_1
xls0 s0_load state0 vddd 0 sg13g2_inv_1
xls1 s1_load state1 vddd 0 sg13g2_inv_1

.tran 6.25p 366n

* edges for the count and duty, read by the post script
.control
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(srcp) v(fb) v(c2c)

* chain current from VDDA, references included
meas tran i_vdda avg i(vdda_div) from=30n to=350n
let supply_ma = -1000*i_vdda
print supply_ma

* worst npn Vce in the first and last dividers and cml2cmos
* Take the differences as vectors first, because .meas with par() over
* every time point takes minutes at slow and cold.
let vce = vector(5)
let diff_sink1 = v(xdiv1.fp)-v(xdiv1.esp)
let diff_sink3 = v(xdiv3.fp)-v(xdiv3.esp)
let diff_ef3 = v(vdda_div)-v(d3p)
let diff_clock1 = v(xdiv1.dm)-v(xdiv1.tm)
let diff_c2c = v(xc2c.an)-v(xc2c.tail)
meas tran vce_sink1 max diff_sink1 from=20n to=366n
meas tran vce_sink3 max diff_sink3 from=20n to=366n
meas tran vce_ef3 max diff_ef3 from=20n to=366n
meas tran vce_clock1 max diff_clock1 from=20n to=366n
meas tran vce_c2c max diff_c2c from=20n to=366n
let vce[0] = vce_sink1
let vce[1] = vce_sink3
let vce[2] = vce_ef3
let vce[3] = vce_clock1
let vce[4] = vce_c2c
let vce_max = vecmax(vce)
print vce_max
.endc

.end
