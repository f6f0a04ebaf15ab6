// Keyed pulse train through the KEEPA envelope model.
`timescale 1ps/1fs

module pulses_tb;

  import keepa_levels::*;

  localparam int  PULSES = 120;
  localparam real WAKE_LIMIT_NS = 50.0;
  localparam real SAMPLE_PS = 100.0;

  real  drive_v, out_v, vdet_v;
  logic pd;
  string record_path, label;
  int   record, late, pulse, seed;
  real  width_ns, gap_ns, start_ps, final_v, wake_ns, level_db, leak_v;

  keepa #(.STEP_PS(SAMPLE_PS)) dut (.drive_v(drive_v), .pd(pd), .out_v(out_v), .vdet_v(vdet_v));

  // PULSE PLAN
  // Widths and gaps are drawn from fixed lists by a seeded generator, so that short gaps follow
  // long pulses and the other way round. The drive is held at 6 dBm and only pd keys the macro.
  real widths_ns [4] = '{100.0, 250.0, 500.0, 1000.0};
  real gaps_ns [4] = '{100.0, 300.0, 1000.0, 3000.0};

  real samples_ps [$];
  real samples_v [$];

  initial begin
    if (!$value$plusargs("record=%s", record_path))
      record_path = "pulses.txt";
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "pulses_tb: cannot write %s", record_path);
    $fdisplay(record, "# KEEPA envelope model, %0d keyed pulses at 6 dBm available input", PULSES);
    if ($value$plusargs("label=%s", label))
      $fdisplay(record, "# block fits from %s", label);
    $fdisplay(record, "# pulse  start_ns  width_ns  gap_ns  wake_ns  top_dbm  leak_v");

    seed = 7;
    late = 0;
    pd = 1'b1;
    drive_v = drive_for_dbm(6.0);
    #(100000.0);

    for (pulse = 1; pulse <= PULSES; pulse++) begin
      width_ns = widths_ns[$unsigned($random(seed)) % 4];
      gap_ns = gaps_ns[$unsigned($random(seed)) % 4];

      // ON
      start_ps = $realtime;
      pd = 1'b0;
      samples_ps.delete();
      samples_v.delete();
      while ($realtime < start_ps + width_ns * 1000.0) begin
        #(SAMPLE_PS);
        samples_ps.push_back($realtime);
        samples_v.push_back(out_v);
      end
      final_v = samples_v[$];
      wake_ns = 0.0;
      foreach (samples_v[k]) begin
        level_db = samples_v[k] > 0.0 ? 20.0 * $log10(samples_v[k] / final_v) : -300.0;
        if (level_db > 1.0 || level_db < -1.0)
          wake_ns = (samples_ps[k] - start_ps) / 1000.0;
      end

      // OFF
      pd = 1'b1;
      #(gap_ns * 1000.0);
      leak_v = out_v;

      if (wake_ns > WAKE_LIMIT_NS || leak_v != 0.0)
        late++;
      $fdisplay(record, "%7d  %8.1f  %8.1f  %6.1f  %7.2f  %7.3f  %6.3g", pulse, start_ps / 1000.0,
                width_ns, gap_ns, wake_ns, load_dbm(final_v), leak_v);
    end

    $fdisplay(record, "# %0d of %0d pulses missed the %g ns wake-up or left output in power-down",
              late, PULSES, WAKE_LIMIT_NS);
    $fclose(record);
    $display("pulses = %0d", PULSES);
    $display("pulses_missed = %0d", late);
    if (late != 0)
      $fatal(1, "pulses_tb: %0d pulses missed", late);
    $finish;
  end

endmodule
