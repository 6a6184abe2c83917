module lockdet #(
  parameter int LOCK_RUN     = 16,
  parameter int RANGE_RUN    = 4,
  parameter int IGNORE_READS = 64,
  parameter int MASK_AFTER   = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic win,
  input  logic vlow,
  input  logic vhigh,
  input  logic blank,
  input  logic window_clear,
  input  logic ignore_start,
  output logic window_held,
  output logic win_fault,
  output logic range_fault
);

  // A read reaches the second synchroniser two cycles after its own cycle, and the first
  // comparison after div_rst falls comes one cycle later than the fall.
  localparam int READ_DELAY    = 3;
  localparam int RELEASE_DELAY = 1;
  localparam int HISTORY       = READ_DELAY + MASK_AFTER;

  logic [2:0]         stale;
  logic [6:0]         ignore;
  logic [4:0]         run;
  logic [2:0]         outside;
  logic [HISTORY-1:0] blanked;
  logic               masked;
  logic               beyond;

  // reads whose own pulse or one of the MASK_AFTER pulses before it was blanked
  assign masked = |blanked[HISTORY-1:READ_DELAY-1];

  // A single read past a threshold can be pump ripple on vctrl at a large phase error, which
  // acquisition starts with, so range_fault needs RANGE_RUN reads in a row.
  assign beyond      = (vlow || vhigh) && stale == 0;
  assign window_held = run == 5'(LOCK_RUN);
  assign win_fault   = win && stale == 0 && ignore == 0 && !masked;
  assign range_fault = beyond && outside == 3'(RANGE_RUN - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stale   <= '0;
      ignore  <= '0;
      run     <= '0;
      outside <= '0;
      blanked <= '0;
    end else begin
      blanked <= {blanked[HISTORY-2:0], blank};

      if (window_clear) stale <= 3'(READ_DELAY + RELEASE_DELAY);
      else if (stale != 0) stale <= stale - 3'd1;

      if (ignore_start) ignore <= 7'(IGNORE_READS + READ_DELAY);
      else if (ignore != 0) ignore <= ignore - 7'd1;

      if (window_clear || stale != 0 || win || masked) run <= '0;
      else if (!window_held) run <= run + 5'd1;

      if (window_clear || !beyond) outside <= '0;
      else if (outside != 3'(RANGE_RUN - 1)) outside <= outside + 3'd1;
    end
  end

endmodule
