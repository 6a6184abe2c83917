module trimloop #(
  parameter int SETTLE_CYCLES       = 24,
  // Far from the right code each blanked pulse lets the ring drift by a whole saturated pull, so
  // the binary search blanks fewer pulses than the steps that set the final code.
  parameter int SEARCH_BLANK_PULSES = 2,
  parameter int BLANK_PULSES        = 4,
  parameter int FINE_STEPS          = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic       clear,
  input  logic       sign,
  output logic [6:0] code,
  output logic       blank,
  output logic       pump_hold,
  output logic       valid,
  output logic       done,
  output logic       fail
);

  typedef enum logic [2:0] {IDLE, SETTLE, BLANK, WAIT, DONE} phase_t;

  // the read of the last blanked cycle is in the second synchroniser two cycles later
  localparam int READ_DELAY  = 3;
  localparam int HOLD_AFTER  = 5;
  localparam int BLANK_MOST  = BLANK_PULSES > SEARCH_BLANK_PULSES ? BLANK_PULSES : SEARCH_BLANK_PULSES;
  localparam int LONGEST     = SETTLE_CYCLES > BLANK_MOST ? SETTLE_CYCLES : BLANK_MOST;
  localparam int COUNT_WIDTH = $clog2(LONGEST > READ_DELAY ? LONGEST : READ_DELAY);
  localparam int STEP_WIDTH  = FINE_STEPS > 0 ? $clog2(FINE_STEPS + 1) : 1;

  phase_t                 phase;
  logic [2:0]             bit_index;
  logic                   stepping;
  logic [STEP_WIDTH-1:0]  steps;
  logic [COUNT_WIDTH-1:0] count;
  logic [6:0]             decided;
  logic [6:0]             stepped;
  logic [6:0]             next_code;
  logic [HOLD_AFTER-1:0]  blanked;

  // The pump is off for the comparisons that miss a kick and for the four after them, so the
  // missed kicks add up at the pfd and their recovery leaves vctrl alone. cp_en changes on a
  // rising edge, where the pfd pulse begins, so the hold starts one comparison early and both
  // of its edges fall on comparisons with a small error.
  assign pump_hold = blank || |blanked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) blanked <= '0;
    else blanked <= {blanked[HOLD_AFTER-2:0], blank};
  end

  always_comb begin
    decided = code;
    decided[bit_index] = sign;
    if (sign) stepped = code == 7'd127 ? code : code + 7'd1;
    else stepped = code == 7'd0 ? code : code - 7'd1;
    next_code = stepping ? stepped : decided;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      code      <= 7'd64;
      bit_index <= 3'd6;
      stepping  <= 1'b0;
      steps     <= '0;
      count     <= '0;
      blank     <= 1'b0;
      valid     <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (start) begin
      phase     <= SETTLE;
      code      <= 7'd64;
      bit_index <= 3'd6;
      stepping  <= 1'b0;
      steps     <= STEP_WIDTH'(FINE_STEPS);
      count     <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
      blank     <= 1'b0;
      valid     <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (stop) begin
      phase <= IDLE;
      blank <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
      if (clear) valid <= 1'b0;
    end else begin
      if (clear) valid <= 1'b0;
      case (phase)
        SETTLE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            phase <= BLANK;
            blank <= 1'b1;
            count <= stepping ? COUNT_WIDTH'(BLANK_PULSES - 1) : COUNT_WIDTH'(SEARCH_BLANK_PULSES - 1);
          end
        end

        BLANK: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            phase <= WAIT;
            blank <= 1'b0;
            count <= COUNT_WIDTH'(READ_DELAY - 1);
          end
        end

        // sign = 1: the divider path is short, keep the bit or step up
        WAIT: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (!stepping && bit_index != 3'd0) begin
            code                   <= decided;
            code[bit_index - 3'd1] <= 1'b1;
            bit_index              <= bit_index - 3'd1;
            phase                  <= SETTLE;
            count                  <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
          end else if (steps != 0) begin
            code     <= next_code;
            stepping <= 1'b1;
            steps    <= steps - 1'b1;
            phase    <= SETTLE;
            count    <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
          end else begin
            code  <= next_code;
            phase <= DONE;
            done  <= 1'b1;
            if (next_code == 7'd0 || next_code == 7'd127) fail <= 1'b1;
            else valid <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
