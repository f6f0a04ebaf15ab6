KEEPA model check: whole amplifier at 6 dBm available input
.include header.spice
.include cells.spice
.include top.spice

* SUPPLY
vsup ext 0 {vdd}
lsup ext vdd 100p

* REFERENCE CURRENT
iset rm 0 dc 100u
xmr rm rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo iref rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
vpd pd 0 dc 0

* DRIVE
* 6 dBm available from 100 ohm after a 0.5 ns ramp. The last 2 ns are measured, vdet as its mean.
vamp amp 0 pwl(0 0 0.5n 1.7846 20n 1.7846)
bsp sp 0 v = 0.5*v(amp)*sin(2*pi*10e9*time)
bsn sn 0 v = -0.5*v(amp)*sin(2*pi*10e9*time)
rsp sp inp 50
rsn sn inn 50

* LOAD
rlp outp 0 50
rln outn 0 50

* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p

xdut inp inn outp outn vdd 0 iref pd vdet keepa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(amp) v(outp) v(outn) v(xdut.bp) v(xdut.bn) v(vdet)
option method=gear reltol=1e-4
tran 2p 20n 0 2p
let vout = v(outp) - v(outn)
let vbase = v(xdut.bp) - v(xdut.bn)
wrdata saturation.dat vout vbase vdet
.endc
.end
