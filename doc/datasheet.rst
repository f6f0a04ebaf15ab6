KEEPA X-band driver amplifier
=============================

KEEPA is a hard-macro driver power amplifier for one element of a phased-array radar, on IHP
SG13G2. It takes 100 ohm differential drive at 10 GHz and delivers about 17 dBm into a 100 ohm
differential load. The element keys it on for each pulse with the pd pin, and it reaches full
gain within about 25 ns of the release and draws well under a microwatt between pulses.

Design
------

The amplifier is a differential class-AB cascode of npn13G2 devices, eight devices of ten
emitters a side in each row. An input transformer matches the 100 ohm source to the bases and
carries their bias at its centre tap. A double-tuned transformer, centre-fed from vdd, couples
the collectors to the 100 ohm load. The cascode bases sit at vdd through a 115 ohm feed and a
damped bypass, and a 1.15 ohm emitter resistor shared by both sides limits the current at full
drive.

A replica servo sets the lower-base voltage so that a one-emitter copy of the core carries the
reference current at iref. In power-down, pd clamps the replica collector and the bias node and
turns the servo's pull-up off. At release a kick capacitor starts the servo at full pull-up, so
the bias node charges in a few nanoseconds.

keepa_core and keepa_bias are drawn in Magic. The input and output transformers are lumped
coupled-inductor models with a winding Q of 10 and are not drawn.

Use
---

- Drive inp and inn from a 100 ohm differential source, and load outp and outn with 100 ohm
  differential. Both ports are DC-isolated by their transformers.
- Feed 100 uA into iref from a current source on vdd, and turn it off in power-down. The
  characteristics below were taken with an sg13_hv_pmos mirror as that source.
- Hold pd high between pulses and take it low at least 25 ns before the pulse needs full
  output. The output overshoots by up to 5 dB in the first few nanoseconds after the release.
- Keep the available drive at or below 6 dBm (Absolute limits).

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
Available input power               up to 6 dBm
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
Available input power                            6 dBm        the upper device's Vce peak reaches
                                                              1.57 V at 6 dBm, slow_cold at 1.575 V
                                                              and -40 C (row vce_soa_cold_high_supply)
================================================ ============ ========================================

The upper device is safe at 1.6 V only while its base is held at low impedance, which the
cascode-base bypass and the 25 pH strap to it provide. Drive above 6 dBm was run only by the
compress bench (to 9 dBm) to find P1dB, and its Vce peak there is not held to the limit.

Electrical characteristics
--------------------------

The table is from ``signoff run signoff/keepa.toml`` in the CI run of commit ce06923, written by
``make plots`` (scripts/characteristics.tcl). Min and max are taken over the five corners, and
typ is tt. keepa_core and keepa_bias ran as their layouts extracted by Magic (capacitance
only) in every bench, and keepa_input and keepa_output as schematics. signoff's own table
labels these rows "on the schematic", while each run's cells.spice names both blocks as
extracted by Magic.

=================================  ==================================  =====  =====  =====  ====  ===========================
Characteristic                     Condition                           Min    Typ    Max    Unit  Source
=================================  ==================================  =====  =====  =====  ====  ===========================
Small-signal gain                  Sdd21                               11.0   14.6   17.3   dB    sparam, extracted layout
Stability factor mu                least from 1 to 30 GHz              1.036  1.036  1.036        sparam, extracted layout
Saturated output power             6 dBm available input               15.6   17.3   17.9   dBm   compress, extracted layout
Output power at 1 dB compression                                       15.6   17.0   17.8   dBm   compress, extracted layout
Power-added efficiency at P1dB                                         28.3   34.2   35.2   \%    compress, extracted layout
Second harmonic                    6 dBm available input               -62.3  -58.6  -56.5  dBc   compress, extracted layout
Third harmonic                     6 dBm available input               -24.3  -23.0  -20.8  dBc   compress, extracted layout
DC power at Psat                   6 dBm available input               115    148    170    mW    compress, extracted layout
Quiescent current                  no drive                            9.77   10.83  11.90  mA    idle, extracted layout
DC power in power-down             105 C, 1.575 V                      0.118  0.124  0.132  uW    idle, extracted layout
Wake-up time                       pd release to within 1 dB           13.8   18.5   24.1   ns    wakeup, extracted layout
Model Psat less transistor Psat    6 dBm available input               -0.30  0.13   0.23   dB    model, extracted layout
Model wake-up time                 pd release to within 1 dB           14.4   19.3   25.2   ns    model, extracted layout
Collector current gain imbalance   tt, mean and 3 sigma of 10 samples  -0.84  -0.06  0.73   dB    imbalance, extracted layout
Collector current phase imbalance  tt, mean and 3 sigma of 10 samples  -2.3   0.9    4.0    deg   imbalance, extracted layout
=================================  ==================================  =====  =====  =====  ====  ===========================

The power-down row is at 105 C and 1.575 V at each corner, with the reference current off. The
imbalance is that of the pair's fundamental collector currents at tt before any trim, as the
mean and 3 sigma of ten fixed-seed mismatch samples, and is not a limit. H2 and H3 are those of
the differential output over the same periods of the 6 dBm step of compress as Psat. compress
runs with no mismatch, so its H2 is not that of a real pair.

Curves
------

.. image:: keepa_compression.png

Output power, gain and PAE against available input at tt and the two extreme corners, from
the compress bench of the same run.

.. image:: keepa_sparameters.png

Differential S-parameters and the stability factor mu from 1 to 30 GHz, from the sparam bench.
The gain peaks near 10 GHz and is within 3 dB of its peak over a narrower band than 8 to
12 GHz, so the stretch row flatness is missed (8.2 dB of droop at fast_cold).

.. image:: keepa_wakeup.png

Output after the release of pd at -40 dBm, against an identical amplifier held awake, from the
wakeup bench. The ringing at turn-on comes from the kick that starts the servo at full
pull-up.

Envelope model
--------------

model/keepa.sv is a timed real-number SystemVerilog model of the macro for system simulation.
Its inputs are the available drive amplitude and pd, and its output is the envelope at the
100 ohm load:

- base amplitude from the drive, by the input network's transfer table;
- output amplitude from the base amplitude, by the AM-AM table of the core and output network,
  which keeps the class-AB gain expansion;
- a bias share of 0 until a delay after the release of pd, then relaxing to 1 from its first
  extreme with the bias time constant, which scales the output.

The model bench fits these tables at each corner from block simulations of the extracted core
and bias block, runs the model in Icarus, and runs a 6 dBm transient of the whole macro to
compare (doc/notes.rst, Envelope model).

The table gives Psat in dBm and the wake-up time in ns of the transistors and of the model at
each corner, from the model bench and the wakeup row of the same run. Row model_psat holds
the difference within 1 dB, and row model_wakeup holds the model's wake-up to 50 ns.

=========  =================  ===========  ==========  ====================  ==============
Corner     Psat, transistors  Psat, model  Difference  Wake-up, transistors  Wake-up, model
=========  =================  ===========  ==========  ====================  ==============
tt         17.30              17.42        +0.13       18.5                  19.3
slow_cold  16.60              16.53        -0.07       23.2                  25.0
slow_hot   15.42              15.12        -0.30       24.1                  25.2
fast_hot   17.86              17.90        +0.04       15.8                  15.7
fast_cold  17.94              18.17        +0.23       13.8                  14.4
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
  came within 1 dB of its flat top in the model's wake-up time (14.4 to 25.3 ns at 0.1 ns
  sampling), and the output was zero at the end of every gap. The model's bias keeps no memory
  of earlier pulses, so the record checks the keying of the model rather than any pulse-to-pulse
  effect of the circuit.
- The AM-AM curve from -30 to 6 dBm in 0.25 dB steps (doc/records/model_amam_CORNER.txt). At
  tt the model's gain rises from 14.5 dB at small signal to 18.4 dB at -4 dBm and falls to
  11.4 dB at 6 dBm. The plot above draws it at three corners.

Layout
------

.. image:: keepa_core_layout.png

keepa_core, 428 um by 76 um. Both rows hold eight npn13G2 a side in A B B A order, each upper
device over the lower one of its side.

.. image:: keepa_bias_layout.png

keepa_bias, the replica servo, its lead network and the power-down clamps, 5040 um2.

Not covered
-----------

- The input and output transformers are models with no layout, and the extraction is
  capacitance only, so the wiring's inductance is the design values held in circuits/keepa.spice.
- The crossings of the corners (fast transistors with slow passives and the reverse, hot at low
  supply, cold at high supply) were run by ``make crossings`` outside CI, and doc/notes.rst keeps
  their table.
- Noise, load pull and drive above 6 dBm for the Vce limit were not run.
