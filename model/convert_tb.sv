`timescale 1ns / 1ps

// Conversions of the model with the SAR logic: a coherent sine, a list of DC inputs or a ramp.
module convert_tb;

  localparam real PERIOD = 10.0;        // bit clock, ns
  localparam real CONVERSION = 100.0;   // ns, ten bit periods
  localparam real INPUT_STEP = 0.5;     // ns between input updates
  localparam real FULL_SCALE = 0.8;     // V, differential peak
  localparam real COMMON_MODE = 0.6;
  localparam real PI = 3.14159265358979;

  `include "converter.svh"

  // Input
  string mode, out_path, dc_path;
  int    samples, bin, conversion, out_file;
  real   dbfs, amplitude, frequency, from_mv, to_mv, level_mv;
  real   levels[$];

  function automatic void set_level(real differential);
    vinp = COMMON_MODE + differential / 2.0;
    vinn = COMMON_MODE - differential / 2.0;
    vinp_slope = 0.0;
    vinn_slope = 0.0;
  endfunction

  initial begin
    int  dc_file, count;
    real value;

    if (!$value$plusargs("input=%s", mode)) $fatal(1, "no +input=sine|dc|ramp");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (mode == "sine") begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("bin=%d", bin))
          $fatal(1, "a sine needs +samples and +bin");
        if (!$value$plusargs("dbfs=%f", dbfs)) dbfs = -0.5;
        amplitude = FULL_SCALE * 10.0 ** (dbfs / 20.0);
        frequency = real'(bin) / (samples * CONVERSION);  // per ns
    end else if (mode == "dc") begin
        if (!$value$plusargs("dc_file=%s", dc_path)) $fatal(1, "dc needs +dc_file");
        dc_file = $fopen(dc_path, "r");
        if (dc_file == 0) $fatal(1, "can't open %s", dc_path);
        while ($fscanf(dc_file, "%f", value) == 1) levels.push_back(value);
        if (!$feof(dc_file)) $fatal(1, "unreadable level in %s", dc_path);
        $fclose(dc_file);
        samples = levels.size();
        if (samples == 0) $fatal(1, "no levels in %s", dc_path);
    end else if (mode == "ramp") begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("from_mv=%f", from_mv)
            || !$value$plusargs("to_mv=%f", to_mv))
          $fatal(1, "a ramp needs +samples, +from_mv and +to_mv");
        for (int index = 0; index < samples; index++)
          levels.push_back(from_mv + (to_mv - from_mv) * index / (samples > 1 ? samples - 1 : 1));
    end else begin
      $fatal(1, "unknown input %s", mode);
    end
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "can't write %s", out_path);
    conversion = 0;
    if (mode != "sine") set_level(levels[0] * 1e-3);
  end

  // sine, updated with its slope so that the model can follow it between updates
  always begin
    #(INPUT_STEP);
    if (mode == "sine") begin
      real phase, differential, slope;
      phase = 2.0 * PI * frequency * $realtime;
      differential = amplitude * $sin(phase);
      slope = amplitude * 2.0 * PI * frequency * $cos(phase);
      vinp = COMMON_MODE + differential / 2.0;
      vinn = COMMON_MODE - differential / 2.0;
      vinp_slope = slope / 2.0;
      vinn_slope = -slope / 2.0;
      input_time = $realtime;
    end
  end

  // Reset, released between a rising and a falling edge, away from the edge that moves the state.
  // With start held high the first sampling instant is the falling edge after the start-up count.
  initial begin
    rst_n = 1'b0;
    #(3 * PERIOD + 2.0) rst_n = 1'b1;
  end

  // differential input at each sampling instant
  always @(posedge top_reset_n) level_mv = (vinp - vinn) * 1e3;

  // Codes
  // A DC or ramp level changes at F0, as tracking starts for the next conversion. Verilator's
  // --x-initial-edge can show valid rising at time zero, under the reset, which is not a code.
  always @(posedge valid) if (rst_n === 1'b1) begin
    $fdisplay(out_file, "%.6f %0d", level_mv, data);
    conversion++;
    if (conversion == samples) begin
      $fclose(out_file);
      if (shorted_drivers != 0 || driven_while_tracking != 0)
        $fatal(1, "%0d driver shorts and %0d drives while tracking", shorted_drivers,
               driven_while_tracking);
      $finish;
    end
    if (mode != "sine") set_level(levels[conversion] * 1e-3);
  end

endmodule
