module sequencer #(
  parameter int BIAS_CYCLES     = 320,
  parameter int ACQ_TIMEOUT     = 256,
  parameter int REALIGN_SETTLE  = 16,
  parameter int FALLBACK_LEAD   = 4,
  parameter int IGNORE_READS    = 64
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       realign_allowed,
  input  logic       auto_band,
  input  logic       auto_trim,
  input  logic       ratio_changed,

  input  logic       search_done,
  input  logic       trim_done,
  input  logic       trim_fail,
  input  logic       trim_valid,
  input  logic       window_held,
  input  logic       win_fault,
  input  logic       range_fault,

  output logic [2:0] state,
  output logic       en,
  output logic       hold,
  output logic [1:0] vsel,
  output logic       cp_en,
  output logic       acq,
  output logic       realign,
  output logic       lock,
  output logic       cal_err,
  output logic [1:0] cause,

  output logic       search_start,
  output logic       search_skip,
  output logic       search_stop,
  output logic       trim_start,
  output logic       trim_stop,
  output logic       trim_clear,
  output logic       window_clear,
  output logic       ignore_start
);

  localparam logic [2:0] OFF      = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] SEARCH   = 3'd2;
  localparam logic [2:0] ACQUIRE  = 3'd3;
  localparam logic [2:0] TRIM     = 3'd4;
  localparam logic [2:0] LOCKED   = 3'd5;
  localparam logic [2:0] FALLBACK = 3'd6;
  localparam logic [2:0] FAIL     = 3'd7;

  localparam logic [1:0] CAUSE_NONE    = 2'd0;
  localparam logic [1:0] CAUSE_TIMEOUT = 2'd1;
  localparam logic [1:0] CAUSE_RANGE   = 2'd2;
  localparam logic [1:0] CAUSE_TRIM    = 2'd3;

  // lock rises once the reads that lockdet ignores have passed the synchronisers
  localparam int READ_DELAY = 3;

  localparam logic [1:0] VSEL_SEARCH = 2'd1;
  localparam logic [1:0] VSEL_MIDDLE = 2'd2;

  logic [2:0] next;
  logic [8:0] count;
  logic       count_done;
  logic       realigning;
  logic       realign_blocked;
  logic       trim_running;
  logic       released;
  logic       trim_needed;
  logic       can_realign;
  logic       lost;

  assign count_done  = count == 0;
  assign trim_needed = auto_trim && !trim_valid;
  assign can_realign = realign_allowed && !realign_blocked;

  // Win is not used while a trim search moves the kick by up to half the trim range. A loop
  // that leaves vctrl's range during the search is taken as a failed trim, so that a die far
  // outside the trim range falls back to realignment off instead of searching again and again.
  assign lost = range_fault || (win_fault && !trim_running);

  // next state
  always_comb begin
    next = state;
    case (state)
      OFF:      next = BIAS;
      BIAS:     if (count_done) next = SEARCH;
      SEARCH:   if (search_done) next = ACQUIRE;
      ACQUIRE: begin
        if (range_fault || (count_done && !window_held)) next = FAIL;
        else if (window_held) next = can_realign ? TRIM : LOCKED;
      end
      TRIM: begin
        if (lost) next = trim_running ? FALLBACK : SEARCH;
        else if (trim_running && trim_fail) next = FALLBACK;
        else if (trim_running && trim_done) next = LOCKED;
        else if (!trim_running && count_done && !trim_needed) next = LOCKED;
      end
      LOCKED:   if (lost) next = SEARCH;
      FALLBACK: begin
        if (lost) next = SEARCH;
        else if (released && count_done) next = LOCKED;
      end
      default: ;
    endcase
    if (ratio_changed && state != OFF && state != BIAS) next = SEARCH;
    if (!enable) next = OFF;
  end

  // handshakes with the search, trim and lock blocks
  always_comb begin
    search_start = next == SEARCH && (state != SEARCH || ratio_changed);
    search_skip  = !auto_band;
    search_stop  = next != state && (next == OFF || next == FAIL);
    trim_start   = state == TRIM && next == TRIM && !trim_running && count_done && trim_needed;
    trim_stop    = state == TRIM && next != TRIM;
    trim_clear   = next == OFF;
    window_clear = next == ACQUIRE && state != ACQUIRE;
    ignore_start = (state == ACQUIRE && next == TRIM)
                || (state == TRIM && next == FALLBACK)
                || (state == FALLBACK && next == FALLBACK && !released && count_done);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= OFF;
      count           <= '0;
      realigning      <= 1'b0;
      realign_blocked <= 1'b0;
      trim_running    <= 1'b0;
      released        <= 1'b0;
      cal_err         <= 1'b0;
      cause           <= CAUSE_NONE;
    end else begin
      state <= next;
      if (count != 0) count <= count - 9'd1;
      if (trim_start) trim_running <= 1'b1;

      if (next != state) begin
        trim_running <= 1'b0;
        released     <= 1'b0;
        case (next)
          OFF: begin
            realigning <= 1'b0;
            if (!realign_blocked) begin
              cal_err <= 1'b0;
              cause   <= CAUSE_NONE;
            end
          end
          BIAS:     count <= 9'(BIAS_CYCLES - 1);
          SEARCH:   realigning <= 1'b0;
          ACQUIRE:  count <= 9'(ACQ_TIMEOUT - 1);
          TRIM: begin
            count      <= 9'(REALIGN_SETTLE - 1);
            realigning <= 1'b1;
          end
          FALLBACK: begin
            count           <= 9'(FALLBACK_LEAD - 1);
            realign_blocked <= 1'b1;
            cal_err         <= 1'b1;
            cause           <= CAUSE_TRIM;
          end
          FAIL: begin
            cal_err <= 1'b1;
            cause   <= range_fault ? CAUSE_RANGE : CAUSE_TIMEOUT;
          end
          default: ;
        endcase

        // acquisition reached the lock window
        if (state == ACQUIRE && (next == TRIM || next == LOCKED)) begin
          cal_err <= realign_blocked;
          cause   <= realign_blocked ? CAUSE_TRIM : CAUSE_NONE;
        end
      end else if (state == FALLBACK && !released && count_done) begin
        // acq and its icp code are in, now realignment goes off
        released   <= 1'b1;
        realigning <= 1'b0;
        count      <= 9'(IGNORE_READS + READ_DELAY - 1);
      end
    end
  end

  // loop controls
  always_comb begin
    en      = state != OFF;
    hold    = state == OFF || state == BIAS || state == SEARCH || state == FAIL;
    vsel    = state == FAIL ? VSEL_MIDDLE : VSEL_SEARCH;
    cp_en   = state == ACQUIRE || state == TRIM || state == LOCKED || state == FALLBACK;
    realign = realigning && (state == TRIM || state == LOCKED || state == FALLBACK);
    acq     = state == ACQUIRE || state == FALLBACK || (state == LOCKED && !realigning);
    lock    = state == LOCKED;
  end

endmodule
