// Replica RC and detector as real numbers: the node charges towards vrefp from vss once released.
`timescale 1ns/1ps

module replica (
  input  logic clk,
  input  logic arm,    // taken by the release latch on the rising edge
  input  logic read,   // passes one rising edge to the detector
  input  real  tau,    // R_rep * C_rep at the present code, s
  input  real  vrefp,  // charge target, V
  input  real  vth,    // detector threshold with its offset, V
  output logic det     // node above vth at the read edge, so the RC is short
);

  logic released;
  real  t_release;
  real  node;

  initial begin
    released  = 1'b0;
    t_release = 0.0;
    det       = 1'b0;
  end

  // The latch opens the reset switch on the edge that finds arm high, and the node is read
  // on the same edge as the switch would close, so the read sees a whole number of cycles.
  always @(posedge clk) begin
    if (read) begin
      node = released ? vrefp * (1.0 - $exp(-($realtime - t_release) * 1.0e-9 / tau)) : 0.0;
      det <= node > vth;
    end
    if (arm && !released)
      t_release = $realtime;
    released <= arm;
  end

endmodule
