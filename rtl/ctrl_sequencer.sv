// Start-up sequencer

module ctrl_sequencer
  import ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       relock_enable,
  input  logic       search_done,
  input  logic       gain_done,
  input  logic       gained,
  input  logic       lost,
  input  logic [3:0] band_value,
  input  logic       band_override,
  input  logic [3:0] band_auto,
  input  logic [5:0] dac_value,
  input  logic       dac_override,
  input  logic [5:0] dac_auto,
  input  logic [4:0] icp_value,
  input  logic       icp_fixed,
  input  logic [4:0] icp_auto,
  input  logic [1:0] pre_request,
  output logic [2:0] step,
  output logic       step_first,
  output logic       lol_event,
  output logic [3:0] band,
  output logic [5:0] dac,
  output logic [4:0] icp,
  output logic [1:0] pre,
  output logic       cp_en,
  output logic       bias_en,
  output logic       dac_fast,
  output logic       win_en,
  output logic       div_rst_n
);

  logic [11:0] timer;
  logic [2:0]  step_next;
  logic        timeout;
  logic        restart;
  logic        starting;

  assign step_first = timer == 12'd0;
  assign timeout    = step == STEP_ACQUIRE && !gained && timer == 12'd4095;
  assign lol_event  = lost || timeout;

  // Choose the next step
  always_comb begin
    step_next = step;
    if (!enable) begin
      step_next = STEP_OFF;
    end else if (manual) begin
      step_next = STEP_MANUAL;
    end else begin
      case (step)
        STEP_OFF, STEP_MANUAL: step_next = STEP_START;
        STEP_START:   if (timer == 12'd99) step_next = STEP_SEARCH;
        STEP_SEARCH:  if (search_done) step_next = STEP_GAIN;
        STEP_GAIN:    if (gain_done) step_next = STEP_RELEASE;
        STEP_RELEASE: if (timer == 12'd31) step_next = STEP_ACQUIRE;
        STEP_ACQUIRE: begin
          if (gained)
            step_next = STEP_LOCKED;
          else if (timeout)
            step_next = relock_enable ? STEP_START : STEP_ACQUIRE;
        end
        default: if (lost) step_next = relock_enable ? STEP_START : STEP_ACQUIRE;
      endcase
    end
  end

  // Restart the timer on every entry, a timed-out acquisition included
  assign restart = step_next != step || timeout;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step  <= STEP_OFF;
      timer <= '0;
    end else begin
      step <= step_next;
      if (restart)
        timer <= '0;
      else if (timer != 12'd4095)
        timer <= timer + 12'd1;
    end
  end

  // Register every analog control
  // Start drives the start codes directly, so they arrive with dac_fast and not a cycle after it.
  assign starting = step == STEP_START;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band      <= BAND_START;
      dac       <= DAC_START;
      icp       <= ICP_START;
      pre       <= PRE_RELEASED;
      cp_en     <= 1'b0;
      bias_en   <= 1'b0;
      dac_fast  <= 1'b0;
      win_en    <= 1'b0;
      div_rst_n <= 1'b0;
    end else begin
      band      <= (band_override || manual) ? band_value : starting ? BAND_START : band_auto;
      dac       <= (dac_override || manual) ? dac_value : starting ? DAC_START : dac_auto;
      icp       <= (icp_fixed || manual) ? icp_value : icp_auto;
      bias_en   <= step != STEP_OFF;
      win_en    <= step != STEP_OFF;
      div_rst_n <= step != STEP_OFF;
      dac_fast  <= step == STEP_START;
      cp_en     <= step == STEP_ACQUIRE || step == STEP_LOCKED || step == STEP_MANUAL;
      case (step)
        STEP_START, STEP_SEARCH, STEP_RELEASE: pre <= PRE_MIDDLE;
        STEP_GAIN: pre <= pre_request;
        default:   pre <= PRE_RELEASED;
      endcase
    end
  end

endmodule
