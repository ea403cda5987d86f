Divider chain at the highest band frequency

* drive point: highest band frequency and the tank swing (differential peak) there.
* 5.2 GHz is above the osc bench's highest band edge (5.089 GHz, band 0 at fast -40 C), and 0.16 V
* is under the least swing it finds anywhere (164 mV, slow 125 C; band 0 at fast -40 C swings 210 mV).
.param freq_fast=5.2e9 swing_fast=0.16

* tank common mode and source impedance, each side: the lowest tank common mode of the osc bench
* (1.257 V, typical 125 C); 400 Ohm and 60 fF stand in for the tank a side and are not measured
* from the core (the loop bench drives the first stage from the drawn core itself)
.param tank_cm=1.25 tank_r=400 tank_c=60f

* points for the control block
.csparam freq_fast={freq_fast}
.csparam swing_fast={swing_fast}
.csparam tank_cm={tank_cm}
.csparam tank_r={tank_r}
.csparam tank_c={tank_c}

* supplies
vdda_div vdda_div 0 {vdd}
vdda_fix vdda_fix 0 {vdd}
vfcd vfcd 0 {vdd}
vddd vddd 0 {vddd}

* divider and buffer references
iref1 vdda_div ib1 40u
iref2 vdda_div ib2 30u
iref3 vdda_div ib3 20u
iref4 vdda_div ib4 20u
irefb vdda_fix ibb 20u

* tank: out-of-phase sines behind its own resistance and capacitance, amplitude set in the control block
vtkp srcp 0 dc {tank_cm} sin({tank_cm} 0.1 {freq_fast} 0 0 0)
vtkn srcn 0 dc {tank_cm} sin({tank_cm} 0.1 {freq_fast} 0 0 180)
rtkp srcp tkp {tank_r}
rtkn srcn tkn {tank_r}
ctkp tkp 0 {tank_c}
ctkn tkn 0 {tank_c}

* output buffer into the forwarded-clock driver, the tank's other load
xbuf vdda_fix 0 tkp tkn bufp bufn ibb cml_buf
xfcd bufp bufn vfcd 0 fcd_load

* chain under test
xdiv1 vdda_div 0 tkp tkn d1p d1n ib1 cml_div2
xdiv2 vdda_div 0 d1p d1n d2p d2n ib2 cml_div2
xdiv3 vdda_div 0 d2p d2n d3p d3n ib3 cml_div2
xc2c vdda_div vddd 0 d3p d3n c2c ib4 cml2cmos
xdiv4 vddd 0 c2c rst_n fb state0 state1 cmos_div4

* wires between the stages, as estimated for the top level
xcw1p d1p 0 cparasitic C=8f
xcw1n d1n 0 cparasitic C=8f
xcw2p d2p 0 cparasitic C=8f
xcw2n d2n 0 cparasitic C=8f
xcw3p d3p 0 cparasitic C=8f
xcw3n d3n 0 cparasitic C=8f
xcwc c2c 0 cparasitic C=5f
xcwf fb 0 cparasitic C=5f

* release the counter once the CML chain runs
vrst rst_src 0 pwl(0 0 8n 0 8.1n {vddd})
rrst rst_src rst_n 1k

* next-stage loads: PFD input buffer on fb, logic inputs on the state
xlfb fb_load fb vddd 0 sg13g2_inv_1
xls0 s0_load state0 vddd 0 sg13g2_inv_1
xls1 s1_load state1 vddd 0 sg13g2_inv_1

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

let freq = freq_fast
let swing = swing_fast
let tstep = 1/(50*freq)
let tsettle = 3n
let ttrial = tsettle + 20/freq

* Count from 12 ns, and run long enough for five feedback edges after it.
let tstop = 12n + 5.25*32/freq

* Trim the source amplitude on short runs until the tank nodes carry 97.5 to 99.5% of the swing.
* The first guess sees only the tank's own RC, so the loads need a rerun.
let amp = 0.5*swing*sqrt(1 + (2*pi*freq*tank_r*tank_c)^2)
let trial = 0
while trial < 6
  alter @vtkp[sin] = [ $&tank_cm $&amp $&freq 0 0 0 ]
  alter @vtkn[sin] = [ $&tank_cm $&amp $&freq 0 0 180 ]
  tran $&tstep $&ttrial 0 $&tstep
  let peak = vecmax(abs(v(tkp) - v(tkn)) * (time ge tsettle))
  echo divider_fast: trial $&trial gives $&peak V at the tank from $&amp V a side
  if peak <= 0.995*swing
    if peak >= 0.975*swing
      break
    end
  end
  let amp = amp*0.985*swing/peak
  let trial = trial + 1
end

* run the chain, then hand the edges to the post script
tran $&tstep $&tstop 0 $&tstep
wrdata divider_fast.txt v(srcp) v(srcn) v(tkp) v(tkn) v(fb)
print freq swing > divider_fast_point.txt
.endc
.end
