// Lock and loss of lock

module ctrl_lock_detect
  import ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  step,
  input  logic [7:0]  lockcfg,
  input  logic        perr,
  input  logic        ref_lost,
  input  logic        fb_stopped,
  input  logic [11:0] count,
  output logic        locked,
  output logic        gained,
  output logic        lost,
  output logic        count_strobe,
  output logic [11:0] window_count
);

  logic [7:0]  clean_run;
  logic [2:0]  perr_run;
  logic [6:0]  window_phase;
  logic [11:0] window_start;

  logic        active;
  logic [7:0]  lock_length;
  logic [7:0]  clean_next;
  logic [2:0]  perr_next;
  logic        count_bad;

  assign active = step == STEP_ACQUIRE || step == STEP_LOCKED || step == STEP_MANUAL;

  // Count clean cycles towards lock
  assign lock_length = (lockcfg < 8'd8) ? 8'd8 : lockcfg;
  assign clean_next  = perr ? 8'd0 : ((clean_run == 8'hFF) ? clean_run : clean_run + 8'd1);
  assign gained      = active && !locked && clean_next >= lock_length;

  // Count back to back over 128 cycles while locked
  assign window_count = count - window_start;
  assign count_strobe = active && locked && window_phase == 7'd127;
  assign count_bad    = (window_count < 12'd510) || (window_count > 12'd514);

  // Judge loss of lock
  assign perr_next = perr ? ((perr_run == 3'd4) ? perr_run : perr_run + 3'd1) : 3'd0;
  assign lost      = active && locked
                  && (perr_next == 3'd4 || (count_strobe && count_bad) || fb_stopped || ref_lost);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked       <= 1'b0;
      clean_run    <= '0;
      perr_run     <= '0;
      window_phase <= '0;
      window_start <= '0;
    end else if (!active) begin
      locked       <= 1'b0;
      clean_run    <= '0;
      perr_run     <= '0;
      window_phase <= '0;
    end else if (!locked) begin
      clean_run <= clean_next;
      if (gained) begin
        locked       <= 1'b1;
        perr_run     <= '0;
        window_phase <= '0;
        window_start <= count;
      end
    end else begin
      perr_run     <= perr_next;
      window_phase <= window_phase + 7'd1;
      if (count_strobe)
        window_start <= count;
      if (lost) begin
        locked    <= 1'b0;
        clean_run <= '0;
      end
    end
  end

endmodule
