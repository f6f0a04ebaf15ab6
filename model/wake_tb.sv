// Wake-up of the KEEPA envelope model after power-down release.
`timescale 1ps/1fs

module wake_tb;

  localparam real RELEASE_PS = 20000.0;  // pd falls
  localparam real RECORD_PS = 400000.0;  // end of the record

  logic pd;
  real  share, final_share, wake_ns, level_db;
  real  samples_ps [$];
  real  samples [$];

  keepa_wake wake (.pd(pd));

  // The envelope model's output is the bias share times the amplitude at a held drive, so the
  // share alone sets the wake-up time at -40 dBm or at any other drive. The share is sampled
  // every 10 ps, and the last sample outside 1 dB of the record's final value sets the time.
  initial begin
    pd = 1'b1;
    #(RELEASE_PS) pd = 1'b0;
    while ($realtime < RECORD_PS) begin
      #10;
      share = wake.share($realtime);
      samples_ps.push_back($realtime);
      samples.push_back(share);
    end
    final_share = samples[$];
    if (!(final_share > 0.0))
      $fatal(1, "wake_tb: no bias after release");
    wake_ns = 0.0;
    foreach (samples[k]) begin
      level_db = samples[k] > 0.0 ? 20.0 * $log10(samples[k] / final_share) : -300.0;
      if (level_db > 1.0 || level_db < -1.0)
        wake_ns = (samples_ps[k] - RELEASE_PS) / 1000.0;
    end
    if (wake_ns > (RECORD_PS - RELEASE_PS) / 2000.0)
      $fatal(1, "wake_tb: the share settles in the second half of the record, at %g ns", wake_ns);

    $display("model_wake_ns = %.6g", wake_ns);
    $finish;
  end

endmodule
