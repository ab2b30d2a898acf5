kd1s_divider block bench

* supplies and reference ramp together from 0 v over 20 ns
vsup vsup 0 pwl(0 0 20n {vdd})
rsup vsup vsupl 0.5
lsup vsupl vdda 1n
vref vrefs 0 pwl(0 0 20n {vref})
rref vrefs vrefl 5
lref vrefl vref 1n

* reset until 30 ns as in the startup bench, test mode from 160 ns
vrst rsts 0 pwl(0 0 30n 0 30.05n {vdd})
rrst rsts rst_n 50
vtst tsts 0 pwl(0 0 160n 0 160.05n {vdd})
rtst tsts test 50

xdut vref vcm vth vhalf vtest test rst_n vdda 0 kd1s_divider

* next stages: ota input, path plates, wells and wires on vcm, eight
* comparators on vth, the trim array on vhalf, and the test mux on vtest
xlcm vcm 0 cparasitic c=230f
xlth vth 0 cparasitic c=100f
xlhf vhalf 0 cparasitic c=40f
vin vins 0 0.3
rin vins vin 50
xmux vin vtest vs test vdda 0 kd1s_testmux
xlvs vs 0 cparasitic c=400f
* sampler draw on vs, stepped by 100 ua in test mode for the source resistance
isamp vs 0 pwl(0 0 220n 0 220.1n 100u)
* first transfers after reset at 0.15 v: four plates from vref take 75 fc each from vcm
ikick vcm 0 pwl(0 0 32n 0 32.1n 0.375m 32.2n 0.375m 32.3n 0 33.25n 0 33.35n 0.375m 33.45n 0.375m 33.55n 0
+ 34.5n 0 34.6n 0.375m 34.7n 0.375m 34.8n 0 35.75n 0 35.85n 0.375m 35.95n 0.375m 36.05n 0)

.save v(vref) v(vcm) v(vth) v(vhalf) v(vtest) v(vs) i(vref)
.tran 0.1n 250n

* taps against the ratio of the reference pin at the same instant
.meas tran vcm_rel_v find v(vcm) at=30n
.meas tran vth_rel_v find v(vth) at=30n
.meas tran vhalf_rel_v find v(vhalf) at=30n
.meas tran vref_rel_v find v(vref) at=30n
.meas tran vcm_rel_err_mv param='1000*(vcm_rel_v-vref_rel_v*2/3)'
.meas tran vth_rel_err_mv param='1000*(vth_rel_v-vref_rel_v*2/3)'
.meas tran vhalf_rel_err_mv param='1000*(vhalf_rel_v-vref_rel_v/2)'
.meas tran vcm_ramp_v find v(vcm) at=20n
.meas tran vref_ramp_v find v(vref) at=20n
.meas tran vcm_ramp_err_mv param='1000*(vcm_ramp_v-vref_ramp_v*2/3)'
.meas tran vcm_kick_v min v(vcm) from=30n to=60n
.meas tran vcm_kick_mv param='1000*(vcm_kick_v-vref_rel_v*2/3)'
.meas tran vcm_100_v find v(vcm) at=100n
.meas tran vth_100_v find v(vth) at=100n
.meas tran vhalf_100_v find v(vhalf) at=100n
.meas tran vref_100_v find v(vref) at=100n
.meas tran vcm_100_err_mv param='1000*(vcm_100_v-vref_100_v*2/3)'
.meas tran vth_100_err_mv param='1000*(vth_100_v-vref_100_v*2/3)'
.meas tran vhalf_100_err_mv param='1000*(vhalf_100_v-vref_100_v/2)'

* reference current while converting
.meas tran iref avg i(vref) from=120n to=155n
.meas tran iref_ua param='-iref*1e6'

* test mode
* the taps must follow the drop of the reference pin when test rises
.meas tran vcm_test_v find v(vcm) at=165n
.meas tran vref_test_step_v find v(vref) at=165n
.meas tran vcm_test_err_mv param='1000*(vcm_test_v-vref_test_step_v*2/3)'
.meas tran vtest_v find v(vtest) at=219n
.meas tran vref_test_v find v(vref) at=219n
.meas tran vtest_err_mv param='1000*(vtest_v-vref_test_v/2)'
.meas tran vref_test_drop_mv param='1000*(vref_100_v-vref_test_v)'
.meas tran vs_a find v(vs) at=219n
.meas tran vs_b find v(vs) at=245n
.meas tran vtest_b find v(vtest) at=245n
.meas tran vref_b find v(vref) at=245n
* the reference moves with the step too, so take vtest against vref/2
.meas tran rtest_ohm param='((vtest_v-vref_test_v/2)-(vtest_b-vref_b/2))/100u'
.meas tran rtest_mux_ohm param='((vs_a-vref_test_v/2)-(vs_b-vref_b/2))/100u'
.meas tran iref_test avg i(vref) from=200n to=219n
.meas tran iref_test_ma param='-iref_test*1e3'

.end
