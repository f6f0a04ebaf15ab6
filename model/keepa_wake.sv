// Bias share of the KEEPA envelope model after power-down release.
`timescale 1ps/1fs

module keepa_wake #(
  parameter string FIT = "keepa_wake.txt"  // wake-up fit of one corner, or +keepa_wake=PATH
) (
  input logic pd  // power-down, high asleep
);

  // FITTED PARAMETERS
  real delay_ns;  // power-down release to the bias step's extreme
  real excess;    // bias share at that extreme, less 1
  real tau_ns;    // bias time constant
  bit  loaded;

  real release_ps;  // when pd last fell

  // LOAD
  // The fit is read at the first release, so a run that holds pd low needs no wake-up fit.
  task automatic load();
    string path, key;
    int    file, count;
    bit    read_wake;

    if (!$value$plusargs("keepa_wake=%s", path))
      path = FIT;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "keepa_wake: cannot open %s", path);
    read_wake = 0;
    forever begin
      count = $fscanf(file, "%s", key);
      if (count != 1)
        $fatal(1, "keepa_wake: %s ends without the line end", path);
      if (key == "end")
        break;
      else if (key == "wake" && !read_wake) begin
        count = $fscanf(file, "%g %g %g", delay_ns, excess, tau_ns) - 3;
        read_wake = 1;
      end else
        $fatal(1, "keepa_wake: %s holds an unknown or surplus line %s", path, key);
      if (count != 0)
        $fatal(1, "keepa_wake: %s has a short %s line", path, key);
    end
    $fclose(file);
    if (!read_wake)
      $fatal(1, "keepa_wake: %s lacks the wake line", path);
    if (!(tau_ns > 0.0 && delay_ns >= 0.0))
      $fatal(1, "keepa_wake: the wake line of %s holds a delay of %g ns and a time constant of %g ns", path,
             delay_ns, tau_ns);
    loaded = 1;
  endtask

  // RELEASE
  // Only a fall from 1 releases the bias, so a macro whose pd starts low has been awake for ever.
  logic pd_before = 1'b0;
  initial begin
    loaded = 0;
    release_ps = -1.0e12;
  end
  always @(pd) begin
    if (pd === 1'b0 && pd_before === 1'b1) begin
      if (!loaded)
        load();
      release_ps = $realtime;
    end
    pd_before = pd;
  end

  // SHARE
  function automatic real share(real now_ps);
    real awake_ns;
    if (pd !== 1'b0)
      return 0.0;
    if (!loaded)
      return 1.0;
    awake_ns = (now_ps - release_ps) / 1000.0;
    if (awake_ns < delay_ns)
      return 0.0;
    return 1.0 + excess * $exp(-(awake_ns - delay_ns) / tau_ns);
  endfunction

endmodule
