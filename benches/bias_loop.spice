KEEPA replica bias loop gain, broken at the bias node
.include ../circuits/keepa.spice

* SUPPLY
* 100 pH is the largest supply inductance the port table allows
vsup ext 0 {vdd}
lsup ext vdd 100p

* REFERENCE CURRENT
iset rm 0 dc 100u
xmr rm rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo iref rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
vpd pd 0 dc 0

* PORTS
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50

* LOOP BREAK
* series injection from the servo output (vdrive) into the bias node (vsense), shunt injection
* into the bias node, so the base feed loads the loop as in the macro
vinj vdrive vsense dc 0 ac 1
iinj 0 vsense dc 0 ac 0
* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p

xdut inp inn outp outn vdd 0 iref pd vdet bp bp bn bn cp cp cn cn cb vdrive vsense ct keepa_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e5 1e11
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1e5 1e11
let v1_re = real(ac1.v(vsense))
let v1_im = imag(ac1.v(vsense))
let i2_re = real(ac2.i(vinj))
let i2_im = imag(ac2.i(vinj))
wrdata loopgain.dat v1_re v1_im i2_re i2_im
.endc
.end
