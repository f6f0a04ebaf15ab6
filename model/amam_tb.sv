// AM-AM curve of the KEEPA envelope model in 0.25 dB drive steps.
`timescale 1ps/1fs

module amam_tb;

  import keepa_levels::*;

  localparam real FIRST_DBM = -30.0;
  localparam real LAST_DBM = 6.0;
  localparam real STEP_DB = 0.25;

  real  drive_v, out_v, vdet_v, available_dbm, output_dbm;
  logic pd;
  string record_path, label;
  int   record;

  keepa dut (.drive_v(drive_v), .pd(pd), .out_v(out_v), .vdet_v(vdet_v));

  initial begin
    if (!$value$plusargs("record=%s", record_path))
      record_path = "amam.txt";
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "amam_tb: cannot write %s", record_path);
    $fdisplay(record, "# KEEPA envelope model, AM-AM at 10 GHz, awake");
    if ($value$plusargs("label=%s", label))
      $fdisplay(record, "# block fits from %s", label);
    $fdisplay(record, "# available_dbm  base_v  output_dbm  gain_db  vdet_v");

    pd = 1'b0;
    for (int k = 0; FIRST_DBM + k * STEP_DB <= LAST_DBM + 1.0e-9; k++) begin
      available_dbm = FIRST_DBM + k * STEP_DB;
      drive_v = drive_for_dbm(available_dbm);
      #(1000.0);
      output_dbm = load_dbm(out_v);
      $fdisplay(record, "%8.2f  %8.5f  %8.3f  %7.3f  %8.5f", available_dbm, dut.base_amplitude(drive_v),
                output_dbm, output_dbm - available_dbm, vdet_v);
    end
    $fclose(record);
    if (dut.beyond_table)
      $fatal(1, "amam_tb: the drive passed the AM-AM table");
    $finish;
  end

endmodule
