* dulgyro behavioural top level

* Same ports as the transistor top. dac_fast has no effect here, because the
* behavioural gyrator bias has no filter to bypass.
.subckt dulgyro vdda vddd vss ref_in clk_outp clk_outn fb state0 state1 up dn perr win_hi win_lo
+ band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 icp0 icp1 icp2 icp3 icp4 pre0 pre1
+ cp_en bias_en dac_fast win_en div_rst_n

* decode static codes
bband band vss v = u(v(band0)-v(vddd)/2) + 2*u(v(band1)-v(vddd)/2) + 4*u(v(band2)-v(vddd)/2)
+ + 8*u(v(band3)-v(vddd)/2)
bdac dac vss v = u(v(dac0)-v(vddd)/2) + 2*u(v(dac1)-v(vddd)/2) + 4*u(v(dac2)-v(vddd)/2)
+ + 8*u(v(dac3)-v(vddd)/2) + 16*u(v(dac4)-v(vddd)/2) + 32*u(v(dac5)-v(vddd)/2)
bicp icp vss v = u(v(icp0)-v(vddd)/2) + 2*u(v(icp1)-v(vddd)/2) + 4*u(v(icp2)-v(vddd)/2)
+ + 8*u(v(icp3)-v(vddd)/2) + 16*u(v(icp4)-v(vddd)/2)
bpre pre vss v = u(v(pre0)-v(vddd)/2) + 2*u(v(pre1)-v(vddd)/2)
benable enable vss v = u(v(cp_en)-v(vddd)/2) * u(v(bias_en)-v(vddd)/2)

* oscillator frequency
* Band centres at 0.5 VDDA run from 2.45 to 4.3 GHz in 16 equal ratios (3.8% a step).
* The tuning law df/dv = k f^3 gives 330 MHz/V wherever f is 3.2 GHz, in any band.
.param fbottom=2.45e9 ftop=4.3e9 kvco=330e6 ftarget=3.2e9
.param kcube={kvco/(ftarget*ftarget*ftarget)}
bcentre fcentre vss v = {fbottom} * exp(v(band) * ln({ftop}/{fbottom}) / 15) * (1 + 0.003*(v(dac)-32))
bfreq freq vss v = v(fcentre) / sqrt(1 - 2*{kcube}*v(fcentre)*v(fcentre)
+ * (min(max(v(vctrl), 0), v(vdda)) - v(vdda)/2))

* integrate oscillator phase in cycles
* The integrators hold their start value through the operating point, because a
* capacitor fed by a current source has no DC solution.
cphase phase vss 1p
bphase vss phase i = time > 0 ? 1e-12*v(freq) : -1e-3*v(phase)
rphase phase vss 1e15

* integrate divider phase in feedback cycles
* Reset parks the divider an eighth of a cycle before its first state change, in
* the all-low state of the Johnson counter.
cdivphase divphase vss 1p
bdivphase vss divphase i = (time > 0 && v(div_rst_n) > v(vddd)/2)
+ ? 1e-12*v(freq)/32 : -1e-3*(v(divphase) + 0.125)
rdivphase divphase vss 1e15

* tank and output buffer
btankp tankp_drive vss v = v(vdda) - 0.85 + 0.2*sin(2*pi*v(phase))
btankn tankn_drive vss v = v(vdda) - 0.85 - 0.2*sin(2*pi*v(phase))
rtankp tankp_drive tankp 100
rtankn tankn_drive tankn 100
bbufp bufp vss v = v(tankp)
bbufn bufn vss v = v(tankn)
rbufp bufp clk_outp 50
rbufn bufn clk_outn 50

* feedback and Gray state
bfb fb_drive vss v = v(vddd)/2 * (1 + tanh(200*(-cos(2*pi*v(divphase)))))
bstate0 state0_drive vss v = v(vddd)/2 * (1 + tanh(200*sin(2*pi*v(divphase))))
rfb fb_drive fb 100
rstate1 fb_drive state1 100
rstate0 state0_drive state0 100

* phase-frequency detector
aref [ref_in fb] [dref dfb] pfd_adc
ahigh one pfd_high
aup one dref NULL reset dup dup_b pfd_flop
adn one dfb NULL reset ddn ddn_b pfd_flop
areset [dup ddn] reset pfd_reset_and
aout [dup ddn] [up_drive dn_drive] pfd_dac
rup up_drive up 100
rdn dn_drive dn 100
.model pfd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high d_pullup(load=1e-12)
.model pfd_flop d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 ic=0)
.model pfd_reset_and d_and(rise_delay=200e-12 fall_delay=50e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)

* flag comparisons whose UP/DN difference exceeds 300 ps
* When the later input arrives, the earlier output, delayed by 300 ps, is already high.
adelay_up dup dup_late perr_delay
adelay_dn ddn ddn_late perr_delay
aearly [dup_late ddn_late] early perr_or
aboth [dup ddn] both perr_and
aflag early both NULL NULL flag flag_b perr_flop
aperr [flag] [perr_drive] perr_dac
rperr perr_drive perr 100
.model perr_delay d_buffer(rise_delay=300e-12 fall_delay=1e-12)
.model perr_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model perr_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model perr_flop d_dff(clk_delay=10e-12 ic=0)
.model perr_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)

* charge pump, Icp = 150 uA + 7.5 uA x code
* Each branch fades within 0.1 V of its rail, as a real pump leaves saturation.
bpump_up vdda vctrl i = v(enable) * (150e-6 + 7.5e-6*v(icp)) * v(up)/v(vddd)
+ * max(tanh((v(vdda) - v(vctrl))/0.1), 0)
bpump_dn vctrl vss i = v(enable) * (150e-6 + 7.5e-6*v(icp)) * v(dn)/v(vddd)
+ * max(tanh(v(vctrl)/0.1), 0)

* preset switch to 0.4, 0.5 or 0.6 VDDA
bpreset vss vctrl i = v(pre) > 0.5 ? 1e-3*((0.3 + 0.1*v(pre))*v(vdda) - v(vctrl)) : 0

* loop filter
xlpf vctrl vss loop_filter_rc

* window comparators at 0.4 and 0.6 VDDA
bwin_hi win_hi_drive vss v = u(v(win_en)-v(vddd)/2) * v(vddd)/2
+ * (1 + tanh((v(vctrl) - 0.6*v(vdda))/0.005))
bwin_lo win_lo_drive vss v = u(v(win_en)-v(vddd)/2) * v(vddd)/2
+ * (1 + tanh((0.4*v(vdda) - v(vctrl))/0.005))
rwin_hi win_hi_drive win_hi 100
rwin_lo win_lo_drive win_lo 100

* supply loads at the plan's power budget
* These currents stand for the transistor blocks, so a power figure from this
* deck only checks the measurement (33.3 mW on VDDA, 0.6 mW on VDDD at typical).
iload_vdda vdda vss dc 13.32e-3
iload_vddd vddd vss dc 0.5e-3
.ends dulgyro

* R 12.2 kOhm in series with C1 15 pF, C2 0.48 pF shunt
.subckt loop_filter_rc vctrl vss
r1 vctrl mid 12.2e3
c1 mid vss 15e-12
c2 vctrl vss 0.48e-12
.ends loop_filter_rc
