KEEPA small-signal S-parameters, collector load and common-mode kick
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
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p

xdut inp inn outp outn vdd 0 iref pd vdet bp bp bn bn cp cp cn cn cb vb vb ct keepa_open

* STEERING HELD
* hold sinks a DC current from the cascode base, which holds the steering partly on with no
* drive, as the protection loop does into a mismatched load
.param hold = 0
ihold cb 0 dc {hold}

* COLLECTOR PROBE
* off for the S-parameters, 1 A differential for the collector-side impedance
icol cn cp dc 0 ac 0

* COMMON-MODE KICK
* 40 fC into each node pair at 3 ns, in phase on both sides
ikb1 0 bp dc 0 pulse(0 1m 3n 10p 10p 20p 1)
ikb2 0 bn dc 0 pulse(0 1m 3n 10p 10p 20p 1)
ikc1 0 cp dc 0 pulse(0 1m 3n 10p 10p 20p 1)
ikc2 0 cn dc 0 pulse(0 1m 3n 10p 10p 20p 1)
ikcb 0 cb dc 0 pulse(0 2m 3n 10p 10p 20p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 59 1e9 30e9
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s13_re = real(S_1_3)
let s13_im = imag(S_1_3)
let s14_re = real(S_1_4)
let s14_im = imag(S_1_4)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
let s23_re = real(S_2_3)
let s23_im = imag(S_2_3)
let s24_re = real(S_2_4)
let s24_im = imag(S_2_4)
let s31_re = real(S_3_1)
let s31_im = imag(S_3_1)
let s32_re = real(S_3_2)
let s32_im = imag(S_3_2)
let s33_re = real(S_3_3)
let s33_im = imag(S_3_3)
let s34_re = real(S_3_4)
let s34_im = imag(S_3_4)
let s41_re = real(S_4_1)
let s41_im = imag(S_4_1)
let s42_re = real(S_4_2)
let s42_im = imag(S_4_2)
let s43_re = real(S_4_3)
let s43_im = imag(S_4_3)
let s44_re = real(S_4_4)
let s44_im = imag(S_4_4)
wrdata sparam.dat s11_re s11_im s12_re s12_im s13_re s13_im s14_re s14_im s21_re s21_im s22_re s22_im s23_re s23_im s24_re s24_im s31_re s31_im s32_re s32_im s33_re s33_im s34_re s34_im s41_re s41_im s42_re s42_im s43_re s43_im s44_re s44_im

* collector-side impedance and output network loss
alter @v1[acmag] = 0
alter @v2[acmag] = 0
alter @v3[acmag] = 0
alter @v4[acmag] = 0
alter @icol[acmag] = 1
ac lin 5 8e9 12e9
let vc = v(cp) - v(cn)
let vl = v(outp) - v(outn)
let vc_re = real(vc)
let vc_im = imag(vc)
let vl_re = real(vl)
let vl_im = imag(vl)
wrdata network.dat vc_re vc_im vl_re vl_im

save v(bp) v(bn) v(cp) v(cn) v(cb)
tran 1p 7n 0 1p
let cm_base = (v(bp) + v(bn))/2
let cm_coll = (v(cp) + v(cn))/2
let cm_casc = v(cb)
wrdata kick.dat cm_base cm_coll cm_casc
.endc
.end
