// Wake-up at -40 dBm and saturated output at 6 dBm of the KEEPA envelope model.
`timescale 1ps/1fs

module keepa_tb;

  import keepa_levels::*;

  localparam real RELEASE_PS = 20000.0;  // pd falls
  localparam real RECORD_PS = 400000.0;  // end of the wake-up record
  localparam real SETTLE_PS = 20000.0;   // hold at 6 dBm before reading

  real  drive_v, out_v, vdet_v;
  logic pd;

  keepa dut (.drive_v(drive_v), .pd(pd), .out_v(out_v), .vdet_v(vdet_v));

  // WAKE-UP
  // The output is sampled every 10 ps and the last sample outside 1 dB of the record's final
  // value sets the wake-up time.
  real samples_ps [$];
  real samples_v [$];
  real final_v, wake_ns, psat_dbm;

  initial begin
    pd = 1'b1;
    drive_v = drive_for_dbm(-40.0);
    #(RELEASE_PS) pd = 1'b0;
    while ($realtime < RECORD_PS) begin
      #10;
      samples_ps.push_back($realtime);
      samples_v.push_back(out_v);
    end
    final_v = samples_v[$];
    if (!(final_v > 0.0))
      $fatal(1, "keepa_tb: no output after wake-up");
    wake_ns = 0.0;
    foreach (samples_v[k])
      if (samples_v[k] <= 0.0 || 20.0 * $log10(samples_v[k] / final_v) > 1.0
          || 20.0 * $log10(samples_v[k] / final_v) < -1.0)
        wake_ns = (samples_ps[k] - RELEASE_PS) / 1000.0;
    if (wake_ns > (RECORD_PS - RELEASE_PS) / 2000.0)
      $fatal(1, "keepa_tb: the output settles in the second half of the record, at %g ns", wake_ns);

    // SATURATION
    drive_v = drive_for_dbm(6.0);
    #(SETTLE_PS);
    void'(dut.output_amplitude(dut.base_amplitude(drive_v)));
    if (dut.beyond_table)
      $fatal(1, "keepa_tb: 6 dBm drives the bases past the AM-AM table");
    psat_dbm = load_dbm(out_v);

    $display("model_wake_ns = %.6g", wake_ns);
    $display("psat_model_dbm = %.6g", psat_dbm);
    $display("base_sat_model_v = %.6g", dut.base_amplitude(drive_v));
    $display("vdet_sat_model_v = %.6g", vdet_v);
    $finish;
  end

endmodule
