KEEPA X-band driver amplifier
=============================

KEEPA is a hard-macro driver power amplifier for one element of a phased-array radar, on IHP
SG13G2. It takes 100 ohm differential drive at 10 GHz and delivers 13 to 16 dBm (15 dBm at tt) into a 100 ohm
differential load at 6 dBm of drive. The element keys it on for each pulse with the pd pin, and it reaches full
gain within about 25 ns of the release and, with no drive present, draws well under a microwatt
between pulses.

Design
------

The amplifier is a differential class-AB cascode of npn13G2 devices, eight devices of ten
emitters a side in each row. An input transformer matches the 100 ohm source to the bases and
carries their bias at its centre tap. A double-tuned transformer, centre-fed from vdd, couples
the collectors to the 100 ohm load. The cascode bases sit at vdd through a 115 ohm feed and a
damped bypass, and a 1.15 ohm emitter resistor shared by both sides limits the current at full
drive.

A per-side loop holds the collector-emitter peak of each upper device below the model card's
1.6 V. Its sense conducts on the crests where that side's Vce passes a threshold set by an rsil
over rppd divider (about 1.45 V at DC and 27 C, while the loop starts at lower crests at RF, Protection
below) and pulls a loop node, which raises the bases of seven steering devices a side from the upper emitter to
vdd and sinks from the cascode base feed. The steering devices then carry the lower row's
current into vdd instead of the load. The loop wakes engaged at release and lets go over a few
nanoseconds. A Vbe multiplier across each upper device, from its collector to its own emitter,
stays as the backstop and needs no bias. Two emitter followers on the output pins hold the
larger crest at vdet, which serves the element as an output power detector.

A replica servo sets the lower-base voltage so that a one-emitter copy of the core carries the
reference current at iref. In power-down, pd clamps the replica collector and the bias node and
turns the servo's pull-up off. At release a kick capacitor starts the servo at full pull-up, so
the bias node charges in a few nanoseconds.

keepa_core and keepa_bias are drawn in Magic. keepa_detector is a schematic with estimated
wire loads. The input and output transformers are lumped coupled-inductor models with a winding
Q of 10 and are not drawn.

Use
---

- Drive inp and inn from a 100 ohm differential source, and load outp and outn with 100 ohm
  differential. Both ports are DC-isolated by their transformers.
- Feed 100 uA into iref from a current source on vdd, and turn it off in power-down. The
  characteristics below were taken with an sg13_hv_pmos mirror as that source. The wake-up
  figures take iref to 100 uA within 2 ns of the release of pd, and a slower reference delays
  the wake-up.
- Hold pd high between pulses and take it low at least 25 ns before the pulse needs full
  output. The output rises to 4.0 to 5.7 dB over its final value just after the release and
  settles within 1 dB by the wake-up time, because the bias servo overshoots.
- Keep the available drive at or below 10 dBm, and the load within 3:1 of 100 ohm (Absolute
  limits). The output into a mismatched load is held down by the loop, so it is not the output
  that the same drive gives into 100 ohm.
- Read vdet with an ADC of about 10 kohm and at most 2 pF, the load it is characterised with.
  A lighter load raises vdet, and the figures here hold for 10 kohm and 2 pF. vdet falls
  to 0 V in power-down.

Ports
-----

========== ========= =================== ===================================================
Port       Direction Level               Notes
========== ========= =================== ===================================================
inp, inn   in        RF                  100 ohm differential source
outp, outn out       RF                  100 ohm differential load, secondary centre tap to vss
vdd        supply    1.425 to 1.575 V    at most 100 pH of supply inductance to the macro
vss        ground    0 V                 also the substrate tie
iref       in        100 uA into the pin pin at least 0.3 V below vdd, zero in power-down
pd         in        CMOS, vdd levels    high is power-down, release is the falling edge
vdet       out       DC, 0 to 1.1 V      rises with the output swing, 0 V in power-down
========== ========= =================== ===================================================

Operating conditions
--------------------

=================================== ================== ====================================
Condition                           Range              Notes
=================================== ================== ====================================
Supply vdd                          1.425 to 1.575 V
Temperature                         -40 to 105 C
Reference current iref              100 uA
Source and load                     100 ohm            differential, at 10 GHz
Available input power               up to 10 dBm       Psat is characterised at 6 dBm
vdet load                           10 kohm, 2 pF      or a lighter load
=================================== ================== ====================================

The five corners below cover these conditions: tt (1.5 V, 27 C), slow_cold (ss, 1.425 V,
-40 C), slow_hot (ss, 1.425 V, 105 C), fast_hot (ff, 1.575 V, 105 C) and fast_cold (ff,
1.575 V, -40 C). The slow corners take the kit's worst-case resistors, capacitors and HBTs,
and the fast corners its best case.

Absolute limits
---------------

================================================ ============ ========================================
Limit                                            Value        Notes
================================================ ============ ========================================
Supply vdd                                       1.575 V      highest characterised supply
Temperature                                      -40 to 105 C
Upper cascode device collector-emitter voltage   1.6 V        vce_max of the npn13G2 model card
Available input power                            10 dBm       the loop holds the Vce peak over
                                                              every drive step to 10 dBm into
                                                              100 ohm (rows vce_soa and
                                                              vce_soa_cold_high_supply)
Load                                             3:1          any phase at 1.575 V, -40 C and
                                                              105 C, with up to 10 dBm present at
                                                              the release and then changed in 1 dB
                                                              steps (rows vce_soa_mismatch and
                                                              vce_soa_mismatch_hot)
================================================ ============ ========================================

The upper device is safe at 1.6 V only while its base is held at low impedance, which the
cascode-base bypass and the 25 pH strap to it provide. ``make mismatch`` on commit 4d647f8 ran
all eight phases of a 3:1 load at slow_cold and fast_cold (-40 C, 1.575 V) and at fast_hot,
each released with 6 and 10 dBm present and then stepped by 1 dB. Every phase holds for that
sequence, the worst 1.579 V at fast_hot, phase 45, and 1.484 V at fast_cold, phase 90
(doc/notes.rst, PAE at P1dB at high supply).

The rating does not cover a larger drive step while awake. At fast_cold, phase 90, a step from
-20 to 0 dBm in 0.3 ns takes the upper Vce to 1.82 V before the loop engages (1.63 V at phase
45). Into 3:1 the vdet followers' reverse Vbe also passes the card's 1.6 V: with 10 dBm held
at phase 45 it reaches 2.07 V at fast_cold and 2.55 V at fast_hot. Both figures are from
hand-run copies of the mismatch bench's deck on commit c15affb, the first with its drive
stepped once from -20 to 0 dBm after the release.

Protection
~~~~~~~~~~

The loop acts before the rated load needs it. Into 100 ohm it first acts at a collector crest
of 1.28 V at tt, 1.28 V at slow_cold, 1.18 V at slow_hot, 1.19 V at fast_hot and 1.30 V at
fast_cold (onset_vce_v of the compress runs in the CI run of commit 4d647f8), at -4 to -1 dBm
of drive, and holds the crest near those levels to 10 dBm. The sense divider, rsil over rppd,
puts the trip high at the slow corner and when cold, where the rated load needs the swing, and
low at the fast corner and when hot, where the steering has least authority. With its sense
and clamps disabled the same bench peaks at 1.29 V (slow_hot) to 1.58 V (fast_cold), so the
protection costs the rated load 0.9 to 2.0 dB of Psat and 4 to 15 points of PAE at tt,
slow_cold, slow_hot and fast_cold (``make protect-cost`` on commit c15affb, doc/notes.rst, PAE
at P1dB at high supply). Into 3:1 the hold before the 1 dB step is 1.38 to 1.47 V (vce_hold_v,
phases 90 and 135 of the same CI run).

PAE at P1dB is least at high supply, where the extra supply sits across the lower devices. Read
on drive steps that settle before P1dB (the onset bench), it is at least 12.7 % at every
crossing of 1.425 and 1.575 V with -40 and 105 C for typical, slow and fast transistors, the
least at fast transistors, 1.575 V and 105 C, and 14.9 % for slow transistors at 1.575 V and
-40 C (row pae_p1db_cold_high_supply).

In power-down with drive present, the output stays at least 30 dB below the awake output into
the same 3:1 load (row isolation, at least 20 dB). Without drive the bias clamp holds the lower
devices off. A drive present in power-down turns the off pair on at its crests, and with
10 dBm present the supply current fails the specification's 10 uA power-down limit.

Electrical characteristics
--------------------------

The table is from ``signoff run signoff/keepa.toml`` in the CI run of commit 4d647f8, written by
``make plots`` (scripts/characteristics.tcl). Min and max are taken over the five corners, and
typ is tt. keepa_core and keepa_bias ran as their layouts extracted by Magic (capacitance
only) in every bench, and keepa_input, keepa_output and keepa_detector as schematics. signoff's own table
labels these rows "on the schematic", while each run's cells.spice names both blocks as
extracted by Magic.

=================================  ============================================================================  =====  =====  =====  =====  ============================
Characteristic                     Condition                                                                     Min    Typ    Max    Unit   Source
=================================  ============================================================================  =====  =====  =====  =====  ============================
Small-signal gain                  Sdd21                                                                         10.4   14.0   16.5   dB     sparam, extracted layout
Stability factor mu                least from 1 to 30 GHz                                                        1.036  1.036  1.036         sparam, extracted layout
Saturated output power             6 dBm available input                                                         13.4   15.0   15.6   dBm    compress, extracted layout
Output power at 1 dB compression                                                                                 13.1   14.1   14.9   dBm    compress, extracted layout
Power-added efficiency at P1dB                                                                                   12.7   15.4   19.7   \%     compress, extracted layout
Second harmonic                    6 dBm available input                                                         -64.0  -59.9  -56.9  dBc    compress, extracted layout
Third harmonic                     6 dBm available input                                                         -22.6  -19.8  -17.6  dBc    compress, extracted layout
DC power at Psat                   6 dBm available input                                                         123    179    248    mW     compress, extracted layout
Cascode Vce peak                   -40 to 10 dBm available input, worst step                                     1.203  1.295  1.358  V      compress, extracted layout
Detector output at Psat            6 dBm available input                                                         0.829  0.924  0.976  V      compress, extracted layout
Detector range                     widest run of output power with vdet rising by 2 mV/dB or more                24.0   24.0   31.4   dB     compress, extracted layout
Detector slope                     least over the detector range                                                 2.052  5.839  7.296  mV/dB  compress, extracted layout
Quiescent current                  no drive                                                                      10.24  11.45  12.69  mA     idle, extracted layout
DC power in power-down             105 C, 1.575 V, no drive                                                      0.019  0.020  0.025  uW     idle, extracted layout
Wake-up time                       pd release to within 1 dB                                                     14.6   19.3   24.6   ns     wakeup, extracted layout
Model Psat less transistor Psat    6 dBm available input                                                         -0.11  -0.03  -0.00  dB     model, extracted layout
Model wake-up time                 pd release to within 1 dB                                                     14.5   19.3   25.3   ns     model_wake, extracted layout
Collector current gain imbalance   tt, mean and 3 sigma of 10 samples                                            -0.85  -0.06  0.74   dB     imbalance, extracted layout
Collector current phase imbalance  tt, mean and 3 sigma of 10 samples                                            -3.0   0.9    4.7    deg    imbalance, extracted layout
Cascode Vce peak, mismatched load  -40 C, 1.575 V, 3:1 load, worst phase                                         1.412  1.469  1.484  V      mismatch, extracted layout
Output power, mismatched load      6 dBm available input, -40 C, 1.575 V, 3:1 load, worst phase                  10.2   10.2   10.7   dBm    mismatch, extracted layout
Loop ringdown, mismatched load     -40 C, 1.575 V, 3:1 load, worst phase                                         0.059  0.151  0.151         mismatch, extracted layout
Isolation, mismatched load         pd high, 6 and 10 dBm available input, -40 C, 1.575 V, 3:1 load, worst phase  33.2   39.7   42.1   dB     mismatch, extracted layout
Clamp and steering current         peak an emitter over the record, -40 C, 1.575 V, 3:1 load, worst phase        1.74   2.07   2.62   mA     mismatch, extracted layout
=================================  ============================================================================  =====  =====  =====  =====  ============================

The power-down row is at 105 C and 1.575 V at each corner, with the reference current off. The
imbalance is that of the pair's fundamental collector currents at tt before any trim, as the
mean and 3 sigma of ten fixed-seed mismatch samples, and is not a limit. H2 and H3 are those of
the differential output over the same periods of the 6 dBm step of compress as Psat. compress
runs with no mismatch, so its H2 is not that of a real pair. The mismatched load rows are
from the mismatch bench at tt, slow_cold and fast_cold at -40 C and 1.575 V, on phases 90 and
135 of the 3:1 load, typ being tt. The fast_hot corner of the 3:1 rating is in Absolute
limits. The detector range is the widest run of compress steps over which vdet rises by at
least 2 mV/dB of output power, and its least slope is the least over that run.

Curves
------

.. image:: keepa_compression.png

Output power, gain and PAE against available input at tt and the two extreme corners, from
the compress bench of the same run.

.. image:: keepa_sparameters.png

Differential S-parameters and the stability factor mu from 1 to 30 GHz, from the sparam bench.
The gain peaks near 10 GHz and is within 3 dB of its peak over a narrower band than 8 to
12 GHz, so the stretch row flatness is missed (7.50 dB of droop at fast_cold).

.. image:: keepa_wakeup.png

Output after the release of pd at -40 dBm, against an identical amplifier held awake, from the
wakeup bench. The output rises 4 to 6 dB past its final value (5.2 dB at tt, 4.0 dB at
slow_hot), because the bias servo's lead capacitor charges while the servo slews after
release and then holds the core current high (row wake_overshoot, open).

.. image:: keepa_detector.png

vdet against output power at tt and the two extreme corners, from the compress steps of the
same run, and below it the spread: the output power that each corner needs to give the vdet
of tt, less that of tt, over the range where every curve rises. With no drive vdet rests at
113 to 175 mV over the corners (143 mV at tt), the standing shift of the followers' bases. By
the 2 mV/dB slope, the range runs from -11.0 to 12.9 dBm of output at tt (24.0 dB), the
narrowest of the corners, where the top is the drive at which the loop starts to act at the
rated load. At slow_cold it is 25.6 dB and at fast_cold 31.4 dB. At the same vdet, from 0.15
to 0.86 V, slow_hot needs 0.21 dB less to 2.2 dB more output than tt, and fast_cold 0.39 to
6.0 dB less, the largest offsets at the foot.

Envelope model
--------------

model/keepa.sv is a timed real-number SystemVerilog model of the macro for system simulation.
Its inputs are the available drive amplitude and pd, and its output is the envelope at the
100 ohm load:

- base amplitude from the drive, by the input network's transfer table;
- output amplitude from the base amplitude, by the AM-AM table of the core and output network,
  which keeps the class-AB gain expansion;
- a bias share of 0 until a delay after the release of pd, then relaxing to 1 from its first
  extreme with the bias time constant, which scales the output;
- a ceiling on the output, the settled output with the protection loop and the clamp acting,
  at 7 dBm, the top of the AM-AM sweep;
- vdet from a third column of the AM-AM table, capped by the settled vdet in the same way.

The model bench fits the tables at each corner from one stepped drive of the macro through its
input network (-30 to 6 dBm, then 7 dBm held), with the extracted core and bias block, runs
the model in Icarus, and runs a 6 dBm transient of the whole macro to compare (doc/notes.rst,
Envelope model, and Model fits with the protection loop). The model_wake bench fits the bias share from its own
power-down release of the same blocks and runs the model's wake-up in Icarus. The tables go to
keepa_fit.txt and the bias share to keepa_wake.txt, which the model reads at the first release.

The table gives Psat in dBm and the wake-up time in ns of the transistors and of the model at
each corner, from the model benches and the wakeup row of the same run. Row model_psat holds
the difference within 1 dB, and row model_wakeup holds the model's wake-up to 50 ns. The table
is from the CI run of commit 4d647f8.

=========  =================  ===========  ==========  ====================  ==============
Corner     Psat, transistors  Psat, model  Difference  Wake-up, transistors  Wake-up, model
=========  =================  ===========  ==========  ====================  ==============
tt         15.01              14.98        -0.03       19.3                  19.3
slow_cold  14.65              14.56        -0.09       24.6                  25.3
slow_hot   13.20              13.09        -0.11       24.5                  24.6
fast_hot   15.47              15.43        -0.04       16.1                  15.6
fast_cold  15.58              15.57        -0.00       14.6                  14.5
=========  =================  ===========  ==========  ====================  ==============

.. image:: keepa_model.png

AM-AM of the model in 0.25 dB steps (lines) against the compress steps of the transistors
(points).

Long records
~~~~~~~~~~~~

These records come from the envelope model, not from the transistors, because they are too
long for a transistor run in CI. ``make model-records`` writes them to doc/records with the
block fits of the same signoff run.

- A train of 120 keyed pulses at 6 dBm (doc/records/model_pulses_CORNER.txt), with widths of
  100 ns to 1 us and gaps of 100 ns to 3 us in a seeded order. Every pulse at every corner
  came within 1 dB of its flat top in the model's wake-up time (14.6 to 25.3 ns at 0.1 ns
  sampling), and the output was zero at the end of every gap. The model's bias keeps no memory
  of earlier pulses, so the record checks the keying of the model rather than any pulse-to-pulse
  effect of the circuit.
- The AM-AM curve from -30 to 6 dBm in 0.25 dB steps (doc/records/model_amam_CORNER.txt), with
  the model's vdet beside it. At tt the model's gain rises from 13.9 dB at -30 dBm to 17.0 dB
  at -7 dBm and falls to 9.0 dB at 6 dBm. The plot above draws it at three corners.

Layout
------

.. image:: keepa_core_layout.png

keepa_core, 412 um by 77 um. Both rows hold eight npn13G2 a side in A B B A order, each upper
device over the lower one of its side. The upper emitters mp and mn are pins for keepa_detector.

.. image:: keepa_bias_layout.png

keepa_bias, the replica servo, its lead network and the power-down clamps, 5040 um2.

Not covered
-----------

- The input and output transformers are models with no layout, and the extraction is
  capacitance only, so the wiring's inductance is the design values held in circuits/keepa.spice.
- The crossings of the corners (fast transistors with slow passives and the reverse, hot at low
  supply, cold at high supply) were run by ``make crossings`` outside CI on commit c15affb,
  and the onset bench by ``make pae-crossings`` at each supply and temperature crossing for
  tt, slow and fast transistors. doc/notes.rst keeps their tables (Crossings with the steering
  loop, PAE at P1dB at high supply). The mismatch bench is not run at the crossings.
- keepa_detector and the macro's top level are not drawn yet.
- The 3:1 rating covers drive changed in 1 dB steps, not a larger step while awake (Absolute
  limits). Noise and load pull were not run.
