// Reference and feedback watchdogs

module ctrl_watchdog (
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic       fb,
  input  logic       rst_fb_n,
  input  logic       dn,
  input  logic       locked,
  input  logic [9:0] rising_sync,
  output logic       pump_stop,
  output logic       ref_lost,
  output logic       fb_stopped
);

  logic       armed;
  logic [1:0] ref_gray;
  logic [1:0] gray_sync;
  logic [1:0] gray_last;
  logic       ref_seen;
  logic [2:0] lost_count;
  logic [9:0] fb_previous;
  logic [3:0] stall;

  // Count reference edges in two-bit Gray code
  // A plain toggle would read as no edge whenever two reference edges fall in one fb period.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      ref_gray <= 2'b00;
    else
      ref_gray <= {ref_gray[0], ~ref_gray[1]};
  end

  // Arm the pump stop only while locked
  // Outside lock a DN-side phase error of over half an fb period is common and would hold the pump off.
  // locked is the reference-domain flag before ref_lost gates it, so a stopped reference leaves it set.
  ctrl_sync #(.WIDTH(1)) u_lock_sync (
    .clk   (fb),
    .rst_n (rst_fb_n),
    .d     (locked),
    .q     (armed)
  );

  // Stop the pump when dn is still high half an fb period after an fb edge
  // The rising fb edge starts the DN pulse, so dn is sampled on the falling edge to avoid racing it.
  // dn passes one flop only, because a second would let C1 drain for a further fb period.
  always_ff @(negedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n)
      pump_stop <= 1'b0;
    else
      pump_stop <= dn && armed;
  end

  // Watch for reference edges in the fb domain
  ctrl_sync #(.WIDTH(2)) u_gray_sync (
    .clk   (fb),
    .rst_n (rst_fb_n),
    .d     (ref_gray),
    .q     (gray_sync)
  );

  assign ref_seen = gray_sync != gray_last;

  // Flip ref_lost after 8 fb edges that contradict it
  // Clearing it takes 8 edges with the reference back, so the reference domain sees it on return.
  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      gray_last   <= 2'b00;
      lost_count  <= '0;
      ref_lost    <= 1'b0;
    end else begin
      gray_last   <= gray_sync;
      if (ref_seen == ref_lost) begin
        lost_count <= lost_count + 3'd1;
        if (lost_count == 3'd7)
          ref_lost <= ~ref_lost;
      end else begin
        lost_count <= '0;
      end
    end
  end

  // Flag a feedback counter that has not moved for 8 cycles
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      fb_previous <= '0;
      stall       <= '0;
    end else begin
      fb_previous <= rising_sync;
      if (rising_sync != fb_previous)
        stall <= '0;
      else if (stall != 4'd8)
        stall <= stall + 4'd1;
    end
  end

  assign fb_stopped = stall == 4'd8;

endmodule
