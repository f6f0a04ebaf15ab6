.subckt keepa_detector cp cn mp mn pd vdet vdd vss

* COLLECTOR CLAMP
* Each side's own upper Vce (cp against mp) drives a Vbe multiplier across that device, so the
* clamp conducts from collector to emitter at the collector peak, within the cycle, at any
* drive or power state. Its current lifts the upper emitter as well as clipping the collector
* peak. Cutting the drive could not hold the swing, because the Vce peak is not monotonic in
* the drive (doc/notes.rst, Collector-peak clamp).
* rsil over rhigh rises 0.54 %/K, which offsets the Vbe's fall and keeps the knee nearly flat
* from -40 to 105 C.
xr1p cp xp vss rsil w=1u l=63u b=0          ; 420 ohm, low enough to feed the clamp's base
xr2p xp mp vss rhigh w=4u l=3.5u b=0        ; 1.26 kohm
xqcp cp xp mp vss npn13G2 Nx=10             ; 16 fF on the collector, 30 mA peaks at the card's 3 mA an emitter
xc1p cp xp cap_cmim w=5.2u l=5.2u           ; 41 fF, carries the collector peak past the clamp's own base charge
xr1n cn xn vss rsil w=1u l=63u b=0
xr2n xn mn vss rhigh w=4u l=3.5u b=0
xqcn cn xn mn vss npn13G2 Nx=10
xc1n cn xn cap_cmim w=5.2u l=5.2u

* POWER-DOWN BUFFER
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp pdb pd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT POWER DETECTOR
* Emitter followers on the two collectors, tied at vdet, hold the larger peak on the ADC's
* 2 pF. Their bases rest one diode drop up, set by a replica diode that only pdb feeds,
* so vdet sits near 0 V with no drive and falls to 0 V in power-down.
xrref pdb ref vss rppd w=0.5u l=62u b=0      ; 32 kohm, 20 uA into the diode
xqref ref ref vss vss npn13G2 Nx=1
xrdp ref dp vss rppd w=0.5u l=38u b=0       ; 20 kohm, keeps the diode off the RF
xrdn ref dn vss rppd w=0.5u l=38u b=0
xccp cp dp cap_cmim w=3.2u l=3.2u           ; 15 fF
xccn cn dn cap_cmim w=3.2u l=3.2u
xqdp vdd dp vdet vss npn13G2 Nx=1
xqdn vdd dn vdet vss npn13G2 Nx=1
xrbleed vdet vss vss rppd w=0.5u l=38u b=0  ; 20 kohm, lets vdet fall with the drive

* WIRE LOADS
cwxp xp vss 3f
cwxn xn vss 3f
cwdp dp vss 3f
cwdn dn vss 3f
cwvdet vdet vss 10f
.ends keepa_detector
