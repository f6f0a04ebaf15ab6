// Saturated output at 6 dBm of the KEEPA envelope model.
`timescale 1ps/1fs

module psat_tb;

  import keepa_levels::*;

  localparam real SETTLE_PS = 20000.0;  // hold at 6 dBm before reading

  real  drive_v, out_v, vdet_v;
  logic pd;
  real  psat_dbm;

  keepa dut (.drive_v(drive_v), .pd(pd), .out_v(out_v), .vdet_v(vdet_v));

  // The macro is awake from the start, so the run needs no wake-up fit.
  initial begin
    pd = 1'b0;
    drive_v = drive_for_dbm(6.0);
    #(SETTLE_PS);
    void'(dut.output_amplitude(dut.base_amplitude(drive_v)));
    if (dut.beyond_table)
      $fatal(1, "psat_tb: 6 dBm drives the bases past the AM-AM table");
    psat_dbm = load_dbm(out_v);

    $display("psat_model_dbm = %.6g", psat_dbm);
    $display("base_sat_model_v = %.6g", dut.base_amplitude(drive_v));
    $display("vdet_sat_model_v = %.6g", vdet_v);
    $finish;
  end

endmodule
