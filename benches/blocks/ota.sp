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

* integrator kicked by one 100 ff sampling capacitor stepped by 0.3 v
vsupply_step supply_step 0 {vdd}
rsupply_step supply_step supply_step_l 0.5
lsupply_step supply_step_l vdda_step 1n
ibias_step 0 ibias_step 20u
rbias_step ibias_step 0 1meg
cbias_step ibias_step 0 1p
rcm_step cm inp_step 50
xstep inp_step sum_step int_step ibias_step vdda_step 0 kd1s_ota
xcf_step sum_step int_step cap_cmim w=16.27u l=16.27u
* holds the dc point only, 400 ns against the 5 ns window
rhold_step int_step sum_step 1meg
vkick kick 0 pwl(0 0 100n 0 100.1n 0.3)
rkick kick plate 50
xcs_step plate sum_step cap_cmim w=8.11u l=8.11u
* three transferring paths on sum and the comparators on int
xsum_load sum_step 0 cap_cmim w=14u l=14u
xint_load int_step 0 cap_cmim w=6u l=6u
xwsum_step sum_step 0 cparasitic c=12f
xwint_step int_step 0 cparasitic c=25f

.save v(out_free) v(out_ramp) v(sum_step) v(inp_step) v(xdut.foldn) v(ibias) i(vsupply) i(vforce) @n.xdut.xtail.nsg13_lv_nmos[ids]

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
* the gain is also read at 0.27 and 0.90 v, the ends of the swing that int has in the converter at 1.08 v
dc vsweep 0.55 0.65 10u
let gain = abs(deriv(v(out_free)))
let peak = vecmax(gain)
let gain_db = db(peak)
let half = peak / 2
meas dc vout_max find v(out_free) when gain=$&half rise=1
meas dc vout_min find v(out_free) when gain=$&half fall=1
meas dc gain_low find gain when v(out_free)=0.27
meas dc gain_high find gain when v(out_free)=0.90
let gain_low_db = db(gain_low)
let gain_high_db = db(gain_high)
print gain_db gain_low_db gain_high_db

* start-up: time from the start of the ramp until the follower stays within 10 mv of vcm
tran 0.1n 300n
let error = abs(v(out_ramp) - 0.6)
meas tran settle when error=0.01 fall=last
let startup_ns = settle * 1e9
print startup_ns

* virtual ground after the kick
let sum_error = v(sum_step) - v(inp_step)
meas tran sum_before find sum_error at=99.9n
meas tran sum_peak max sum_error from=100n to=110n
meas tran sum_1n25 find sum_error at=101.25n
meas tran sum_5n find sum_error at=105n
let kick_before_mv = sum_before * 1e3
let kick_peak_mv = sum_peak * 1e3
let kick_1n25_mv = sum_1n25 * 1e3
let kick_5n_mv = sum_5n * 1e3
print kick_before_mv kick_peak_mv kick_1n25_mv kick_5n_mv
.endc
.end
