* dulgyro settling-run top level

* Same ports as the transistor top. The oscillator and the divider are behavioural, fitted at the
* corner: the bench sets every settle_* parameter below from the tuning curve and the divider's
* timing. The bias cell, the level shifters, the PFD, the pump, the filter and the window comparator
* are the transistor cells. The core's load on vctrl is its capacitance, measured with the core held
* still at the lock band and vctrl.
.subckt dulgyro vdda vddd vss ref_in clk_outp clk_outn fb state0 state1 up dn perr win_hi win_lo
+ band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 icp0 icp1 icp2 icp3 icp4 pre0 pre1
+ cp_en bias_en dac_fast win_en div_rst_n

* shift codes to VDDA
xlvl_band0 vdda vddd vss band0 band0_h band0_hb lvl_up
xlvl_band1 vdda vddd vss band1 band1_h band1_hb lvl_up
xlvl_band2 vdda vddd vss band2 band2_h band2_hb lvl_up
xlvl_band3 vdda vddd vss band3 band3_h band3_hb lvl_up
xlvl_dac0 vdda vddd vss dac0 dac0_h dac0_hb lvl_up
xlvl_dac1 vdda vddd vss dac1 dac1_h dac1_hb lvl_up
xlvl_dac2 vdda vddd vss dac2 dac2_h dac2_hb lvl_up
xlvl_dac3 vdda vddd vss dac3 dac3_h dac3_hb lvl_up
xlvl_dac4 vdda vddd vss dac4 dac4_h dac4_hb lvl_up
xlvl_dac5 vdda vddd vss dac5 dac5_h dac5_hb lvl_up
xlvl_icp0 vdda vddd vss icp0 icp0_h icp0_hb lvl_up
xlvl_icp1 vdda vddd vss icp1 icp1_h icp1_hb lvl_up
xlvl_icp2 vdda vddd vss icp2 icp2_h icp2_hb lvl_up
xlvl_icp3 vdda vddd vss icp3 icp3_h icp3_hb lvl_up
xlvl_icp4 vdda vddd vss icp4 icp4_h icp4_hb lvl_up
xlvl_pre0 vdda vddd vss pre0 pre0_h pre0_hb lvl_up
xlvl_pre1 vdda vddd vss pre1 pre1_h pre1_hb lvl_up
xlvl_cp_en vdda vddd vss cp_en cp_en_h cp_en_hb lvl_up
xlvl_bias_en vdda vddd vss bias_en bias_en_h bias_en_hb lvl_up
xlvl_dac_fast vdda vddd vss dac_fast dac_fast_h dac_fast_hb lvl_up
xlvl_win_en vdda vddd vss win_en win_en_h win_en_hb lvl_up

* bias, with the outputs of the blocks that are behavioural here into resistors
xbias vdda vss bias_en_h ib_cp ib_dac ib_neg ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win bias_dvbe
rib_dac ib_dac vss 20k
rib_neg ib_neg vss 20k
rib_div1 ib_div1 vss 20k
rib_div2 ib_div2 vss 20k
rib_div3 ib_div3 vss 20k
rib_c2c ib_c2c vss 20k
rib_buf ib_buf vss 20k

* the oscillator's load on vctrl, the core's varactors measured at the lock band and vctrl
cvaractors vctrl vss {settle_core_load}

* phase detector, pump, filter and window comparator
xpfd vddd vss ref_in fb up dn perr pfd
xcp vdda vddd vss up dn vctrl icp0_h icp1_h icp2_h icp3_h icp4_h pre0_h pre1_h cp_en_h ib_cp cp
xlpf vctrl vss lpf
xwin vdda vddd vss vctrl win_en_h ib_win win_hi win_lo vctrl_win

* oscillator frequency, the measured tuning curve at the lock band and DAC code 32
* pwl() extends the end segments linearly beyond the curve's first and last points.
bfreq freq vss v = pwl(v(vctrl),
+ settle_v0, settle_f0, settle_v1, settle_f1, settle_v2, settle_f2, settle_v3, settle_f3,
+ settle_v4, settle_f4, settle_v5, settle_f5, settle_v6, settle_f6, settle_v7, settle_f7,
+ settle_v8, settle_f8, settle_v9, settle_f9, settle_v10, settle_f10, settle_v11, settle_f11,
+ settle_v12, settle_f12)

* integrate oscillator phase against a 3.2 GHz clock, in cycles
* The integrator holds settle_phase0 through the operating point, because a capacitor fed by a
* current source has no DC solution. Keeping only the difference from the clock keeps the node
* small, so the solver's tolerances stay far below a picosecond.
cphase phase vss 1p
bphase vss phase i = time > 0 ? 1e-12*(v(freq) - settle_clock) : 1e-3*(settle_phase0 - v(phase))
rphase phase vss 1e15

* divider, the divided phase less the tank-to-fb latency
* settle_start is the run's start on the bench's time axis, so a run continued from a snapshot
* keeps the clock's phase. fb rises where the divided phase crosses a whole cycle.
bdivided divided vss v = (settle_clock*(time + settle_start) + v(phase) - v(freq)*settle_latency)
+ / settle_divide - settle_theta0
bfb fb_drive vss v = u(v(div_rst_n) - v(vddd)/2) * v(vddd)/2
+ * (1 + tanh(settle_edge_gain*sin(2*pi*v(divided))))
rfb fb_drive fb settle_fb_ohms

* outputs the settling run does not model, held low
rclk_outp clk_outp vss 1k
rclk_outn clk_outn vss 1k
rstate0 state0 vss 1k
rstate1 state1 vss 1k

* estimated wire loads of the top level on the nets that remain
xw_fb fb vss cparasitic C=5f
xw_up up vss cparasitic C=5f
xw_dn dn vss cparasitic C=5f
.ends dulgyro
