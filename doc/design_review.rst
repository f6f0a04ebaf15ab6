Design review
=============

The plan was reviewed before any circuit work by readers who had no part in it and got only the
requirements and the plan. A second reading of the plan added four cases (S1 to S4). The first whole amplifier was
then read as netlists and waveforms (V1 to V4), and the changed plan was read once more (T1 to T5). Runs of the
drawn amplifier over the drive range and into mismatched loads added W1 to W3, and the plan for the clamp was read
again (U1 to U5). The clamp as built departs from that plan, and one more reader who had no part in it read the
specification, the plan, the detector's netlist and its notes, without simulating (X1 to X6). The built clamp,
run on a clean clone and into 3:1, gave Z1 to Z6, and the plan for current steering was read by one more reader
who had no part in it (Y1 to Y5). The landed loop, run on a clean clone and on copies with its
sense and clamps disabled, gave P1 to P5, a crossing of supply and temperature gave P6, and the plan for its trip point was read by one more
reader who had no part in it (Q1 to Q5). Each row gives
the failing case they showed, how bad it is, what we changed, and the bench or run that now covers
it. A bench named here prints its figure at every locked corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Output network sized lossless (0.97 nH / 260 fF, 1.8 nH / 300 fF) shows 33 ohm to the
       collectors and loses 2.8 dB with Q = 10, so Psat is near 9 dBm at tt.
     - high
     - Network sized with the winding loss in the model. The first cut (0.15 nH, 17 ohm at the
       collectors) gave 16.7 dBm at slow_hot, so the collector winding went to 0.21 nH for
       23 ohm and more gain, at the same 1.06 dB of loss.
     - sparam prints zcol_re_ohm, zcol_im_ohm and net_loss_db (row output_network_loss);
       rows psat_typical and psat.
   * - R2
     - A beta-helper bias puts the iref pin at two Vbe, 1.71 V against a 1.425 V supply at
       slow_cold, so a real reference on vdd starves.
     - high
     - Replica servo: the replica collector drives an sg13_hv_nmos gate, so the pin sits near one
       Vgs.
     - Every bench feeds iref from an sg13_hv_pmos mirror on vdd; idle prints iref_pin_v and
       iref_headroom_v (row iref_headroom, at least 0.3 V).
   * - R3
     - A cascode base resistor sized to set 0.65 V (8.6 kohm) sags by 1.0 to 1.7 V when the upper
       base current rises to 0.1 to 0.2 mA at 6 dBm.
     - high
     - 115 ohm rppd from vdd, bypassed by cap_cmim; the lower collectors sit one Vbe below vdd.
     - compress prints vcasc_sat_v and vcasc_ripple_v, the cascode base mean and peak to peak
       over the 6 dBm step.
   * - R4
     - The winding's Q = 10 built as one series resistor is also its DC path: 88 to 108 mV of
       centre-tap drop at Psat, 0.9 to 1.7 dB of output power, unseen by the model.
     - high
     - keepa_xfmr keeps the DC resistance and the 10 GHz loss as separate elements.
     - Rows psat and psat_typical; row model_psat, whose model takes the DC resistance from
       the block runs.
   * - R5
     - Wake-up summed time constants and fought the loop: 5.5 time constants a node are needed for
       1 dB, and 45 degrees of margin with a follower needed 3 to 4 pF, 50 to 70 ns.
     - high
     - Each node budgeted at 5.5 tau; decoupling sits behind the feed resistor; loop margin and
       wake-up designed together.
     - Rows wakeup and bias_loop.
   * - R6
     - Input network loss (3.3 dB, 5 dB at fast_cold) and fT (75 GHz, not 130) were overstated,
       so gain at slow_hot is near 11 dB.
     - medium
     - Gain budget redone with 3.3 to 5 dB input loss and no ballast in the RF path. The first
       cut still gave 7.9 dB at slow_hot, so the core now runs at 10.6 mA and the collector load
       is 23 ohm.
     - Row gain at every corner; compress run at slow_hot before the load was fixed
       (doc/notes.rst).
   * - R7
     - PAE and Vce worst corners misnamed: fast_hot limits PAE (class-B ceiling about 13 %),
       slow_cold gives the largest upper-device Vce (about 1.58 V).
     - medium
     - Budgets name fast_hot for PAE and slow_cold for Vce.
     - Row pae_p1db and stretch row vce_peak at every corner.
   * - R8
     - A first drive step at -20 dBm is already 3 dB into class-AB expansion, so P1dB is taken
       against the wrong gain.
     - medium
     - Steps start at -40 dBm; the first two steps must agree within 0.1 dB, else the measurement
       fails.
     - compress prints gain_ss_db, first_steps_delta_db and gain_expansion_db.
   * - R9
     - Floating differential ports leave the cascode bases and centre taps at zero AC voltage, so
       mu passes with the bypass removed.
     - medium
     - Four single-ended ports with mixed-mode conversion; the bypass path inductance (25 pH) is
       in the netlist.
     - sparam prints mu_min and mu_cm_min; row cm_stability.
   * - R10
     - Imbalance taken at the load is zero in every sample, because the symmetric transformer model
       rejects the pair's common mode.
     - medium
     - Imbalance taken from the two sides' fundamental collector currents; the load's balance is
       printed beside it.
     - imbalance rows, ten mismatch samples at tt.
   * - R11
     - hbt bcs with res wcs at -40 C and 1.575 V weakens an rppd stabiliser by 22 % against
       fast_cold.
     - low
     - sparam is run once at that crossing before the corners count as closed.
     - sparam at hbt bcs, res wcs, cap bcs, -40 C, 1.575 V in ``make crossings``: mu 1.036,
       cm_mu 1.027 with both blocks extracted (doc/notes.rst, Crossings). Not rerun with
       keepa_detector in place.
   * - S1
     - After a pulse the servo stays on: only the bias node was clamped, so the replica collector
       keeps the servo NMOS on, and idle measured power-down only from the initial operating point.
     - high
     - A power-down clamp on the replica collector; idle runs awake, power-down, awake and takes
       ipd_ua within the first microsecond of power-down. With iref stopping together with pd
       the replica still empties its collector, so the bench stops iref 10 ns late.
     - Row pd_current, taken 0.5 to 1 us after power-down is entered from operation, with iref
       stopping 10 ns after pd. The planted fault that leaves the collector clamp out fails it
       (70 uA at fast_hot, 105 C).
   * - S2
     - The transformers reject common mode at the ports, so no port stability figure sees an
       in-phase oscillation of the pair.
     - medium
     - A common-mode charge kick into the bases, the collectors and the cascode base inside the
       macro, with both networks attached; its ringing must decay. The kick found a 4 GHz
       oscillation, and the common-mode mu found a negative output resistance from 24 to
       30 GHz. Both were fixed in the core (damped bypass, 2 pF at the upper bases).
     - sparam prints decay figures, cm_decay (row cm_stability) and mu_cm_min (row cm_mu).
   * - S3
     - Extraction gives no inductance, so a drawn core would lose the cascode base bypass path
       inductance and look better than the schematic.
     - medium
     - The core has separate pins for the upper bases (cb) and the bypass (cbyp); the path
       inductance (25 pH) is an element of the top-level wiring and stays in every run. Only
       the 2.3 pF local capacitor sits at the bases inside the core.
     - LVS of the drawn core (signoff/keepa_core.toml), which keeps the two pins; every row of
       signoff/keepa.toml runs on the extracted core with lcb in circuits/keepa.spice.
   * - S4
     - At saturation the centre tap carries about 55 mA at 20 GHz; with no bypass in the macro and
       an ideal bench supply, every row passes while a placed macro loses its swing.
     - medium
     - A damped cap_cmim bypass at the collector centre tap inside keepa_output; the port table
       sets the largest supply inductance (100 pH), and every bench feeds vdd through it.
     - Every bench; rows psat, pae_p1db and vce_peak.
   * - V1
     - The upper device reached 2.66 V collector-emitter at 6 dBm and fast_cold against the card's
       1.6 V. The collectors swung from 0.29 to 3.56 V, the cascode base moved by 0.8 V, and
       only a stretch row showed it.
     - high
     - A 1.15 ohm emitter resistor common to both sides limits the current at full drive, with a
       one-emitter replica so the quiescent current holds. 10 ohm in each upper base, 0.4 pF at
       each lower collector and a collector tank tuned slightly inductive keep the turn-off
       spike down. A stiffer cascode base made it worse (doc/notes.rst).
     - Binding rows vce_soa (every corner) and vce_soa_cold_high_supply (1.575 V, -40 C);
       make crossings; compress prints vcasc_ripple_v and vmid_least_v.
   * - V2
     - The small-signal gain spanned 11.8 dB (slow_hot) to 19.9 dB (fast_cold), with 3.7 to
       5.3 dB of expansion, and the devices ran near 60 uA an emitter.
     - medium
     - The core current now rises with temperature, which gives 11.9 dB at slow_hot and 17.8 dB
       at fast_cold, and the expansion is 0.5 to 2.7 dB. The count stays at eight a side for
       the lower knee at slow_cold.
     - Row gain at every corner; 0.9 dB above 11 dB at slow_hot on the schematic.
   * - V3
     - At slow_hot and fast_hot the gain never fell 1 dB within the sweep, and the last step
       was silently taken as P1dB.
     - medium
     - measure.tcl interpolates P1dB between steps and fails when there is no crossing; Psat is
       read at the 6 dBm step, and the drive may go past it.
     - tests/measure_test.tcl: a closed-form compression curve and a curve that never
       compresses, which must fail; every corner now crosses before 6 dBm.
   * - V4
     - The 3 ns drive steps might be short for a bias loop crossing near 200 to 400 MHz and a
       wake-up of 15 to 25 ns.
     - low
     - Checked. Steps twice as long move pout_sat_dbm by 0.005 dB and pae_p1db_pct by
       0.02 points at tt and slow_hot, so the steps stay.
     - One run with doubled steps, outside CI (doc/notes.rst).
   * - T1
     - No device count caps the current, because ikf only bends it: five devices would still
       reach 0.8 V a side and 1.7 V of Vce at fast_cold.
     - high
     - The current is limited by the common emitter resistor, not by the count.
     - Rows vce_soa and vce_soa_cold_high_supply; pdc_sat_mw falls from 396 to 196 mW at
       fast_cold.
   * - T2
     - A strap from the upper bases to the bypass drawn inside the core would merge cb and cbyp,
       so LVS fails or the path inductance is lost.
     - high
     - The drawn core ends at two pins, cb and cbyp, 15.2 um apart with no metal between them.
       The top level joins them by a strap of about 62 um, held as 25 pH in
       circuits/keepa.spice, because a direct 6.1 pH strap raises the Vce peak (1.72 V at
       fast_cold).
     - LVS of keepa_core; rows cm_mu, cm_stability and vce_soa with the extracted core.
   * - T3
     - With fewer devices the lower collector would sit near 0.34 V at slow_cold and Psat near
       11.5 dBm.
     - medium
     - Eight devices a side kept in both rows.
     - compress prints vmid_least_v (0.36 to 0.41 V at full drive); row psat.
   * - T4
     - A model Psat built from ikf cannot follow the corners, and a law capped at the
       small-signal gain cannot expand.
     - medium
     - The model takes its input transfer and AM-AM table from block simulations at its corner.
       A small-signal input transfer put the model 1.40 dB high at fast_cold, so the input
       transfer is a stepped drive of the input network loaded by the core and its output
       network (doc/notes.rst, Envelope model).
     - Row model_psat at every corner, from the model bench.
   * - T5
     - A B B A order cannot be common-centroid with an odd count a side.
     - low
     - An even count, eight a side in each row.
     - Imbalance rows on the drawn core.
   * - W1
     - Row vce_soa read the 6 dBm step only. At -40 C and 1.575 V the upper Vce peaks at mid
       drive (1.62 V ff, 1.65 V tt, 1.655 V ss) and reaches 1.76 to 1.99 V at 10 dBm.
     - high
     - compress steps on to 10 dBm and reads the Vce peak over every step; the collector-peak
       clamp in keepa_detector holds it (1.30 to 1.40 V worst over the sweep at the corners).
     - Rows vce_soa and vce_soa_cold_high_supply over the whole sweep; tests of the step
       reading in tests/measure_test.tcl.
   * - W2
     - Into a 2:1 load at 6 dBm (slow_cold, 1.575 V, -40 C) the Vce peak passes 1.6 V at six
       of eight phases, up to 1.91 V.
     - high
     - Not fixed. The clamp holds the matched load only, and at the high-impedance phases of
       a 3:1 load the swing runs from the knee to twice the supply (2.08 V at fast_cold,
       phase 135).
       Three attempts are in doc/notes.rst (Load mismatch).
     - mismatch bench, row vce_soa_mismatch on the two worst phases, open in signoff/pending;
       ``make mismatch`` runs all eight phases.
   * - W3
     - ``make`` on a fresh clone ran the benches before the layouts existed, so every bench
       stopped on a missing GDS.
     - medium
     - The typical target builds the layouts first, runs every bench and prints every table,
       and only then fails if a row missed at tt (today the two open mismatch rows).
     - ``make`` in a fresh clone.
   * - U1
     - A threshold referred to cb less one Vbe misreads the upper emitter, which sits 0.65 to
       0.83 V at the Vce peak.
     - high
     - The clamp takes each side's own Vce, cp against mp, through a divider to that emitter;
       the core brings mp and mn out as pins.
     - LVS of keepa_core with the mp and mn pins; rows vce_soa and vce_soa_cold_high_supply;
       the planted fault that ties one divider to vss fails pd_current.
   * - U2
     - A clamp that acts through the servo leaves 10 to 15 ns of unclamped cycles when the
       drive is present at pd release.
     - high
     - The clamp needs no bias and acts within the RF cycle, in power-down too.
     - mismatch bench, released with 6 dBm and with 10 dBm present, read over the whole
       record.
   * - U3
     - Deep clamping through the servo stalls it, and a sink above iref leaves a dropout.
     - medium
     - The clamp takes no current from the servo's nodes. A sink behind the feed resistor
       was tried and stalled the servo at 1.5 mA (doc/notes.rst, Collector-peak clamp).
     - Rows wakeup, bias_loop and pd_current with the detector in place; row clamp_ringdown,
       open in signoff/pending.
   * - U4
     - Settling every compress step, 32 mismatch runs and a settled model sweep rerun by its
       fault would take about 50 minutes of CI.
     - medium
     - compress keeps 3 ns steps (the clamp needs no settling), CI runs two phases at three
       corners, and the decoupling fault is aimed at the wakeup bench.
     - CI time in the closing note of the run.
   * - U5
     - The Psat budget asked 13 dBm at the worst corner while an older line gave 12.3 dBm.
     - low
     - The budget follows today's design: 15.1 dBm at slow_hot with the clamp.
     - Row psat.
   * - X1
     - At 10 dBm the clamp must take about 0.7 V across 11.5 ohm a side, near 60 mA, twice the
       card's 3 mA an emitter for Nx = 10, where rcx and rci drop 0.6 V. The passes at 10 dBm
       are then extrapolations of the card, and no bench prints the clamp current.
     - high
     - The steering now carries the lower row's current at high drive, and compress and
       mismatch print the peak current an emitter of the clamp and of each steering device.
     - Rows device_current and device_current_mismatch, at most 3 mA an emitter.
   * - X2
     - The detector loads each collector with about 31 fF (9.5 fF collector to substrate,
       17 fF through the speed-up capacitor and the clamp's Cbc, 4 fF through the detector's
       coupling), against the plan's 25 fF, with no wire load on cp or mp.
     - medium
     - The notes name the clamp device's 16 fF only. The loading costs 0.4 dB of gain at
       slow_hot, and the input retune gives 0.15 dB back; the wire loads come with the drawn
       detector.
     - Row gain at every corner (10.71 dB at slow_hot); keepa_detector layout, pending.
   * - X3
     - Entering power-down with drive present is not simulated, because it stopped ngspice at
       -40 C.
     - medium
     - Not fixed. The mismatch bench starts asleep with the drive present and releases it, so
       the clamp is seen working without bias, but not the way into power-down.
     - doc/notes.rst, Load mismatch.
   * - X4
     - In power-down the divider lifts mp to vdd, so the lower devices and the detector
       followers sit at 1.575 V collector-emitter, 25 mV under the card's 1.6 V.
     - low
     - Not changed. idle prints these voltages in power-down at 105 C and 1.575 V.
     - Row powerdown_vce (1.575 V against 1.6 V).
   * - X5
     - vdet depends on the ADC's input resistance: with no ADC load the followers carry a
       third of the current, and vdet rises by about 29 mV (0.5 dB).
     - low
     - The datasheet gives vdet into 10 kohm and 2 pF, the load of every bench.
     - doc/datasheet.rst, Ports and Use.
   * - X6
     - doc/notes.rst gave two margins for cm_mu.
     - low
     - Open items corrected to the 25 pH figure, 1.024 at fast_cold.
     - Row cm_mu.
   * - Z1
     - No circuit fault moved a figure of the model; the decoupling fault had been moved to
       wakeup to save CI time.
     - high
     - The tenfold decoupling fault fails model_wakeup again, on a model bench of its own
       (model_wake) that runs only the wake-up fit.
     - Fault bias_decoupling_tenfold, row model_wakeup.
   * - Z2
     - det_range counted steps where vdet moved by under 0.1 mV/dB.
     - medium
     - The range counts only steps with at least 2 mV/dB, and it is the widest such run in
       dB. The detector moved to the output pins to meet it, and its followers' bases got a
       standing shift that lowers its foot (doc/notes.rst, Output power detector on the output
       pins, Detector foot at the crossings).
     - Row det_range at every corner; tests in tests/measure_test.tcl.
   * - Z3
     - Into 3:1 the clamp alone gave 2.08 V and carried 39.6 mA, past the card's 30 mA.
     - high
     - Current steering at the upper emitters with a per-side Vce loop; the clamp is the
       backstop.
     - Rows vce_soa_mismatch, vce_soa_mismatch_hot, device_current_mismatch.
   * - Z4
     - CI took 31 min 28 s on a clean clone.
     - medium
     - Runs that repeated a condition were cut, the model bench split and its fitting runs
       made one, the wakeup record shortened to 80 ns, and the three configurations and the
       unit tests run at once (doc/notes.rst, CI budget).
     - CI time in the closing note of the run.
   * - Z5
     - clamp_ringdown read the settling of vdet on its bleed, not a loop.
     - low
     - The row reads the loop node, as its mean over each 10 GHz period, after the 1 dB step.
     - Row clamp_ringdown; a test in tests/measure_test.tcl.
   * - Z6
     - cb moves 0.46 V peak to peak at RF, so steering bases held still would open on its
       troughs.
     - medium
     - The steering node rests 0.19 to 0.22 V under vdd and is bypassed to vdd; the loop
       partly acts at the rated load at high drive.
     - Rows gain, psat and pae_p1db with the steering in place; compress prints the steering
       current.
   * - Y1
     - Power-down isolation by steering would need current that power-down does not allow.
     - high
     - The loop is reset and draws nothing in power-down. Isolation comes from the bias
       clamp and is printed.
     - Row isolation on the mismatch bench (at least 20 dB).
   * - Y2
     - A loop threshold above the clamp's knee leaves the clamp conducting on every crest.
     - high
     - The sense threshold is about 1.45 V, and the clamp's knee stays above it as the
       backstop.
     - Rows vce_soa, psat, pae_p1db, device_current.
   * - Y3
     - Four steering devices a side would carry about 48 mA each at fast_cold.
     - high
     - Seven Nx = 10 a side, sized from their printed peaks at 3:1, 10 dBm.
     - Rows device_current_mismatch and gain at slow_hot.
   * - Y4
     - The steering path repeats the common-base structure that oscillated, and the hot end
       has less authority.
     - medium
     - The steering bypass and collector decoupling are damped by rppd with their path
       inductance in keepa.spice. sparam and the kick also run with 1.2 mA sunk from the
       cascode base, and fast_hot joins the mismatch rows.
     - Rows mu_steered, cm_mu_steered, cm_stability_steered, vce_soa_mismatch_hot.
   * - Y5
     - The CI budget did not close once the fault went back onto a model row.
     - medium
     - Each saving and addition is measured in doc/notes.rst, CI budget.
     - CI time in the closing note of the run.
   * - P1
     - The protection acted at the rated load: Psat 13.08 against 15.88 dBm of the disabled
       copy at slow_cold, PAE at P1dB 11.9 against 27.5 %, while the disabled copy stayed
       inside 1.6 V.
     - high
     - Open. A one-material trip corrected for temperature cost 0.07 to 0.28 dB at the rated
       load (commit ca9e41d) but broke row clamp_ringdown at slow_cold, so it did not land
       (doc/notes.rst, Trip point and wake-up envelope).
     - Rows psat_budget and pae_p1db_budget at every corner, listed in signoff/pending;
       ``make protect-cost``.
   * - P2
     - The trip wandered by 0.4 V with corner and load (1.21 V held at slow_hot into 100 ohm,
       1.61 V into 3:1 at fast_hot).
     - high
     - Open, as P1. The onset and the hold are now printed, so the wander is read at every
       corner. The one-material trip, and since P6 the landed sense, hold 3:1 at fast_hot
       under 1.6 V.
     - onset_vce_v on compress, vce_hold_v on mismatch; rows vce_soa_mismatch and
       vce_soa_mismatch_hot; ``make mismatch``.
   * - P3
     - Every pulse started with a 4 to 6 dB gain step after release.
     - medium
     - Open. The overshoot is the bias servo's lead charge. A kick of the switch reference at
       release held the steering until the bias arrived (0.26 dB at most) but still acted at
       the mismatch bench's 1 dB step, where clamp_ringdown then missed.
     - Row wake_overshoot at every corner, listed in signoff/pending.
   * - P4
     - The documents quoted a 1.45 V trip and a 3:1 rating that no run showed.
     - low
     - The notes give 1.45 V as the divider's DC design point beside the RF onset, and the
       README and datasheet take their figures from the CI run of the landing commit.
     - README and datasheet.
   * - P5
     - The device-current rows count each device's capacitive current.
     - low
     - The rows' descriptions say so; the figure is conservative.
     - Rows device_current and device_current_mismatch.
   * - P6
     - PAE at P1dB was 8.9 % for slow transistors at 1.575 V and -40 C, which the 3 ns steps of
       compress misread.
     - high
     - Sense divider rsil over rppd, which raises the slow, cold trip, read on a settled bench.
     - Row pae_p1db_cold_high_supply (onset bench); ``make pae-crossings``.
   * - Q1
     - A divider of two resistor materials spreads the trip by about 115 mV over the kit's
       corners.
     - high
     - Open, as P1. The landed sense is rsil over rppd (P6), whose spread raises the trip at
       the slow corners and lowers it at the fast ones.
     - Onset printed by compress at every corner.
   * - Q2
     - A hold at the row's limit leaves no room for the crest rise after a 1 dB step.
     - high
     - The hold before the step is printed beside the peak over the record, so the rise after
       the step can be read.
     - vce_hold_v and vce_peak_v on the mismatch bench.
   * - Q3
     - The Psat budget could not close at slow_hot once the sense loads the collectors.
     - medium
     - Open, as P1. The rppd sense loads each collector with about 27 fF in series, and the
       damping divider that cm_mu then needed put the resistive load back.
     - Row psat_budget at slow_hot.
   * - Q4
     - A third row in the core would lose the steering path's inductance.
     - medium
     - Belongs to drawing the steering devices, which is not done yet (signoff/pending).
     - Rows mu_steered, cm_mu_steered and cm_stability_steered once drawn.
   * - Q5
     - The CI room is inside the machines' own spread.
     - low
     - Each addition is measured in doc/notes.rst, CI budget.
     - CI time in the closing note of the run.
