// Envelope model of the KEEPA driver amplifier at 10 GHz.
`timescale 1ps/1fs

module keepa #(
  parameter string FIT = "keepa_fit.txt",  // block fits of one corner, or +keepa_fit=PATH
  parameter real   STEP_PS = 10.0          // envelope update interval
) (
  input  real  drive_v,  // available drive, open-circuit differential amplitude of 100 ohm, V peak
  input  logic pd,       // power-down, high asleep
  output real  out_v,    // differential amplitude at the 100 ohm load, V peak
  output real  vdet_v    // detector pin into 10 kohm and 2 pF, V
);

  localparam int ROWS_MAX = 64;

  // FITTED PARAMETERS
  real input_drive_v [0:ROWS_MAX-1]; // input table: drive, V peak
  real input_base_v  [0:ROWS_MAX-1]; // base amplitude that the drive gives, V peak
  real amam_base_v   [0:ROWS_MAX-1]; // AM-AM table: base amplitude, V peak
  real amam_out_v    [0:ROWS_MAX-1]; // output amplitude at that base amplitude
  real amam_vdet_v   [0:ROWS_MAX-1]; // vdet at that base amplitude
  real clamp_out_v;                  // settled output amplitude at the top of the AM-AM sweep
  real clamp_vdet_v;                 // settled vdet there
  int  inputs, rows;
  bit  clamp_read;

  bit  beyond_table;  // set once the drive or the bases have passed a table's last row

  // LOAD
  initial begin
    string path, key;
    int    file, count;

    if (!$value$plusargs("keepa_fit=%s", path))
      path = FIT;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "keepa: cannot open %s", path);
    inputs = 0;
    rows = 0;
    clamp_read = 0;
    forever begin
      count = $fscanf(file, "%s", key);
      if (count != 1)
        $fatal(1, "keepa: %s ends without the line end", path);
      if (key == "end")
        break;
      else if (key == "input" && inputs < ROWS_MAX) begin
        count = $fscanf(file, "%g %g", input_drive_v[inputs], input_base_v[inputs]) - 2;
        inputs++;
      end else if (key == "amam" && rows < ROWS_MAX) begin
        count = $fscanf(file, "%g %g %g", amam_base_v[rows], amam_out_v[rows], amam_vdet_v[rows]) - 3;
        rows++;
      end else if (key == "clamp" && !clamp_read) begin
        count = $fscanf(file, "%g %g", clamp_out_v, clamp_vdet_v) - 2;
        clamp_read = 1;
      end else
        $fatal(1, "keepa: %s holds an unknown or surplus line %s", path, key);
      if (count != 0)
        $fatal(1, "keepa: %s has a short %s line", path, key);
    end
    $fclose(file);
    if (inputs < 2 || rows < 2 || !clamp_read)
      $fatal(1, "keepa: %s lacks the input, AM-AM or clamp lines", path);
    if (!(clamp_out_v > 0.0 && clamp_vdet_v > 0.0))
      $fatal(1, "keepa: the clamp line of %s holds %g V and %g V, and both must be positive", path,
             clamp_out_v, clamp_vdet_v);
    for (int k = 1; k < inputs; k++)
      if (input_drive_v[k] <= input_drive_v[k-1] || input_base_v[k] <= input_base_v[k-1])
        $fatal(1, "keepa: input row %0d does not rise above the row before", k);
    for (int k = 1; k < rows; k++)
      if (amam_base_v[k] <= amam_base_v[k-1])
        $fatal(1, "keepa: AM-AM row %0d does not rise above the row before", k);
  end

  // INPUT NETWORK
  // Linear from the origin to the first row, because the first row is at small signal. The
  // decks write the 6 dBm drive with five digits (1.7846 V for 1.78462 V), so the last row
  // also serves a drive up to 0.01 % above it.
  function automatic real base_amplitude(real drive);
    if (drive <= input_drive_v[0])
      return input_base_v[0] * drive / input_drive_v[0];
    for (int k = 1; k < inputs; k++)
      if (drive <= input_drive_v[k])
        return input_base_v[k-1] + (input_base_v[k] - input_base_v[k-1]) * (drive - input_drive_v[k-1]) / (input_drive_v[k] - input_drive_v[k-1]);
    if (drive > 1.0001 * input_drive_v[inputs-1])
      beyond_table = 1;
    return input_base_v[inputs-1];
  endfunction

  // CORE AND OUTPUT NETWORK
  // First AM-AM row at or above the base amplitude, or rows past the table's end.
  function automatic int amam_row(real base);
    for (int k = 0; k < rows; k++)
      if (base <= amam_base_v[k])
        return k;
    beyond_table = 1;
    return rows;
  endfunction

  function automatic real between_rows(int k, real base, real below, real above);
    return below + (above - below) * (base - amam_base_v[k-1]) / (amam_base_v[k] - amam_base_v[k-1]);
  endfunction

  function automatic real output_amplitude(real base);
    int k = amam_row(base);
    if (k == 0)
      return amam_out_v[0] * base / amam_base_v[0];
    if (k == rows)
      return amam_out_v[rows-1];
    return between_rows(k, base, amam_out_v[k-1], amam_out_v[k]);
  endfunction

  // DETECTOR
  // The first row is at small signal, where vdet sits at its rest level, so vdet holds that
  // value below it.
  function automatic real detector_voltage(real base);
    int k = amam_row(base);
    if (k == 0)
      return amam_vdet_v[0];
    if (k == rows)
      return amam_vdet_v[rows-1];
    return between_rows(k, base, amam_vdet_v[k-1], amam_vdet_v[k]);
  endfunction

  function automatic real min_of(real a, real b);
    return a < b ? a : b;
  endfunction

  // BIAS
  keepa_wake wake (.pd(pd));

  // ENVELOPE
  // The protection loop and the collector clamp set a ceiling on the settled output and on
  // vdet, read at the top of the AM-AM sweep. vdet follows the drive as soon as pd falls,
  // without the bias share.
  real base_v;
  initial begin
    out_v = 0.0;
    vdet_v = 0.0;
  end
  always #(STEP_PS) begin
    base_v = base_amplitude(drive_v);
    out_v = wake.share($realtime) * min_of(output_amplitude(base_v), clamp_out_v);
    vdet_v = pd === 1'b0 ? min_of(detector_voltage(base_v), clamp_vdet_v) : 0.0;
  end

endmodule
