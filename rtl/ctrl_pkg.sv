// Controller constants

package ctrl_pkg;

  // Sequencer steps, as read from SEQ
  localparam logic [2:0] STEP_OFF     = 3'd0;
  localparam logic [2:0] STEP_START   = 3'd1;
  localparam logic [2:0] STEP_SEARCH  = 3'd2;
  localparam logic [2:0] STEP_GAIN    = 3'd3;
  localparam logic [2:0] STEP_RELEASE = 3'd4;
  localparam logic [2:0] STEP_ACQUIRE = 3'd5;
  localparam logic [2:0] STEP_LOCKED  = 3'd6;
  localparam logic [2:0] STEP_MANUAL  = 3'd7;

  // vctrl presets
  localparam logic [1:0] PRE_RELEASED = 2'b00;
  localparam logic [1:0] PRE_LOW      = 2'b01;
  localparam logic [1:0] PRE_MIDDLE   = 2'b10;
  localparam logic [1:0] PRE_HIGH     = 2'b11;

  // Register map
  localparam logic [3:0] ADDRESS_CTRL    = 4'd0;
  localparam logic [3:0] ADDRESS_BAND    = 4'd1;
  localparam logic [3:0] ADDRESS_DAC     = 4'd2;
  localparam logic [3:0] ADDRESS_ICP     = 4'd3;
  localparam logic [3:0] ADDRESS_STATUS  = 4'd4;
  localparam logic [3:0] ADDRESS_LOCKCFG = 4'd5;
  localparam logic [3:0] ADDRESS_CALCFG  = 4'd6;
  localparam logic [3:0] ADDRESS_COUNT   = 4'd7;
  localparam logic [3:0] ADDRESS_SEQ     = 4'd8;

  // Reset codes
  localparam logic [3:0] BAND_START = 4'd8;
  localparam logic [5:0] DAC_START  = 6'd32;
  localparam logic [4:0] ICP_START  = 5'd14;

endpackage
