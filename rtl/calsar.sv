// SAR search of the RC capacitor code against the replica detector, run once per reset.
`timescale 1ns/1ps

module calsar #(
  parameter int RESET_CYCLES  = 4,   // replica held at vss before each trial
  parameter int CHARGE_CYCLES = 12   // release edge to read edge
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       det,      // detector: replica above threshold, so the RC is short
  output logic [3:0] code,
  output logic       done,
  output logic       arm,      // release request, taken by the replica's latch on the next rising edge
  output logic       read,     // detector clock enable, passes exactly one rising edge
  output logic       run       // loop clock enable, done moved to the falling edge
);

  typedef enum logic [1:0] {HOLD, CHARGE, DECIDE, FINISHED} state_t;

  state_t     state;
  logic [3:0] count;
  logic [1:0] bit_index;
  logic [3:0] trial;

  assign code = trial;

  // SEARCH, on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= HOLD;
      count     <= '0;
      bit_index <= 2'd3;
      trial     <= 4'b1000;
      done      <= 1'b0;
    end else begin
      case (state)
        HOLD: begin
          if (count == RESET_CYCLES - 1) begin
            state <= CHARGE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        CHARGE: begin
          if (count == CHARGE_CYCLES - 1) begin
            state <= DECIDE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        // The detector resolves after the read edge, so its answer is taken one edge later.
        DECIDE: begin
          if (!det)
            trial[bit_index] <= 1'b0;
          if (bit_index == 2'd0) begin
            state <= FINISHED;
            done  <= 1'b1;
          end else begin
            trial[bit_index - 1'b1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
            state     <= HOLD;
          end
        end

        default: ;
      endcase
    end
  end

  // RELEASE AND READ, on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm  <= 1'b0;
      read <= 1'b0;
      run  <= 1'b0;
    end else begin
      arm  <= (state == HOLD && count == RESET_CYCLES - 1) || (state == CHARGE);
      read <= (state == CHARGE && count == CHARGE_CYCLES - 1);
      run  <= done;
    end
  end

endmodule
