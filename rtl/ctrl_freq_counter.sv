// Feedback counter and its read

module ctrl_freq_counter (
  input  logic        fb,
  input  logic        rst_fb_n,
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        state0,
  input  logic        state1,
  output logic [11:0] count,
  output logic [9:0]  rising_sync
);

  logic [9:0] rising_binary;
  logic [9:0] rising_next;
  logic [9:0] rising_gray;
  logic [9:0] falling_gray;
  logic [9:0] falling_sync;
  logic [1:0] state_sync;
  logic [9:0] rising_read;
  logic [9:0] falling_read;

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // Step the Gray counter on the rising fb edge
  assign rising_next = rising_binary + 10'd1;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      rising_binary <= '0;
      rising_gray   <= '0;
    end else begin
      rising_binary <= rising_next;
      rising_gray   <= rising_next ^ (rising_next >> 1);
    end
  end

  // Copy it on the falling edge
  always_ff @(negedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n)
      falling_gray <= '0;
    else
      falling_gray <= rising_gray;
  end

  // Sample both copies and the divider state together
  ctrl_sync #(.WIDTH(22)) u_sync (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     ({state1, state0, rising_gray, falling_gray}),
    .q     ({state_sync, rising_sync, falling_sync})
  );

  // Read the copy that was not changing
  // In state 11 the rising counter has just stepped, so the falling copy is one behind.
  assign rising_read  = gray_to_binary(rising_sync);
  assign falling_read = gray_to_binary(falling_sync);

  always_comb begin
    case (state_sync)
      2'b11:   count = {falling_read + 10'd1, 2'd0};
      2'b10:   count = {rising_read, 2'd1};
      2'b00:   count = {rising_read, 2'd2};
      default: count = {falling_read, 2'd3};
    endcase
  end

endmodule
