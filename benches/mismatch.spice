KEEPA upper Vce into a 3:1 load, released with the drive present
.include ../circuits/keepa.spice

* Two macros on one supply, each into its own 3:1 load: xlow is released at 2 ns with 6 dBm
* already present, xhigh with 10 dBm, which then steps to 9 dBm at 11 ns and back to 10 dBm
* at 13.5 ns. A second power-down of one macro stopped the simulator where the cold core
* devices fell to zero current, so each release has its own macro.

* SUPPLY
* 100 pH is the largest supply inductance the port table allows
vsup ext 0 {vdd}
lsup ext vdd 100p

* POWER DOWN
* The references follow pd with a 2 ns edge, as in the wakeup bench.
vpd pdx 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rpd pdx pd 100
iset rm 0 pwl(0 0 2n 0 4n 100u)
xmr rm rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo iref rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
iset2 rm2 0 pwl(0 0 2n 0 4n 100u)
xmr2 rm2 rm2 vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo2 iref2 rm2 vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u

* DRIVE
* Open-circuit differential amplitude from 100 ohm after a 0.5 ns ramp, and 0.1 ns ramps
* between the steps of xhigh.
vlow alow 0 pwl(0 0 0.5n 1.7846 18n 1.7846)
blp slp 0 v = 0.5*v(alow)*sin(2*pi*10e9*time)
bln sln 0 v = -0.5*v(alow)*sin(2*pi*10e9*time)
rslp slp inp 50
rsln sln inn 50
vhigh ahigh 0 pwl(0 0 0.5n 2.8284 11n 2.8284 11.1n 2.5208 13.5n 2.5208 13.6n 2.8284 18n 2.8284)
bhp shp 0 v = 0.5*v(ahigh)*sin(2*pi*10e9*time)
bhn shn 0 v = -0.5*v(ahigh)*sin(2*pi*10e9*time)
rshp shp inp2 50
rshn shn inn2 50

* LOAD
* 3:1 on each side against 50 ohm, reflection 0.5 at the phase parameter at 10 GHz, built as a
* series R, L and C. The 106 fF capacitor keeps L positive at every phase. A transmission
* line stopped the simulator at the devices' turn-on, so the harmonics see this series
* resonance in place of a line.
.param turn = {phase}
.param angle = {turn*3.14159265/180}
.param rload = {37.5/(1.25 - cos(angle))}
.param xload = {50*sin(angle)/(1.25 - cos(angle))}
.param omega = {2*3.14159265*10e9}
vip outp loadp 0
vin outn loadn 0
rlp loadp lp {rload}
llp lp lpc {(xload + 150)/omega}
clp lpc 0 {1/(omega*150)}
rln loadn ln {rload}
lln ln lnc {(xload + 150)/omega}
cln lnc 0 {1/(omega*150)}
vip2 outp2 loadp2 0
vin2 outn2 loadn2 0
rlp2 loadp2 lp2 {rload}
llp2 lp2 lpc2 {(xload + 150)/omega}
clp2 lpc2 0 {1/(omega*150)}
rln2 loadn2 ln2 {rload}
lln2 ln2 lnc2 {(xload + 150)/omega}
cln2 lnc2 0 {1/(omega*150)}

* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p
rdet2 vdet2 0 10k
cdet2 vdet2 0 2p

xlow inp inn outp outn vdd 0 iref pd vdet keepa
xhigh inp2 inn2 outp2 outn2 vdd 0 iref2 pd vdet2 keepa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vip) i(vin) v(xlow.cp) v(xlow.cn) v(xlow.xopen.mp) v(xlow.xopen.mn)
+ v(xhigh.cp) v(xhigh.cn) v(xhigh.xopen.mp) v(xhigh.xopen.mn) v(vdet2)
+ v(outp2) v(outn2) i(vip2) i(vin2) v(xhigh.xopen.xdetector.vg)
+ i(v.xlow.xopen.xdetector.vclampp) i(v.xlow.xopen.xdetector.vclampn)
+ i(v.xhigh.xopen.xdetector.vclampp) i(v.xhigh.xopen.xdetector.vclampn)
+ l.xlow.xopen.lsp#branch l.xlow.xopen.lsn#branch l.xhigh.xopen.lsp#branch l.xhigh.xopen.lsn#branch
option method=gear reltol=1e-4
tran 2p 18n 0 2p

* worse of the two macros, sample by sample
let low_p = v(xlow.cp) - v(xlow.xopen.mp)
let high_p = v(xhigh.cp) - v(xhigh.xopen.mp)
let low_n = v(xlow.cn) - v(xlow.xopen.mn)
let high_n = v(xhigh.cn) - v(xhigh.xopen.mn)
let vce_p = (low_p + high_p + abs(low_p - high_p))/2
let vce_n = (low_n + high_n + abs(low_n - high_n))/2

* device currents an emitter, worse of the two macros
* one clamp of Nx = 10 and seven steering devices of Nx = 10 a side
let clamp_low_p = i(v.xlow.xopen.xdetector.vclampp)/10
let clamp_high_p = i(v.xhigh.xopen.xdetector.vclampp)/10
let clamp_low_n = i(v.xlow.xopen.xdetector.vclampn)/10
let clamp_high_n = i(v.xhigh.xopen.xdetector.vclampn)/10
let steer_low_p = l.xlow.xopen.lsp#branch/70
let steer_high_p = l.xhigh.xopen.lsp#branch/70
let steer_low_n = l.xlow.xopen.lsn#branch/70
let steer_high_n = l.xhigh.xopen.lsn#branch/70
let ic_clamp_p = (clamp_low_p + clamp_high_p + abs(clamp_low_p - clamp_high_p))/2
let ic_clamp_n = (clamp_low_n + clamp_high_n + abs(clamp_low_n - clamp_high_n))/2
let ic_steer_p = (steer_low_p + steer_high_p + abs(steer_low_p - steer_high_p))/2
let ic_steer_n = (steer_low_n + steer_high_n + abs(steer_low_n - steer_high_n))/2

* power into each load, vdet and the loop node of xhigh at the step
let vout = v(outp) - v(outn)
let iout = (i(vip) - i(vin))/2
let vout_high = v(outp2) - v(outn2)
let iout_high = (i(vip2) - i(vin2))/2
let vdet = v(vdet2)
let loop = v(xhigh.xopen.xdetector.vg)
wrdata mismatch.dat vce_p vce_n vout iout vdet vout_high iout_high loop ic_clamp_p ic_clamp_n ic_steer_p ic_steer_n
.endc
.end
