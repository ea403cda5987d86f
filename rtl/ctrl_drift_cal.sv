// Drift calibration

module ctrl_drift_cal
  import ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] step,
  input  logic       cal_enable,
  input  logic       dac_override,
  input  logic [7:0] calcfg,
  input  logic       win_hi,
  input  logic       win_lo,
  output logic [5:0] dac_auto,
  output logic       alarm
);

  logic [11:0] wait_count;

  logic        active;
  logic [7:0]  wait_steps;
  logic [11:0] wait_length;
  logic        expired;
  logic        step_up;
  logic        step_down;
  logic        at_limit;
  logic        alarm_set;

  // Step the DAC up when vctrl is high, because a higher code raises f
  assign step_up   = win_hi;
  assign step_down = win_lo;

  assign active      = step == STEP_LOCKED && cal_enable && !dac_override;
  assign wait_steps  = (calcfg < 8'd16) ? 8'd16 : calcfg;
  assign wait_length = {wait_steps, 4'd0};
  assign expired     = wait_count >= wait_length;

  // Raise the alarm when the needed step is not there
  assign at_limit  = step_up ? dac_auto == 6'd63 : step_down && dac_auto == 6'd0;
  assign alarm_set = active && expired && at_limit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac_auto   <= DAC_START;
      wait_count <= '0;
    end else begin
      if (step == STEP_START)
        dac_auto <= DAC_START;

      if (!active) begin
        wait_count <= '0;
      end else if (!expired) begin
        wait_count <= wait_count + 12'd1;
      end else if ((step_up || step_down) && !at_limit) begin
        dac_auto   <= step_up ? dac_auto + 6'd1 : dac_auto - 6'd1;
        wait_count <= '0;
      end
    end
  end

  // Hold the alarm until both window flags clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      alarm <= 1'b0;
    else if (!win_hi && !win_lo)
      alarm <= 1'b0;
    else if (alarm_set)
      alarm <= 1'b1;
  end

endmodule
