`include "icp_table.svh"

module dectile_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  input  logic       sign,
  input  logic       win,
  input  logic       vlow,
  input  logic       vhigh,
  output logic       en,
  output logic [4:0] band,
  output logic [4:0] nsel,
  output logic [6:0] trim,
  output logic [3:0] icp,
  output logic [1:0] vsel,
  output logic       ra_en,
  output logic       hold,
  output logic       acq,
  output logic       cp_en,
  output logic       div_rst,
  output logic       lock,
  output logic       cal_err
);

  logic       enable, realign_allowed, auto_band, auto_trim, auto_icp;
  logic [4:0] ratio, band_force, search_band;
  logic [6:0] trim_force, trim_code;
  logic [3:0] icp_force;
  logic       ratio_changed;
  logic [2:0] state;
  logic [1:0] cause;
  logic       realign;
  logic       search_start, search_skip, search_stop, search_done;
  logic       trim_start, trim_stop, trim_clear, trim_done, trim_fail, trim_valid, blank, pump_hold;
  logic       pump_on;
  logic       window_clear, ignore_start, window_held, win_fault, range_fault;

  // two flip-flops on the reads, which signdet and vwin retime on the falling edge
  logic [3:0] reads_meta, reads;
  logic       sign_s, win_s, vlow_s, vhigh_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reads_meta <= '0;
      reads      <= '0;
    end else begin
      reads_meta <= {sign, win, vlow, vhigh};
      reads      <= reads_meta;
    end
  end

  assign {sign_s, win_s, vlow_s, vhigh_s} = reads;

  regs u_regs (
    .clk, .rst_n, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata,
    .band, .trim, .trim_valid, .icp, .lock, .cal_err, .cause, .state,
    .enable, .realign_allowed, .auto_band, .auto_trim, .auto_icp,
    .ratio, .ratio_changed, .band_force, .trim_force, .icp_force
  );

  sequencer u_sequencer (
    .clk, .rst_n,
    .enable, .realign_allowed, .auto_band, .auto_trim, .ratio_changed,
    .search_done, .trim_done, .trim_fail, .trim_valid,
    .window_held, .win_fault, .range_fault,
    .state, .en, .hold, .vsel, .cp_en(pump_on), .acq, .realign, .lock, .cal_err, .cause,
    .search_start, .search_skip, .search_stop,
    .trim_start, .trim_stop, .trim_clear,
    .window_clear, .ignore_start
  );

  bandsearch u_bandsearch (
    .clk, .rst_n,
    .start(search_start), .skip(search_skip), .stop(search_stop), .sign(sign_s),
    .band(search_band), .div_rst, .done(search_done)
  );

  trimloop u_trimloop (
    .clk, .rst_n,
    .start(trim_start), .stop(trim_stop), .clear(trim_clear), .sign(sign_s),
    .code(trim_code), .blank, .pump_hold, .valid(trim_valid), .done(trim_done), .fail(trim_fail)
  );

  lockdet u_lockdet (
    .clk, .rst_n,
    .win(win_s), .vlow(vlow_s), .vhigh(vhigh_s), .blank,
    .window_clear, .ignore_start,
    .window_held, .win_fault, .range_fault
  );

  // codes and controls
  assign nsel  = ratio;
  assign band  = auto_band ? search_band : band_force;
  assign trim  = auto_trim ? trim_code : trim_force;
  assign icp   = !auto_icp ? icp_force
               : acq       ? icp_acq_lookup(ratio, band)
               :             icp_lookup(ratio, band);
  assign ra_en = realign && !blank;
  assign cp_en = pump_on && !pump_hold;

endmodule
