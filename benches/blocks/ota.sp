ota block bench

* supply and bias
vsupply supply 0 {vdd}
rsupply supply supply_l 0.5
lsupply supply_l vdda 1n
vcm cm 0 0.6
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p

* output held at vcm for gm, tail and supply current
rcm cm inp 50
vin in 0 dc 0.6 ac 1
rin in inn 50
vforce out_force 0 0.6
rforce out_force out 1
xdut inp inn out ibias vdda 0 kd1s_ota
* load of cf in series with sum plus the eight comparators
xload out 0 cap_cmim w=15.5u l=15.5u

* output free for the transfer sweep
vsupply_free supply_free 0 {vdd}
rsupply_free supply_free supply_free_l 0.5
lsupply_free supply_free_l vdda_free 1n
ibias_free 0 ibias_free 20u
rbias_free ibias_free 0 1meg
cbias_free ibias_free 0 1p
rcm_free cm inp_free 50
vsweep sweep 0 0.6
rsweep sweep inn_free 50
xfree inp_free inn_free out_free ibias_free vdda_free 0 kd1s_ota
xload_free out_free 0 cap_cmim w=15.5u l=15.5u

* unity-gain follower from a supply ramp
vsupply_ramp supply_ramp 0 pwl(0 0 20n {vdd})
rsupply_ramp supply_ramp supply_ramp_l 0.5
lsupply_ramp supply_ramp_l vdda_ramp 1n
ibias_ramp 0 ibias_ramp 20u
rbias_ramp ibias_ramp 0 1meg
cbias_ramp ibias_ramp 0 1p
rcm_ramp cm inp_ramp 50
xramp inp_ramp out_ramp out_ramp ibias_ramp vdda_ramp 0 kd1s_ota
xload_ramp out_ramp 0 cap_cmim w=15.5u l=15.5u

.save v(out_free) v(out_ramp) v(xdut.foldn) v(ibias) i(vsupply) i(vforce) @n.xdut.xtail.nsg13_lv_nmos[ids]

.control
op
let tail_ua = @n.xdut.xtail.nsg13_lv_nmos[ids] * 1e6
let idd_ua = -i(vsupply) * 1e6
let ibias_v = v(ibias)
print tail_ua idd_ua ibias_v

* short-circuit transconductance, its -3 db point with the mirror doublet, and the folding pole alone
ac dec 40 1meg 20g
let gm_ms = mag(vforce#branch[0]) * 1e3
let gm_rel = mag(vforce#branch) / mag(vforce#branch[0])
let fold_rel = mag(v(xdut.foldn)) / mag(v(xdut.foldn)[0])
meas ac gm_pole when gm_rel=0.7071 fall=1
meas ac fold_pole when fold_rel=0.7071 fall=1
let gm_pole_mhz = gm_pole / 1e6
let fold_pole_mhz = fold_pole / 1e6
print gm_ms gm_pole_mhz fold_pole_mhz

* output range: the incremental gain stays within 6 db of its peak
dc vsweep 0.59 0.61 2u
let gain = abs(deriv(v(out_free)))
let peak = vecmax(gain)
let gain_db = db(peak)
let half = peak / 2
meas dc vout_max find v(out_free) when gain=$&half rise=1
meas dc vout_min find v(out_free) when gain=$&half fall=1
print gain_db

* start-up: time from the start of the ramp until the follower stays within 10 mv of vcm
tran 0.1n 300n
let error = abs(v(out_ramp) - 0.6)
meas tran settle when error=0.01 fall=last
let startup_ns = settle * 1e9
print startup_ns
.endc
.end
