KEEPA model fit: whole macro, stepped drive at 10 GHz, the last step held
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
* Open-circuit differential amplitude for -30 -14 -7 -4 -2 0 2 4 6 dBm available from
* 100 ohm, 3 ns a step with 0.1 ns ramps, then 7 dBm held for 12 ns. The input table is read
* up to the 6 dBm step, the AM-AM table over every step, and the clamp term over the last 4 ns.
* The base waveform is the one that the input network gives: the protection loop reads the
* collector peaks, which a sine at the bases makes larger than the macro does at the same
* fundamental.
vamp amp 0 pwl(0n 0.028284 2.9n 0.028284 3n 0.17846 5.9n 0.17846 6n 0.39953 8.9n 0.39953
+ 9n 0.56435 11.9n 0.56435 12n 0.71047 14.9n 0.71047 15n 0.89443 17.9n 0.89443 18n 1.126
+ 20.9n 1.126 21n 1.4176 23.9n 1.4176 24n 1.7846 26.9n 1.7846 27n 2.0024 39n 2.0024)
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
save v(amp) v(xdut.bp) v(xdut.bn) v(outp) v(outn) v(vdet)
option method=gear reltol=1e-4
tran 2p 39n 0 2p
let drive = v(amp)
let vbase = v(xdut.bp) - v(xdut.bn)
let vout = v(outp) - v(outn)
wrdata sweep.dat drive vbase vout vdet
.endc
.end
