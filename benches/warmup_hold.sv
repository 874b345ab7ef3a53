// Warm-up bench logic: the product's search runs, and once done rises the code found in the other run is held.
`timescale 1ns/1ps

module warmup_hold #(
  parameter logic [3:0] HELD = 4'd0  // code found at the other temperature
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       det,
  output logic [3:0] code,
  output logic       done,
  output logic       arm,
  output logic       read,
  output logic       run
);

  logic [3:0] found;

  calsar search (
    .clk   (clk),
    .rst_n (rst_n),
    .det   (det),
    .code  (found),
    .done  (done),
    .arm   (arm),
    .read  (read),
    .run   (run)
  );

  assign code = done ? HELD : found;

endmodule
