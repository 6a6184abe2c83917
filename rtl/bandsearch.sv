module bandsearch #(
  parameter int HOLD_CYCLES = 12
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       skip,
  input  logic       stop,
  input  logic       sign,
  output logic [4:0] band,
  output logic       div_rst,
  output logic       done
);

  typedef enum logic [2:0] {IDLE, RESET, RUN, DONE, CLOSED} phase_t;

  // The release block lets the divider and the pfd go one edge after div_rst falls, and sign is
  // read two cycles after its own cycle, so each trial runs four cycles past its window.
  localparam int RELEASE_DELAY = 1;
  localparam int READ_DELAY    = 3;

  phase_t     phase;
  logic [2:0] bit_index;
  logic       recheck;
  logic       skipping;
  logic [4:0] count;
  logic [4:0] found;

  function automatic logic [4:0] window(input logic [2:0] index, input logic last);
    if (last || index <= 3'd1) return 5'd16;
    if (index == 3'd2) return 5'd8;
    return 5'd4;
  endfunction

  always_comb begin
    found = band;
    found[bit_index] = sign;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      band      <= 5'd16;
      bit_index <= 3'd4;
      recheck   <= 1'b0;
      skipping  <= 1'b0;
      count     <= '0;
      div_rst   <= 1'b1;
      done      <= 1'b0;
    end else if (start) begin
      phase     <= RESET;
      band      <= 5'd16;
      bit_index <= 3'd4;
      recheck   <= 1'b0;
      skipping  <= skip;
      count     <= 5'(HOLD_CYCLES - 1);
      div_rst   <= 1'b1;
      done      <= 1'b0;
    end else if (stop) begin
      phase   <= IDLE;
      div_rst <= 1'b1;
      done    <= 1'b0;
    end else begin
      case (phase)
        // divider and pfd in reset
        RESET: begin
          if (count != 0) begin
            count <= count - 5'd1;
          end else if (skipping) begin
            phase <= DONE;
            done  <= 1'b1;
          end else begin
            phase   <= RUN;
            div_rst <= 1'b0;
            count   <= window(bit_index, recheck) + 5'(RELEASE_DELAY + READ_DELAY - 1);
          end
        end

        // decide on the read of the last counted cycle
        RUN: begin
          if (count != 0) begin
            count <= count - 5'd1;
          end else begin
            div_rst <= 1'b1;
            if (recheck) begin
              if (!sign) band <= band - 5'd1;
              phase <= DONE;
              done  <= 1'b1;
            end else if (bit_index != 3'd0) begin
              band                  <= found;
              band[bit_index - 3'd1] <= 1'b1;
              bit_index             <= bit_index - 3'd1;
              phase                 <= RESET;
            end else if (found == 5'd0) begin
              band  <= found;
              phase <= DONE;
              done  <= 1'b1;
            end else begin
              band    <= found;
              recheck <= 1'b1;
              phase   <= RESET;
            end
          end
        end

        // release into the closed loop one cycle after done
        DONE: begin
          phase   <= CLOSED;
          div_rst <= 1'b0;
          done    <= 1'b0;
        end

        default: ;
      endcase
    end
  end

endmodule
