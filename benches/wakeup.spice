KEEPA wake-up from power-down release
.include ../circuits/keepa.spice

* SUPPLY
* 100 pH is the largest supply inductance the port table allows
vsup ext 0 {vdd}
lsup ext vdd 100p

* POWER DOWN
* released at 10 ns with a 0.5 ns edge, while the reference current starts with a 2 ns edge
vpd pdx 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
rpd pdx pd 100
iset rm 0 pwl(0 0 10n 0 12n 100u)
xmr rm rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo iref rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u

* HELD AWAKE
iset2 rm2 0 dc 100u
xmr2 rm2 rm2 vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo2 iref2 rm2 vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
vawake pd2 0 dc 0

* DRIVE
* -40 dBm available from 100 ohm into each amplifier
vsp sp 0 sin(0 4.4721m 10e9)
vsn sn 0 sin(0 -4.4721m 10e9)
rsp sp inp 50
rsn sn inn 50
rsp2 sp inp2 50
rsn2 sn inn2 50

* LOAD
rlp outp 0 50
rln outn 0 50
rlp2 outp2 0 50
rln2 outn2 0 50

* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p
rdet2 vdet2 0 10k
cdet2 vdet2 0 2p

xdut inp inn outp outn vdd 0 iref pd vdet keepa
xref inp2 inn2 outp2 outn2 vdd 0 iref2 pd2 vdet2 keepa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(outp2) v(outn2)
* 80 ns, so that a wake-up of up to 54 ns, past the 50 ns row, still settles inside the first
* 80% of the record that the measurement accepts
tran 2.5p 80n 0 2.5p
let vdut = v(outp) - v(outn)
let vref = v(outp2) - v(outn2)
wrdata wakeup.dat vdut vref
.endc
.end
