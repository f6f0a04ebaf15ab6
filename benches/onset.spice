KEEPA settled compression through the protection onset at 10 GHz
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
* Open-circuit differential amplitude for -40 -35 -10 dBm (3 ns a step), -7 to -1 dBm in 0.5 dB
* steps and 0 to 5 dBm in 1 dB steps of 5 ns, and 6 dBm (6.5 ns), available from 100 ohm, with
* 0.1 ns ramps. A step is read over the last half of its plateau. Near its onset the loop node
* is still moving 5 ns after a 0.5 dB step, so the 3 ns steps of compress can read P1dB across
* the onset, and the measurement here fails unless both steps next to P1dB have settled.
vamp amp 0 pwl(0n 0.0089443 3.00n 0.0089443 3.10n 0.015905 6.00n 0.015905 6.10n 0.28284
+ 9.00n 0.28284 9.10n 0.39953 14.00n 0.39953 14.10n 0.4232 19.00n 0.4232 19.10n 0.44828
+ 24.00n 0.44828 24.10n 0.47484 29.00n 0.47484 29.10n 0.50297 34.00n 0.50297 34.10n 0.53278
+ 39.00n 0.53278 39.10n 0.56435 44.00n 0.56435 44.10n 0.59778 49.00n 0.59778 49.10n 0.63321
+ 54.00n 0.63321 54.10n 0.67073 59.00n 0.67073 59.10n 0.71047 64.00n 0.71047 64.10n 0.75257
+ 69.00n 0.75257 69.10n 0.79716 74.00n 0.79716 74.10n 0.89443 79.00n 0.89443 79.10n 1.0036
+ 84.00n 1.0036 84.10n 1.126 89.00n 1.126 89.10n 1.2634 94.00n 1.2634 94.10n 1.4176
+ 99.00n 1.4176 99.10n 1.5905 104.00n 1.5905 104.10n 1.7846 110.50n 1.7846)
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
save v(ext) i(vsup) v(amp) v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.xopen.mp)
+ v(xdut.xopen.mn) v(vdet) i(v.xdut.xopen.xdetector.vclampp) i(v.xdut.xopen.xdetector.vclampn)
+ l.xdut.xopen.lsp#branch l.xdut.xopen.lsn#branch v(xdut.xopen.cbyp) v(xdut.xopen.xdetector.vg)
option method=gear reltol=1e-4
tran 2p 110.5n 0 2p
let vout = v(outp) - v(outn)
let vamp = v(amp)
let psup = -v(ext)*i(vsup)
let vce_p = v(xdut.cp) - v(xdut.xopen.mp)
let vce_n = v(xdut.cn) - v(xdut.xopen.mn)
let vdet = v(vdet)

* device currents an emitter
* one clamp of Nx = 10 and seven steering devices of Nx = 10 a side
let ic_clamp_p = i(v.xdut.xopen.xdetector.vclampp)/10
let ic_clamp_n = i(v.xdut.xopen.xdetector.vclampn)/10
let ic_steer_p = l.xdut.xopen.lsp#branch/70
let ic_steer_n = l.xdut.xopen.lsn#branch/70

* loop drive, the sense current's drop on the loop node's 2 kohm
let loop = v(xdut.xopen.cbyp) - v(xdut.xopen.xdetector.vg)
wrdata onset.dat vout vamp psup vce_p vce_n vdet ic_clamp_p ic_clamp_n ic_steer_p ic_steer_n loop
.endc
.end
