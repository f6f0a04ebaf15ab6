KEEPA pair imbalance at 10 GHz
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

* DRIVE
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* LOAD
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
ac lin 1 10e9 10e9
let icp_re = real(i(vicp))
let icp_im = imag(i(vicp))
let icn_re = real(i(vicn))
let icn_im = imag(i(vicn))
let vop_re = real(v(outp))
let vop_im = imag(v(outp))
let von_re = real(v(outn))
let von_im = imag(v(outn))
wrdata imbalance.dat icp_re icp_im icn_re icn_im vop_re vop_im von_re von_im
.endc
.end
