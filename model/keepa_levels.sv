// Power levels of the KEEPA ports, 100 ohm differential at both.
package keepa_levels;

  // open-circuit differential amplitude of a 100 ohm source, V peak
  function automatic real drive_for_dbm(real available_dbm);
    return $sqrt(8.0 * 100.0 * 1.0e-3 * (10.0 ** (available_dbm / 10.0)));
  endfunction

  // power into the 100 ohm load from its differential amplitude, V peak
  function automatic real load_dbm(real amplitude_v);
    return 10.0 * $log10(amplitude_v * amplitude_v / 200.0 / 1.0e-3);
  endfunction

endpackage
