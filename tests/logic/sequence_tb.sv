// Controller sequence testbench

`timescale 1ps / 1ps

module sequence_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb;
  logic [1:0] state = 2'b00;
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

  logic       ref_run = 1'b1;
  logic       osc_run = 1'b1;
  logic       count_fault = 1'b0;
  int         perr_mode = 0;
  int         dn_mode = 0;
  int         seed = 7;
  int         dn_seed = 11;
  logic [3:0] read_addr = 4'd0;
  int         edges = 0;
  int         log_file;
  int         fb_file;

  assign fb = state[1];

  dulgyro_ctrl dut (
    .clk_ref, .rst_n, .fb, .state0(state[0]), .state1(state[1]), .dn, .perr, .win_hi, .win_lo,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .band, .dac, .icp, .pre, .cp_en, .bias_en,
    .dac_fast, .win_en, .div_rst_n, .locked, .alarm, .ref_lost
  );

  // Reference clock, rising edges at even picoseconds
  always begin
    #5000;
    if (ref_run || clk_ref)
      clk_ref = ~clk_ref;
  end

  // Oscillator f/8 and the divider's Johnson state, stepping at odd picoseconds
  // The loop is taken as locked at exactly 3.2 GHz whenever the pump runs.
  function automatic int tick_ps();
    real fraction, frequency;
    fraction = (pre == 2'b01) ? 0.4 : (pre == 2'b11) ? 0.6 : 0.5;
    if (dut.cp_en_ref)
      frequency = count_fault ? 3.232e9 : 3.2e9;
    else
      frequency = 4.26e9 - 0.125e9 * band + 0.825e9 * (fraction - 0.5) + 5.0e6 * (int'(dac) - 32);
    return 2 * $rtoi(4.0e12 / frequency + 0.5);
  endfunction

  initial begin
    #1001;
    forever begin
      if (div_rst_n && osc_run)
        case (state)
          2'b11:   state = 2'b10;
          2'b10:   state = 2'b00;
          2'b00:   state = 2'b01;
          default: state = 2'b11;
        endcase
      #(tick_ps());
    end
  end

  // Phase-error flag
  always @(negedge clk_ref) begin
    case (perr_mode)
      1:       perr <= ($urandom(seed) % 8) == 0;
      2:       perr <= 1'b1;
      default: perr <= 1'b0;
    endcase
    seed = seed + 1;
  end

  // Random DN levels, changing at even picoseconds and so never with an fb edge
  always @(negedge clk_ref) begin
    if (dn_mode == 1)
      dn <= ($urandom(dn_seed) % 2) == 0;
    dn_seed = dn_seed + 1;
  end

  // Log the reference edges
  always @(posedge clk_ref) begin
    logic       active, perr_level, win_hi_level, win_lo_level, lost_level, we_level;
    logic [1:0] state_level;
    logic [9:0] rising_level, falling_level, binary_level;
    logic [3:0] addr_level;
    logic [7:0] wdata_level;
    active        = dut.rst_ref_n;
    perr_level    = perr;
    win_hi_level  = win_hi;
    win_lo_level  = win_lo;
    lost_level    = ref_lost;
    state_level   = state;
    rising_level  = dut.u_counter.rising_gray;
    falling_level = dut.u_counter.falling_gray;
    binary_level  = dut.u_counter.rising_binary;
    addr_level    = reg_addr;
    wdata_level   = reg_wdata;
    we_level      = reg_we;
    #1;
    if (active) begin
      edges++;
      $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                perr_level, win_hi_level, win_lo_level, lost_level, state_level, rising_level,
                falling_level, binary_level, addr_level, wdata_level, we_level,
                band, dac, icp, pre, dut.cp_en_ref, bias_en, dac_fast, win_en, div_rst_n,
                dut.locked_ref, alarm, reg_rdata);
    end
  end

  // Log the feedback edges: the lock flag before a rising edge, dn before a falling one
  always @(posedge fb) begin
    logic       active, locked_level;
    logic [1:0] gray_level;
    active       = dut.rst_fb_n;
    locked_level = dut.locked_ref;
    gray_level   = dut.u_watchdog.ref_gray;
    #1;
    if (active)
      $fdisplay(fb_file, "R %0d %0d %0d %0d %0d %0d", locked_level, gray_level, dut.u_counter.rising_binary,
                dut.u_counter.falling_gray, dut.u_watchdog.pump_stop, ref_lost);
  end

  always @(negedge fb) begin
    logic active, dn_level;
    active   = dut.rst_fb_n;
    dn_level = dn;
    #1;
    if (active)
      $fdisplay(fb_file, "F %0d 0 %0d %0d %0d %0d", dn_level, dut.u_counter.rising_binary,
                dut.u_counter.falling_gray, dut.u_watchdog.pump_stop, ref_lost);
  end

  // Stimulus helpers
  task automatic tick(input int cycles);
    repeat (cycles) begin
      @(negedge clk_ref);
      reg_we   = 1'b0;
      reg_addr = read_addr;
      read_addr = read_addr + 4'd1;
    end
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    tick(1);
  endtask

  task automatic wait_step(input logic [2:0] step, input int limit);
    int waited;
    waited = 0;
    while (dut.step != step) begin
      tick(1);
      waited++;
      if (waited > limit) begin
        $display("FAIL: step %0d not reached in %0d cycles (at step %0d)", step, limit, dut.step);
        $fclose(log_file);
        $fclose(fb_file);
        $finish;
      end
    end
  endtask

  initial begin
    log_file = $fopen("reference_edges.txt", "w");
    fb_file  = $fopen("feedback_edges.txt", "w");

    // Reset and cold start
    #100 rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    wait_step(3'd5, 3000);
    perr_mode = 1;
    dn_mode   = 1;
    tick(150);
    perr_mode = 0;
    wait_step(3'd6, 500);
    $display("cold start locked at edge %0d, band %0d, icp %0d", edges, band, icp);

    // Random DN while locked, then quiet
    tick(200);
    dn_mode = 0;
    @(negedge clk_ref);
    dn = 1'b0;
    $display("random dn done at edge %0d", edges);

    // Drift steps both ways
    write(4'd6, 8'd5);
    tick(300);
    win_hi = 1'b1;
    tick(2000);
    win_hi = 1'b0;
    tick(300);
    win_lo = 1'b1;
    tick(1000);
    win_lo = 1'b0;
    $display("drift steps done, dac %0d", dac);

    // Drive the DAC to its top and raise the alarm
    write(4'd5, 8'd3);
    win_hi = 1'b1;
    tick(8000);
    $display("drift at top, dac %0d, alarm %0d", dac, alarm);
    win_hi = 1'b0;
    tick(20);

    // Lose lock on perr and relock
    perr_mode = 2;
    tick(4);
    perr_mode = 0;
    wait_step(3'd1, 10);
    wait_step(3'd6, 3000);
    write(4'd4, 8'h02);
    $display("relocked after perr at edge %0d", edges);

    // Lose lock on the count
    count_fault = 1'b1;
    wait_step(3'd1, 300);
    count_fault = 1'b0;
    $display("lost lock on a count of %0d", dut.u_regs.count_value + 384);
    wait_step(3'd6, 3000);

    // Stop the feedback clock
    osc_run = 1'b0;
    tick(20);
    osc_run = 1'b1;
    wait_step(3'd6, 3000);
    $display("relocked after a stopped fb at edge %0d", edges);

    // Stop the reference for 2 us
    @(negedge clk_ref);
    ref_run = 1'b0;
    dn = 1'b1;
    #2000000;
    ref_run = 1'b1;
    @(posedge clk_ref);
    dn = 1'b0;
    tick(10);
    $display("reference back, ref_lost %0d, status %0h", ref_lost, dut.u_regs.status);
    wait_step(3'd6, 3000);
    write(4'd4, 8'h0A);

    // Without relock, lose lock, then time out in acquisition
    write(4'd0, 8'h03);
    perr_mode = 2;
    tick(4);
    perr_mode = 0;
    wait_step(3'd5, 10);
    wait_step(3'd6, 100);
    perr_mode = 2;
    tick(4200);
    perr_mode = 0;
    wait_step(3'd6, 100);
    $display("relock off: locked again at edge %0d", edges);

    // Overrides and manual mode
    write(4'd1, 8'h85);
    write(4'd2, 8'h9A);
    write(4'd3, 8'h83);
    tick(10);
    write(4'd0, 8'h0B);
    tick(300);
    perr_mode = 2;
    tick(5);
    perr_mode = 0;
    tick(100);
    write(4'd0, 8'h07);
    wait_step(3'd6, 1000);
    $display("overrides locked at edge %0d", edges);

    // Off, then a start without gain calibration
    write(4'd0, 8'h00);
    tick(50);
    write(4'd1, 8'h05);
    write(4'd2, 8'h20);
    write(4'd3, 8'h0E);
    write(4'd0, 8'h07);
    wait_step(3'd6, 1000);
    write(4'd3, 8'h4E);
    write(4'd0, 8'h00);
    tick(5);
    write(4'd0, 8'h07);
    wait_step(3'd6, 3000);
    tick(300);

    $display("sequence done, %0d reference edges", edges);
    $fclose(log_file);
    $fclose(fb_file);
    $finish;
  end

endmodule
