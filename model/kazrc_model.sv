// kazrc as a real-number model: calsar on the replica, then the loop at the code it found.
`timescale 1ns/1ps

module kazrc_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       force_code,   // banks take forced_code instead of the calibration's
  input  logic [3:0] forced_code,
  input  int         segment,
  input  real        vin_dc,
  input  real        vin_amplitude,
  input  real        vin_frequency,
  input  real        jitter_dt,
  input  real        noise_unit,   // unit normal sample of the input noise for this cycle
  input  logic       open_loop,    // flash decides forced_count, whatever v2 is
  input  logic [2:0] forced_count,
  output logic [6:0] dout,
  output logic [3:0] code,
  output logic       done,
  output real        v1_sample,
  output real        v2_sample
);

  localparam int UNITS = 7;
  localparam int CODES = 16;

  // PARAMETERS
  real ts, vrefp, vrefn, vcm, rin, rg, r2, rz, delay_rise, delay_fall, vth, vnoise;
  real ru1 [UNITS];
  real ru2 [UNITS];
  real thresholds [UNITS];
  real c1 [CODES];
  real c2 [CODES];
  real tau_rep [CODES];
  real a0 [2];
  real gbw [2];

  string path;
  int    file;
  real   values [CODES];

  // One line a parameter, its name and then its values, in this order. A name out of
  // place, a missing value or anything after the last line stops the run.
  task automatic read_line(input string expected, input int count);
    string name;
    real   value;
    if ($fscanf(file, "%s", name) != 1 || name != expected)
      $fatal(1, "parameter file %s: expected %s, found '%s'", path, expected, name);
    for (int i = 0; i < count; i++) begin
      if ($fscanf(file, "%g", value) != 1)
        $fatal(1, "parameter file %s: %s has fewer than %0d values", path, expected, count);
      values[i] = value;
    end
  endtask

  initial begin
    string rest;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file given (+params=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);

    read_line("ts", 1);          ts = values[0];
    read_line("vrefp", 1);       vrefp = values[0];
    read_line("vrefn", 1);       vrefn = values[0];
    read_line("vcm", 1);         vcm = values[0];
    read_line("rin", 1);         rin = values[0];
    read_line("rg", 1);          rg = values[0];
    read_line("ru1", UNITS);     for (int j = 0; j < UNITS; j++) ru1[j] = values[j];
    read_line("c1", CODES);      for (int j = 0; j < CODES; j++) c1[j] = values[j];
    read_line("r2", 1);          r2 = values[0];
    read_line("rz", 1);          rz = values[0];
    read_line("ru2", UNITS);     for (int j = 0; j < UNITS; j++) ru2[j] = values[j];
    read_line("c2", CODES);      for (int j = 0; j < CODES; j++) c2[j] = values[j];
    read_line("a0", 2);          for (int j = 0; j < 2; j++) a0[j] = values[j];
    read_line("gbw", 2);         for (int j = 0; j < 2; j++) gbw[j] = values[j];
    read_line("thresholds", UNITS); for (int j = 0; j < UNITS; j++) thresholds[j] = values[j];
    read_line("delay_rise", 1);  delay_rise = values[0];
    read_line("delay_fall", 1);  delay_fall = values[0];
    read_line("tau_rep", CODES); for (int j = 0; j < CODES; j++) tau_rep[j] = values[j];
    read_line("vth", 1);         vth = values[0];
    read_line("vnoise", 1);      vnoise = values[0];
    if ($fscanf(file, "%s", rest) == 1)
      $fatal(1, "parameter file %s: unexpected '%s' after vnoise", path, rest);
    $fclose(file);
  end

  // CALIBRATION
  logic [3:0] cal_code;
  logic       arm, read, run, det;
  real        tau;

  assign tau  = tau_rep[cal_code];
  assign code = force_code ? forced_code : cal_code;

  calsar u_calsar (
    .clk, .rst_n, .det, .code(cal_code), .done, .arm, .read, .run
  );

  replica u_replica (
    .clk, .arm, .read, .tau, .vrefp, .vth, .det
  );

  // OPEN LOOP
  // The dynamics bench breaks the loop at the flash by moving each threshold 1 kV below or
  // above v2, so that exactly the first forced_count units decide high.
  real flash_thresholds [UNITS];

  for (genvar j = 0; j < UNITS; j++) begin : g_flash
    assign flash_thresholds[j] = !open_loop ? thresholds[j]
                               : (j < forced_count ? -1.0e3 : 1.0e3);
  end

  // LOOP
  // The integrator resets open when done rises, as on the chip.
  modulator #(.UNITS(UNITS), .CODES(CODES)) u_loop (
    .clk, .hold(!done), .run, .code,
    .ts, .vrefp, .vrefn, .rin, .rg, .ru1, .c1, .r2, .rz, .ru2, .c2, .a0, .gbw,
    .thresholds(flash_thresholds), .delay_rise, .delay_fall, .vnoise,
    .segment, .vin_dc, .vin_amplitude, .vin_frequency, .jitter_dt, .noise_unit,
    .dout, .v1_sample, .v2_sample
  );

endmodule
