# KEEPA

KEEPA is a hard-macro X-band driver power amplifier for a phased-array radar element on IHP
SG13G2. It is a differential class-AB cascode of npn13G2 devices between a 100 ohm differential
input match and a double-tuned transformer output into 100 ohm differential. A replica bias servo
sets the lower-base voltage, and a power-down pin clamps it, so the macro is keyed on for each
pulse, wakes within tens of nanoseconds and draws a few tens of nanoamperes between pulses with
no drive present. A
per-side loop senses the collector-emitter voltage of each cascode device and opens steering
devices that carry the lower row's current into vdd, with a clamp across each cascode device as
the backstop. The rows below show where that
holds the peak under the model card's 1.6 V. vdet reads the output swing as an output power
detector.

```
 inp ─┐ ┌──────────┐ bp ┌────────────────┐ cp ┌────────────┐ ┌─ outp
      ├─┤ keepa_   ├────┤ keepa_core     ├────┤ keepa_     ├─┤
 inn ─┘ │ input    ├────┤ cascode pair,  ├────┤ output     │ └─ outn
        └────┬─────┘ bn │ cascode base R │ cn └─────┬──────┘
             │ ct       │ and bypass     │          │ centre tap to vdd
        ┌────┴─────┐    └──┬─────────┬───┘
 iref ──┤ keepa_   │       │ cb      │ mp, mn, cp, cn
 pd ─┬──┤ bias     │       │ 25 pH   │
     │  └──────────┘       │ strap   ┌┴────────────┐
     │                     to bypass │ keepa_      ├── vdet
     └───────────────────────────────┤ detector    │
                                     │ Vce loop,   ├── sp, sn to mp, mn
                                     │ steering,   │
                                     │ clamp, peak ├── op, on from outp, outn
                                     │ readout     │
                                     └─────────────┘
```

| Block | File | Contents |
|---|---|---|
| keepa | circuits/keepa.spice | top level: wiring and the cascode-base path inductance |
| keepa_input | circuits/keepa_input.spice | input transformer (0.42 nH to 0.74 nH), 39 fF trim, 5 pF bias decoupling |
| keepa_core | circuits/keepa_core.spice | 8 + 8 npn13G2 (Nx = 10) a side, 10 ohm in each upper base, 1.15 ohm common emitter resistor, 0.1 pF snubbers at the lower collectors, 115 ohm cascode base feed, damped bypass, 2.3 pF at the upper bases |
| keepa_bias | circuits/keepa_bias.spice | one-emitter replica npn13G2 servo, lead network, power-down clamps and inverters |
| keepa_output | circuits/keepa_output.spice | output transformer, 0.46 pF collector tuning, damped centre-tap bypass |
| keepa_detector | circuits/keepa_detector.spice | per side a compensated rsil over rppd Vce sense (its divider's DC design point about 1.45 V at 27 C, higher at the slow corner and cold; compress prints the RF onset) into a loop node, a switch pair that raises the steering node and sinks from the cascode base, seven npn13G2 (Nx = 10) steering devices from the upper emitter to vdd with damped decoupling; a Vbe-multiplier clamp (Nx = 10) as the backstop; emitter followers on the output pins, their bases on a replica diode and 8 kohm shift, that hold the larger peak at vdet; all biased from pd |
| keepa_xfmr | circuits/keepa_xfmr.spice | coupled-inductor model, k = 0.8, Q = 10 at 10 GHz, DC resistance as its own element |
| keepa (model) | model/keepa.sv, model/keepa_wake.sv | timed real-number envelope model and its bias share after release, fitted at each corner by the model and model_wake benches (scripts/model.tcl, benches/model) |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

The table is from `signoff run signoff/keepa.toml`, the run that CI makes, on commit 4d647f8 in
a clean clone with an empty HOME. keepa_core and keepa_bias ran as their extracted layouts
(capacitance only) in every row, and keepa_input, keepa_output and keepa_detector as
schematics, because the transformer networks are models and the detector is not drawn yet.
Worst is the worst figure over the corners that the row names. signoff ends SIGNOFF OPEN on
it, because the project rows psat_budget, pae_p1db_budget and wake_overshoot are missed and
listed in signoff/pending.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| psat_typical | at least 11 dBm | 15.0 dBm | tt | met |
| psat | at least 11 dBm | 13.4 dBm | slow_hot | met |
| gain | at least 10 dB | 10.36 dB | slow_hot | met |
| mu | at least 1 | 1.036 | fast_hot | met |
| pae_p1db | at least 9 % | 12.7 % | fast_hot | met |
| pae_p1db_cold_high_supply | at least 9 % | 14.9 % | slow_cold at -40 C, 1.575 V, settled steps | met |
| wakeup | at most 50 ns | 24.6 ns | slow_cold | met |
| pd_current | at most 10 uA | 0.016 uA | fast_hot at 105 C, 1.575 V | met |
| quiescent | at most 12 mA | 11.45 mA | tt | met |
| bias_loop | at least 45 deg | 56.2 deg | fast_cold | met |
| model_psat | within 1 dB | -0.11 dB | slow_hot | met |
| vce_soa | at most 1.6 V | 1.36 V | fast_cold, whole sweep to 10 dBm | met |
| vce_soa_cold_high_supply | at most 1.6 V | 1.33 V | slow_cold at -40 C, 1.575 V | met |
| vce_soa_mismatch | at most 1.6 V | 1.484 V | fast_cold at -40 C, 1.575 V, 3:1 load, phase 90 | met |
| vce_soa_mismatch_hot | at most 1.6 V | 1.532 V | fast_hot, 3:1 load, phase 90 | met |
| clamp_ringdown | at most 0.3 | 0.151 | tt at -40 C, 1.575 V, 3:1 load, phase 135 | met |
| device_current_mismatch | at most 3 mA | 2.62 mA | fast_cold at -40 C, 1.575 V, 3:1 load, phase 135 | met |
| isolation | at least 20 dB | 33.2 dB | slow_cold at -40 C, 1.575 V, 3:1 load, phase 90 | met |
| device_current | at most 3 mA | 1.86 mA | fast_hot | met |
| det_range | at least 20 dB | 24.0 dB | tt | met |
| powerdown_vce | at most 1.6 V | 1.575 V | every corner at 105 C, 1.575 V | met |
| cm_stability | at most 0.3 | 0.062 | slow_cold | met |
| cm_mu | at least 1 | 1.017 | fast_cold | met |
| mu_steered | at least 1 | 1.036 | fast_cold, 1.2 mA held | met |
| cm_mu_steered | at least 1 | 1.035 | fast_cold, 1.2 mA held | met |
| cm_stability_steered | at most 0.3 | 0.067 | slow_hot, 1.2 mA held | met |
| output_network_loss | at most 1.3 dB | 0.97 dB | slow_hot | met |
| iref_headroom | at least 0.3 V | 0.56 V | slow_cold | met |
| model_wakeup | at most 50 ns | 25.3 ns | slow_cold | met |
| psat_budget | at least 13.8 dBm | 13.37 dBm | slow_hot | missed, pending |
| pae_p1db_budget | at least 17 % | 12.7 % | fast_hot | missed, pending |
| wake_overshoot | at most 1 dB | 5.70 dB | fast_hot | missed, pending |
| flatness (stretch) | at most 3 dB | 7.50 dB | fast_cold | missed |
| vce_peak (stretch) | at most 1.6 V | 1.36 V | fast_cold | met |
| imbalance_gain | none | -0.85 to 0.74 dB (mean and 3 sigma) | tt, 10 samples | reported |
| imbalance_phase | none | -3.0 to 4.7 deg (mean and 3 sigma) | tt, 10 samples | reported |

The five planted circuit faults are caught in that run: an emitter resistor left under the
replica fails quiescent (13.67 mA at tt), the replica collector clamp left out fails
pd_current (55.1 uA at fast_hot), one clamp divider tied to vss in place of the upper emitter
fails pd_current (1244 uA at fast_hot), a bias feed decoupling capacitor ten times too large
fails the model's row model_wakeup (64.8 ns at slow_cold), and a steering node that rests on
vdd, so the steering devices are never off, fails gain (4.87 dB at slow_hot).
signoff/keepa_core.toml and signoff/keepa_bias.toml end SIGNOFF PASS, with core_psat and
bias_wakeup met at every corner, and the layout fault (eight lower bases off their track)
fails LVS. The three configurations run at once, and the whole CI run (`bash .ci/run` on a
clean clone with an empty HOME) took 45 min 13 s on 8 cores (312 CPU-minutes), with one run of
the unit tests sharing the machine at its start. The same run of commit 5147727 took
29 min 34 s (195 CPU-minutes) on another day. The work did not grow: `signoff sim` of compress
at tt, run side by side on this machine for commit 4d647f8 and for commit 2777278, whose
circuits and layout are those of 5147727, wrote 100719 and 100773 time points at 27 C and
119309 and 119574 at -40 C, in 1109 and 1089 CPU-seconds.
The CI run of commit 3dd61a4, which since 4d647f8 changes the order in which signoff starts
the project's runs and how layout/widespace.py groups its pairs, took 33 min 42 s
(240 CPU-minutes; a `make` at nice 19 on another clone ran beside it), with the same verdicts: over the 30-minute aim, which at that day's speed
takes less simulation, since 240 CPU-minutes fill 8 cores for 30 minutes.

PAE at P1dB is read twice. compress steps the drive by 1 dB, 3 ns a step, and near the loop's
onset its steps end before the loop settles. The onset bench steps by 0.5 dB through the onset,
5 ns a step, and fails unless both steps next to P1dB settle within 0.05 dB. Row
pae_p1db_cold_high_supply takes it for slow transistors at -40 C and 1.575 V, where the extra
supply sits across the lower devices and PAE is least. `make pae-crossings` runs it at each
crossing of the supply and temperature ranges for tt, slow and fast transistors: the least is
12.7 %, fast transistors at 1.575 V and 105 C (doc/notes.rst, PAE at P1dB at high supply).

compress prints the upper Vce at the step where the loop first acts (onset_vce_v): 1.28 V at
tt, 1.28 V at slow_cold, 1.18 V at slow_hot, 1.19 V at fast_hot and 1.30 V at fast_cold. The
sense divider is rsil over rppd, so the trip rises at the slow corner and when cold and falls
at the fast corner and when hot. With its sense and clamps disabled the same bench peaks at
1.29 V (slow_hot) to 1.58 V (fast_cold), so the loop still acts at the rated load and costs
0.9 to 2.0 dB of Psat (`make protect-cost` on commit c15affb). mismatch prints the hold before
the 1 dB step (vce_hold_v), 1.38 to 1.47 V. doc/notes.rst (Trip point and wake-up envelope)
keeps a trip of one resistor material and a wake-up hold that met the budget rows and
wake_overshoot but broke clamp_ringdown, so neither landed.

Into a 3:1 load, released with 6 or 10 dBm present and then stepped by 1 dB, the loop holds
every phase for that sequence at the cold corners and at fast_hot (105 C, 1.575 V), the worst
1.579 V at fast_hot, phase 45 (`make mismatch` on commit 4d647f8). A larger drive step while
awake is not covered: a step from -20 to 0 dBm at fast_cold, phase 90, reaches 1.82 V before
the loop engages (a hand-run copy of the mismatch deck on commit c15affb). doc/notes.rst (PAE at P1dB at high supply) keeps the table of all eight phases.

The crossings of the locked corners are run by `make crossings`, outside CI, last on commit
c15affb. Every locked row is met there but the stretch row flatness and quiescent at the two
hot crossings, a row that holds at tt only, and the project rows psat_budget, pae_p1db_budget
and wake_overshoot miss there as at the corners. doc/notes.rst (Crossings with the steering
loop) keeps the table.

## Curves

`make plots` runs `make model-records`, then draws the curves below from the data of a finished
signoff run and writes build/datasheet/characteristics.rst, the table of min, typ and max over
the five corners that doc/datasheet.rst holds. These are from the CI run of commit 4d647f8.
Compression and S-parameters are shown at tt and at the corners of lowest and highest gain
(slow_hot and fast_cold), as is the detector output, and the wake-up at tt and slow_hot, the
slowest corner. The
compression curves join the drive steps, each measured over the whole periods in the last half
of the step as row psat is. The model plot draws the envelope model's AM-AM in 0.25 dB steps
against the same compress steps.

![Output power, gain and PAE](doc/keepa_compression.png)

![S-parameters and mu](doc/keepa_sparameters.png)

![Wake-up](doc/keepa_wakeup.png)

![Detector output](doc/keepa_detector.png)

![Model against transistors](doc/keepa_model.png)

The run folder is RUN (build/signoff/keepa by default). The commit printed on each plot comes
from build/commit.txt, which `make signoff` writes, or from COMMIT, as in
`make plots RUN=../other/build/signoff/keepa COMMIT=09abc4e`. A missing data file or column
fails the target.

## Layout

keepa_bias is drawn by layout/keepa_bias.tcl in Magic and has lost its estimated wire loads.
signoff/keepa_bias.toml signs it off on its own: no error in the kit's DRC deck, an LVS match,
and row bias_wakeup on the extracted netlist at every corner.
doc/notes.rst describes the placement.

![keepa_bias layout](doc/keepa_bias_layout.png)

keepa_core is drawn by layout/keepa_core.tcl, 412 um by 77 um. Both rows hold eight
npn13G2 a side in A B B A order, each upper device over the lower one of its side, with the
upper base resistors in a band between the rows. The emitter strap, the emitter and bypass
resistors and the bypass capacitors lie below, and the collector tracks above.
signoff/keepa_core.toml checks it on its own: no error in the kit's DRC deck, an LVS match,
and row core_psat on the extracted netlist at every corner. The upper emitters mp and mn are
pins too, labelled on the Metal4 tracks that join each side's columns, for keepa_detector.
The cb and cbyp pins are 15.2 um
apart, and the top level joins them by a strap of about 62 um, which circuits/keepa.spice holds
as 25 pH (doc/notes.rst, Retune for the drawn core). The input and output networks are not
drawn.

![keepa_core layout](doc/keepa_core_layout.png)

The picture is drawn by `make pictures` from the GDS that `make layout` builds, and is
committed with it. No GDS is committed.

`make layout` also runs layout/widespace.py on each block: the kit's rules for the space beside
a wide metal line (M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5, TM2.bR), with the values
of the kit's technology file, and it fails on any violation. The kit's KLayout deck runs these
rules too, but measures each against the metal's own wide part with KLayout's default
shielding, and here that finds nothing between two separate lines. Both blocks pass it, and
`make test` builds the layout first, so a violation fails CI.

signoff/pending lists every open item with its reason, and doc/notes.rst keeps the failures
met on the way. doc/design_review.rst is the review table of the plan.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | in | RF | 100 ohm differential source, DC isolated by the input transformer |
| outp, outn | out | RF | 100 ohm differential load, secondary centre tap to vss |
| vdd | supply | 1.425 to 1.575 V | at most 100 pH of supply inductance to the macro |
| vss | ground | 0 V | also the substrate tie |
| iref | in | 100 uA into the pin | pin at least 0.3 V below vdd, zero in power-down |
| pd | in | CMOS, vdd levels | high is power-down, release is the falling edge |
| vdet | out | DC, 0 to about 1.1 V | rises with the output swing, so with output power into 100 ohm; for an ADC of at least 10 kohm and 2 pF; 0 V in power-down |

Every bench feeds vdd through 100 pH and iref from an sg13_hv_pmos mirror on vdd, and loads
vdet with 10 kohm and 2 pF.

## Use

```
make          # the benches at tt and their results tables; fails on a row missed at tt that signoff/pending does not list
make layout   # GDS of the drawn blocks in build/gds, and their space beside wide lines
make pictures # doc/*_layout.png from that GDS
make -j5 crossings # sparam, compress, onset, idle, bias_loop and wakeup at the crossings, outside CI
make -j8 pae-crossings # the onset bench at each supply and temperature crossing for tt, slow and fast
make -j8 mismatch  # all eight phases of the 3:1 load at slow_cold and fast_cold (1.575 V, -40 C) and fast_hot
make -j4 protect-cost # compress at tt, slow_cold, slow_hot and fast_cold with and without the active protection
make -j4 strap     # sparam and the worst mismatch phase with the cascode-base strap at 12.5 and 50 pH
make model-records # long model records in doc/records, with the block fits of a signoff run
make plots    # model records, curves in doc/ and the characteristics table from a signoff run
make test     # unit tests of the measurements beside the layout and signoff run on every configuration at once
```

`bash .ci/run` is the landing check. It installs what is missing, then calls `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice (45) | every bench, one thread a run |
| tclsh (8.6) | scripts/*.tcl and their tests |
| Icarus Verilog (13) | the envelope model in the model bench and in `make model-records` |
| gnuplot | `make plots`, installed by the target as Debian's gnuplot-nox |
| make, patch | the Makefile, the planted faults |
| IHP SG13G2 PDK | models under $PDK_ROOT/ihp-sg13g2 |
| Magic (8.3) | layout/*.tcl, the drawn blocks from the kit's generators |
| KLayout (0.30) | the npn13G2 PCell, EXTBlock on rppd, the space beside wide lines, layout pictures |
| netgen | LVS inside signoff |
| signoff | the project's sign-off command |

Only the verdict SIGNOFF PASS on the last line of `signoff run` means signed off. SIGNOFF OPEN
means that every failure is on the pending list (signoff/pending), which CI prints.
