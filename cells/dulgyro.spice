* dulgyro top level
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

* bias
xbias vdda vss bias_en_h ib_cp ib_dac ib_neg ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win bias_dvbe

* oscillator and gyrator bias
xcore vdda vss tankp tankn vctrl band0_h band1_h band2_h band3_h gyr gref ib_neg aivco_core
xdac vdda vss dac0_h dac1_h dac2_h dac3_h dac4_h dac5_h ib_dac dac_fast_h gyr gref gyro_dac

* output buffer
xbuf vdda vss tankp tankn clk_outp clk_outn ib_buf cml_buf

* feedback divider, 3.2 GHz to 100 MHz
xdiv1 vdda vss tankp tankn div1p div1n ib_div1 cml_div2
xdiv2 vdda vss div1p div1n div2p div2n ib_div2 cml_div2
xdiv3 vdda vss div2p div2n div3p div3n ib_div3 cml_div2
xc2c vdda vddd vss div3p div3n clk400 ib_c2c cml2cmos
xdiv4 vddd vss clk400 div_rst_n fb state0 state1 cmos_div4

* phase detector, pump and filter
xpfd vddd vss ref_in fb up dn perr pfd
xcp vdda vddd vss up dn vctrl icp0_h icp1_h icp2_h icp3_h icp4_h pre0_h pre1_h cp_en_h ib_cp cp
xlpf vctrl vss lpf
xwin vdda vddd vss vctrl win_en_h ib_win win_hi win_lo vctrl_win

* estimated wire loads
* The tank runs to the divider, buffer and bank, about 150 um a side.
xw_tankp tankp vss cparasitic C=15f
xw_tankn tankn vss cparasitic C=15f
xw_div1p div1p vss cparasitic C=8f
xw_div1n div1n vss cparasitic C=8f
xw_div2p div2p vss cparasitic C=8f
xw_div2n div2n vss cparasitic C=8f
xw_div3p div3p vss cparasitic C=8f
xw_div3n div3n vss cparasitic C=8f
xw_clk400 clk400 vss cparasitic C=5f
xw_fb fb vss cparasitic C=5f
xw_up up vss cparasitic C=5f
xw_dn dn vss cparasitic C=5f
xw_gyr gyr vss cparasitic C=10f
xw_gref gref vss cparasitic C=10f
.ends dulgyro
