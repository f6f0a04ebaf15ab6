KEEPA quiescent and power-down current
.include ../circuits/keepa.spice

* SUPPLY
* 100 pH is the largest supply inductance the port table allows
vsup ext 0 {vdd}
lsup ext vdd 100p
vmeas vdd vddm dc 0

* POWER DOWN
* awake, power-down from 200 ns to 1.2 us, awake again
* The reference stops 10 ns after pd rises. That is the late order, in which iref keeps
* charging the replica collector after the replica has lost its base drive.
vpd pdx 0 pwl(0 0 200n 0 200.5n {vdd} 1200n {vdd} 1200.5n 0)
rpd pdx pd 100
iset rm 0 pwl(0 100u 210n 100u 212n 0 1200n 0 1202n 100u)
xmr rm rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmo irefx rm vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
viref irefx iref dc 0

* PORTS
* source and load, no drive
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50

* DETECTOR READOUT
* the element's ADC at its lightest
rdet vdet 0 10k
cdet vdet 0 2p

xdut inp inn outp outn vddm 0 iref pd vdet keepa

.control
set num_threads=1
save v(ext) v(iref) i(vmeas) i(viref) v(vddm) v(vdet) v(xdut.xopen.mp) v(xdut.xopen.mn) v(xdut.xopen.xcore.ve)
option method=gear reltol=1e-4
tran 0.1n 1400n 0 1n
let imacro = i(vmeas) + i(viref)
meas tran iq_awake avg imacro from=100n to=200n
meas tran iq_rewake avg imacro from=1300n to=1400n
meas tran ipd avg imacro from=700n to=1200n
meas tran viref_pin avg v(iref) from=100n to=200n
let iq_ma = max(iq_awake, iq_rewake)*1e3
let ipd_ua = ipd*1e6
let iref_headroom_v = v(ext)[0] - viref_pin
echo "iq_ma = $&iq_ma"
echo "ipd_ua = $&ipd_ua"
echo "iref_pin_v = $&viref_pin"
echo "iref_headroom_v = $&iref_headroom_v"

* VCE IN POWER-DOWN
* The clamp dividers lift mp and mn to vdd, so the lower devices and the detector followers
* stand off the whole supply.
let vce_lower_p = v(xdut.xopen.mp) - v(xdut.xopen.xcore.ve)
let vce_lower_n = v(xdut.xopen.mn) - v(xdut.xopen.xcore.ve)
let vce_follower = v(vddm) - v(vdet)
meas tran vce_lower_p_pd max vce_lower_p from=700n to=1200n
meas tran vce_lower_n_pd max vce_lower_n from=700n to=1200n
meas tran vce_follower_pd max vce_follower from=700n to=1200n
let vce_lower_pd = (vce_lower_p_pd + vce_lower_n_pd + abs(vce_lower_p_pd - vce_lower_n_pd))/2
let powerdown_vce_v = (vce_lower_pd + vce_follower_pd + abs(vce_lower_pd - vce_follower_pd))/2
echo "powerdown_vce_v = $&powerdown_vce_v"
.endc
.end
