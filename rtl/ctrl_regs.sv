// Register block

module ctrl_regs
  import ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic        enable,
  output logic        cal_enable,
  output logic        relock_enable,
  output logic        manual,
  output logic [3:0]  band_value,
  output logic        band_override,
  output logic [5:0]  dac_value,
  output logic        dac_override,
  output logic [4:0]  icp_value,
  output logic        icp_cal,
  output logic        icp_override,
  output logic [7:0]  lockcfg,
  output logic [7:0]  calcfg,
  input  logic [3:0]  band,
  input  logic [5:0]  dac,
  input  logic [4:0]  icp,
  input  logic [2:0]  step,
  input  logic        locked,
  input  logic        alarm,
  input  logic        search_done,
  input  logic        win_hi,
  input  logic        win_lo,
  input  logic        lol_event,
  input  logic        ref_lost,
  input  logic        count_strobe,
  input  logic [11:0] window_count
);

  logic       lol_sticky;
  logic       ref_lost_sticky;
  logic [7:0] count_value;
  logic       status_write;
  logic [7:0] status;

  assign status_write = reg_we && reg_addr == ADDRESS_STATUS;

  // Write the control registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {manual, relock_enable, cal_enable, enable} <= 4'b0111;
      band_value    <= BAND_START;
      band_override <= 1'b0;
      dac_value     <= DAC_START;
      dac_override  <= 1'b0;
      icp_value     <= ICP_START;
      icp_cal       <= 1'b1;
      icp_override  <= 1'b0;
      lockcfg       <= 8'd64;
      calcfg        <= 8'd16;
    end else if (reg_we) begin
      case (reg_addr)
        ADDRESS_CTRL: {manual, relock_enable, cal_enable, enable} <= reg_wdata[3:0];
        ADDRESS_BAND: begin
          band_value    <= reg_wdata[3:0];
          band_override <= reg_wdata[7];
        end
        ADDRESS_DAC: begin
          dac_value    <= reg_wdata[5:0];
          dac_override <= reg_wdata[7];
        end
        ADDRESS_ICP: begin
          icp_value    <= reg_wdata[4:0];
          icp_cal      <= reg_wdata[6];
          icp_override <= reg_wdata[7];
        end
        ADDRESS_LOCKCFG: lockcfg <= reg_wdata;
        ADDRESS_CALCFG:  calcfg <= reg_wdata;
        default: ;
      endcase
    end
  end

  // Hold the sticky flags, a new event winning over a clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol_sticky      <= 1'b0;
      ref_lost_sticky <= 1'b0;
    end else begin
      lol_sticky      <= lol_event || (lol_sticky && !(status_write && reg_wdata[1]));
      ref_lost_sticky <= ref_lost || (ref_lost_sticky && !(status_write && reg_wdata[3]));
    end
  end

  // Keep the last lock count, offset by 384 and limited to a byte
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count_value <= '0;
    else if (count_strobe) begin
      if (window_count < 12'd384)
        count_value <= '0;
      else if (window_count > 12'd639)
        count_value <= 8'd255;
      else
        count_value <= 8'(window_count - 12'd384);
    end
  end

  // Read back
  assign status = {1'b0, win_lo, win_hi, search_done, ref_lost_sticky, alarm, lol_sticky, locked};

  always_comb begin
    case (reg_addr)
      ADDRESS_CTRL:    reg_rdata = {4'd0, manual, relock_enable, cal_enable, enable};
      ADDRESS_BAND:    reg_rdata = {band_override, 3'd0, band};
      ADDRESS_DAC:     reg_rdata = {dac_override, 1'b0, dac};
      ADDRESS_ICP:     reg_rdata = {icp_override, icp_cal, 1'b0, icp};
      ADDRESS_STATUS:  reg_rdata = status;
      ADDRESS_LOCKCFG: reg_rdata = lockcfg;
      ADDRESS_CALCFG:  reg_rdata = calcfg;
      ADDRESS_COUNT:   reg_rdata = count_value;
      ADDRESS_SEQ:     reg_rdata = {5'd0, step};
      default:         reg_rdata = 8'd0;
    endcase
  end

endmodule
