module trimloop #(
  parameter int SETTLE_CYCLES = 48,
  parameter int BLANK_PULSES  = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic       clear,
  input  logic       sign,
  output logic [5:0] code,
  output logic       blank,
  output logic       pump_hold,
  output logic       valid,
  output logic       done,
  output logic       fail
);

  typedef enum logic [2:0] {IDLE, SETTLE, BLANK, WAIT, DONE} phase_t;

  // the read of the last blanked cycle is in the second synchroniser two cycles later
  localparam int READ_DELAY = 3;

  phase_t     phase;
  logic [2:0] bit_index;
  logic [5:0] count;
  logic [5:0] decided;
  logic [4:0] blanked;

  // The pump is off for the comparisons that miss a kick and for the four after them, so the
  // missed kicks add up at the pfd and their recovery leaves vctrl alone. cp_en changes on a
  // rising edge, where the pfd pulse begins, so the hold starts one comparison early and both
  // of its edges fall on comparisons with a small error.
  assign pump_hold = blank || |blanked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) blanked <= '0;
    else blanked <= {blanked[3:0], blank};
  end

  always_comb begin
    decided = code;
    decided[bit_index] = sign;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      code      <= 6'd32;
      bit_index <= 3'd5;
      count     <= '0;
      blank     <= 1'b0;
      valid     <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (start) begin
      phase     <= SETTLE;
      code      <= 6'd32;
      bit_index <= 3'd5;
      count     <= 6'(SETTLE_CYCLES - 1);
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
            count <= count - 6'd1;
          end else begin
            phase <= BLANK;
            blank <= 1'b1;
            count <= 6'(BLANK_PULSES - 1);
          end
        end

        BLANK: begin
          if (count != 0) begin
            count <= count - 6'd1;
          end else begin
            phase <= WAIT;
            blank <= 1'b0;
            count <= 6'(READ_DELAY - 1);
          end
        end

        // sign = 1: the divider path is short, keep the bit
        WAIT: begin
          if (count != 0) begin
            count <= count - 6'd1;
          end else if (bit_index != 3'd0) begin
            code                   <= decided;
            code[bit_index - 3'd1] <= 1'b1;
            bit_index              <= bit_index - 3'd1;
            phase                  <= SETTLE;
            count                  <= 6'(SETTLE_CYCLES - 1);
          end else begin
            code  <= decided;
            phase <= DONE;
            done  <= 1'b1;
            if (decided == 6'd0 || decided == 6'd63) fail <= 1'b1;
            else valid <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
