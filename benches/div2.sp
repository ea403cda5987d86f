One CML divide-by-2 stage driven by the tank

* drive points: tank swing (differential peak) at 3.2 GHz and at the highest band frequency.
* 0.16 V is under the least swing the osc bench finds at any band, corner and temperature (164 mV,
* slow 125 C), and 5.2 GHz is above its highest band edge (5.089 GHz, band 0 at fast -40 C).
.param freq_target=3.2e9 swing_target=0.16
.param freq_fast=5.2e9 swing_fast=0.16

* tank common mode and source impedance, each side: the lowest tank common mode of the osc bench
* (1.257 V, typical 125 C); 400 Ohm and 60 fF stand in for the tank a side and are not measured
* from the core (the loop bench drives the first stage from the drawn core itself)
.param tank_cm=1.25 tank_r=400 tank_c=60f

* points for the control block
.csparam freq_target={freq_target}
.csparam swing_target={swing_target}
.csparam freq_fast={freq_fast}
.csparam swing_fast={swing_fast}
.csparam tank_cm={tank_cm}
.csparam tank_r={tank_r}
.csparam tank_c={tank_c}

* supplies
vdda_div vdda_div 0 {vdd}
vdda_fix vdda_fix 0 {vdd}

* stage references
iref1 vdda_div ib1 40u
iref2 vdda_fix ib2 30u

* tank: out-of-phase sines behind its own resistance and capacitance, amplitude set in the control block
vtkp srcp 0 dc {tank_cm} sin({tank_cm} 0.1 {freq_target} 0 0 0)
vtkn srcn 0 dc {tank_cm} sin({tank_cm} 0.1 {freq_target} 0 0 180)
rtkp srcp tkp {tank_r}
rtkn srcn tkn {tank_r}
ctkp tkp 0 {tank_c}
ctkn tkn 0 {tank_c}

* stage under test, loaded by the next stage and its wire
xdiv1 vdda_div 0 tkp tkn d1p d1n ib1 cml_div2
xdiv2 vdda_fix 0 d1p d1n d2p d2n ib2 cml_div2
xcw1p d1p 0 cparasitic C=8f
xcw1n d1n 0 cparasitic C=8f

* wire and input of the third stage
xcw2p d2p 0 cparasitic C=20f
xcw2n d2n 0 cparasitic C=20f

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

let freqs = vector(2)
let swings = vector(2)
let freqs[0] = freq_target
let swings[0] = swing_target
let freqs[1] = freq_fast
let swings[1] = swing_fast

* run each point: 3 ns to settle, then the 64 counted input periods and two spare
let point = 0
foreach name target fast
  let freq = freqs[point]
  let swing = swings[point]
  let tstep = 1/(50*freq)
  let tsettle = 3n
  let tstop = tsettle + 66/freq

  * Trim the source amplitude until the tank nodes carry 97.5 to 99.5% of the swing.
  * The first guess sees only the tank's own RC, so the stage's input load needs a rerun.
  let amp = 0.5*swing*sqrt(1 + (2*pi*freq*tank_r*tank_c)^2)
  let trial = 0
  while trial < 6
    alter @vtkp[sin] = [ $&tank_cm $&amp $&freq 0 0 0 ]
    alter @vtkn[sin] = [ $&tank_cm $&amp $&freq 0 0 180 ]
    tran $&tstep $&tstop 0 $&tstep
    let peak = vecmax(abs(v(tkp) - v(tkn)) * (time ge tsettle))
    echo div2 $name: trial $&trial gives $&peak V at the tank from $&amp V a side
    if peak <= 0.995*swing
      if peak >= 0.975*swing
        break
      end
    end
    let amp = amp*0.985*swing/peak
    let trial = trial + 1
  end

  * keep the last trial for the post script
  wrdata div2_{$name}.txt v(srcp) v(srcn) v(tkp) v(tkn) v(d1p) v(d1n)
  print freq swing > div2_{$name}_point.txt
  let point = point + 1
end
.endc
.end
