Design notes
============

These notes keep each failure we met while building the amplifier, with its cause and
the fix. Figures come from ``signoff sim signoff/keepa.toml BENCH --corner CORNER`` unless a note
names another run. Every figure before the bias block layout is from the schematic, with
estimated wire loads.

Load line at slow_hot
---------------------

The architecture sets the collector load from one compress run at slow_hot. We ran it with the
first-cut network (0.15 nH collector winding, 1.01 pF, 17 ohm differential at the collectors)
and 4 mA a side in the core:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
   * - pout_sat_dbm
     - 16.7 dBm
   * - gain_ss_db
     - 8.1 dB
   * - gain_expansion_db
     - 6.7 dB
   * - pae_p1db_pct
     - 26.0 %
   * - vce_peak_v
     - 1.43 V
   * - vcasc_sat_v
     - 1.30 V
   * - vbe_least_v
     - -0.34 V

Saturated power had 5.7 dB in hand against the specification's 11 dBm, while the small-signal
gain missed its 10 dB, so we raised the load rather than lowered it (next note). With 23 ohm the same run gives 16.8 dBm,
11.7 dB small-signal gain, 27.5 % PAE and 1.55 V peak Vce.

Small-signal gain at slow_hot
-----------------------------

The first cut gave 7.9 dB at slow_hot in the sparam bench (12.2 dB at tt), against at least
10 dB. Hot, slow devices lose both gm (kT/q is 26 % higher at 105 C) and fT, and the narrow
input match centres near 9.5 GHz at slow_hot. We made three attempts, each with sparam at tt,
slow_hot and fast_hot:

1. More core current. A bench reference of 130 uA in place of 100 uA gave 10.6 dB at slow_hot,
   so the gain follows the current closely. We kept the 100 uA port and gave the replica an
   80 ohm emitter resistor instead, which raises the core from 4.0 to 5.3 mA a side. An
   Nx = 1 replica would double the current and break the 12 mA budget. Result: 10.3 dB at
   slow_hot, 10.9 mA quiescent at tt.
2. Input match moved up in frequency (secondary 0.80 nH and 0.76 nH in place of 0.84 nH).
   slow_hot gained 0.2 dB, but fast_hot lost 0.5 to 1.1 dB, because the two corners move the
   input resonance in opposite directions (9.5 GHz and 10.5 GHz). Rejected.
3. Higher collector load. A 0.21 nH collector winding with 0.68 pF shows 23 ohm at the same
   1.06 dB network loss and adds 1.4 dB. Result: 11.8 dB at slow_hot, 16.3 dB at tt.

Attempts 1 and 3 were kept. The replica resistor of attempt 1 later gave way to the core's
emitter resistor (Safe swing of the upper device).

Common-mode oscillation near 4 GHz
----------------------------------

The common-mode kick showed the first core ringing without decay (cm_decay 0.68). The 10 pF
cascode-base bypass, its 30 pH path and the cascode bases form a resonant tank with almost no
loss, and the pair oscillated in phase near 4 GHz. No port saw it, because both transformers
reject common mode. We put the 10 pF behind a 2 ohm rppd, which damps the tank. cm_decay fell to 0.04 at tt, and row cm_stability guards it.

Common-mode negative resistance from 24 to 30 GHz
-------------------------------------------------

After the core current and the load went up, the common-mode output reflection \|Scc22\| rose
above 1 from 24 to 30 GHz (1.09 at slow_cold, mu_cm_min 0.38). The 30 pH of the cascode-base
path leaves the upper bases inductive at those frequencies, which gives the upper devices a
negative collector resistance in common mode. With the path at 1 pH the effect vanished. We
placed 2 pF of cap_cmim at the upper bases inside the core, which brings \|Scc22\| under 0.96 at
tt and the cold corners and mu_cm_min to 1.03 at every corner. Row cm_mu now holds it above 1.

Output centre-tap bypass ringing
--------------------------------

A plain 10 pF bypass at the collector centre tap resonates with up to 100 pH of supply wiring
near 5 GHz, where the supply impedance peaked at 81 ohm. A 30 pF bank behind 2 ohm, sized
near sqrt(L/C), holds the peak near 3 ohm.

Replica collector after a pulse
-------------------------------

The first idle bench stopped iref together with pd, and removing the replica-collector clamp
did not change the power-down current. The replica emptied its own collector before its base
capacitor discharged. When iref stops 10 ns after pd, which a reference on the same pin can
easily do, the collector stays charged, the sense NMOS stays on, and the bias block draws 17 uA
at tt and 105 C without the clamp (0.03 uA with it). The idle bench now stops iref 10 ns late,
and a planted fault that leaves the clamp out fails pd_current.

Reference mirror in the benches
-------------------------------

The bench reference mirror was first an sg13_hv_pmos of 10 um by 1 um. Its Vgs at 100 uA left
too little headroom at the slow corners, and it starved iref. All benches now use 40 um by
0.5 um. The sparam bench kept the old mirror until the load-line work, and its slow_hot gain
was 0.4 dB low because of it (7.9 dB in place of 8.3 dB).

Safe swing of the upper device
------------------------------

The first whole amplifier drove the upper npn13G2 to 2.66 V collector-emitter at 6 dBm and
fast_cold, against the card's vce_max of 1.6 V, and the only row that showed it was a stretch
row. At 6 dBm every corner is far into compression (the small-signal gain spans 11.8 to 19.9 dB),
so the swing is not set by the drive. The waveforms showed why. Up to 265 mA a side flowed at
the current peaks, both rows saturated, and the upper device, which stores charge while its
collector sits below its base, turned off within a few picoseconds. That turn-off put spikes
of 1 to 2 V on the collectors.

We tried the levers of the plan first, each with compress at fast_cold on the schematic
(``ngspice -b`` on the deck that ``signoff sim`` wrote, with one element changed):

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 26

   * - Attempt
     - vce_peak_v
     - pout_sat_dbm
     - Result
   * - First amplifier
     - 2.66 V
     - 19.8 dBm
     - 396 mW at Psat
   * - Cascode base held stiff (10 pF at the upper bases, 23 ohm feed)
     - 3.16 V
     - 19.8 dBm
     - rejected, 502 mW: the upper base feeds more forward base-collector current
   * - Collector centre tap tuned to 2f (2.8 pF bank)
     - 2.62 V
     - 20.2 dBm
     - rejected
   * - Ideal 2f traps at bases and collectors
     - 2.41 V
     - 20.5 dBm
     - rejected, and no such inductors in the kit
   * - 300 ohm base feed with a matched replica base resistor
     - 2.48 V
     - 19.8 dBm
     - rejected, the base current rises too little
   * - 300 ohm shunt across the bases
     - 2.55 V
     - 19.8 dBm
     - rejected, only the small-signal gain falls

What works is to limit the current. A resistor from the common emitters to vss carries no
differential signal, but it carries the pair's DC current, which rises tenfold under drive, so
it backs the bias off at full drive. On the old replica (two emitters and an 80 ohm emitter
resistor) 1.5 ohm gave 1.64 V, and raising the replica's resistor to keep the quiescent current
made the pair act like a tail-fed pair: the gain fell 3.4 dB at -18 dBm before it expanded, so
P1dB moved to -4.7 dBm and PAE at P1dB to 1.5 % at fast_cold. The replica now has one emitter
and no resistor. The core then runs below the replica's density by the drop on its own emitter
resistor, and that drop weighs more against kT/q when cold, so the core current rises with
temperature (the macro draws 9.8 mA at slow_cold and 11.2 mA at slow_hot in idle). With 1 ohm this gave 1.63 V
at fast_cold, 12.9 dB of gain at slow_hot (it was 11.8 dB) and a gain that compresses without a
dip.

The rest came from the turn-off itself. The runs below are compress at each locked corner and
at the crossings (``make crossings``):

1. 0.4 pF at each lower collector holds the upper emitter of the side that turns off. It gave
   1.48 V at fast_cold, 1.55 V at slow_cold. 0.25 pF gave 1.51 V, 1 pF 1.60 V and 1.5 pF 1.74 V,
   so the value sits near the bottom of a shallow minimum. Fewer upper devices (four a side,
   1.56 V) were rejected, because they run past the card's 3 mA an emitter.
2. A shorter cascode-base path made the spike worse: 1.69 V with 10 pH in place of 30 pH.
   20 ohm in each upper base limits the forward base-collector current and gave 1.54 V at
   10 pH. The five corners then read 1.37 to 1.54 V, but the crossings with slow passives read
   1.71 V (fast_cold_slow_passives) and 1.65 V (slow_cold_high_supply). There the collector tank
   is capacitive and the collector peak falls where the lower device turns on, so the upper
   emitter is pulled down under a high collector. 40 ohm and 60 ohm made those crossings worse
   (1.78 V, 1.83 V).
3. We tuned the collector tank slightly inductive at tt (0.58 pF in place of 0.68 pF), took the
   upper base resistors to 10 ohm and the emitter resistor to 1.15 ohm. The corners read 1.37 to
   1.51 V and the crossings 1.31 to 1.59 V, with 11.9 dB of gain at slow_hot in the sparam bench.

The cascode-base path stays a design value. With the core's pins 11 um apart, a direct strap
would give 4.4 pH, and then fast_cold reads 1.72 V and fast_cold_slow_passives 1.64 V. From
20 to 40 pH the worst case stays between 1.59 and 1.60 V, so the top level joins cb and cbyp by
a strap of about 75 um (30 pH).

The compress bench now prints vcasc_ripple_v and vmid_least_v. The least lower-collector
voltage is 0.36 to 0.41 V at the five corners, against 0.14 V in the first amplifier.

Mismatch of the repeated devices
--------------------------------

The kit's npn13G2 draws its area mismatch inside the subcircuit, so each instance draws its
own, which we checked on sample 1 of the imbalance bench at tt: the operating-point collector
currents of the eight lower devices of one side run from 0.587 to 0.747 mA. After the resize
the imbalance of the two sides' fundamental collector currents is 0.73 dB and 0.92 degrees at
3 sigma (10 samples at tt, schematic), against 1.0 dB and 2.2 degrees before.

Step length
-----------

We ran compress once at tt and slow_hot with every drive step twice as long (120 ns in all),
outside CI. pout_sat_dbm moved by 0.005 dB at tt and 0.003 dB at slow_hot, and pae_p1db_pct by
0.02 and 0.01 points, so the 3 ns steps stay.

Flatness
--------

The gain is within 3 dB of its peak over less than 8 to 12 GHz (6.3 to 8.7 dB of droop after the
resize), because the input match is a high-Q resonance of the base capacitance. One attempt
after the resize: a resistor across the bases to lower that Q. 300 ohm brought the worst droop
to 6.5 dB (fast_cold) but the gain at slow_hot to 9.0 dB, and 600 ohm gave 7.4 dB and 10.3 dB.
Both break the gain row, so the stretch row stays missed.

Crossings
---------

``make crossings`` runs sparam, compress, idle, bias_loop and wakeup once at each crossing of
signoff/crossings/keepa_crossings.toml, outside CI. The first run, on the schematic before the
core and bias block were drawn, found vce_soa missed at fast_cold_slow_passives (1.71 V) and
slow_cold_high_supply (1.65 V), which step 3 above mended. The second case is now the project
row vce_soa_cold_high_supply, which holds compress at 1.575 V and -40 C for each process (CI
budget, below). The first one differs from fast_cold only in its passives, which a row cannot
select. The table is from the run with both drawn blocks extracted and the changes of
Retune for the drawn core below.

.. list-table::
   :header-rows: 1

   * - Row
     - ff, passives wcs, 1.575 V, -40 C
     - ss, passives bcs, 1.425 V, 105 C
     - ff, 1.425 V, 105 C
     - ss, 1.575 V, -40 C
     - hbt bcs, res wcs, cap bcs, 1.575 V, -40 C
   * - gain
     - 16.97 dB
     - 11.37 dB
     - 13.24 dB
     - 15.21 dB
     - 16.86 dB
   * - mu
     - 1.036
     - 1.036
     - 1.036
     - 1.036
     - 1.036
   * - cm_mu
     - 1.035
     - 1.035
     - 1.035
     - 1.035
     - 1.027
   * - cm_stability
     - 0.057
     - 0.052
     - 0.065
     - 0.059
     - 0.045
   * - flatness
     - 6.84 dB (missed)
     - 4.53 dB (missed)
     - 7.48 dB (missed)
     - 6.54 dB (missed)
     - 8.18 dB (missed)
   * - output_network_loss
     - 0.88 dB
     - 1.00 dB
     - 0.94 dB
     - 0.93 dB
     - 0.90 dB
   * - psat
     - 18.26 dBm
     - 15.34 dBm
     - 17.01 dBm
     - 17.55 dBm
     - 17.87 dBm
   * - pae_p1db
     - 36.5 %
     - 28.1 %
     - 34.2 %
     - 32.7 %
     - 35.1 %
   * - vce_soa
     - 1.54 V
     - 1.40 V
     - 1.41 V
     - 1.57 V
     - 1.51 V
   * - vce_soa_cold_high_supply
     - 1.54 V
     - 1.57 V
     - 1.50 V
     - 1.57 V
     - 1.51 V
   * - wakeup
     - 16.4 ns
     - 20.8 ns
     - 17.1 ns
     - 19.0 ns
     - 13.9 ns
   * - bias_loop
     - 62.1 deg
     - 62.5 deg
     - 56.8 deg
     - 64.9 deg
     - 55.8 deg
   * - pd_current
     - 0.083 uA
     - 0.076 uA
     - 0.075 uA
     - 0.084 uA
     - 0.075 uA
   * - iref_headroom
     - 0.87 V
     - 0.59 V
     - 0.76 V
     - 0.72 V
     - 0.87 V

Every row is met at every crossing but the stretch row flatness. pd_current is taken at 105 C
and 1.575 V, and vce_soa_cold_high_supply at -40 C and 1.575 V, in each crossing.

Crossings with the steering loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` ran again with keepa_detector, the steering and its loop in place, on commit
9755c0c. Its compress runs missed det_range at fast_cold_slow_passives (18.97 dB), which the
detector's standing shift mended (Detector foot at the crossings, below). The table is from
``make crossings`` on commit c15affb, with the sense divider of PAE at P1dB at high supply, and
its onset runs are at -40 C and 1.575 V in each crossing, as the row takes them. The mismatch
bench is not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - ff, passives wcs, 1.575 V, -40 C
     - ss, passives bcs, 1.425 V, 105 C
     - ff, 1.425 V, 105 C
     - ss, 1.575 V, -40 C
     - hbt bcs, res wcs, cap bcs, 1.575 V, -40 C
   * - gain
     - 16.39 dB
     - 10.48 dB
     - 12.56 dB
     - 14.59 dB
     - 16.35 dB
   * - mu
     - 1.036
     - 1.036
     - 1.036
     - 1.036
     - 1.036
   * - cm_mu
     - 1.033
     - 1.035
     - 1.035
     - 1.035
     - 1.026
   * - cm_stability
     - 0.059
     - 0.054
     - 0.056
     - 0.062
     - 0.047
   * - mu_steered
     - 1.036
     - 1.036
     - 1.036
     - 1.036
     - 1.036
   * - cm_mu_steered
     - 1.035
     - 1.035
     - 1.035
     - 1.035
     - 1.035
   * - cm_stability_steered
     - 0.059
     - 0.055
     - 0.056
     - 0.061
     - 0.047
   * - flatness
     - 6.45 dB (missed)
     - 4.43 dB (missed)
     - 7.14 dB (missed)
     - 6.54 dB (missed)
     - 7.86 dB (missed)
   * - output_network_loss
     - 0.86 dB
     - 1.02 dB
     - 0.94 dB
     - 0.92 dB
     - 0.87 dB
   * - psat
     - 15.97 dBm
     - 13.39 dBm
     - 14.79 dBm
     - 14.91 dBm
     - 15.70 dBm
   * - pae_p1db
     - 16.3 %
     - 15.5 %
     - 14.4 %
     - 15.1 %
     - 17.4 %
   * - pae_p1db_cold_high_supply
     - 15.1 %
     - 14.5 %
     - 14.6 %
     - 14.9 %
     - 17.3 %
   * - psat_budget
     - 15.97 dBm
     - 13.39 dBm (missed)
     - 14.79 dBm
     - 14.91 dBm
     - 15.70 dBm
   * - pae_p1db_budget
     - 16.3 % (missed)
     - 15.5 % (missed)
     - 14.4 % (missed)
     - 15.1 % (missed)
     - 17.4 %
   * - vce_soa
     - 1.310 V
     - 1.220 V
     - 1.226 V
     - 1.333 V
     - 1.354 V
   * - vce_soa_cold_high_supply
     - 1.310 V
     - 1.375 V
     - 1.357 V
     - 1.333 V
     - 1.354 V
   * - device_current
     - 2.15 mA
     - 0.68 mA
     - 1.42 mA
     - 1.50 mA
     - 2.06 mA
   * - det_range
     - 31.81 dB
     - 20.05 dB
     - 27.49 dB
     - 23.55 dB
     - 33.06 dB
   * - wakeup
     - 17.2 ns
     - 21.6 ns
     - 17.5 ns
     - 20.3 ns
     - 14.6 ns
   * - wake_overshoot
     - 1.88 dB (missed)
     - 5.70 dB (missed)
     - 6.43 dB (missed)
     - 4.15 dB (missed)
     - 2.04 dB (missed)
   * - bias_loop
     - 62.3 deg
     - 62.6 deg
     - 56.9 deg
     - 65.1 deg
     - 55.9 deg
   * - pd_current
     - 0.016 uA
     - 0.012 uA
     - 0.016 uA
     - 0.012 uA
     - 0.016 uA
   * - quiescent
     - 10.45 mA
     - 12.19 mA (missed)
     - 12.43 mA (missed)
     - 10.48 mA
     - 10.45 mA
   * - powerdown_vce
     - 1.575 V
     - 1.575 V
     - 1.575 V
     - 1.575 V
     - 1.575 V
   * - iref_headroom
     - 0.87 V
     - 0.59 V
     - 0.76 V
     - 0.72 V
     - 0.87 V

Every locked row is met at every crossing but the stretch row flatness and quiescent at the
two hot crossings (12.19 and 12.43 mA). The quiescent row holds at tt only, where the
specification sets that budget, and the hot corners draw more because the core's current
rises with temperature (Safe swing of the upper device). The project rows psat_budget,
pae_p1db_budget and wake_overshoot miss at the crossings as at the corners, and signoff/pending
lists them. det_range keeps 0.05 dB at slow_hot_fast_passives, where the loop starts to act
at the rated load. pd_current and powerdown_vce are taken at 105 C and 1.575 V, and
vce_soa_cold_high_supply at -40 C and 1.575 V, in each crossing.


P1dB and Psat in the compress measurement
-----------------------------------------

measure.tcl took the last drive step as P1dB when the gain at 6 dBm was still within 1 dB of
the small-signal gain, and it gave no warning. At those corners pae_p1db_pct was the PAE at 6 dBm
and not at P1dB. Psat was read at the last step, and the bench took its Vce, base and
cascode-base figures from a fixed 56 to 60 ns window. Both are right only while 6 dBm is the last
step.

The measurement now works as follows:

- P1dB is interpolated between the last step whose gain is within 1 dB of the small-signal gain
  and the step after it. When no such later step is in the record, the measurement fails and
  prints no figure.
- pout_sat_dbm and pdc_sat_mw are read at the step of 6 dBm available input, found within
  0.05 dB (option -psat). A record without that step fails. The drive may go on past 6 dBm.
- The last step must still be the longest, which catches a run that stopped early.

The bench takes every window measure from sat_begin and sat_end. Over the 6 dBm step it also
prints vcasc_ripple_v, the cascode base peak to peak, and vmid_least_v, the least voltage at the
lower collectors. At tt the gain crosses 1 dB below its small-signal value between 3 and 4 dBm
in, so the P1dB figures there are the same as before:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - pout_sat_dbm
     - 19.24 dBm
   * - gain_ss_db
     - 16.27 dB
   * - gain_expansion_db
     - 4.24 dB
   * - p1db_out_dbm
     - 18.96 dBm
   * - pae_p1db_pct
     - 28.9 %
   * - pdc_sat_mw
     - 293 mW
   * - vce_peak_v
     - 2.15 V
   * - vbe_least_v
     - -0.09 V
   * - vcasc_sat_v
     - 1.35 V
   * - vcasc_ripple_v
     - 0.40 V
   * - vmid_least_v
     - 0.24 V

Only tt was run with the new measurement. The other corners are not rerun yet.

Simulator
---------

- ``save`` before ``sp`` left the S_i_j vectors out of the results, so the sparam bench saves
  nothing until the S-parameters are written.
- ``pi`` is not known in a subcircuit's default parameters, so keepa_xfmr writes 2 pi as
  6.2831853.
- signoff simulates each leaf from its own file, so keepa_input and keepa_output each include
  keepa_xfmr. ngspice warns that the subcircuit is defined twice, and both copies are the same.
- The idle bench stopped with "timestep too small" at the restart of the HBTs after power-down.
  Gear integration with reltol = 1e-4 runs it.
- The compress bench stopped at fast_hot with "timestep too small" at 34 ns, in a lower device
  at the 1 dBm step. Gear integration with reltol = 1e-4 runs it. At tt, gear and trapezoidal
  integration agree within 0.02 dB on pout_sat_dbm and 0.08 dB on gain_ss_db, so gear adds no
  visible damping at 2 ps steps.
- measure.tcl first measured the cut-off fast_hot record as if it were whole. It now fails when
  the last drive step is not the longest one.

Bias block layout
-----------------

layout/keepa_bias.tcl draws keepa_bias in Magic. MOS devices, rppd and cap_cmim come from
Magic's kit generators, and the replica from the kit's KLayout PCell (layout/npn13g2.py). The
NMOS, the replica and the resistors hang below a channel of Metal4 tracks, one for each net,
with the PMOS row above the channel and the three MIM capacitors above that. The diode and
pull-up PMOS are each drawn as two halves, placed diode, pull-up, pull-up, diode, and each
clamp sits beside the node that it clamps. The block was first 76.6 um by 76.3 um (5848 um2),
with a two-emitter replica and its 80 ohm emitter resistor. The core resize took both to one
emitter and no resistor, and the block is now 5040 um2. The figures below are from the first
layout. In the CI run on the resized circuit, bias_wakeup reads 24.1 ns at slow_hot.

``signoff run signoff/keepa_bias.toml`` finds no DRC error in the kit's deck, matches LVS
(19 devices, 7 ports) and extracts 195 fF of wiring, where the schematic carried 50 fF of
estimated loads on four nets. The wake-up row on the extracted netlist, beside
``signoff sim signoff/keepa_bias.toml wakeup --schematic`` (no wire loads):

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
   * - tt
     - 20.1 ns
     - 19.6 ns
   * - slow_cold
     - 25.3 ns
     - 24.5 ns
   * - slow_hot
     - 26.1 ns
     - 25.4 ns
   * - fast_hot
     - 16.8 ns
     - 16.5 ns
   * - fast_cold
     - 15.3 ns
     - 15.1 ns

No generator forced a size, so the schematic lost only its wire loads. We met these failures
on the way:

- The generator's guard-ring vias on the gate side (viagt, viagb) come 0.125 um from the
  gate's Metal2 bar (M2.b in Magic's rules). Each ring takes its vias on the right-hand column
  only (viagr), and the source strap runs to that column, because every MOS in the block has
  its source on its bulk.
- The lone gate via of a one-finger MOS has less Metal2 than the 0.144 um2 minimum (M2.d).
  The script adds a 0.8 um pad.
- Magic's rules accept 0.045 um of metal beyond a via in one direction, while the kit's deck
  asks for 0.05 um beyond the cut on two opposite sides (M3.c1, V2.c1, V3.c1). The 0.2 um
  Metal3 verticals first ended at the via's edge and gave 114 errors. They now run 0.05 um
  past both cuts, and no Via2 sits within 0.15 um of the end of a Metal2 bar.
- The Metal2 pad over the replica's base bar came 0.205 um from the emitter plate (M2.b). It
  now ends 0.01 um beyond the bar.
- Magic writes rppd without EXTBlock (111/0). layout/extblock.py adds it over each resistor's
  poly, 0.18 um beyond it (Rppd.d).

Core layout
-----------

layout/keepa_core.tcl draws keepa_core in Magic. The npn13G2 devices come from the kit's
KLayout PCell (layout/npn13g2.py), and rppd and cap_cmim from Magic's kit generators. Each
column holds one lower and one upper device of the same side, in A B B A order along the
row, with the lower collector strapped to the upper emitter on Metal3 over the full width
of the device. The upper base resistors sit in a band between the rows, one under each
upper device, on a Metal2 cb line that rises in every gap to the Metal5 base strap. The
base strap is the bottom plate of the sixteen pieces of the local capacitor, and a
TopMetal2 shield on vss lands on their top plates. Below the rows run the bp and bn tracks
(Metal3), the emitter strap (TopMetal1 to the two emitter resistors), the damping and feed
resistors and the sixteen bypass pieces. The collector tracks (TopMetal2) lie above, and
the two snubbers at the left end.

Figures below are from ``signoff extract signoff/keepa_core.toml keepa_core`` and
``signoff run signoff/keepa_core.toml``. We met these failures on the way:

- Magic's cap_cmim generator stops at 30 um a side, so the 80 um square bypass capacitor
  could not be drawn as one piece. It is sixteen 20 um squares, one under each column
  (9.65 pF against 9.61 pF). The local capacitor at the upper bases is sixteen pieces of
  18.3 um by 4.5 um, one over each upper device (2.01 pF against 2.00 pF). Every MIM in the
  core has its top plate on vss, so that the shield lands on the top plates.
- Each column's mid strap reaches only its own upper emitter, so the eight columns of a side
  are joined by a Metal4 track (mp, mn). Without it the layout has sixteen mid nets where
  the schematic has two.
- Magic fills the whole area of a painted via or psc with cuts. At the corners of the mid
  straps the Via2 cuts lost their end enclosure (V2.c1, M3.c1), and the TopVia1 cuts had
  less than 0.42 um of TopMetal1 around them (TV1.d). Every via is now painted inside its
  metals, 0.06 um in, and TopVia1 0.45 um in. A TopVia2 area under 1.9 um gets no cut at
  all, which first left the substrate tie off the shield and LVS with an untied substrate.
- A psc painted over the whole 0.5 um ring of an npn13G2 put cuts on the ring's edges
  (Cnt.c, npnG2.e), and one bridging two rings had less than 0.2 um of pSD around it
  (npnG2.c). The ties are 0.36 um psc strips inside each ring side. The rings of the lower
  devices are the substrate ties, run down the gaps on Metal1 to a rail over the resistor
  guard rings, which meets the shield over the damping resistor.
- Metal over 10 um wide needs 0.6 um to its neighbours (M3.f, M4.f, M5.f), and TopMetal1
  needs 1.64 um (TM1.b). The mid strap stays under 10 um tall, the emitter strap stops
  0.6 um short of it, and the collector pads start 1.7 um above the top plates of the local
  capacitors.
- The kit's KLayout deck reports no violation of the rules for the space beside a wide line
  (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) between two separate lines: it measures each line against
  the metal's own wide part, and KLayout's default shielding drops those pairs. Run unshielded
  by layout/widespace.py, the rules found the Metal2 of each upper base resistor 0.235 um
  below the upper emitter's Metal2 (M2.e asks 0.24 um beside lines over 0.39 um wide), and
  the two 8 um collector tracks 4 um apart over the whole row (TM2.bR asks 5 um beside
  TopMetal2 over 5 um wide for a run over 50 um). The resistor's Metal2 now ends 0.24 um
  below, and the cn track lies 1 um higher, so the core is 77 um tall. make layout runs
  the check on both blocks and fails on a violation.
- The first drawn core loaded each lower base with 136 fF and 154 fF to vss and 39 fF
  between them, against the 20 fF that the schematic estimated, and the small-signal gain at
  tt fell by 3 dB. The lower bases now leave their devices by one 3 um neck each, the tracks
  are on Metal3, and the emitter strap's lower metals stop above them.

The extracted loads are still well above the estimates, and the input network was tuned
for the estimates. With loads like these added to the schematic (then with 20 ohm upper base
resistors and a 1 ohm emitter resistor), compress at slow_hot showed where the gain goes: 12.24 dB with no loads, 11.36 dB with 70 fF and 80 fF on the bases,
11.62 dB with 290 fF and 260 fF on the mid nodes, and 12.04 dB with 115 fF and 135 fF on the
collectors.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated
     - Extracted
   * - bp, bn
     - 20 fF
     - 71 fF, 81 fF (30 fF of each to ve, mostly inside the devices)
   * - mp, mn
     - 15 fF
     - about 330 fF each, 62 fF between them
   * - cp, cn
     - 25 fF
     - 99 fF, 118 fF to vss, 34 fF between
   * - cb
     - 20 fF
     - 93 fF to vss, besides the 2 pF

- Magic leaves one unconnected node at a corner of each rppd body (``net_..._n12_25`` and
  ``net_..._5_35`` in the extracted netlist), with a few fF to its neighbours, and one floating
  node in each upper device's substrate ring. LVS matches with them in place.
- The cb and cbyp pins are 15.2 um apart (cb on Metal5 at the right end of the base strap,
  cbyp on Metal2 above the feed resistor), with no metal between them. A direct strap would
  be 6.1 pH.

Retune for the drawn core
-------------------------

With the drawn core and bias block in keepa.toml, sparam gave 10.4 dB at slow_hot, because
the extra base load moves the input resonance down, and compress there found no P1dB below
6 dBm. We made these changes, each checked with ``ngspice -b`` on the decks that
``signoff sim`` wrote with the extracted blocks:

- The compress drive goes on to 7, 8 and 9 dBm, with the 9 dBm step longest. Psat and every
  Vce figure stay at the 6 dBm step, and P1dB now has a crossing at every corner.
- The input secondary is 0.78 nH in place of 0.84 nH, which gives 11.0 dB at slow_hot. 0.74 nH
  gave 0.2 dB more there but raised the Vce peak at slow_cold, 1.575 V and -40 C, to 1.60 V.
- With a 6.1 pH strap, compress at fast_cold read 1.72 V on the schematic, so the top level
  keeps a longer strap. 30 pH left the common-mode mu at 0.99 near 19 GHz at fast_cold. 25 pH
  and a 2.3 pF local capacitor (sixteen pieces of 21 um by 4.5 um, the most that the rows
  leave room for) give 1.013. A 3 pF capacitor gave 1.03, but the pieces would not fit, and
  4 pF raised the Vce peak at slow_cold, 1.575 V and -40 C, to 1.63 V.
- The collector tuning capacitor is 0.46 pF in place of 0.58 pF, which took that same case
  from 1.60 V to 1.57 V.

``signoff sim signoff/keepa.toml BENCH --corner CORNER`` with both blocks extracted then gave
a worst vce_peak_v of 1.52 V at the five corners (tt) and 1.57 V at -40 C and 1.575 V
(slow_cold), 10.98 dB of gain at slow_hot, a least mu_cm_min of 1.013 (fast_cold) and
15.6 dBm of Psat at slow_hot. The results table in README.md is from the CI run.

Envelope model
--------------

model/keepa.sv takes the available drive amplitude and pd, and gives the output amplitude at
the 100 ohm load as bias share times the AM-AM output at the base amplitude that the input
network delivers. The model bench (scripts/model.tcl) fits the input and AM-AM tables at each
corner from block runs on the extracted core and bias block, then runs the model in Icarus and
runs a 6 dBm transient of the whole macro to compare Psat. The model_wake bench fits the bias
share from a power-down release of the same blocks and runs the model's wake-up in Icarus. We
tried these input transfers first:

- The small-signal transfer of the input network loaded by the core (0.758 V at the bases per
  volt of drive at tt). It lands the 6 dBm point on the last row of the AM-AM sweep, 1.35 V at
  tt, where the macro's bases reach 0.85 V. The core still gains past 0.85 V at fast_cold
  with a sine at its bases, so the model read 19.34 dBm there against 17.94 dBm, 1.40 dB
  high. The other corners were within 0.6 dB.
- The divider of the input network's Thevenin source (14 + j48 ohm at tt) and the core's
  large-signal input impedance from the AM-AM sweep. The two reactances nearly cancel, so the
  base amplitude follows a few ohms of the core's input resistance, which falls to 0.9 ohm at
  mid drive. The base amplitude came out 18% high at tt and fast_hot, and at slow_hot the 6 dBm
  drive passed the table. At fast_cold the core's input resistance at one step was negative.
  The sine at the bases is the cause: in the macro the bases carry 21% of third harmonic at
  6 dBm (tt), which the input network's secondary does not short.
- A stepped drive of the input network with the core's collectors held at the supply. The
  bases reached 1.03 V at 6 dBm (tt) against 0.85 V in the macro, so the collector swing
  loads the core's input. Psat came within -0.47 to +0.83 dB.

The input transfer is therefore a stepped drive of the input network loaded by the core with
its output network in place, from -30 to 6 dBm, separate from the 6 dBm transient that the
model is compared with. The AM-AM table is a sine sweep at the bases from the centre tap up to
1.05 times the base amplitude of that 6 dBm step, so the comparison tests how the core driven
by a sine at its bases stands in for the core driven by the input network. ``signoff sim
signoff/keepa.toml model`` at the five corners gave differences of -0.29 dB (slow_hot) to
+0.24 dB (fast_cold) with 11 input steps and 14 AM-AM steps. The faults check then took 12
minutes, because the planted fault reruns the model bench at every corner, so the sweeps were
cut to 9 input steps and 11 AM-AM steps, which gave -0.30 dB to +0.23 dB.

The bias share is the core current after power-down release, relative to its final value. It
steps to 1.82 at 10.6 ns (tt), because the kick capacitor starts the servo at full pull-up,
and relaxes with a 4.5 ns time constant. The model's own wake-up came out at 14.4 to 25.2 ns
against 13.8 to 24.1 ns of the wakeup bench in the CI run of commit ce06923.

The HBT's self-heating makes the 6 dBm output drift after a step of drive. At slow_hot it rose
from 15.24 dBm 6 ns after the drive began to 15.36 dBm at 14 ns, and compress reads 15.60 dBm
after 55 ns of rising steps. The model bench's transient is 20 ns long and reads its last 2 ns.

Collector clamp and detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

keepa_detector clamps the collector peak of each upper device within the cycle. A 3 ns AM-AM
step need not show the output that the clamp settles to, so the model takes the clamp as its
own term. One more run, benches/model/clamp.spice, holds the drive of the last AM-AM step
(1.05 times the 6 dBm base amplitude, from the centre tap) for 10 ns and reads the output
amplitude and the mean vdet over the last 2 ns. The fit fails if the 2 ns before differ by more
than 1 % of the output or 5 mV of vdet. The output of the model is then::

    out_v = bias_share * min(AMAM(base), clamp_out_v)

The detector pin, loaded by 10 kohm and 2 pF as in every bench, is a third column of the AM-AM
sweep, its mean over the same whole periods as the amplitudes. The model output vdet_v is that
column at the base amplitude, capped by the settled vdet of the clamp run in the same way. It
is 0 in power-down and is not scaled by the bias share. Below the first row it holds the value
of that row, the rest level of the detector (46 mV at tt).

The fit file holds these lines, and the model stops on a missing or short one:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Line
     - Fields
   * - input
     - drive and base amplitude (V peak), one line a drive step
   * - amam
     - base amplitude and output amplitude (V peak) and vdet (V), one line a step
   * - clamp
     - settled output amplitude (V peak) and vdet (V), both positive
   * - end
     - none

The bias share has a file of its own, keepa_wake.txt, with one wake line (delay in ns, excess
and time constant in ns) and end. model/keepa_wake.sv reads it at the first fall of pd, so a
run that holds pd low needs none. A fit file of an earlier format stops the model at its wake
line. ``signoff sim signoff/keepa.toml model --corner tt`` and the same at ``--corner
fast_cold`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - psat_error_db
     - clamp_out_v
     - Top AM-AM row
     - vdet_sat_model_v
     - vdet_sat_circuit_v
   * - tt
     - -0.120 dB
     - 3.084 V
     - 3.078 V
     - 0.402 V
     - 0.420 V
   * - fast_cold
     - -0.164 dB
     - 3.414 V
     - 3.412 V
     - 0.449 V
     - 0.469 V

At both corners the settled output lies above the top row of the AM-AM table, which is read at
the same drive, because the output still rises after the 3 ns step. The ceiling therefore does
not act, and Psat is what it would be without the clamp term. At 6 dBm the model gives 19 mV
(tt) and 20 mV (fast_cold) less vdet than the macro. The clamp run adds 36 s to the model
bench, which took 4.8 minutes at tt. The input, AM-AM and clamp runs were later made one run of the
macro through its input network (Model fits with the protection loop, below).

Collector-peak clamp
--------------------

The safe swing held only where vce_soa read it, at the 6 dBm step into 100 ohm. We stepped the
drive from -12 to 10 dBm in 1 dB steps of 3 ns on the extracted core and bias block, at -40 C
and 1.575 V, with ``ngspice -b`` on decks that take their cells from a ``signoff sim`` run. The
upper Vce peak is not monotonic in the drive:

.. list-table::
   :header-rows: 1

   * - Process
     - Mid-drive peak
     - Dip
     - 10 dBm
   * - tt
     - 1.652 V at -3 dBm
     - 1.508 V at 8 dBm
     - 2.045 V
   * - ss
     - 1.657 V at -1 dBm
     - 1.539 V at 8 dBm
     - 1.914 V
   * - ff
     - 1.633 V at -4 dBm
     - 1.479 V at 7 dBm
     - 1.828 V

At slow_hot the peak levels out at 1.41 V from 4 dBm on. The waveforms show why. The collector
carries a large third harmonic, and the Vce peak is the collector's own crest (2.44 V at ss,
-2 dBm) with the upper emitter near 0.78 V, not a dip of the emitter. The collector tuning
capacitor from 0.40 to 0.54 pF left the mid-drive peak between 1.656 and 1.681 V.

The plan had the detector cut the drive. We tried both of its paths on the same decks (tt,
-40 C, 1.575 V), each with an ideal element first, to see what authority the path needs:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Path
     - Result
   * - Sink on the bias node behind the 50 ohm feed, 0.5 and 1 mA
     - 1 mA took -4 dBm from 1.66 to 1.42 V, but 0 dBm stayed at 1.657 V and 6 dBm rose from
       1.547 to 1.58 V, because the cut moves the mid-drive peak to a higher drive. At 1.5 mA
       the servo's pull-up ran out and the bias fell to 0.62 V with no drive.
   * - Resistor across the bases, 400, 200, 100 and 50 ohm
     - 100 ohm gave 1.31 V at 0 dBm but 1.65 V at 6 dBm, where it moved that step onto the
       mid-drive peak. 50 ohm gave 1.44 V at 6 dBm and 1.64 V at 10 dBm.

Because the peak rises and falls with the drive, a loop that cuts the drive to hold 1.55 V
must carry the output down past the mid-drive peak. It then either parks on the peak or holds
the drive near -5 dBm for every stronger input, which asks about 15 dB of cut at 10 dBm, far
more than either path gives.

We kept a clamp on the upper Vce itself: a Vbe multiplier from each collector to its own upper
emitter (keepa_detector). It conducts at the collector crest, within the cycle, and needs no
bias, so it also holds in power-down and in the first cycles after release. With one Nx = 10
clamp a side (16 fF of its own on the collector, about 31 fF with its divider and the
detector), the worst Vce over the sweep at -40 C, 1.575 V was:

.. list-table::
   :header-rows: 1

   * - Divider
     - ss, -40 C, 1.575 V
     - tt, 27 C
     - ss, 105 C, 1.425 V
   * - rppd over rppd
     - 1.54 V
     - 1.42 V
     - 1.31 V
   * - rsil over rppd
     - 1.52 V
     - 1.44 V
     - 1.36 V
   * - rsil over rhigh
     - 1.49 V
     - 1.44 V
     - 1.37 V

The multiplier's knee falls with the Vbe. rsil rises 0.31 %/K and rhigh falls 0.23 %/K, so
their ratio raises the multiplier as the Vbe falls, and the knee's DC design point stays near
1.45 V from cold to hot. No RF run showed that figure: into 100 ohm the clamp and the loop held
the crest at 1.21 to 1.37 V (CI run of 3de6703, Trip point and wake-up envelope below).
rhigh spreads 25 % over its corners against 14 % for rsil, but both move the same way, so
the ratio moves by +14 % at bcs and -8 % at wcs, and the knee by about +0.05 and -0.03 V. At 10 dBm the clamp's own
base charge held the divider back (1.59 V at tt, -40 C, 1.575 V), and a 41 fF capacitor across
the upper resistor brought that to 1.50 V. The clamp costs about 0.5 dB of Psat at the cold
corners, where it clips the crest, and 0.4 dB of small-signal gain at slow_hot, because its
capacitances tie the mid node to the collector. The input secondary went from 0.78 to
0.74 nH, which gave back 0.15 dB there (10.71 dB in sparam at slow_hot, schematic detector).
Retuning the collector capacitor did not move the gain.

``signoff sim signoff/keepa.toml compress`` at the five corners then gave a worst Vce over the
sweep to 10 dBm of 1.30 to 1.40 V (1.40 V at ss, -40 C, 1.575 V), Psat from 15.10 dBm
(slow_hot) to 17.62 dBm, and PAE at P1dB of 24.6 % or more.

Output power detector
---------------------

vdet comes from two emitter followers, one on each collector behind 15 fF, tied at the pin.
Their bases rest one diode drop up on a replica diode that only the inverted pd feeds, so vdet
rests near 50 mV with no drive and goes to 0 V in power-down. The followers hold the larger
crest on the ADC's 2 pF, and a 20 kohm bleed lets vdet fall with the drive. The detector draws
about 50 uA awake (10.85 mA quiescent at tt against 10.80 mA before). Over the compress sweep
vdet rises at every step from -26 dBm of output up to the 6 dBm step and beyond (det_range
41 to 45 dB), but the bottom 15 dB add under 1 mV, so the least slope that compress prints
(det_slope_mv_db) is set there.

Load mismatch
-------------

The mismatch bench releases one macro with 6 dBm present and a second with 10 dBm, each into a
3:1 load, and steps the second by 1 dB down and up. A macro taken back into power-down with
the drive present stopped ngspice at -40 C where the core devices fell to zero current, so
each release has its own macro. A 50 ohm line as the phase shifter stopped it at the devices'
turn-on, so the load is a series R, L and C that gives the reflection at 10 GHz.

The clamp does not hold 3:1. At tt, -40 C, 1.575 V the eight phases gave:

.. list-table::
   :header-rows: 1

   * - Phase
     - vce_peak_v
     - pout_dbm
     - ringdown
   * - 0
     - 1.522 V
     - 14.81 dBm
     - 0.340
   * - 45
     - 1.656 V
     - 14.80 dBm
     - 0.435
   * - 90
     - 1.892 V
     - 15.30 dBm
     - 0.607
   * - 135
     - 2.024 V
     - 15.85 dBm
     - 0.178
   * - 180
     - 1.865 V
     - 15.99 dBm
     - 0.122
   * - 225
     - 1.521 V
     - 15.99 dBm
     - 0.923
   * - 270
     - 1.563 V
     - 16.05 dBm
     - 0.216
   * - 315
     - 1.548 V
     - 15.50 dBm
     - 0.122

``make mismatch`` ran all eight phases once at slow_cold and fast_cold at -40 C and 1.575 V,
and at fast_hot at 105 C and 1.575 V, with the circuits of commit 5ec2c70 and both blocks
extracted. Each cell gives vce_peak_v and pout_dbm. Phases 90, 135 and 180 miss at every
corner, 45 at the fast corners and 270 at slow_cold:

.. list-table::
   :header-rows: 1

   * - Phase
     - slow_cold
     - fast_cold
     - fast_hot
   * - 0
     - 1.588 V, 14.4 dBm
     - 1.585 V, 15.1 dBm
     - 1.520 V, 15.1 dBm
   * - 45
     - 1.540 V, 14.5 dBm
     - 1.777 V, 14.9 dBm (missed)
     - 1.737 V, 14.8 dBm (missed)
   * - 90
     - 1.766 V, 15.2 dBm (missed)
     - 1.944 V, 15.2 dBm (missed)
     - 1.941 V, 15.1 dBm (missed)
   * - 135
     - 1.892 V, 15.7 dBm (missed)
     - 2.079 V, 16.0 dBm (missed)
     - 2.056 V, 15.9 dBm (missed)
   * - 180
     - 1.722 V, 15.0 dBm (missed)
     - 1.968 V, 16.8 dBm (missed)
     - 1.932 V, 16.8 dBm (missed)
   * - 225
     - 1.562 V, 14.6 dBm
     - 1.542 V, 17.4 dBm
     - 1.492 V, 17.6 dBm
   * - 270
     - 1.608 V, 14.5 dBm (missed)
     - 1.529 V, 16.9 dBm
     - 1.437 V, 17.4 dBm
   * - 315
     - 1.585 V, 14.6 dBm
     - 1.495 V, 16.0 dBm
     - 1.476 V, 16.1 dBm

Where the load shows the collectors a high impedance, the swing runs from the lower device's
knee to about twice the supply less that knee, so the Vce peak is about 2 vdd - 0.45 V - 0.78 V,
1.9 V at 1.575 V, almost whatever the drive. Our attempts, each at -40 C and 1.575 V on the
worst phases (a 50 ohm line load then, before it was replaced):

1. A larger clamp. Three Nx = 10 devices a side gave 1.85 to 1.88 V, because their current
   gain falls at high injection and the divider cannot feed them. A snubber of 0.2 pF in place
   of 0.4 pF changed nothing. An ideal clamp, 1 mA at 1.5 V and growing e-fold every 20 mV,
   held 1.59 V with peaks of 80 to 90 mA, three times what an Nx = 10 device may carry.
2. Less bias. An ideal source on the bias node, from 0.85 down to 0.45 V, gave 1.50 V at 6 dBm
   but 1.81 V at 10 dBm, because the bases then swing past one Vbe on drive alone.
3. A shunt across the bases, opened by the sum of the clamp currents. Ideal resistors of 30
   and 15 ohm held 1.37 and 1.09 V at 10 dBm, 100 ohm did not (1.81 V). A sg13_hv_nmos of
   80 um behind 1 pF on each base never opened, because the sense device sits one Vbe above
   the upper emitter and saturates against a node near vdd, so its node moved 0.6 V and the
   gate reached 0.35 V. With the gate tied to vdd, 160 um still gave 1.88 V after release and
   1.64 V settled at phase 135, because the 1 pF in series adds 16 ohm on each side. Its
   capacitance cost 0.5 dB of gain at slow_hot, so it was taken out.

The clamp alone therefore could not hold vce_soa_mismatch (2.08 V at fast_cold, phase 135, in
the CI run of commit 5ec2c70), and the macro now lowers the current delivered to the load
instead (Current steering and protection loop, below).

Current steering and protection loop
------------------------------------

keepa_detector now also holds the current steering and its loop. Seven Nx = 10 npn13G2 a side
run from the upper emitter (mp, mn) to vdd, with their bases on one steering node vs. A per-side
sense device, on its own rsil over rhigh divider from the collector to the upper emitter,
conducts on the crests where that side's Vce passes its divider's DC design point of about
1.45 V (at RF the loop started at 1.21 V at slow_hot to 1.37 V at fast_cold) and pulls the loop node vg
(2 kohm to cbyp, 1.5 pF). A differential pair compares vg with v1, 60 mV under cbyp, and moves
its tail from the steering node's pull-down to the cascode base feed, so the steering bases rise
to vdd and cb falls together. A second sense device a side (Nx = 4) sinks directly from cbyp
for the attack within the first cycles. pd falling kicks vg 0.6 V down through 0.94 pF, so the
loop wakes engaged and lets go over about 5 ns. The collector clamp stays as the backstop, with
its knee above the loop's threshold.

We kept the path that steers the current and pulls cb, and not a sink on the bias node: the
sink on the bias node cannot lower the swing at 10 dBm, where the bases swing past one Vbe on
drive alone (Load mismatch, attempt 2). The loop takes nothing from the servo's nodes.

The figures below are from design runs on the extracted keepa_core and keepa_bias, each
``signoff sim signoff/keepa.toml mismatch --corner C`` of a copy of the tree with one change
(fast_hot at 105 C, 1.575 V, phases 90 and 135, worst of the two):

.. list-table::
   :header-rows: 1

   * - Steering devices a side
     - Sense sink Nx
     - Threshold divider
     - fast_hot vce_peak_v
     - slow_hot gain_db
   * - 5
     - 4
     - 643 ohm over 1.26 kohm
     - 1.654 V (missed)
     - 10.62 dB
   * - 7
     - 4
     - 643 ohm over 1.26 kohm
     - 1.610 V (missed)
     - 10.42 dB
   * - 7
     - 8
     - 643 ohm over 1.26 kohm
     - 1.662 V (missed)
     -
   * - 7
     - 8
     - 600 ohm over 1.26 kohm
     - 1.645 V (missed)
     -
   * - 7
     - 4
     - 600 ohm over 1.26 kohm
     - 1.593 V
     -

The last row is the design (commit ccf0e85). The threshold does not move the small-signal
gain, and the gain of the design with the detector on the output pins is given below. At
fast_cold the five-device design held 1.541 V and the seven-device design 1.517 V (phase 90,
the worse one). Our design failures on
the way, each found with a single-macro probe deck (one macro into the same 3:1 load, drive
present at release) run by hand outside the benches, are these:

- The sense tap lagged the collector through the divider's own capacitance. The sense base then
  fell below its emitter at the Vce crest, its base-collector junction conducted into vg, and
  the loop let go: 2.0 V at ff, -40 C, phase 135. A 76 fF speed-up capacitor across the upper
  resistor of each sense divider keeps the tap in phase, at no measurable gain.
- With 375 ohm from vdd to the steering node and a 0.5 mA tail, the steering devices sat only
  0.19 V off at rest and leaked about 6 mA on average at the rated load (-0.4 dB of output).
  750 ohm stopped the leak, but then the steering base current dropped vs and the steering lost
  its authority. 250 ohm with a tail of 0.75 to 0.9 mA does both.
- A second sense device on the clamp's tap (Nx = 2) held 1.57 V at the cold corners but cost
  0.9 dB at the rated load at tt, because that tap sits lower.
- A sense divider with a larger ratio (840 ohm over 1.26 kohm) did not act at the rated load
  but held only 1.64 V into 3:1.
- Retuning the collector tank (0.46 to 0.39 pF) or the input inductance (0.74 to 0.66 nH) did
  not raise the 10 GHz gain at slow_hot, because its peak is broad there.

The steering devices load mp with their base-emitter capacitance, which holds the turning-off
emitter as the 0.4 pF snubber did. The snubber is now 0.1 pF a side, which gives back 0.4 dB
of gain at slow_hot at the same Vce.

The loop node carries a ripple at 10 GHz, because the sense pulls it on every crest. Row
clamp_ringdown therefore reads the loop node's mean over each 10 GHz period. Read on the raw
node, the same records gave 0.99, the ripple's own level, and after averaging 0.01 to 0.10.
tests/measure_test.tcl holds a known exponential with a ripple at f0 that must read as the
exponential alone.

With commit ccf0e85 ``signoff sim signoff/keepa.toml mismatch`` gave, at -40 C and 1.575 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - vce_peak_v
     - ringdown
     - ic_emitter_peak_ma
     - isolation_db
   * - slow_cold
     - 1.365 V (phase 90)
     - 0.038
     - 1.71 mA
     - 31.5 dB
   * - fast_cold
     - 1.499 V (phase 90)
     - 0.034
     - 2.54 mA
     - 42.4 dB

``make mismatch`` ran all eight phases once at slow_cold and fast_cold at -40 C and 1.575 V,
and at fast_hot at 105 C and 1.575 V, with the circuits of commit a35ae5e (the detector on the
output pins). Each cell gives vce_peak_v, pout_dbm and the peak current an emitter of the clamp
and steering devices:

.. list-table::
   :header-rows: 1

   * - Phase
     - slow_cold
     - fast_cold
     - fast_hot
   * - 0
     - 1.341 V, 10.7 dBm, 1.74 mA
     - 1.465 V, 13.2 dBm, 2.86 mA
     - 1.479 V, 13.4 dBm, 2.07 mA
   * - 45
     - 1.345 V, 11.2 dBm, 1.67 mA
     - 1.485 V, 12.3 dBm, 2.26 mA
     - 1.582 V, 12.9 dBm, 2.88 mA
   * - 90
     - 1.366 V, 10.9 dBm, 1.71 mA
     - 1.494 V, 11.0 dBm, 2.59 mA
     - 1.614 V, 12.2 dBm, 3.09 mA (missed)
   * - 135
     - 1.359 V, 9.8 dBm, 1.67 mA
     - 1.474 V, 10.8 dBm, 2.65 mA
     - 1.563 V, 12.0 dBm, 2.58 mA
   * - 180
     - 1.337 V, 10.0 dBm, 1.57 mA
     - 1.420 V, 12.0 dBm, 2.00 mA
     - 1.524 V, 13.2 dBm, 2.23 mA
   * - 225
     - 1.349 V, 11.3 dBm, 1.68 mA
     - 1.393 V, 14.0 dBm, 1.45 mA
     - 1.403 V, 15.2 dBm, 1.57 mA
   * - 270
     - 1.367 V, 11.0 dBm, 1.86 mA
     - 1.389 V, 14.2 dBm, 1.62 mA
     - 1.371 V, 15.0 dBm, 1.67 mA
   * - 315
     - 1.354 V, 10.6 dBm, 1.89 mA
     - 1.408 V, 13.6 dBm, 2.03 mA
     - 1.410 V, 14.1 dBm, 2.01 mA

Every cold phase holds, the worst 1.494 V at fast_cold, phase 90. At fast_hot, phase 90 reaches
1.614 V with 3.09 mA an emitter in the clamp, so vce_soa_mismatch_hot stays open
(signoff/pending). The same phase gave 1.593 V with the detector on the collectors, so the
15 fF that moved off each collector cost about 20 mV there. Our attempts at fast_hot are in the
first table of this section: more steering devices (5 to 7), a larger sense sink (Nx = 4 to
8), and a lower threshold (643 to 600 ohm). A still lower threshold acts sooner at the rated load,
where Psat at slow_cold is 13.04 dBm against the 13 dBm that we budget at the worst corner.

Output power detector on the output pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the loop in place, a detector on the collectors cannot meet det_range. The loop holds the
collector crest from about 13 dBm of output at tt while the output still rises by 2.4 dB, and
the sense sink lowers cb as it engages, so vdet fell by 1.2 mV between two steps where the
output rose. At the foot, the collector swing of one side at -11 dBm of output is too small for
the followers to lift vdet by 2 mV/dB. Read by slope, the collector detector gave 16.8 dB at tt
and 14.9 dB at slow_hot (compress, commit ccf0e85).

The followers now couple to the output pins, where the swing is about twice the collector's.
``signoff sim signoff/keepa.toml compress`` on a copy with that change gave det_range_db of 24.0
dB at tt (-11.0 to 13.0 dBm), 20.5 dB at slow_hot, 21.4 dB at slow_cold, 22.2 dB at fast_cold
and 28.6 dB at fast_hot, with 21 fF of coupling. 30 fF gave the same 20.5 dB at slow_hot,
because the foot is set by the followers' standing bias. The output load costs 0.06 dB of gain
at slow_hot, and retuning the collector tank does not give it back (17.1 to 17.8 um of
xccol moved the gain by 0.03 dB). With 5 fF of estimated wire load on each output pin, the gain
at slow_hot is 10.32 dB.

The range is now the widest run in dB where vdet rises by at least 2 mV/dB. It was the run of
the most steps, which at tt picked the nine closely spaced steps above 13.8 dBm (1.7 dB) over
the seven steps from -11 to 13 dBm. A test in tests/measure_test.tcl holds a wide run of few
steps and a narrow run of many.

Detector foot at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` with commit 9755c0c gave det_range_db = 18.97 dB at
fast_cold_slow_passives, under the row's 20 dB. vdet rose by 1.52 mV/dB from the compress step
at -18.6 dBm of output to the one at -8.8 dBm, so the run started at -8.8 dBm, and it ended at
10.3 dBm, where the loop begins to act at the rated load and the output falls by 0.08 dB while
vdet still rises. The followers rested at about 7 uA into the ADC's load, with vdet at 41 mV,
and a small swing lifts vdet less when the load's current is that low, because the same rise
is a larger share of it.

A resistor in series with the replica diode raises the followers' bases by its drop at the
diode's 20 uA, and with them vdet's rest and the followers' standing current.
``signoff sim signoff/keepa.toml compress`` at the five corners and ``signoff sim
signoff/crossings/keepa_crossings.toml compress --corner fast_cold_slow_passives``, each in a copy
of the tree with the change, gave det_range_db:

.. list-table::
   :header-rows: 1

   * - Shift
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
     - fast_cold_slow_passives
   * - none
     - 24.04 dB
     - 20.79 dB
     - 20.47 dB
     - 28.70 dB
     - 22.19 dB
     - 18.97 dB
   * - 5 kohm
     - 24.05 dB
     - 20.79 dB
     - 20.47 dB
     - 28.70 dB
     - 31.94 dB
     - 28.78 dB
   * - 8 kohm
     - 24.05 dB
     - 20.79 dB
     - 27.65 dB
     - 28.70 dB
     - 31.94 dB
     - 28.78 dB

With 5 kohm the step at the foot of fast_cold rose by 2.11 mV/dB and that of
fast_cold_slow_passives by 2.34 mV/dB; 8 kohm gave 2.29 and 2.54 mV/dB and also brought
slow_hot's foot down to -14.8 dBm. We kept 8 kohm. The range is read between steps of the
compress sweep, so it moves by the step's whole 5 to 10 dB when one step at the foot passes
2 mV/dB. At tt and slow_cold the foot is still the step at -11 dBm of output, and the top is
where the loop acts at the rated load.

Model fits with the protection loop
-----------------------------------

The CI run of commit 0df32f4 missed model_psat at slow_cold (-1.64 dB) and one more corner.
``signoff sim signoff/keepa.toml model --corner slow_cold`` on that commit gave a model Psat of
11.47 dBm against 13.11 dBm of the macro. The AM-AM sweep, a sine at the bases from the centre
tap, rose to 1.49 V of output at 0.41 V of base amplitude and then stayed near 1.5 V while vdet
fell from 0.60 to 0.55 V: the protection loop acted. In the macro at 6 dBm, with 0.80 V at the
bases, the output reached 2.02 V. The loop reads the collector crests, and a sine at the bases
drives harder crests than the input network gives at the same fundamental, whose base waveform
carries its own harmonics (Envelope model, above). With the loop in the core's path, a sine at
the bases no longer stands in for the macro near the top of the sweep.

The model's tables now come from one run of the macro driven through its input network
(benches/model/sweep.spice): the nine input steps from -30 to 6 dBm, 3 ns each, then 7 dBm held
for 12 ns. The input table is read up to the 6 dBm step, the AM-AM table (base amplitude,
output amplitude and vdet) over every step, and the clamp term over the last two 2 ns windows
of the held step, with the same settling test as before. The runs of input.spice, amam.spice
and clamp.spice, 74 ns together, became one run of 39 ns. ``signoff sim signoff/keepa.toml
model`` with commit ac1aa26 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - psat_model_dbm
     - psat_circuit_dbm
     - psat_error_db
   * - slow_cold
     - 13.05 dBm
     - 13.11 dBm
     - -0.06 dB
   * - slow_hot
     - 13.25 dBm
     - 13.37 dBm
     - -0.12 dB
   * - fast_cold
     - 15.67 dBm
     - 15.67 dBm
     - -0.004 dB

At slow_cold the model bench took 278 s against 421 s before, with two other benches sharing
the machine in the later run.

Cascode base strap
------------------

The 25 pH between cb and cbyp is an estimate from the drawn pin gap that nothing extracts.
``make strap`` runs sparam at fast_cold, where cm_mu has least margin, and the mismatch bench at
slow_cold, -40 C, 1.575 V on phase 135, with the strap at half and at twice that value:

.. list-table::
   :header-rows: 1

   * - Strap
     - mu_min
     - mu_cm_min
     - cm_decay
     - Mismatch vce_peak_v
   * - 12.5 pH
     - 1.036
     - 1.035
     - 0.036
     - 1.902 V
   * - 25 pH
     - 1.036
     - 1.024
     - 0.036
     - 1.892 V
   * - 50 pH
     - 1.036
     - 1.016 (14.5 GHz)
     - 0.036
     - 1.845 V

The 25 pH row is from ``signoff sim`` of sparam at fast_cold and the slow_cold run of ``make
mismatch``. Every sparam row holds at both ends (flatness, a stretch row, stays missed), and the
mismatch row misses at all three.

CI budget
---------

We split the model bench in two, moved the tenfold bias decoupling fault onto the model's
wake-up, and ran vce_soa_cold_high_supply at tt, slow_cold and fast_cold only. At -40 C and
1.575 V, slow_hot is the same condition as slow_cold and fast_hot the same as fast_cold, so the
two runs dropped were duplicates. Each time below is one ``signoff sim signoff/keepa.toml
BENCH`` with the options shown, on the same machine, with other work sharing its 8 cores, so
the CPU time is the better guide.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Run
     - Options
     - Wall
     - CPU
   * - model before the split (input, AM-AM, clamp, wake-up, saturation), commit 6ae0dd5
     - ``--corner tt``
     - 3 min 55 s
     - 236 s
   * - model (input, AM-AM, clamp, saturation)
     - ``--corner tt``
     - 3 min 45 s
     - 225 s
   * - model_wake (wake-up)
     - ``--corner tt``
     - 13 s
     - 13 s
   * - wakeup
     - ``--corner tt``
     - 2 min 36 s
     - 155 s
   * - compress, commit 6ae0dd5
     - ``--corner slow_hot --at vdd=1.575 --at temp=-40``
     - 3 min 8 s
     - 187 s
   * - compress, commit 6ae0dd5
     - ``--corner fast_hot --at vdd=1.575 --at temp=-40``
     - 4 min 1 s
     - 240 s

- The split costs about 2 s of CPU at tt, 238 s for the two benches against 236 s for one.
- ``make`` now runs the model and model_wake benches at tt too, which adds about 4 minutes.
- The fault reruns its row at every corner. On the wakeup row it ran the 155 s wakeup bench at
  tt, and on model_wakeup it runs the 13 s model_wake bench, about 140 s less at that corner.
- Dropping the two duplicate compress runs saves 427 s of CPU in each signoff run.

In a copy of the tree with the fault's patch applied (50 pF of bias decoupling), ``signoff sim
signoff/keepa.toml model_wake --corner tt`` gave model_wake_ns = 51.7 ns, so model_wakeup
misses its 50 ns. The same run on the clean tree gave 19.39 ns. ``make test``, with ``-j 3``
given to each ``signoff run``, took 41 minutes, and the faults check of keepa 54 s of it. The
tenfold fault missed model_wakeup at three of the five corners, by most at slow_cold
(64.67 ns).

The CI run of commit 0df32f4 took 1990 s (33 min 10 s), against the 30 minutes that CI has:
keepa's spec check took 1320 s of it, and keepa_bias and keepa_core ran after it, one after the
other. A run of ``signoff run signoff/keepa.toml`` alone with commit ac1aa26, on this machine
with nothing else running, took 1434 s (spec 1370 s, faults 63 s) and 8713 s of CPU, so the
8 cores were busy for 80 % of it. Each run's wall time, read from its folder's file times with 8
runs sharing the 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
   * - compress
     - 8 (5 corners, 3 at -40 C and 1.575 V)
     - 320 to 504 s
   * - mismatch
     - 8 (4 corners, 2 phases)
     - 316 to 443 s
   * - model
     - 5
     - 273 to 431 s
   * - wakeup
     - 5
     - 239 to 394 s
   * - sparam
     - 10 (5 corners, 5 steered)
     - 9 to 22 s
   * - model_wake, idle, bias_loop, imbalance
     - 5, 6, 5 and 10
     - 1 to 15 s

signoff starts the runs in the order of the rows, locked rows first, and the eight mismatch runs
started last, from 641 to 957 s. A list schedule of these times on 8 cores, in the order of the
rows, gives 1370 s, the measured spec time. We then made these changes:

- The model bench's three fitting runs became one (Model fits with the protection loop): 421 s
  at slow_cold before, 278 s after with two other benches running.
- The wakeup record went from 130 to 80 ns. A wake-up of up to 54 ns, past the 50 ns row, still
  reads inside the 80 % of the record that the measurement accepts. ``signoff sim
  signoff/keepa.toml wakeup --corner slow_hot`` then took 132 s alone and read 24.51 ns. The
  wakeup bench runs at five corners in keepa and again in keepa_bias.
- vce_soa_cold_high_supply no longer runs at fast_cold, which is already -40 C and 1.575 V:
  that run repeated fast_cold's own compress run (445 s), whose Vce peak row vce_soa reads
  against the same 1.6 V.
- The project rows now list the mismatch rows first, so their runs start right after the locked
  rows' runs. The same list schedule gives 1235 s in that order with the old times.
- vce_soa_cold_high_supply's two compress runs at -40 C and 1.575 V (520 to 540 s each in the
  CI run of commit 4d647f8) came after the eight mismatch runs and started at 1237 and 1424 s,
  so the second ended the spec check at 1966 s. Its row now comes between the onset row and
  the mismatch rows, so the project's runs start longest first. In the CI run of commit
  3dd61a4 they started at 1038 and 1043 s, and the spec check took 1924 s. That whole run took
  33 min 42 s and 240 CPU-minutes, so on 8 cores no order of the runs brings it under 30
  minutes on that day's machine: that takes less simulation, not another order.
- ``make test`` runs the unit tests (81 s on one core) beside the sign-off, and the three
  configurations at once, so keepa_core's five compress runs and keepa_bias's five wakeup runs
  fill the cores that keepa's run leaves idle. The list schedule of all three gives about
  1520 s of runs with the wakeup times scaled to the shorter record.

``bash .ci/run`` on a clean clone of commit 87d5ee3, with an empty HOME and nothing else on the
machine, then took 1463 s (24 min 23 s), and on commit 09abc4e 1444 s (24 min 4 s). In the
second, keepa's spec check took 1381 s, keepa_core's 581 s and keepa_bias's 402 s, all three
at once; the unit tests ran beside them. keepa's spec check takes as long as before because
the drawn blocks' runs now share its cores, and the whole run is 9 to 10 minutes shorter than
the 33 to 36 minutes of the runs before. The same check on a clean clone of commit e8dc684,
whose changes since 09abc4e are documents, the pending list and the characteristics script,
took 1621 s (27 min 1 s): keepa's spec check 1546 s, keepa_core's 697 s and keepa_bias's
495 s. The same runs took 12 to 23 % longer, so the machine's speed moves the total by about
3 minutes. A run of commit fa29c8f (a comment in the model since e8dc684) took 27 min 35 s,
keepa's spec check 1578 s, so the budget keeps 2.5 to 6 minutes in hand.

The CI run of commit 3f46446 (``bash .ci/run`` on a clean clone with an empty HOME) took
1792 s (29 min 52 s): keepa's spec check 1696 s and its faults check 84 s, with keepa_core's and
keepa_bias's runs beside it, and one run of the unit tests (about 150 s on one core) sharing the
machine at its start. The circuits are those of commit 3de6703, and the change adds only the
loop drive to the compress record and the hold window to the mismatch measurement, so the
2 minutes over the run of fa29c8f are the machine's spread and the shared start, not an
addition. The budget keeps only seconds in hand on this machine.

Trip point and wake-up envelope
-------------------------------

The loop of commit 3de6703 acted at the rated load well below the card's limit and let the
mismatched load reach it at fast_hot. Into 100 ohm it held the crest at 1.21 V (slow_hot) to
1.37 V (fast_cold) and cost up to 2.8 dB of Psat, while 3:1 at fast_hot reached 1.614 V. Three
things set that trip. The sense divider is rsil over rhigh, whose ratio moves with each
material's own corner, so the fast corners trip high and the slow corners low. Its 76 fF
speed-up capacitor meets about 36 fF at the tap, so the crest reaches the sense base through
another ratio than the DC one. And a Vbe-referred trip needs the resistors' temperature
coefficients to stay flat, which ties it to the two materials.

We built a trip of one material and a wake-up hold (commit ca9e41d) and ran them at every
corner. Together they met the budgets for Psat and PAE, the 3:1 rating at fast_hot and a
wake-up without overshoot, but row clamp_ringdown, met before, read 4.45 at slow_cold, phase 90.
The wake-up hold on the landed loop alone read 0.353 at tt, phase 135. Neither landed, and the
detector stayed that of commit 3de6703 until the sense divider of PAE at P1dB at high supply,
below.

One-material trip
~~~~~~~~~~~~~~~~~

The sense got its own rppd divider (9.8 kohm over 19.2 kohm, tap at 0.66 of Vce), with 80 fF
over the upper arm against the bases of both sense devices (about 40 fF), so the tap keeps its
DC ratio at 10 GHz. A diode fed from pdb through 10 kohm biased an Nx = 8 sink a side with
3.3 kohm in its emitter (25 uA at 27 C), behind 5 kohm and 1 pF, so each side drew a current
proportional to absolute temperature from its tap through the divider's 6.5 kohm. That lowers
the tap by about 0.16 V at 27 C and by more when hot, which cancels the sense's Vbe at its crest
current (about 1 mA, where it falls by only 0.45 mV/K). The clamp's upper arm went from 420 to
760 ohm, so its knee sat above the trip. The capacitive sense divider no longer gave the
collectors a resistive path to their upper emitters, and cm_mu fell to 0.996 at fast_cold near
20 GHz; a divider of the old shape with nothing on its tap brought it back to 1.016, where a
1.3 kohm resistor behind 0.2 pF gave 0.997 and a clamp divider of half the impedance 1.012.

``signoff sim signoff/keepa.toml compress`` of that detector (the first four before the damping
divider was added, fast_hot with it) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - pout_sat_dbm
     - pae_p1db_pct
     - onset_vce_v
     - vce_peak_v
   * - tt
     - 16.23 dBm
     - 21.5 %
     - 1.434 V at -3 dBm
     - 1.446 V
   * - slow_cold
     - 15.62 dBm
     - 25.8 %
     - none (loop drive 7.9 mV at most)
     - 1.434 V
   * - slow_hot
     - 14.13 dBm
     - 19.1 %
     - none
     - 1.288 V
   * - fast_cold
     - 17.49 dBm
     - 28.0 %
     - 1.489 V at -3 dBm
     - 1.490 V
   * - fast_hot
     - 16.58 dBm
     - 17.8 %
     - 1.384 V at -1 dBm
     - 1.400 V

``make protect-cost`` on commit ca9e41d gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat, protected and disabled
     - Difference
     - PAE at P1dB, protected and disabled
     - Difference
   * - tt
     - 16.28, 16.54 dBm
     - -0.26 dB
     - 22.8, 26.2 %
     - -3.4 points
   * - slow_cold
     - 15.58, 15.86 dBm
     - -0.28 dB
     - 25.6, 27.3 %
     - -1.7 points
   * - slow_hot
     - 14.10, 14.18 dBm
     - -0.07 dB
     - 18.8, 19.2 %
     - -0.4 points
   * - fast_cold
     - 17.48, 17.53 dBm
     - -0.06 dB
     - 28.4, 29.2 %
     - -0.8 points

The landed detector of commit 3de6703 lost 1.53 dB at tt in the same comparison, and 2.8, 0.7
and 1.9 dB at slow_cold, slow_hot and fast_cold in the disabled-copy runs that doc/design_review.rst
records (P1).

``make mismatch`` on commit ca9e41d gave, in each cell, vce_peak_v over the record, vce_hold_v
(9 to 11 ns, before the 1 dB step), the 6 dBm macro's pout_dbm and the peak current an emitter
of the clamp and steering devices:

.. list-table::
   :header-rows: 1

   * - Phase
     - slow_cold
     - fast_cold
     - fast_hot
   * - 0
     - 1.404 V, 1.369 V, 10.2 dBm, 1.79 mA
     - 1.521 V, 1.457 V, 12.3 dBm, 2.27 mA
     - 1.505 V, 1.494 V, 12.8 dBm, 2.45 mA
   * - 45
     - 1.424 V, 1.321 V, 10.5 dBm, 1.75 mA
     - 1.470 V, 1.380 V, 11.7 dBm, 2.32 mA
     - 1.553 V, 1.465 V, 12.3 dBm, 2.35 mA
   * - 90
     - 1.416 V, 1.322 V, 10.2 dBm, 1.76 mA
     - 1.483 V, 1.371 V, 10.2 dBm, 2.42 mA
     - 1.593 V, 1.447 V, 11.1 dBm, 2.22 mA
   * - 135
     - 1.399 V, 1.315 V, 9.0 dBm, 1.70 mA
     - 1.464 V, 1.354 V, 10.1 dBm, 2.31 mA
     - 1.534 V, 1.403 V, 10.7 dBm, 2.16 mA
   * - 180
     - 1.341 V, 1.317 V, 8.6 dBm, 1.61 mA
     - 1.438 V, 1.336 V, 11.2 dBm, 2.17 mA
     - 1.469 V, 1.350 V, 11.9 dBm, 2.06 mA
   * - 225
     - 1.367 V, 1.367 V, 8.2 dBm, 1.59 mA
     - 1.401 V, 1.224 V, 12.5 dBm, 2.07 mA
     - 1.331 V, 1.220 V, 13.7 dBm, 1.92 mA
   * - 270
     - 1.394 V, 1.385 V, 8.6 dBm, 1.71 mA
     - 1.389 V, 1.268 V, 13.4 dBm, 2.02 mA
     - 1.304 V, 1.244 V, 14.0 dBm, 2.07 mA
   * - 315
     - 1.433 V, 1.345 V, 9.9 dBm, 1.82 mA
     - 1.419 V, 1.351 V, 13.1 dBm, 2.16 mA
     - 1.372 V, 1.327 V, 13.4 dBm, 2.35 mA

Every phase held under 1.6 V, fast_hot at phase 90 by 8 mV, and that peak came at the end of
the record, where the hold still rose by about 10 mV a nanosecond. The wake-up hold below held
the loop over the 1 dB step at slow_cold, phase 90, where the sense is idle: the loop node moved
0.33 mV rms in the early window and 1.5 mV in the late one, as the cascode base feed recovered
from the hold, so clamp_ringdown read 4.45. Each way of moving that also broke a row:

.. list-table::
   :header-rows: 1

   * - Variant
     - fast_hot, phase 90
     - slow_cold ring-down (90, 135)
     - wake_overshoot
   * - hold of 11.6 ns (ca9e41d)
     - 1.593 V
     - 4.45, 0.19
     - 0.3 dB at most
   * - hold of 5.8 ns
     - 1.626 V
     - 0.27, 0.30
     - 1.0 to 1.9 dB
   * - kick of 0.27 V, 11 ns
     - 1.603 V
     - 0.96, 0.22
     - 0.6 dB at most
   * - tap at 0.69, hold of 11.6 ns
     - 1.604 V
     - 0.12, 1.09
     - not run
   * - no hold
     - 1.650 V
     - 0.71, 0.36
     - 4 to 6 dB

Attempts before it
~~~~~~~~~~~~~~~~~~

Each was a hand-run probe deck outside the benches: one macro on the extracted keepa_core and
keepa_bias, driven through 100 ohm at 10 GHz, either into 3:1 at phase 90 with 10 dBm present at
release and a 1 dB step, or stepped from -10 to 10 dBm into 100 ohm, 3 ns a step. The landed
loop in the same deck held 1.556 V at fast_hot into 3:1 (the bench, with its two macros on one
supply, read 1.614 V).

- The first one-material divider (8 kohm over 34 kohm) with a self-biased delta-Vbe cell as the
  reference kept the Nx = 4 sinks on the tap. Their base capacitance halved the tap's RF ratio
  and the loop let go at 1.81 V (fast_hot). The cell needed 15 ns to start, and its sinks, hung
  on the tap directly, saturated on every trough and pulled the reference down: the trip ran
  from 1.3 V cold to 1.74 V hot.
- Without the Nx = 4 sinks and the clamp, the steering switch alone could not hold fast_hot
  (2.09 V, cb 1.47 V, vs 1.53 V).
- A PMOS pull-up on the steering node, driven from the pair, was too weak: the thick-oxide PMOS
  needs 0.7 to 0.8 V of gate drive, vs stopped at 1.44 V and fast_hot reached 1.78 V.
- An NMOS-inverted, 150 um PMOS pull-up with an NMOS or npn sink on cbyp had the authority: at
  a tap ratio of 0.663 it held 3:1 at 1.49 V (fast_hot) and 1.50 V (fast_cold). At the rated
  load it dumped: the loop node (2 kohm, 2.4 pF) and the pull-up's gate (10 kohm, 0.45 pF) made
  two poles near 35 MHz, and through the PMOS threshold the loop node wound up. At tt the
  output fell 8 dB for 6 ns at 0 dBm of drive. A faster gate node, a degenerated pair and a
  steering rest just under its turn-on each removed part of the dip, but not all of it, or lost
  the authority again (1.57 to 2.1 V).
- A fast loop node (0.2 to 0.3 pF) held fast_hot at 1.50 V within 3 ns and did not wind up, but
  oscillated with a 2 ns period at fast_cold (1.37 to 1.80 V).
- The landed switch and loop node with the new sense and no clamp cost 1.0 dB at tt and peaked
  at 1.63 V at fast_cold at -2 dBm, where the clamp used to catch the crest. With the clamp
  back at 480, 600 and 760 ohm over 1.26 kohm, the rated load lost 0.28, 0.23 and 0.24 dB at tt
  and 0.69, 0.46 and 0.28 dB at slow_cold.

The one-material trip is flat, but the loop it drives is the landed one, with its limited gain
between the sense and the steering, so the held Vce still climbs with the depth of steering;
the loops of higher gain were not stable at every corner.

Wake-up envelope
~~~~~~~~~~~~~~~~

The output after release is low because the bias has not arrived, not because the loop holds
it. With the loop node's kick removed, the output at fast_hot stayed 52 dB down until 16.5 ns
and then rose 7.7 dB past its final value. The servo slews with the replica off, so the 100 uA
of iref charges the replica collector (to 1.16 to 1.31 V against 0.66 to 0.86 V final) and the
lead capacitor. That charge then drains into the replica and holds the core current high: 21.4
mA at 18 ns against 10.6 mA final at fast_hot. A smaller servo kick only delayed the start
(half: +6.2 dB, a quarter: +6.3 dB, none with the lead halved: +8.4 dB), and 3.5 pF from pdb
onto the bias node did not help (+7.3 dB), so the fix is in the loop.

An inverter of its own (pdk) now kicks v1, the switch's reference, up by about a quarter of vdd
at release through 0.53 pF, and v1 returns over 11.6 ns (2.1 pF on 5.5 kohm). The pair keeps
the steering on until the bias arrives and lets go gradually as the lead charge drains. rppd and
cap_cmim set both time constants, as they set the servo's, so the hold stretches with the servo
at the slow corners. ``signoff sim signoff/keepa.toml wakeup`` with this hold on the landed loop
gave wake_ns of 17.5 (fast_cold) to 28.7 ns (slow_hot) and an envelope at most 0.26 dB over its
final value (fast_cold); with 6 and 10 dBm present into 3:1 the hold is partial and cost 0.25 dB
of awake output at fast_cold, phase 90. But the hold still acts at the mismatch bench's 1 dB
step, 9 to 11 ns after the release, so the loop node is still moving in the last nanosecond of
the record: clamp_ringdown read 0.353 at tt, -40 C, 1.575 V, phase 135 (0.196 without the hold),
and with the one-material trip 4.45 at slow_cold, phase 90. A hold of half the time constant
left 1.0 to 1.9 dB of overshoot. The hold did not land, and row wake_overshoot, which reads the
largest envelope over the final value after release on the wakeup bench, stays open. A hold that
acts only without drive, or a mismatch record long enough for the hold to end before the step,
is what is left to try; the second costs CI time that it does not have today.

PAE at P1dB at high supply
--------------------------

The PAE row holds at every corner, and the specification's corners cross its supply and
temperature ranges with each process. For slow transistors at 1.575 V and -40 C the macro of
commit b32d51f gave 8.9 % at P1dB, under the row's 9 %. Its loop started to steer at -7 dBm of
drive, where the upper crest reached 1.22 V, and then held the crest near 1.23 V while the DC
current rose from 49 to 70 mA, so the gain fell 1 dB under its small-signal value at -3.4 dBm
of drive and 10.2 dBm of output. The cascode bases follow vdd, so at 1.575 V the extra supply
sits across the lower devices, and the same output costs more DC power than at 1.425 V.

The compress bench did not show it. Its 3 ns steps end before the loop settles at its onset,
so P1dB was interpolated across the onset: compress at that condition read 9.3 %, with the
output of a step next to P1dB still falling by 0.39 dB between the halves of its window.
compress now prints that change as p1db_settle_db. The onset bench (benches/onset.spice) steps
the drive by 0.5 dB from -7 to -1 dBm and by 1 dB from 0 to 5 dBm, 5 ns a step, and its
measurement fails when either step next to P1dB moves by more than 0.05 dB within its window.
Row pae_p1db_cold_high_supply reads it at slow_cold, -40 C and 1.575 V. On the circuits of
commit b32d51f it read 8.88 % (p1db_settle_db -0.006 dB).

Sense divider
~~~~~~~~~~~~~

The first probes were hand-run decks on the cells of a ``signoff sim`` run (extracted core and
bias block) at ss with the kit's worst-case passives, 1.575 V and -40 C, with the drive stepped
by 0.25 to 0.5 dB near the onset, 8 ns a step. The loop, not the clamp, costs the PAE there:

.. list-table::
   :header-rows: 1

   * - Detector
     - PAE at P1dB
     - Vce peak over the sweep to 6 dBm
   * - commit b32d51f
     - 8.9 %
     - 1.26 V
   * - collector clamps held off
     - 7.1 %
     - 1.36 V
   * - sense devices held off, clamps in place
     - 23.3 %
     - 1.38 V
   * - both held off
     - 28.2 %
     - 1.60 V

The sense divider was rsil over rhigh, whose ratio rises 0.54 %/K and so flattens the trip over
temperature, but falls by about 9 % at the worst-case passives, so the slow corners tripped low.
We changed one arm at a time, each case with the same probe and, where named, the mismatch
bench's deck at fast_hot, phase 90:

.. list-table::
   :header-rows: 1

   * - Sense divider
     - PAE at P1dB, ss, 1.575 V, -40 C
     - 3:1 at fast_hot, phase 90
   * - 600 ohm rsil over 1.26 kohm rhigh (commit b32d51f)
     - 8.92 %
     - 1.614 V
   * - rsil 5 % longer
     - 9.62 %
     - 1.623 V
   * - a third of the upper arm in rppd
     - 9.13 %
     - not run
   * - upper arm in rppd
     - 10.26 %
     - 1.514 V
   * - lower arm in rppd (landed)
     - 14.85 %
     - 1.534 V

A longer upper arm lifts the trip at every corner, the hot ones too. rppd in the upper arm
leaves the ratio to rhigh's coefficient alone, so the trip falls fast with temperature: with
3 ns steps at ss, 1.575 V and 105 C its PAE at P1dB fell from 14.0 to 10.3 %. rppd in the lower
arm (1.25 kohm, 1 um by 4.6 um) gives rsil over rppd, which rises 0.31 %/K and moves by
+3.6 % at the worst-case passives and -4.4 % at the best case. The trip then rises at the slow
corner and when cold, where the rated load needs the swing, and falls at the fast corner and
when hot, where the steering has least authority. The clamp keeps its rsil over rhigh divider.

The landed divider, from ``make pae-crossings`` (the onset bench at each crossing of the supply
and temperature ranges for tt, slow_cold and fast_cold, each with its corner's passives) and
the onset runs of ``make crossings``:

.. list-table::
   :header-rows: 1

   * - Transistors
     - Supply, temperature
     - PAE at P1dB
     - P1dB out
     - Psat
     - p1db_settle_db
   * - tt
     - 1.425 V, -40 C
     - 18.7 %
     - 13.8 dBm
     - 15.0 dBm
     - 0.002 dB
   * - tt
     - 1.425 V, 105 C
     - 15.4 %
     - 13.9 dBm
     - 14.4 dBm
     - 0.008 dB
   * - tt
     - 1.575 V, -40 C
     - 14.8 %
     - 13.9 dBm
     - 15.4 dBm
     - 0.002 dB
   * - tt
     - 1.575 V, 105 C
     - 13.2 %
     - 14.4 dBm
     - 15.0 dBm
     - 0.005 dB
   * - ss, worst-case passives
     - 1.425 V, -40 C
     - 19.4 %
     - 13.3 dBm
     - 14.6 dBm
     - 0.002 dB
   * - ss, worst-case passives
     - 1.425 V, 105 C
     - 15.3 %
     - 13.3 dBm
     - 13.3 dBm
     - -0.030 dB
   * - ss, worst-case passives
     - 1.575 V, -40 C
     - 14.9 %
     - 13.4 dBm
     - 14.9 dBm
     - -0.003 dB
   * - ss, worst-case passives
     - 1.575 V, 105 C
     - 13.1 %
     - 13.8 dBm
     - 14.2 dBm
     - 0.012 dB
   * - ff, best-case passives
     - 1.425 V, -40 C
     - 16.1 %
     - 13.9 dBm
     - 14.6 dBm
     - 0.001 dB
   * - ff, best-case passives
     - 1.425 V, 105 C
     - 14.4 %
     - 14.4 dBm
     - 14.8 dBm
     - 0.004 dB
   * - ff, best-case passives
     - 1.575 V, -40 C
     - 14.6 %
     - 13.1 dBm
     - 15.6 dBm
     - 0.003 dB
   * - ff, best-case passives
     - 1.575 V, 105 C
     - 12.7 %
     - 15.0 dBm
     - 15.5 dBm
     - 0.005 dB
   * - ff, worst-case passives
     - 1.575 V, -40 C
     - 15.1 %
     - 12.4 dBm
     - 16.0 dBm
     - -0.049 dB
   * - ss, best-case passives
     - 1.575 V, -40 C
     - 14.5 %
     - 13.8 dBm
     - 14.6 dBm
     - 0.002 dB
   * - ff, best-case HBTs and capacitors, worst-case resistors
     - 1.575 V, -40 C
     - 17.2 %
     - 14.1 dBm
     - 15.7 dBm
     - -0.016 dB

Every crossing holds the row's 9 %, the least 12.7 % at fast transistors, 1.575 V and 105 C.
p1db_settle_db is at most 0.03 dB but for fast transistors with worst-case passives, where the
loop acts near P1dB and the steps next to it move by 0.049 dB, just inside the measurement's
0.05 dB. Hot, the steps in deep compression drift by 0.01 to 0.04 dB within 2.5 ns. A first
cut of the bench, which stepped from 0 to 3 and 6 dBm above its fine steps, read P1dB between
3 and 6 dBm there, where a 0.02 dB limit failed (0.073 dB at ss, 1.425 V, 105 C), so the bench
now steps by 1 dB up to 5 dBm and allows 0.05 dB.

``make mismatch`` on commit 4d647f8 gave, in each cell, vce_peak_v over the record, vce_hold_v
(9 to 11 ns, before the 1 dB step), the 6 dBm macro's pout_dbm and the peak current an emitter
of the clamp and steering devices:

.. list-table::
   :header-rows: 1

   * - Phase
     - slow_cold
     - fast_cold
     - fast_hot
   * - 0
     - 1.384 V, 1.351 V, 11.5 dBm, 1.64 mA
     - 1.464 V, 1.455 V, 13.1 dBm, 2.84 mA
     - 1.478 V, 1.478 V, 13.3 dBm, 2.09 mA
   * - 45
     - 1.391 V, 1.328 V, 12.1 dBm, 1.69 mA
     - 1.470 V, 1.449 V, 12.2 dBm, 2.26 mA
     - 1.579 V, 1.532 V, 12.4 dBm, 2.83 mA
   * - 90
     - 1.412 V, 1.381 V, 11.8 dBm, 1.60 mA
     - 1.484 V, 1.431 V, 10.9 dBm, 2.55 mA
     - 1.532 V, 1.471 V, 11.2 dBm, 2.27 mA
   * - 135
     - 1.407 V, 1.385 V, 10.6 dBm, 1.74 mA
     - 1.470 V, 1.409 V, 10.7 dBm, 2.62 mA
     - 1.482 V, 1.457 V, 11.0 dBm, 2.05 mA
   * - 180
     - 1.395 V, 1.316 V, 10.9 dBm, 1.70 mA
     - 1.412 V, 1.397 V, 11.8 dBm, 1.97 mA
     - 1.454 V, 1.438 V, 12.2 dBm, 1.95 mA
   * - 225
     - 1.378 V, 1.354 V, 12.6 dBm, 2.06 mA
     - 1.383 V, 1.374 V, 13.9 dBm, 1.44 mA
     - 1.354 V, 1.341 V, 14.3 dBm, 1.76 mA
   * - 270
     - 1.430 V, 1.375 V, 12.1 dBm, 2.55 mA
     - 1.379 V, 1.359 V, 14.1 dBm, 1.65 mA
     - 1.335 V, 1.314 V, 14.3 dBm, 1.81 mA
   * - 315
     - 1.411 V, 1.330 V, 11.5 dBm, 2.41 mA
     - 1.403 V, 1.382 V, 13.5 dBm, 2.00 mA
     - 1.399 V, 1.389 V, 13.8 dBm, 2.04 mA

Every phase holds under 1.6 V for that sequence, fast_hot at phase 45 by 21 mV, and fast_hot at
phase 90, which read 1.614 V with rsil over rhigh, now reads 1.532 V. The worst cold cell is
1.484 V (fast_cold, phase 90), against 1.494 V with rsil over rhigh. On commit c15affb, before
the cn track moved 1 um away from cp, the same cells read 1.576, 1.534 and 1.485 V.
``make protect-cost`` on commit c15affb gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat, protected and disabled
     - Difference
     - PAE at P1dB, protected and disabled
     - Difference
   * - tt
     - 15.00, 16.56 dBm
     - -1.56 dB
     - 15.4, 26.4 %
     - -11.0 points
   * - slow_cold
     - 14.58, 15.86 dBm
     - -1.28 dB
     - 19.7, 27.4 %
     - -7.7 points
   * - slow_hot
     - 13.37, 14.23 dBm
     - -0.86 dB
     - 15.4, 19.5 %
     - -4.1 points
   * - fast_cold
     - 15.59, 17.55 dBm
     - -1.96 dB
     - 14.6, 29.4 %
     - -14.8 points

The divider gives back 1.5 dB of Psat at slow_cold, where the loop used to cost 2.8 dB, and
takes 0.16 dB more at slow_hot, so the loop still acts at the rated load at every corner and
rows psat_budget (13.37 dBm at slow_hot) and pae_p1db_budget (12.7 % at fast_hot, compress at
that corner) stay open. The row for PAE at P1dB itself keeps 3.7 points at every crossing.

Open items
----------

- The gain is within 3 dB of its peak over a narrower band than 8 to 12 GHz (stretch row
  flatness). The input match is a high-Q resonance of the base capacitance, and the one
  attempt to lower that Q broke the gain row (Flatness, above).
- cm_mu has 0.017 of margin at fast_cold on the extracted core (CI run of commit 5147727).
- The gain at slow_hot keeps 0.36 dB of margin over the gain row, with the steering devices
  and the detector's load on the output pins.
- The protection still acts at the rated load, so psat_budget misses at slow_hot and
  pae_p1db_budget at every corner but slow_cold, and each pulse still starts with a 4 to 6 dB
  gain step (wake_overshoot). The
  one-material trip and the wake-up hold of commit ca9e41d met all three and the 3:1 rating,
  but the hold keeps the loop moving through the mismatch bench's 1 dB step, where
  clamp_ringdown then misses (Trip point and wake-up envelope, above).
- With the one-material trip, the peak of the mismatch record came at its last sample at every
  fast_hot phase, so the 18 ns record may end before the hold has settled.
- The crossings were not rerun with the one-material trip or the wake-up hold. The landed
  circuits are those of the crossings table above (Crossings with the steering loop, commit
  c15affb).
- Into 3:1 at fast_hot, phase 45 keeps 21 mV under 1.6 V (make mismatch on commit 4d647f8),
  and the rating covers drive changed in 1 dB steps only: a step from -20 to 0 dBm while awake
  reaches 1.82 V at fast_cold, phase 90, before the loop engages, and with 10 dBm held at
  phase 45 the vdet followers' reverse Vbe reaches 2.07 V (fast_cold) and 2.55 V (fast_hot),
  past the card's 1.6 V, in hand-run copies of the mismatch deck on commit c15affb.
- powerdown_vce is 1.575 V, the supply, 25 mV under the card's 1.6 V.
- det_range has 4.0 dB of margin at tt and 0.05 dB at the crossing slow_hot_fast_passives,
  where the top of the run is the drive at which the loop starts to act at the rated load.
- keepa_detector is a schematic with estimated wire loads, and the macro's top level is not
  drawn.
- The CI run of commit 4d647f8 on a clean clone with an empty HOME took 45 min 13 s
  (312 CPU-minutes) and ended SIGNOFF OPEN for keepa, on psat_budget, pae_p1db_budget and
  wake_overshoot, which signoff/pending lists. keepa_core and keepa_bias ended SIGNOFF PASS,
  and the faults check of keepa passed 5 of 5. keepa's spec check took 2598 s. The same run of
  commit 5147727 took 29 min 34 s (195 CPU-minutes, spec check 1660 s) on another day, and
  compress at tt, run side by side for both layouts, wrote the same number of time points
  within 0.3 % (README, Results), so the machine's speed sets the time. The 30-minute budget
  is not met on a machine this slow, and has no room left for the drawn keepa_detector.
