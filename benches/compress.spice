KEEPA stepped-drive compression at 10 GHz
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
* Open-circuit differential amplitude for -40 -35 -25 -18 -13 -10 -8 -6 -4 -3 -2 -1 0 1 2 3 4 5 6
* 7 8 9 10 dBm available from 100 ohm, 3 ns a step and 6.5 ns for the last, 0.1 ns ramps between
* steps. The steps past 6 dBm give P1dB a crossing at the corners that compress late, and
* take the Vce peak to the top of the drive range.
vamp amp 0 pwl(0n 0.0089443 2.90n 0.0089443 3.00n 0.015905 5.90n 0.015905 6.00n 0.050297
+ 8.90n 0.050297 9.00n 0.1126 11.90n 0.1126 12.00n 0.20024 14.90n 0.20024 15.00n 0.28284
+ 17.90n 0.28284 18.00n 0.35608 20.90n 0.35608 21.00n 0.44828 23.90n 0.44828 24.00n 0.56435
+ 26.90n 0.56435 27.00n 0.63321 29.90n 0.63321 30.00n 0.71047 32.90n 0.71047 33.00n 0.79716
+ 35.90n 0.79716 36.00n 0.89443 38.90n 0.89443 39.00n 1.0036 41.90n 1.0036 42.00n 1.126
+ 44.90n 1.126 45.00n 1.2634 47.90n 1.2634 48.00n 1.4176 50.90n 1.4176 51.00n 1.5905
+ 53.90n 1.5905 54.00n 1.7846 56.90n 1.7846 57.00n 2.0024 59.90n 2.0024 60.00n 2.2467
+ 62.90n 2.2467 63.00n 2.5208 65.90n 2.5208 66.00n 2.8284 72.5n 2.8284)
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
+ v(xdut.xopen.mn) v(xdut.bp) v(xdut.bn) v(xdut.xopen.xcore.ve) v(xdut.cb) v(vdet)
+ i(v.xdut.xopen.xdetector.vclampp) i(v.xdut.xopen.xdetector.vclampn)
+ l.xdut.xopen.lsp#branch l.xdut.xopen.lsn#branch v(xdut.xopen.cbyp) v(xdut.xopen.xdetector.vg)
option method=gear reltol=1e-4
tran 2p 72.5n 0 2p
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
wrdata compress.dat vout vamp psup vce_p vce_n vdet ic_clamp_p ic_clamp_n ic_steer_p ic_steer_n loop

* 6 DBM STEP
* Every measure below reads this window, which must move with the step plan.
let sat_begin = 55n
let sat_end = 56.9n
let vbe_p = v(xdut.bp) - v(xdut.xopen.xcore.ve)
let vbe_n = v(xdut.bn) - v(xdut.xopen.xcore.ve)
meas tran vbe_least_p min vbe_p from=$&sat_begin to=$&sat_end
meas tran vbe_least_n min vbe_n from=$&sat_begin to=$&sat_end
meas tran vmid_least_p min v(xdut.xopen.mp) from=$&sat_begin to=$&sat_end
meas tran vmid_least_n min v(xdut.xopen.mn) from=$&sat_begin to=$&sat_end
meas tran vcasc_sat_v avg v(xdut.cb) from=$&sat_begin to=$&sat_end
meas tran vcasc_ripple_v pp v(xdut.cb) from=$&sat_begin to=$&sat_end
let vbe_least_v = min(vbe_least_p, vbe_least_n)
let vmid_least_v = min(vmid_least_p, vmid_least_n)
echo "vbe_least_v = $&vbe_least_v"
echo "vmid_least_v = $&vmid_least_v"
.endc
.end
