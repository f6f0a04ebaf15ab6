.subckt keepa_detector cp cn mp mn sp sn cbyp vsc op on pd vdet vdd vss

* CLAMP DIVIDERS
* rsil over rhigh rises 0.54 %/K, which offsets the Vbe's fall and keeps the knee nearly flat
* from -40 to 105 C. The clamp holds the rated load under 1.45 V on its own.
xr1p cp xp vss rsil w=1u l=63u b=0          ; 420 ohm, low enough to feed the clamp's base
xr2p xp mp vss rhigh w=4u l=3.5u b=0        ; 1.26 kohm
xc1p cp xp cap_cmim w=5.2u l=5.2u           ; 41 fF, carries the collector peak past the clamp's own base charge
xr1n cn xn vss rsil w=1u l=63u b=0
xr2n xn mn vss rhigh w=4u l=3.5u b=0
xc1n cn xn cap_cmim w=5.2u l=5.2u

* SENSE DIVIDERS
* The sense devices run at a tenth of the clamp's current density, so they have a divider of
* their own, with its DC design point near 1.45 V at 27 C. rsil over rppd rises 0.31 %/K,
* which makes up for only part of the Vbe's fall, so the trip falls with temperature, and it
* follows rsil's corner against rppd's. The trip sits high where the rated load needs the
* swing (slow, cold, high supply) and low where the steering has least authority (fast,
* hot). rsil over rhigh, flat over temperature, started the loop at 1.25 V crests for slow
* transistors at -40 C and 1.575 V and cost PAE at P1dB there. The speed-up capacitor keeps
* the tap in phase with the collector: without it the tap lagged, the sense base went below
* its emitter at the crest, and the loop let go (2.0 V at fast_cold, phase 135).
xrsp cp xsp vss rsil w=1u l=90u b=0         ; 600 ohm
xrs2p xsp mp vss rppd w=1u l=4.6u b=0       ; 1.25 kohm
xcsp cp xsp cap_cmim w=7.1u l=7.1u          ; 76 fF, about the divider's time constant
xrsn cn xsn vss rsil w=1u l=90u b=0
xrs2n xsn mn vss rppd w=1u l=4.6u b=0
xcsn cn xsn cap_cmim w=7.1u l=7.1u

* COLLECTOR CLAMP
* A Vbe multiplier across each upper device conducts at the collector crest, within the
* cycle, in any power state. The 0 V sources read its collector current for the benches.
vclampp cp cpk 0
xqcp cpk xp mp vss npn13G2 Nx=10            ; 30 mA peaks at the card's 3 mA an emitter
vclampn cn cnk 0
xqcn cnk xn mn vss npn13G2 Nx=10

* VCE SENSE
* Each sense device conducts on the crests where its side's Vce passes the threshold. Its
* collector sits on a node near vdd, because mp is already one Vbe below vdd and a
* collector near mp would saturate it. The loop device pulls the loop node vg, the sink
* device pulls the cascode base feed directly.
xqgp vg xsp mp vss npn13G2 Nx=1
xqgn vg xsn mn vss npn13G2 Nx=1
xqsp cbyp xsp mp vss npn13G2 Nx=4           ; sink on the 115 ohm feed; Nx = 8 pulled v1 down too and held 50 mV less
xqsn cbyp xsn mn vss npn13G2 Nx=4

* LOOP NODE
* vg rests at cbyp through 2 kohm and holds 2.5 pF, so the sense crests pull it down within
* a few cycles and it lets go over about 5 ns. pd falling kicks it 0.6 V down, so the loop
* wakes engaged and holds the swing while the bias overshoots after release.
xrg cbyp vg vss rppd w=0.5u l=3.9u b=0      ; 2 kohm
xcg cbyp vg cap_cmim w=32u l=32u            ; 1.5 pF
xck pd vg cap_cmim w=25u l=25u              ; 0.94 pF

* STEERING SWITCH
* A pair compares vg with v1, 60 mV under cbyp. At rest qa carries the tail from the steering
* base node vs, which then sits 0.19 to 0.22 V under vdd (the tail is set by vq over rppd),
* and the steering devices stay off. When the sense pulls vg under v1, the tail moves to qb:
* vs rises to vdd and the same current sinks from cbyp.
xrv vdd vs vss rppd w=1u l=0.97u b=0        ; 250 ohm, also carries the steering base current; 375 ohm leaked 6 mA at the rated load
xqa vs vg vq vss npn13G2 Nx=2
xqb cbyp v1 vq vss npn13G2 Nx=2
xrt vq sw vss rppd w=1u l=3.6u b=0          ; 920 ohm, 0.75 mA cold to 0.9 mA hot
xr1 cbyp v1 vss rppd w=0.5u l=11.6u b=0     ; 6 kohm
xr2 v1 sw vss rppd w=0.5u l=140u b=0        ; 72 kohm, 20 uA
xmsw sw pdb vss vss sg13_hv_nmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
* The bypass goes to vdd. Tied to cb, vs followed the sink down at release and the Vce peak
* came out 70 mV higher.
xrsb vs vsb vss rppd w=5u l=0.5u b=0        ; 26 ohm, damps the bypass
xcsb vdd vsb cap_cmim w=20u l=20u           ; 0.6 pF

* STEERING DEVICES
* Seven Nx = 10 a side carry the lower row's current into vdd when vs rises above cb. Sized
* from their peaks at the deepest hold (3:1, 10 dBm, fast_hot), 2.8 mA an emitter. Five a
* side reached 1.65 V at fast_hot, and each two more cost 0.2 dB of gain at slow_hot.
xqst1p vsc vs sp vss npn13G2 Nx=10
xqst2p vsc vs sp vss npn13G2 Nx=10
xqst3p vsc vs sp vss npn13G2 Nx=10
xqst4p vsc vs sp vss npn13G2 Nx=10
xqst5p vsc vs sp vss npn13G2 Nx=10
xqst6p vsc vs sp vss npn13G2 Nx=10
xqst7p vsc vs sp vss npn13G2 Nx=10
xqst1n vsc vs sn vss npn13G2 Nx=10
xqst2n vsc vs sn vss npn13G2 Nx=10
xqst3n vsc vs sn vss npn13G2 Nx=10
xqst4n vsc vs sn vss npn13G2 Nx=10
xqst5n vsc vs sn vss npn13G2 Nx=10
xqst6n vsc vs sn vss npn13G2 Nx=10
xqst7n vsc vs sn vss npn13G2 Nx=10

* STEERING COLLECTOR DECOUPLING
* The steered current is the lower row's RF current. 5.4 pF behind 1.3 ohm holds vsc near
* vdd at 10 GHz and damps the tank it forms with the path to vdd (lsc in keepa.spice).
xrsd vsc vscd vss rppd w=100u l=0.5u b=0    ; 1.3 ohm
xcsd1 vss vscd cap_cmim w=30u l=30u
xcsd2 vss vscd cap_cmim w=30u l=30u
xcsd3 vss vscd cap_cmim w=30u l=30u
xcsd4 vss vscd cap_cmim w=30u l=30u

* POWER-DOWN BUFFER
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp pdb pd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT POWER DETECTOR
* Emitter followers on the two output pins, tied at vdet, hold the larger peak on the ADC's
* 2 pF. Their bases rest one diode drop and a 160 mV shift up, set by a replica diode and
* its resistor that only pdb feeds, so vdet falls to 0 V in power-down. They read the output
* and not the collectors, because the loop holds the collector crest from 13 dBm on at tt
* while the output still rises, and the output swing is twice the collector's at the foot.
* The shift lets the followers rest at about 20 uA into the ADC's load, where a small swing
* lifts vdet by more than at the 7 uA they drew without it: the detector's foot then rises by
* 2 mV/dB from 10 dB lower in output.
xrref pdb ref vss rppd w=0.5u l=62u b=0      ; 32 kohm, 20 uA into the diode
xrls ref refd vss rppd w=0.5u l=15.5u b=0   ; 8 kohm, 160 mV of standing shift; 5 kohm held 2.1 mV/dB at the foot of fast_cold
xqref refd refd vss vss npn13G2 Nx=1
xrdp ref dp vss rppd w=0.5u l=38u b=0       ; 20 kohm, keeps the diode off the RF
xrdn ref dn vss rppd w=0.5u l=38u b=0
xccp op dp cap_cmim w=4.6u l=4.6u           ; 21 fF, 30 fF gave the same range at slow_hot
xccn on dn cap_cmim w=4.6u l=4.6u
xqdp vdd dp vdet vss npn13G2 Nx=1
xqdn vdd dn vdet vss npn13G2 Nx=1
xrbleed vdet vss vss rppd w=0.5u l=38u b=0  ; 20 kohm, lets vdet fall with the drive

* WIRE LOADS
cwxp xp vss 3f
cwxn xn vss 3f
cwsp xsp vss 3f
cwsn xsn vss 3f
cwdp dp vss 3f
cwdn dn vss 3f
cwop op vss 5f
cwon on vss 5f
cwvg vg vss 5f
cwvs vs vss 20f
cwvdet vdet vss 10f
.ends keepa_detector
