// Controller reset testbench

`timescale 1ps / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 33;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] state = 2'b00;
  logic       fb;
  logic       dn = 1'b0;
  logic       perr = 1'b0;
  logic       win_hi = 1'b0;
  logic       win_lo = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [5:0] dac;
  logic [4:0] icp;
  logic [1:0] pre;
  logic       cp_en, bias_en, dac_fast, win_en, div_rst_n, locked, alarm, ref_lost;

  logic [OUTPUT_BITS-1:0] unknown = '0;

  assign fb = state[1];

  dulgyro_ctrl dut (
    .clk_ref, .rst_n, .fb, .state0(state[0]), .state1(state[1]), .dn, .perr, .win_hi, .win_lo,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .band, .dac, .icp, .pre, .cp_en, .bias_en,
    .dac_fast, .win_en, .div_rst_n, .locked, .alarm, .ref_lost
  );

  // Reference at 100 MHz
  always #5000 clk_ref = ~clk_ref;

  // Divider state at 400 MHz, free-running so that fb toggles through reset
  always #2501 begin
    case (state)
      2'b11:   state = 2'b10;
      2'b10:   state = 2'b00;
      2'b00:   state = 2'b01;
      default: state = 2'b11;
    endcase
  end

  // Mark every unknown output bit, reading each register address
  task automatic check(input string label);
    logic [OUTPUT_BITS-1:0] seen;
    seen = '0;
    for (int address = 0; address < 16; address++) begin
      @(negedge clk_ref);
      reg_addr = 4'(address);
      #1000;
      for (int i = 0; i < 8; i++)
        seen[25 + i] = seen[25 + i] | $isunknown(reg_rdata[i]);
    end
    for (int i = 0; i < 4; i++) seen[i]      = $isunknown(band[i]);
    for (int i = 0; i < 6; i++) seen[4 + i]  = $isunknown(dac[i]);
    for (int i = 0; i < 5; i++) seen[10 + i] = $isunknown(icp[i]);
    for (int i = 0; i < 2; i++) seen[15 + i] = $isunknown(pre[i]);
    seen[17] = $isunknown(cp_en);
    seen[18] = $isunknown(bias_en);
    seen[19] = $isunknown(dac_fast);
    seen[20] = $isunknown(win_en);
    seen[21] = $isunknown(div_rst_n);
    seen[22] = $isunknown(locked);
    seen[23] = $isunknown(alarm);
    seen[24] = $isunknown(ref_lost);
    unknown = unknown | seen;
    $display("%s: %0d unknown output bits (band %b dac %b icp %b pre %b cp_en %b locked %b ref_lost %b)",
             label, $countones(seen), band, dac, icp, pre, cp_en, locked, ref_lost);
  endtask

  initial begin
    // Assert reset with both clocks running
    #20000 rst_n = 1'b0;
    $display("reset asserted");
    repeat (10) @(posedge clk_ref);
    check("in reset");

    // Release it and check again
    @(negedge clk_ref);
    rst_n = 1'b1;
    $display("reset released");
    repeat (4) @(posedge clk_ref);
    check("4 cycles after release");
    repeat (200) @(posedge clk_ref);
    check("220 cycles after release");

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
