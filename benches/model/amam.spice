KEEPA model fit: core and output network driven at the bases
.include header.spice
.include cells.spice
.include top.spice
* base_top, the base amplitude that the input network delivers at 6 dBm
.include drive.spice

* SUPPLY
vsup ext 0 {vdd}
lsup ext vdd 100p

* REFERENCE CURRENT
iset rm 0 dc 100u
xmr rm rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo iref rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
vpd pd 0 dc 0

* DRIVE
* Share of base_top, 3 ns a step with 0.1 ns ramps, and the last step 5% past it. The core is
* driven from the centre tap, so its base current takes the bias feed's path. The input
* secondary is left open at bpi and bni and only holds the centre tap's decoupling.
vshare share 0 pwl(0n 0.02 2.9n 0.02 3n 0.1 5.9n 0.1 6n 0.2 8.9n 0.2 9n 0.35 11.9n 0.35
+ 12n 0.5 14.9n 0.5 15n 0.6 17.9n 0.6 18n 0.7 20.9n 0.7 21n 0.8 23.9n 0.8 24n 0.9 26.9n 0.9
+ 27n 1 29.9n 1 30n 1.05 33n 1.05)
bdp bp ct v = {0.5*base_top}*v(share)*sin(2*pi*10e9*time)
bdn bn ct v = {-0.5*base_top}*v(share)*sin(2*pi*10e9*time)

* PORTS
rip inp 0 50
rin inn 0 50
rlp outp 0 50
rln outn 0 50

* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p

xdut inp inn outp outn vdd 0 iref pd vdet bpi bp bni bn cp cp cn cn cb vb vb ct keepa_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(share) v(bp) v(bn) v(outp) v(outn) v(vdet)
option method=gear reltol=1e-4
tran 2p 33n 0 2p
let vbase = v(bp) - v(bn)
let vout = v(outp) - v(outn)
wrdata amam.dat share vbase vout vdet
.endc
.end
