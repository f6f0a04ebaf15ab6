* KEEPA top level
.include keepa_input.spice
.include keepa_core.spice
.include keepa_bias.spice
.include keepa_output.spice
.include keepa_detector.spice

.subckt keepa inp inn outp outn vdd vss iref pd vdet
xopen inp inn outp outn vdd vss iref pd vdet bp bp bn bn cp cp cn cn cb vbias vbias ct keepa_open
.ends keepa

* The macro's wiring with its probe points open. keepa joins each pair. Benches that need a
* loop break (vdrive, vsense), the collector currents (cpc, cpo and cnc, cno), a common-mode
* injection (cb, or the bases with bpi, bpc and bni, bnc joined) or the core's own base
* current (bpc, bnc driven from the centre tap ct) instantiate this one and join the pairs
* themselves.
.subckt keepa_open inp inn outp outn vdd vss iref pd vdet bpi bpc bni bnc cpc cpo cnc cno cb vdrive vsense ct
xinput inp inn bpi bni ct vss keepa_input
xcore bpc bnc cpc cnc cb cbyp mp mn vdd vss keepa_core
xbias iref pd vdrive vsense ct vdd vss keepa_bias
xoutput cpo cno outp outn vdd vss keepa_output
xdetector cpc cnc mp mn sp sn cbyp vsc outp outn pd vdet vdd vss keepa_detector

* cascode base path
* The bypass path inductance lives here, outside the core, so that it stays in every run after
* the core is drawn: extraction gives no inductance. The drawn core's cb and cbyp pins are
* 15.2 um apart, but the top level joins them by a strap of about 62 um (25 pH at 0.4 pH/um).
* A direct 6 pH strap stiffens the upper bases at 2f and raises the upper device's Vce peak,
* and 30 pH leaves the collectors a common-mode mu of 0.99 near 19 GHz at fast_cold.
lcb cb cbyp 25p

* steering paths
* The steering devices sit along the core's mp and mn tracks, about 25 um from the lower
* collectors, and return to vdd over about 75 um. In full steering they carry the lower
* row's current, so both paths keep their inductance here until they are extracted.
lsp sp mp 10p
lsn sn mn 10p
lsc vsc vdd 30p
.ends keepa_open
