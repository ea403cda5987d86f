// Loop gain calibration

module ctrl_gain_cal
  import ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  step,
  input  logic        step_first,
  input  logic        skip,
  input  logic [4:0]  icp_value,
  input  logic [11:0] count,
  output logic [4:0]  icp_auto,
  output logic [1:0]  pre_request,
  output logic        done
);

  localparam logic [2:0] IDLE       = 3'd0;
  localparam logic [2:0] LOW_WAIT   = 3'd1;
  localparam logic [2:0] LOW_COUNT  = 3'd2;
  localparam logic [2:0] HIGH_WAIT  = 3'd3;
  localparam logic [2:0] HIGH_COUNT = 3'd4;
  localparam logic [2:0] PICK       = 3'd5;

  localparam logic signed [19:0] TARGET = 20'sd2640;
  // Wait after each preset step before its count: 2 us, about three time constants of the preset's
  // drive through the loop filter (0.63 us at typical, 0.86 us at slow), so that each count sees a
  // settled vctrl. A 32-cycle wait cut the count difference by 15% and set Icp 15% high.
  localparam logic [8:0] PRESET_WAIT = 9'd200;

  logic [2:0]         state;
  logic [8:0]         phase;
  logic [11:0]        start_read;
  logic [11:0]        count_low;
  logic signed [12:0] difference;
  logic signed [19:0] product;
  logic [4:0]         code;
  logic [4:0]         best_code;
  logic [18:0]        best_error;

  logic [11:0]        measured;
  logic signed [12:0] difference_next;
  logic signed [19:0] offset;
  logic [18:0]        error;
  logic               better;

  assign measured        = count - start_read;
  assign difference_next = $signed({1'b0, measured}) - $signed({1'b0, count_low});

  // Walk (20 + code) D across the 32 codes, one a cycle
  // The walk replaces a divider, and the strict compare keeps the lower code on a tie.
  assign offset = product - TARGET;
  assign error  = offset[19] ? 19'(-offset) : offset[18:0];
  assign better = error < best_error;

  assign done = (step == STEP_GAIN)
             && ((step_first && skip) || (!step_first && state == PICK && code == 5'd31));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      phase       <= '0;
      start_read  <= '0;
      count_low   <= '0;
      difference  <= '0;
      product     <= '0;
      code        <= '0;
      best_code   <= '0;
      best_error  <= '1;
      icp_auto    <= ICP_START;
      pre_request <= PRE_MIDDLE;
    end else if (step != STEP_GAIN) begin
      state       <= IDLE;
      pre_request <= PRE_MIDDLE;
    end else if (step_first) begin
      if (!skip) begin
        state       <= LOW_WAIT;
        phase       <= '0;
        pre_request <= PRE_LOW;
      end
    end else begin
      case (state)
        LOW_WAIT, HIGH_WAIT: begin
          if (phase == PRESET_WAIT - 9'd1) begin
            start_read <= count;
            phase      <= '0;
            state      <= state + 3'd1;
          end else begin
            phase <= phase + 9'd1;
          end
        end

        LOW_COUNT: begin
          if (phase == 9'd383) begin
            count_low   <= measured;
            phase       <= '0;
            pre_request <= PRE_HIGH;
            state       <= HIGH_WAIT;
          end else begin
            phase <= phase + 9'd1;
          end
        end

        HIGH_COUNT: begin
          if (phase == 9'd383) begin
            difference  <= difference_next;
            product     <= 20'(difference_next * 20);
            code        <= '0;
            best_code   <= '0;
            best_error  <= '1;
            pre_request <= PRE_MIDDLE;
            state       <= PICK;
          end else begin
            phase <= phase + 9'd1;
          end
        end

        PICK: begin
          if (better) begin
            best_error <= error;
            best_code  <= code;
          end
          product <= product + 20'(difference);
          code    <= code + 5'd1;

          // Keep the register's code when the count shows no gain
          if (code == 5'd31) begin
            state <= IDLE;
            if (difference <= 0)
              icp_auto <= icp_value;
            else
              icp_auto <= better ? code : best_code;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
