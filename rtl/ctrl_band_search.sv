// Band search

module ctrl_band_search
  import ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  step,
  input  logic        step_first,
  input  logic        band_override,
  input  logic [11:0] count,
  output logic [3:0]  band_auto,
  output logic        done,
  output logic        search_done
);

  localparam logic [1:0] IDLE      = 2'd0;
  localparam logic [1:0] WAITING   = 2'd1;
  localparam logic [1:0] COUNTING  = 2'd2;
  localparam logic [1:0] NEIGHBOUR = 2'd3;

  localparam logic [11:0] TARGET = 12'd256;

  logic [1:0]  state;
  logic [5:0]  phase;
  logic [11:0] start_read;
  logic [3:0]  trial_mask;
  logic [3:0]  result;
  logic [11:0] pass_count;
  logic [11:0] fail_count;
  logic        passed;
  logic        failed;

  logic [11:0] measured;
  logic        keep;
  logic [3:0]  result_next;
  logic        slower_nearer;

  // Judge the trial that ends now
  // A higher code runs slower, so a count of 256 or more keeps the trial bit.
  assign measured    = count - start_read;
  assign keep        = measured >= TARGET;
  assign result_next = keep ? band_auto : result;

  // Compare the last failed trial (the result plus one) with the result
  assign slower_nearer = (TARGET - fail_count) < (pass_count - TARGET);

  assign done = (step == STEP_SEARCH)
             && ((step_first && band_override) || (!step_first && state == NEIGHBOUR));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      phase       <= '0;
      start_read  <= '0;
      trial_mask  <= '0;
      result      <= '0;
      pass_count  <= '0;
      fail_count  <= '0;
      passed      <= 1'b0;
      failed      <= 1'b0;
      band_auto   <= BAND_START;
      search_done <= 1'b0;
    end else begin
      if (step == STEP_OFF || step == STEP_START || step == STEP_MANUAL)
        search_done <= 1'b0;
      else if (done)
        search_done <= 1'b1;

      if (step != STEP_SEARCH) begin
        state <= IDLE;
        if (step == STEP_START)
          band_auto <= BAND_START;
      end else if (step_first) begin
        state <= IDLE;
        if (!band_override) begin
          state      <= WAITING;
          phase      <= '0;
          band_auto  <= BAND_START;
          trial_mask <= 4'b1000;
          result     <= '0;
          passed     <= 1'b0;
          failed     <= 1'b0;
        end
      end else begin
        case (state)
          WAITING: begin
            if (phase == 6'd31) begin
              start_read <= count;
              phase      <= '0;
              state      <= COUNTING;
            end else begin
              phase <= phase + 6'd1;
            end
          end

          COUNTING: begin
            if (phase == 6'd63) begin
              if (keep) begin
                pass_count <= measured;
                passed     <= 1'b1;
              end else begin
                fail_count <= measured;
                failed     <= 1'b1;
              end
              result <= result_next;
              phase  <= '0;

              // Try the next bit, or band 0 when no trial has passed
              if (trial_mask > 4'b0001) begin
                trial_mask <= trial_mask >> 1;
                band_auto  <= result_next | (trial_mask >> 1);
                state      <= WAITING;
              end else if (trial_mask == 4'b0001 && !(passed || keep)) begin
                trial_mask <= '0;
                band_auto  <= '0;
                state      <= WAITING;
              end else begin
                state <= NEIGHBOUR;
              end
            end else begin
              phase <= phase + 6'd1;
            end
          end

          NEIGHBOUR: begin
            state <= IDLE;
            if (passed && failed && slower_nearer)
              band_auto <= result + 4'd1;
            else
              band_auto <= result;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
