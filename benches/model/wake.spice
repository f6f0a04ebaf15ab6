KEEPA model fit: bias step at power-down release
.include header.spice
.include cells.spice
.include top.spice

* SUPPLY
vsup ext 0 {vdd}
lsup ext vdd 100p

* POWER DOWN
* released at 10 ns with a 0.5 ns edge, the reference current starting with a 2 ns edge, as in
* the wake-up bench
vpd pdx 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
rpd pdx pd 100
iset rm 0 pwl(0 0 10n 0 12n 100u)
xmr rm rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo iref rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u

* UNDRIVEN PORTS
rip inp 0 50
rin inn 0 50
rlp outp 0 50
rln outn 0 50

* collector current probes
vicp cpc cpo dc 0
vicn cnc cno dc 0
* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p

xdut inp inn outp outn vdd 0 iref pd vdet bp bp bn bn cpc cpo cnc cno cb vb vb ct keepa_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vicp) i(vicn) v(ct)
option method=gear reltol=1e-4
tran 10p 400n 0 50p
let icore = -(i(vicp) + i(vicn))
let vct = v(ct)
wrdata wake.dat icore vct
.endc
.end
