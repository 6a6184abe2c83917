module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,

  input  logic [4:0] band,
  input  logic [6:0] trim,
  input  logic       trim_valid,
  input  logic [3:0] icp,
  input  logic       lock,
  input  logic       cal_err,
  input  logic [1:0] cause,
  input  logic [2:0] state,

  output logic       enable,
  output logic       realign_allowed,
  output logic       auto_band,
  output logic       auto_trim,
  output logic       auto_icp,
  output logic [4:0] ratio,
  output logic       ratio_changed,
  output logic [4:0] band_force,
  output logic [6:0] trim_force,
  output logic [3:0] icp_force
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_RATIO  = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_TRIM   = 3'd3;
  localparam logic [2:0] ADDR_ICP    = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;

  logic ratio_ok;
  logic ratio_err;
  assign ratio_ok = cfg_wdata >= 8'd8 && cfg_wdata <= 8'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      realign_allowed <= 1'b1;
      auto_band       <= 1'b1;
      auto_trim       <= 1'b1;
      auto_icp        <= 1'b1;
      ratio           <= 5'd16;
      ratio_changed   <= 1'b0;
      ratio_err       <= 1'b0;
      band_force      <= 5'd16;
      trim_force      <= 7'd64;
      icp_force       <= 4'd8;
    end else begin
      ratio_changed <= 1'b0;
      if (cfg_we) begin
        case (cfg_addr)
          ADDR_CTRL: begin
            enable          <= cfg_wdata[0];
            realign_allowed <= cfg_wdata[1];
            auto_band       <= cfg_wdata[2];
            auto_trim       <= cfg_wdata[3];
            auto_icp        <= cfg_wdata[4];
          end
          ADDR_RATIO: begin
            if (ratio_ok) begin
              ratio         <= cfg_wdata[4:0];
              ratio_changed <= cfg_wdata[4:0] != ratio;
              ratio_err     <= 1'b0;
            end else begin
              ratio_err <= 1'b1;
            end
          end
          ADDR_BAND: band_force <= cfg_wdata[4:0];
          ADDR_TRIM: trim_force <= cfg_wdata[6:0];
          ADDR_ICP:  icp_force  <= cfg_wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (cfg_addr)
      ADDR_CTRL:   cfg_rdata = {3'b000, auto_icp, auto_trim, auto_band, realign_allowed, enable};
      ADDR_RATIO:  cfg_rdata = {3'b000, ratio};
      ADDR_BAND:   cfg_rdata = {3'b000, band};
      ADDR_TRIM:   cfg_rdata = {trim_valid, trim};
      ADDR_ICP:    cfg_rdata = {4'b0000, icp};
      ADDR_STATUS: cfg_rdata = {state, ratio_err, cause, cal_err, lock};
      default:     cfg_rdata = 8'h00;
    endcase
  end

endmodule
