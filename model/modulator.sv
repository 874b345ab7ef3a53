// Loop of the modulator as real numbers, stepped exactly from clock edge to clock edge.
`timescale 1ns/1ps

module modulator #(
  parameter int  UNITS   = 7,
  parameter int  CODES   = 16,
  parameter real RSOURCE = 50.0  // bench source resistance per side, ohm
) (
  input  logic             clk,
  input  logic             hold,           // integrator resets closed
  input  logic             run,            // flash and DAC clocks on
  input  logic [3:0]       code,           // capacitor code of both banks

  // ELEMENTS, SI, per side
  input  real              ts,
  input  real              vrefp,
  input  real              vrefn,
  input  real              rin,
  input  real              rg,
  input  real              ru1 [UNITS],
  input  real              c1 [CODES],
  input  real              r2,
  input  real              rz,
  input  real              ru2 [UNITS],
  input  real              c2 [CODES],
  input  real              a0 [2],
  input  real              gbw [2],
  input  real              thresholds [UNITS],
  input  real              delay_rise,     // sampling edge to a unit going high
  input  real              delay_fall,     // sampling edge to a unit going low
  input  real              vnoise,         // input-referred noise density, V/sqrt(Hz)

  // INPUT, differential
  input  int               segment,        // a new value starts a segment at the last edge
  input  real              vin_dc,
  input  real              vin_amplitude,
  input  real              vin_frequency,
  input  real              jitter_dt,      // how early the DAC edge of the last decision comes, s
  input  real              noise_unit,     // unit normal sample of the input noise of this cycle

  output logic [UNITS-1:0] dout,
  output real              v1_sample,
  output real              v2_sample
);

  // STATE
  // Capacitor voltages and op-amp outputs, the input generator, and the DAC currents
  // into the two summing nodes, which stay constant between DAC edges.
  localparam int VC1 = 0, V1 = 1, VC2 = 2, V2 = 3, US = 4, UC = 5, UDC = 6, I1 = 7, I2 = 8;
  localparam int N = 9;
  localparam real PI = 3.14159265358979;

  typedef real matrix_t [N][N];
  typedef real vector_t [N];

  matrix_t to_first, between, after_second;  // exact steps between the cycle's two DAC edges
  vector_t x;
  logic    rise_first;  // units going high move at the first DAC edge
  real     first_edge, second_edge;

  logic       built;
  logic [3:0] built_code;
  real        built_frequency;
  int         last_segment;
  logic       dac_pending;
  logic [UNITS-1:0] units, next_units;  // DAC unit states, before and after the pending edge

  initial begin
    built        = 1'b0;
    last_segment = 0;
    dac_pending  = 1'b0;
    dout         = '0;
    v1_sample    = 0.0;
    v2_sample    = 0.0;
    units        = '0;  // the DAC latches power up at code 0, every unit low
    next_units   = '0;
    for (int k = 0; k < N; k++)
      x[k] = 0.0;
  end

  // DAC
  // Unit j drives dp to vrefp and dn to vrefn when high; dp enters the node that the negative
  // input feeds, so a high unit draws (vrefp - vrefn)/R_u from the differential summing node.
  function automatic real dac_current(input real unit_r [UNITS], input logic [UNITS-1:0] high);
    real current = 0.0;
    for (int j = 0; j < UNITS; j++)
      current -= (high[j] ? 1.0 : -1.0) * (vrefp - vrefn) / unit_r[j];
    return current;
  endfunction

  // LOOP EQUATIONS
  // Each op-amp is a single pole, dv/dt = wp*(A0*e - v) with wp = 2*pi*GBW/A0.
  // Summing node 1 sees C1 to the output; summing node 2 only resistors, so its voltage
  // is algebraic and Rz carries C2's current.
  function automatic real pole(input int amplifier);
    return 2.0 * PI * gbw[amplifier] / a0[amplifier];
  endfunction

  function automatic real node2_conductance;
    real g2 = 1.0 / r2 + 1.0 / rz;
    for (int j = 0; j < UNITS; j++)
      g2 += 1.0 / ru2[j];
    return g2;
  endfunction

  function automatic void loop_matrix(input real omega, output matrix_t m);
    real gin, g1, g2, cap1, cap2, wp1, wp2;
    vector_t e1, node1, e2;

    cap1 = c1[code];
    cap2 = c2[code];
    wp1  = pole(0);
    wp2  = pole(1);
    gin  = 1.0 / (rin + RSOURCE);
    g1   = gin + 1.0 / rg;
    for (int j = 0; j < UNITS; j++)
      g1 += 1.0 / ru1[j];
    g2   = node2_conductance();

    for (int k = 0; k < N; k++) begin
      e1[k]    = real'(k == VC1) - real'(k == V1);
      node1[k] = gin * (real'(k == US) + real'(k == UDC)) + real'(k == I1)
                 - real'(k == V2) / rg - g1 * e1[k];
      e2[k]    = (real'(k == V1) / r2 + real'(k == I2)
                  + (real'(k == VC2) - real'(k == V2)) / rz) / g2;
    end

    for (int i = 0; i < N; i++)
      for (int k = 0; k < N; k++)
        m[i][k] = 0.0;
    for (int k = 0; k < N; k++) begin
      m[VC1][k] = node1[k] / cap1;
      m[V1][k]  = wp1 * (a0[0] * e1[k] - real'(k == V1));
      m[VC2][k] = (e2[k] - real'(k == VC2) + real'(k == V2)) / (rz * cap2);
      m[V2][k]  = wp2 * (a0[1] * e2[k] - real'(k == V2));
    end
    m[US][UC] = omega;
    m[UC][US] = -omega;
  endfunction

  // MATRIX EXPONENTIAL
  // Scaling and squaring with a Taylor series: the scaled norm is at most 0.5, where 16 terms
  // leave an error near 1e-22.
  function automatic void multiply(input matrix_t a, input matrix_t b, output matrix_t product);
    for (int i = 0; i < N; i++)
      for (int k = 0; k < N; k++) begin
        product[i][k] = 0.0;
        for (int j = 0; j < N; j++)
          product[i][k] += a[i][j] * b[j][k];
      end
  endfunction

  function automatic void exponential(input matrix_t a, input real t, output matrix_t result);
    matrix_t scaled, term, next;
    real norm = 0.0, row;
    int  squarings = 0;

    for (int i = 0; i < N; i++) begin
      row = 0.0;
      for (int k = 0; k < N; k++)
        row += (a[i][k] < 0.0 ? -a[i][k] : a[i][k]) * t;
      if (row > norm)
        norm = row;
    end
    while (norm > 0.5) begin
      norm /= 2.0;
      squarings++;
    end

    for (int i = 0; i < N; i++)
      for (int k = 0; k < N; k++) begin
        scaled[i][k] = a[i][k] * t / (2.0 ** squarings);
        term[i][k]   = real'(i == k);
        result[i][k] = real'(i == k);
      end
    for (int order = 1; order <= 16; order++) begin
      multiply(term, scaled, next);
      for (int i = 0; i < N; i++)
        for (int k = 0; k < N; k++) begin
          term[i][k]    = next[i][k] / order;
          result[i][k] += term[i][k];
        end
    end
    repeat (squarings) begin
      multiply(result, result, next);
      result = next;
    end
  endfunction

  function automatic void step(input matrix_t phi, inout vector_t state);
    vector_t next;
    for (int i = 0; i < N; i++) begin
      next[i] = 0.0;
      for (int k = 0; k < N; k++)
        next[i] += phi[i][k] * state[k];
    end
    state = next;
  endfunction

  // Units going high move delay_rise after the sampling edge and units going low delay_fall
  // after it, so a cycle is stepped over [0, first], [first, second] and [second, ts].
  task automatic build;
    matrix_t m;
    if (!(delay_rise > 0.0 && delay_rise < ts && delay_fall > 0.0 && delay_fall < ts))
      $fatal(1, "modulator: DAC delays %g and %g s lie outside (0, %g) s", delay_rise, delay_fall, ts);
    rise_first  = delay_rise <= delay_fall;
    first_edge  = rise_first ? delay_rise : delay_fall;
    second_edge = rise_first ? delay_fall : delay_rise;
    loop_matrix(2.0 * PI * vin_frequency, m);
    exponential(m, first_edge, to_first);
    exponential(m, second_edge - first_edge, between);
    exponential(m, ts - second_edge, after_second);
    x[I1]           = dac_current(ru1, units);
    x[I2]           = dac_current(ru2, units);
    built           = 1'b1;
    built_code      = code;
    built_frequency = vin_frequency;
  endtask

  // DAC EDGE
  // The units going one way take their new states. An edge that comes dT early lets the new
  // currents flow dT longer, a charge of (i(n) - i(n-1))*dT. Node 1 puts it on C1. Node 2 has
  // no capacitance, so the charge passes through it as an impulse of area q/G2: Rz carries
  // its share onto C2 and op-amp 2 integrates it.
  task automatic dac_edge(input logic going_high);
    real next_i1, next_i2, q1, q2, g2;
    logic [UNITS-1:0] moving, after;
    moving  = going_high ? next_units & ~units : units & ~next_units;
    after   = units ^ moving;
    next_i1 = dac_current(ru1, after);
    next_i2 = dac_current(ru2, after);
    g2      = node2_conductance();
    q1      = (next_i1 - x[I1]) * jitter_dt;
    q2      = (next_i2 - x[I2]) * jitter_dt;

    x[VC1] += q1 / c1[code];
    x[VC2] += q2 / g2 / (rz * c2[code]);
    x[V2]  += pole(1) * a0[1] * q2 / g2;
    x[I1]   = next_i1;
    x[I2]   = next_i2;
    units   = after;
  endtask

  // CYCLE
  // Each rising edge first carries the state over the cycle that has just ended, with the
  // conditions that held in it, then the flash samples v2. The input noise is held over the
  // cycle at vnoise*sqrt(fs/2) rms, which puts a one-sided density of vnoise^2 in band.
  always @(posedge clk) begin
    if (segment != last_segment) begin
      last_segment = segment;
      x[US]  = 0.0;
      x[UC]  = vin_amplitude;
    end
    x[UDC] = vin_dc + vnoise * $sqrt(0.5 / ts) * noise_unit;

    if (hold) begin
      x[VC1] = 0.0;
      x[V1]  = 0.0;
      x[VC2] = 0.0;
      x[V2]  = 0.0;
    end else begin
      if (!built || code != built_code || vin_frequency != built_frequency)
        build();
      step(to_first, x);
      if (dac_pending)
        dac_edge(rise_first);
      step(between, x);
      if (dac_pending)
        dac_edge(!rise_first);
      step(after_second, x);
    end
    dac_pending = 1'b0;

    // FLASH
    if (run) begin
      for (int j = 0; j < UNITS; j++)
        next_units[j] = x[V2] > thresholds[j];
      dac_pending = 1'b1;
      dout       <= next_units;
      v1_sample  <= x[V1];
      v2_sample  <= x[V2];
    end
  end

endmodule
