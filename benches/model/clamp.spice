KEEPA model fit: core, output network and detector held at the top drive of the AM-AM sweep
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
* The last step of the AM-AM sweep, 5% past base_top, after a 0.1 ns ramp and held for 14 ns.
* The core is driven from the centre tap as in the AM-AM sweep, with bpi and bni open. With the
* steering loop in place vdet still fell by 5.5 to 5.9 mV between the 6 and 8 ns and the 8 and
* 10 ns windows at slow_cold and one other corner, past the 5 mV that the fit allows.
vshare share 0 pwl(0n 0 0.1n 1.05 14n 1.05)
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
save v(bp) v(bn) v(outp) v(outn) v(vdet)
option method=gear reltol=1e-4
tran 2p 14n 0 2p
let vbase = v(bp) - v(bn)
let vout = v(outp) - v(outn)
wrdata clamp.dat vbase vout vdet
.endc
.end
