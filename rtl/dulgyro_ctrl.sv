// dulgyro controller

module dulgyro_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       state0,
  input  logic       state1,
  input  logic       dn,
  input  logic       perr,
  input  logic       win_hi,
  input  logic       win_lo,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [5:0] dac,
  output logic [4:0] icp,
  output logic [1:0] pre,
  output logic       cp_en,
  output logic       bias_en,
  output logic       dac_fast,
  output logic       win_en,
  output logic       div_rst_n,
  output logic       locked,
  output logic       alarm,
  output logic       ref_lost
);

  logic        rst_ref_n;
  logic        rst_fb_n;
  logic        perr_sync;
  logic        win_hi_sync;
  logic        win_lo_sync;
  logic        ref_lost_sync;
  logic [11:0] count;
  logic [9:0]  rising_sync;
  logic        pump_stop;
  logic        fb_stopped;

  logic        enable;
  logic        cal_enable;
  logic        relock_enable;
  logic        manual;
  logic [3:0]  band_value;
  logic        band_override;
  logic [5:0]  dac_value;
  logic        dac_override;
  logic [4:0]  icp_value;
  logic        icp_cal;
  logic        icp_override;
  logic        icp_fixed;
  logic [7:0]  lockcfg;
  logic [7:0]  calcfg;

  logic [2:0]  step;
  logic        step_first;
  logic        lol_event;
  logic        cp_en_ref;
  logic [3:0]  band_auto;
  logic        search_step_done;
  logic        search_done;
  logic [4:0]  icp_auto;
  logic [1:0]  pre_request;
  logic        gain_done;
  logic        locked_ref;
  logic        gained;
  logic        lost;
  logic        count_strobe;
  logic [11:0] window_count;
  logic [5:0]  dac_auto;

  // Release reset on each clock
  ctrl_sync #(.WIDTH(1)) u_reset_ref (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  ctrl_sync #(.WIDTH(1)) u_reset_fb  (.clk(fb),      .rst_n(rst_n), .d(1'b1), .q(rst_fb_n));

  // Synchronise the flags
  ctrl_sync #(.WIDTH(4)) u_flag_sync (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     ({perr, win_hi, win_lo, ref_lost}),
    .q     ({perr_sync, win_hi_sync, win_lo_sync, ref_lost_sync})
  );

  ctrl_freq_counter u_counter (
    .fb          (fb),
    .rst_fb_n    (rst_fb_n),
    .clk_ref     (clk_ref),
    .rst_ref_n   (rst_ref_n),
    .state0      (state0),
    .state1      (state1),
    .count       (count),
    .rising_sync (rising_sync)
  );

  ctrl_watchdog u_watchdog (
    .clk_ref     (clk_ref),
    .rst_ref_n   (rst_ref_n),
    .fb          (fb),
    .rst_fb_n    (rst_fb_n),
    .dn          (dn),
    .locked      (locked_ref),
    .rising_sync (rising_sync),
    .pump_stop   (pump_stop),
    .ref_lost    (ref_lost),
    .fb_stopped  (fb_stopped)
  );

  assign icp_fixed = icp_override || !icp_cal;

  ctrl_sequencer u_sequencer (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .enable        (enable),
    .manual        (manual),
    .relock_enable (relock_enable),
    .search_done   (search_step_done),
    .gain_done     (gain_done),
    .gained        (gained),
    .lost          (lost),
    .band_value    (band_value),
    .band_override (band_override),
    .band_auto     (band_auto),
    .dac_value     (dac_value),
    .dac_override  (dac_override),
    .dac_auto      (dac_auto),
    .icp_value     (icp_value),
    .icp_fixed     (icp_fixed),
    .icp_auto      (icp_auto),
    .pre_request   (pre_request),
    .step          (step),
    .step_first    (step_first),
    .lol_event     (lol_event),
    .band          (band),
    .dac           (dac),
    .icp           (icp),
    .pre           (pre),
    .cp_en         (cp_en_ref),
    .bias_en       (bias_en),
    .dac_fast      (dac_fast),
    .win_en        (win_en),
    .div_rst_n     (div_rst_n)
  );

  ctrl_band_search u_band_search (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .step          (step),
    .step_first    (step_first),
    .band_override (band_override),
    .count         (count),
    .band_auto     (band_auto),
    .done          (search_step_done),
    .search_done   (search_done)
  );

  ctrl_gain_cal u_gain_cal (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .step        (step),
    .step_first  (step_first),
    .skip        (icp_fixed),
    .icp_value   (icp_value),
    .count       (count),
    .icp_auto    (icp_auto),
    .pre_request (pre_request),
    .done        (gain_done)
  );

  ctrl_lock_detect u_lock_detect (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .step         (step),
    .lockcfg      (lockcfg),
    .perr         (perr_sync),
    .ref_lost     (ref_lost_sync),
    .fb_stopped   (fb_stopped),
    .count        (count),
    .locked       (locked_ref),
    .gained       (gained),
    .lost         (lost),
    .count_strobe (count_strobe),
    .window_count (window_count)
  );

  ctrl_drift_cal u_drift_cal (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .step         (step),
    .cal_enable   (cal_enable),
    .dac_override (dac_override),
    .calcfg       (calcfg),
    .win_hi       (win_hi_sync),
    .win_lo       (win_lo_sync),
    .dac_auto     (dac_auto),
    .alarm        (alarm)
  );

  ctrl_regs u_regs (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .cal_enable    (cal_enable),
    .relock_enable (relock_enable),
    .manual        (manual),
    .band_value    (band_value),
    .band_override (band_override),
    .dac_value     (dac_value),
    .dac_override  (dac_override),
    .icp_value     (icp_value),
    .icp_cal       (icp_cal),
    .icp_override  (icp_override),
    .lockcfg       (lockcfg),
    .calcfg        (calcfg),
    .band          (band),
    .dac           (dac),
    .icp           (icp),
    .step          (step),
    .locked        (locked_ref),
    .alarm         (alarm),
    .search_done   (search_done),
    .win_hi        (win_hi_sync),
    .win_lo        (win_lo_sync),
    .lol_event     (lol_event),
    .ref_lost      (ref_lost_sync),
    .count_strobe  (count_strobe),
    .window_count  (window_count)
  );

  // Gate the pump and the lock flag from the feedback domain
  // These paths run without the reference, so they cannot wait for a reference edge.
  assign cp_en  = cp_en_ref && !pump_stop;
  assign locked = locked_ref && !ref_lost;

endmodule
