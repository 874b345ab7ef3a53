// Reset test of calsar: every output must be known from reset on, with or without a clock and with the detector unknown.
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD     = 12.5;  // ns, 80 MHz
  localparam int  RUN_CYCLES = 200;   // past done, which rises at cycle 68
  localparam int  CASES      = 6;

  // Each case has its own instance, so every one starts from Icarus' unknown state.
  // 0: clock running, det known   1: clock held low   2: clock held high
  // 3: det unknown (x)            4: det floating (z)  5: det unknown, reset pulsed mid-search
  logic       clk_run = 1'b0;
  logic       clk [CASES];
  logic       rst_n [CASES];
  logic       det [CASES];
  wire  [7:0] outputs [CASES];

  int unknown_outputs = 0;
  int checks = 0;

  for (genvar k = 0; k < CASES; k++) begin : dut
    wire [3:0] code;
    wire       done, arm, read, run;

    calsar sar (
      .clk   (clk[k]),
      .rst_n (rst_n[k]),
      .det   (det[k]),
      .code  (code),
      .done  (done),
      .arm   (arm),
      .read  (read),
      .run   (run)
    );

    assign outputs[k] = {code, done, arm, read, run};
  end

  always #(PERIOD / 2.0) clk_run = ~clk_run;

  // Bits are compared one by one: Icarus 13 reads $isunknown of a concatenation as 1.
  task automatic check(input int k, input string when);
    int bad = 0;
    checks++;
    for (int b = 0; b < 8; b++)
      if (outputs[k][b] !== 1'b0 && outputs[k][b] !== 1'b1)
        bad++;
    if (bad > 0) begin
      unknown_outputs += bad;
      $display("UNKNOWN case %0d, %s, at %.3f ns: code %b done %b arm %b read %b run %b",
               k, when, $realtime, outputs[k][7:4], outputs[k][3], outputs[k][2], outputs[k][1],
               outputs[k][0]);
    end
  endtask

  // One check after each edge of the running clock, for the given number of cycles.
  task automatic check_running(input int k, input int cycles, input string when);
    repeat (cycles) begin
      @(posedge clk_run);
      #1;
      check(k, when);
      @(negedge clk_run);
      #1;
      check(k, when);
    end
  endtask

  // A reset with the clock still: asserted with no edge before or after it.
  task automatic check_still(input int k, input logic level);
    clk[k] = level;
    det[k] = 1'b0;
    rst_n[k] = 1'b1;
    #20;
    rst_n[k] = 1'b0;
    #0.01;
    check(k, "right after reset, clock still");
    #100;
    check(k, "in reset, clock still");
  endtask

  // A whole calibration and beyond, from a reset asserted with the clock running.
  task automatic check_search(input int k, input logic det_level, input int pulse_cycle);
    det[k] = det_level;
    rst_n[k] = 1'b1;
    @(posedge clk_run);
    #3;
    rst_n[k] = 1'b0;
    #0.01;
    check(k, "right after reset");
    check_running(k, 3, "in reset");
    #2;
    rst_n[k] = 1'b1;
    if (pulse_cycle > 0) begin
      check_running(k, pulse_cycle, "searching");
      rst_n[k] = 1'b0;
      #0.01;
      check(k, "right after a reset mid-search");
      #3;
      rst_n[k] = 1'b1;
    end
    check_running(k, RUN_CYCLES, "after release");
  endtask

  // The running cases' clocks follow clk_run.
  always @* begin
    clk[0] = clk_run;
    clk[3] = clk_run;
    clk[4] = clk_run;
    clk[5] = clk_run;
  end

  initial begin
    fork
      check_still(1, 1'b0);
      check_still(2, 1'b1);
      check_search(0, 1'b0, 0);
      check_search(3, 1'bx, 0);
      check_search(4, 1'bz, 0);
      check_search(5, 1'bx, 30);
    join
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test finished");
    $finish;
  end

endmodule
