pump bench: pfd, cp and lvl_up at icp code 14
* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* code levels through lvl_up cells
vlow low 0 0
xone one low vddd 0 sg13g2_inv_1
xcode vdda vddd 0 one hi lo lvl_up

* one bias cell for each pump, enabled from hi
* The eight outputs that feed other blocks share one 5 kOhm load, about 0.9 V at their 180 uA.
xbiasa vdda 0 hi iba sparea sparea sparea sparea sparea sparea sparea sparea bias_dvbe
xbiasb vdda 0 hi ibb spareb spareb spareb spareb spareb spareb spareb spareb bias_dvbe
xbiasc vdda 0 hi ibc sparec sparec sparec sparec sparec sparec sparec sparec bias_dvbe
xbiasd vdda 0 hi ibd spared spared spared spared spared spared spared spared bias_dvbe
xbiase vdda 0 hi ibe sparee sparee sparee sparee sparee sparee sparee sparee bias_dvbe
rsparea sparea 0 5k
rspareb spareb 0 5k
rsparec sparec 0 5k
rspared spared 0 5k
rsparee sparee 0 5k

* static up and dn through kit inverters
xupon upon low vddd 0 sg13g2_inv_1
xupoff upoff one vddd 0 sg13g2_inv_1

* vctrl held by the bench at 0.35, 0.5 and 0.65 VDDA in turn
* Each step is followed by 48 ns, because the pump settles to 0.1% within 46 ns of a step at every corner.
vset set 0 pwl(0 {0.35*vdd} 16n {0.35*vdd} 17n {0.5*vdd} 65n {0.5*vdd} 66n {0.65*vdd})
ea vca 0 set 0 1
eb vcb 0 set 0 1
ec vcc 0 set 0 1
ed vcd 0 set 0 1
vma vca vctrla 0
vmb vcb vctrlb 0
vmc vcc vctrlc 0
vmd vcd vctrld 0

* UP and DN at code 14, UP at codes 0 and 31
xa vdda vddd 0 upon upoff vctrla lo hi hi hi lo lo lo hi iba cp
xb vdda vddd 0 upoff upon vctrlb lo hi hi hi lo lo lo hi ibb cp
xc vdda vddd 0 upon upoff vctrlc lo lo lo lo lo lo lo hi ibc cp
xd vdda vddd 0 upon upoff vctrld hi hi hi hi hi lo lo hi ibd cp

* pfd driving a pump, fb lags ref by 40 ps more each cycle
vref ref0 0 pulse({vddd} 0 1n 30p 30p 2n 4n)
vfb fb0 0 pulse({vddd} 0 1n 30p 30p 2n 4.04n)
xref ref ref0 vddd 0 sg13g2_inv_1
xfb fb fb0 vddd 0 sg13g2_inv_1
xpfd vddd 0 ref fb up dn perr pfd
vce vce 0 {0.5*vdd}
xe vdda vddd 0 up dn vce lo hi hi hi lo lo lo hi ibe cp

* solver
* Sparse's factorisation took 343 of 399 CPU-s of an 8 ns run at fast, so KLU is used. KLU alone stops on the
* switches' inner nodes, which have no DC path while both switches are off, so every node gets a 10 GOhm shunt
* (about 0.1 nA each).
.options klu rshunt=1e10

* pump currents, each the mean of the last 4 ns of its level
.meas tran iup_lo avg i(vma) from=12n to=16n
.meas tran iup_mid avg i(vma) from=61n to=65n
.meas tran iup_hi avg i(vma) from=110n to=114n
.meas tran idn_lo avg i(vmb) from=12n to=16n
.meas tran idn_mid avg i(vmb) from=61n to=65n
.meas tran idn_hi avg i(vmb) from=110n to=114n
.meas tran imin avg i(vmc) from=61n to=65n
.meas tran imax avg i(vmd) from=61n to=65n
.meas tran icp_ua param='-1e6*iup_mid'
.meas tran icp_min_ua param='-1e6*imin'
.meas tran icp_max_ua param='-1e6*imax'
.meas tran mismatch_pct param='max(max(abs(200*(iup_lo+idn_lo)/(idn_lo-iup_lo)), abs(200*(iup_mid+idn_mid)/(idn_mid-iup_mid))), abs(200*(iup_hi+idn_hi)/(idn_hi-iup_hi)))'

* reset overlap with coincident edges, first cycle
.meas tran uprise when v(up)={0.5*vddd} rise=1
.meas tran dnrise when v(dn)={0.5*vddd} rise=1
.meas tran upfall when v(up)={0.5*vddd} fall=1
.meas tran dnfall when v(dn)={0.5*vddd} fall=1
.meas tran overlap_ns param='1e9*(min(upfall, dnfall) - max(uprise, dnrise))'

* perr threshold: cycle k has 40 ps x k of lag
.meas tran perrrise when v(perr)={0.5*vddd} rise=1
.meas tran perr_threshold_ps param='40*floor((perrrise - 1n)/4n) - 20'

* operating point from rest
* Gmin and source stepping fail at fast with the five bias cells in, so the operating point is taken from a
* 3 us transient from rest with the sources on, in which every bias cell starts by itself.
.control
optran 0 0 0 1n 3u 0
tran 100p 114n
rusage time tranpoints

* stop here, because batch mode would evaluate the .meas lines a second time and fail them
quit 0
.endc

.end
