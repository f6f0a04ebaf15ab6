.subckt keepa_core bp bn cp cn cb cbyp mp mn vdd vss

* LOWER ROW
* Eight Nx = 10 devices a side keep the lower collector out of quasi-saturation at slow_cold
* and give the input match the base capacitance it resonates. ikf only bends the current, so
* the count does not cap it at full drive: the emitter resistor below does.
xqlp1 mp bp ve vss npn13G2 Nx=10
xqlp2 mp bp ve vss npn13G2 Nx=10
xqlp3 mp bp ve vss npn13G2 Nx=10
xqlp4 mp bp ve vss npn13G2 Nx=10
xqlp5 mp bp ve vss npn13G2 Nx=10
xqlp6 mp bp ve vss npn13G2 Nx=10
xqlp7 mp bp ve vss npn13G2 Nx=10
xqlp8 mp bp ve vss npn13G2 Nx=10
xqln1 mn bn ve vss npn13G2 Nx=10
xqln2 mn bn ve vss npn13G2 Nx=10
xqln3 mn bn ve vss npn13G2 Nx=10
xqln4 mn bn ve vss npn13G2 Nx=10
xqln5 mn bn ve vss npn13G2 Nx=10
xqln6 mn bn ve vss npn13G2 Nx=10
xqln7 mn bn ve vss npn13G2 Nx=10
xqln8 mn bn ve vss npn13G2 Nx=10

* UPPER ROW
* Same count as the lower row, so both carry equal current density. Each base takes 10 ohm
* from the base bus, which limits the forward base-collector current when the collector
* swings below the base at full drive. The charge it would store otherwise leaves as a
* turn-off spike on the collector, which grows as the bypass path gets shorter. 20 ohm
* helps the spike at fast_cold but costs Vce at the cold crossings with slow passives.
xqup1 cp cbup1 mp vss npn13G2 Nx=10
xrbup1 cb cbup1 vss rppd w=20u l=0.5u b=0
xqup2 cp cbup2 mp vss npn13G2 Nx=10
xrbup2 cb cbup2 vss rppd w=20u l=0.5u b=0
xqup3 cp cbup3 mp vss npn13G2 Nx=10
xrbup3 cb cbup3 vss rppd w=20u l=0.5u b=0
xqup4 cp cbup4 mp vss npn13G2 Nx=10
xrbup4 cb cbup4 vss rppd w=20u l=0.5u b=0
xqup5 cp cbup5 mp vss npn13G2 Nx=10
xrbup5 cb cbup5 vss rppd w=20u l=0.5u b=0
xqup6 cp cbup6 mp vss npn13G2 Nx=10
xrbup6 cb cbup6 vss rppd w=20u l=0.5u b=0
xqup7 cp cbup7 mp vss npn13G2 Nx=10
xrbup7 cb cbup7 vss rppd w=20u l=0.5u b=0
xqup8 cp cbup8 mp vss npn13G2 Nx=10
xrbup8 cb cbup8 vss rppd w=20u l=0.5u b=0
xqun1 cn cbun1 mn vss npn13G2 Nx=10
xrbun1 cb cbun1 vss rppd w=20u l=0.5u b=0
xqun2 cn cbun2 mn vss npn13G2 Nx=10
xrbun2 cb cbun2 vss rppd w=20u l=0.5u b=0
xqun3 cn cbun3 mn vss npn13G2 Nx=10
xrbun3 cb cbun3 vss rppd w=20u l=0.5u b=0
xqun4 cn cbun4 mn vss npn13G2 Nx=10
xrbun4 cb cbun4 vss rppd w=20u l=0.5u b=0
xqun5 cn cbun5 mn vss npn13G2 Nx=10
xrbun5 cb cbun5 vss rppd w=20u l=0.5u b=0
xqun6 cn cbun6 mn vss npn13G2 Nx=10
xrbun6 cb cbun6 vss rppd w=20u l=0.5u b=0
xqun7 cn cbun7 mn vss npn13G2 Nx=10
xrbun7 cb cbun7 vss rppd w=20u l=0.5u b=0
xqun8 cn cbun8 mn vss npn13G2 Nx=10
xrbun8 cb cbun8 vss rppd w=20u l=0.5u b=0

* EMITTER RESISTOR
* 1.15 ohm from the common emitters to vss. The differential signal does not flow in it, but the
* pair's whole DC current does, so under drive it lifts the emitters and backs the bias off.
* That holds the peak current at 6 dBm, and with it the upper device's Vce, at the high-gain
* corners. It also sets the core current against the replica (keepa_bias).
xre1 ve vss vss rppd w=87u l=0.5u b=0
xre2 ve vss vss rppd w=87u l=0.5u b=0

* TURN-OFF SNUBBER
* 0.1 pF at each lower collector holds the upper emitter of the side that turns off. The
* steering devices' base-emitter capacitance (keepa_detector) now sits on the same node and
* does most of that work, so the 0.4 pF that the clamp-only design needed would cost 0.4 dB
* of gain for nothing. Every MIM here has its top plate on vss, so the ground shield above
* the core lands on the top plates directly.
xcmp vss mp cap_cmim w=8u l=8u
xcmn vss mn cap_cmim w=8u l=8u

* CASCODE BASE FEED
* 115 ohm keeps the sag near 25 mV at 200 uA of upper base current
xrcb vdd cbyp vss rppd w=4u l=1.5u b=0
* 10 pF behind 2 ohm. Without the resistor the bypass and its path inductance (lcb in
* keepa.spice) let the pair oscillate in common mode near 4 GHz, which no port sees.
* Magic's cap_cmim generator stops at 30 um a side, so the 10 pF is sixteen 20 um squares,
* one under each column of the pair.
xrcbd cbyp cbd vss rppd w=100u l=0.5u b=0
xccb1 vss cbd cap_cmim w=20u l=20u
xccb2 vss cbd cap_cmim w=20u l=20u
xccb3 vss cbd cap_cmim w=20u l=20u
xccb4 vss cbd cap_cmim w=20u l=20u
xccb5 vss cbd cap_cmim w=20u l=20u
xccb6 vss cbd cap_cmim w=20u l=20u
xccb7 vss cbd cap_cmim w=20u l=20u
xccb8 vss cbd cap_cmim w=20u l=20u
xccb9 vss cbd cap_cmim w=20u l=20u
xccb10 vss cbd cap_cmim w=20u l=20u
xccb11 vss cbd cap_cmim w=20u l=20u
xccb12 vss cbd cap_cmim w=20u l=20u
xccb13 vss cbd cap_cmim w=20u l=20u
xccb14 vss cbd cap_cmim w=20u l=20u
xccb15 vss cbd cap_cmim w=20u l=20u
xccb16 vss cbd cap_cmim w=20u l=20u
* 2.3 pF at the upper bases themselves, one piece over each upper device. With 30 pH of path
* to the bypass the collectors showed a negative common-mode resistance from 24 to 30 GHz
* (|Scc22| up to 1.09). The base strap has no extracted inductance, so the pieces sit
* along it rather than at one end.
xccbl1 vss cb cap_cmim w=21u l=4.5u
xccbl2 vss cb cap_cmim w=21u l=4.5u
xccbl3 vss cb cap_cmim w=21u l=4.5u
xccbl4 vss cb cap_cmim w=21u l=4.5u
xccbl5 vss cb cap_cmim w=21u l=4.5u
xccbl6 vss cb cap_cmim w=21u l=4.5u
xccbl7 vss cb cap_cmim w=21u l=4.5u
xccbl8 vss cb cap_cmim w=21u l=4.5u
xccbl9 vss cb cap_cmim w=21u l=4.5u
xccbl10 vss cb cap_cmim w=21u l=4.5u
xccbl11 vss cb cap_cmim w=21u l=4.5u
xccbl12 vss cb cap_cmim w=21u l=4.5u
xccbl13 vss cb cap_cmim w=21u l=4.5u
xccbl14 vss cb cap_cmim w=21u l=4.5u
xccbl15 vss cb cap_cmim w=21u l=4.5u
xccbl16 vss cb cap_cmim w=21u l=4.5u
.ends keepa_core
