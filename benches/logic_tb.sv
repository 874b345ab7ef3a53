// Self-checking bench of calsar around the real-number replica, over the RC spread the bank covers.
`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD        = 12.5;         // ns, 80 MHz
  localparam int  HOLD_CYCLES   = 4;            // replica at vss before each trial
  localparam int  CHARGE_CYCLES = 12;
  localparam real VREFP         = 1.15;
  localparam real VTH           = 0.900;        // ladder midpoint
  localparam real CAP_LOW       = 0.72;         // bank at code 0, of the nominal capacitance
  localparam real CAP_STEP      = 0.68 / 15.0;  // 16 linear steps to 1.40
  localparam int  DONE_LIMIT    = 128;          // cycles from reset release
  localparam int  FROZEN_CYCLES = 96;
  localparam int  SEARCH_TRIALS = 4;
  localparam int  TRIAL_CYCLES  = HOLD_CYCLES + CHARGE_CYCLES + 1;  // hold, charge, decision
  localparam int  DONE_CYCLE    = SEARCH_TRIALS * TRIAL_CYCLES;     // rising edge that sets done

  // SPREAD SWEEP
  // A uniform grid well past both ends of the bank, plus each decision's boundary from both sides.
  localparam real SPREAD_LOW    = 0.70;
  localparam real SPREAD_HIGH   = 1.45;
  localparam int  SPREAD_POINTS = 151;
  localparam real BOUNDARY_GAP  = 1.0e-5;       // relative, about 0.04 mV at the detector

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic det;
  logic [3:0] code;
  logic done, arm, read, run;

  real spread;       // replica RC against nominal, from the process
  real tau;          // replica time constant at the present code, s
  real tau_trip;     // time constant that reaches vth exactly at the read edge, s
  real tau_nominal;  // replica at nominal RC, half a code step below the trip

  int cycle = 0;
  int failures = 0;
  int cases = 0;
  int cycles_max = 0;
  int run_case = 0;       // last case that reported run before done
  bit in_sequence;        // the present search has matched the expected sequence so far
  bit covered [32];     // trial code and detector answer, 2 * code + det
  bit found [16];
  int reset_cycles [11] = '{1, 3, 4, 10, 16, 17, 25, 34, 50, 67, 68};  // rising edges after release

  always #(PERIOD / 2.0) clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  calsar dut (
    .clk   (clk),
    .rst_n (rst_n),
    .det   (det),
    .code  (code),
    .done  (done),
    .arm   (arm),
    .read  (read),
    .run   (run)
  );

  replica rep (
    .clk   (clk),
    .arm   (arm),
    .read  (read),
    .tau   (tau),
    .vrefp (VREFP),
    .vth   (VTH),
    .det   (det)
  );

  function automatic real capacitance(input int c);
    return CAP_LOW + CAP_STEP * c;
  endfunction

  always @* tau = tau_nominal * spread * capacitance(code);

  // Inverse of the replica's charge: a code is short when its time constant is under tau_trip.
  // The bank rises with the code, so the expected code is the last short one, or 0 if none is.
  function automatic int expected_code(input real s);
    int short_codes = 0;
    for (int c = 0; c < 16; c++)
      if (tau_nominal * s * capacitance(c) < tau_trip)
        short_codes++;
    return short_codes == 0 ? 0 : short_codes - 1;
  endfunction

  // The spread at which code c reads exactly vth.
  function automatic real boundary(input int c);
    return tau_trip / (tau_nominal * capacitance(c));
  endfunction

  // DETECTOR COVERAGE
  // read falls on the falling edge after the read edge, when det holds the trial's answer.
  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so det is tested alone.
  always @(negedge read)
    if (rst_n && (det === 1'b0 || det === 1'b1))
      covered[2 * code + det] = 1'b1;

  task automatic fail(input string what);
    failures++;
    $display("FAIL case %0d, spread %.6f: %s", cases, spread, what);
  endtask

  // Release away from the rising edge, on either phase.
  task automatic release_reset(input bit late_phase);
    @(posedge clk);
    #(late_phase ? PERIOD / 2.0 + 3.0 : 3.0);
    rst_n = 1'b1;
  endtask

  // CLOCK ENABLES
  // run gates the flash and DAC clocks, so it must stay low until done, in every case and phase.
  always @(clk) begin
    #1;
    if (run === 1'b1 && done !== 1'b1 && run_case != cases) begin
      run_case = cases;
      fail($sformatf("run high before done (done %b)", done));
    end
  end

  // Outputs expected 1 ns after rising edge n from release, or after the falling edge that
  // follows it. In each trial arm is taken by the edges HOLD_CYCLES to HOLD_CYCLES +
  // CHARGE_CYCLES, and read by the last of them. done rises on DONE_CYCLE and run on the
  // falling edge after it.
  function automatic logic [3:0] expected_outputs(input int n, input bit falling);
    int edge_taken, position;
    logic expected_arm, expected_read;
    edge_taken = falling ? n + 1 : n;
    position = (edge_taken - 1) % TRIAL_CYCLES + 1;
    expected_arm = edge_taken <= DONE_CYCLE && position >= HOLD_CYCLES
                   && position <= HOLD_CYCLES + CHARGE_CYCLES;
    expected_read = edge_taken <= DONE_CYCLE && position == HOLD_CYCLES + CHARGE_CYCLES;
    return {n >= DONE_CYCLE, expected_arm, expected_read, falling && n >= DONE_CYCLE};
  endfunction

  // Reported once a search, at the first sample that differs.
  task automatic check_sequence(input int n, input bit falling);
    logic [3:0] expected;
    expected = expected_outputs(n, falling);
    if (in_sequence && (done !== expected[3] || arm !== expected[2] || read !== expected[1]
                        || run !== expected[0])) begin
      in_sequence = 1'b0;
      fail($sformatf("%s %0d after release: done arm read run %b%b%b%b, expected %b",
                     falling ? "falling edge after rising edge" : "rising edge", n, done, arm, read,
                     run, expected));
    end
  endtask

  // Counts rising edges from release to done, and read edges on the way, and checks the
  // outputs after each edge up to the falling edge after done.
  task automatic await_done(output int cycles, output int reads);
    cycles = 0;
    reads = 0;
    in_sequence = 1'b1;
    while (!done && cycles <= DONE_LIMIT) begin
      @(posedge clk);
      if (read)
        reads++;
      cycles++;
      #1;
      check_sequence(cycles, 1'b0);
      @(negedge clk);
      #1;
      check_sequence(cycles, 1'b1);
    end
  endtask

  task automatic check_search(input int cycles, input int reads, input int expected);
    if (!done) begin
      fail($sformatf("done not high %0d cycles after reset release", DONE_LIMIT));
      return;
    end
    if (cycles > cycles_max)
      cycles_max = cycles;
    if (reads != SEARCH_TRIALS)
      fail($sformatf("%0d read edges in the search, expected %0d", reads, SEARCH_TRIALS));
    if (code !== expected)
      fail($sformatf("code %0d, expected %0d", code, expected));
    else
      found[code] = 1'b1;
  endtask

  // After done, move the RC so that any further trial would answer otherwise.
  task automatic check_frozen();
    logic [3:0] held;
    held = code;
    spread = spread < 1.0 ? SPREAD_HIGH : SPREAD_LOW;
    repeat (FROZEN_CYCLES) begin
      @(posedge clk);
      #1;
      if (code !== held || done !== 1'b1 || arm !== 1'b0 || read !== 1'b0) begin
        fail($sformatf("after done: code %b (held %b), done %b, arm %b, read %b",
                       code, held, done, arm, read));
        return;
      end
      @(negedge clk);
      #1;
      if (run !== 1'b1) begin
        fail($sformatf("run %b after done", run));
        return;
      end
    end
  endtask

  // ONE CALIBRATION
  task automatic calibrate(input real s, input bit late_phase);
    int cycles, reads, expected;
    cases++;
    rst_n = 1'b0;
    spread = s;
    expected = expected_code(s);
    repeat (3) @(posedge clk);
    release_reset(late_phase);
    await_done(cycles, reads);
    check_search(cycles, reads, expected);
    check_frozen();
  endtask

  // RESET IN THE MIDDLE OF A SEARCH
  // The reset is pulsed after the given number of rising edges, at an offset into the cycle and
  // for a width in ns. The search must start again from the new release.
  task automatic calibrate_with_reset(input real s, input int at_cycle, input real offset,
                                      input real width);
    int cycles, reads, expected;
    cases++;
    rst_n = 1'b0;
    spread = s;
    expected = expected_code(s);
    repeat (3) @(posedge clk);
    release_reset(1'b0);
    repeat (at_cycle) @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #0.01;
    if (done !== 1'b0 || arm !== 1'b0 || read !== 1'b0 || run !== 1'b0)
      fail($sformatf("reset at cycle %0d: done %b, arm %b, read %b, run %b",
                     at_cycle, done, arm, read, run));
    #(width - 0.01);
    rst_n = 1'b1;
    await_done(cycles, reads);
    if (!done)
      fail($sformatf("reset at cycle %0d: done not high %0d cycles after its release",
                     at_cycle, DONE_LIMIT));
    else
      check_search(cycles, reads, expected);
    check_frozen();
  endtask

  initial begin
    int c;
    real s;

    tau_trip = CHARGE_CYCLES * PERIOD * 1.0e-9 / $ln(VREFP / (VREFP - VTH));
    tau_nominal = tau_trip / (1.0 + CAP_STEP / 2.0);
    spread = 1.0;
    $display("tau_trip_ns = %.3f", tau_trip * 1.0e9);
    $display("tau_nominal_ns = %.3f", tau_nominal * 1.0e9);
    $display("nominal_code = %0d", expected_code(1.0));

    for (int k = 0; k < SPREAD_POINTS; k++) begin
      s = SPREAD_LOW + (SPREAD_HIGH - SPREAD_LOW) * k / (SPREAD_POINTS - 1);
      calibrate(s, k % 2);
    end

    for (c = 0; c < 16; c++) begin
      calibrate(boundary(c) * (1.0 - BOUNDARY_GAP), c % 2);
      calibrate(boundary(c) * (1.0 + BOUNDARY_GAP), (c + 1) % 2);
    end

    foreach (reset_cycles[k]) begin
      s = boundary(3 + k) * (1.0 - BOUNDARY_GAP);
      calibrate_with_reset(s, reset_cycles[k], 2.0, 4.0);
      calibrate_with_reset(1.0 + 0.03 * k - 0.15, reset_cycles[k], PERIOD / 2.0 + 1.0, 3 * PERIOD);
    end

    // Every trial code must have been read both ways, and every code found.
    for (c = 1; c < 16; c++)
      for (int answer = 0; answer < 2; answer++)
        if (!covered[2 * c + answer]) begin
          failures++;
          $display("FAIL coverage: trial code %0d never read det as %0d", c, answer);
        end
    for (c = 0; c < 16; c++)
      if (!found[c]) begin
        failures++;
        $display("FAIL coverage: code %0d never found", c);
      end

    $display("cases = %0d", cases);
    $display("cycles_max = %0d", cycles_max);
    $display("failures = %0d", failures);
    $display("logic bench finished");
    $finish;
  end

endmodule
