kd1s_divider block bench

* supplies and reference ramp together from 0 v over 20 ns
vsup vsup 0 pwl(0 0 20n {vdd})
rsup vsup vsupl 0.5
lsup vsupl vdda 1n
vref vrefs 0 pwl(0 0 20n {vref})
rref vrefs vrefl 5
lref vrefl vref 1n

* reset until 40 ns, test mode from 160 ns
vrst rsts 0 pwl(0 0 40n 0 40.05n {vdd})
rrst rsts rst_n 50
vtst tsts 0 pwl(0 0 160n 0 160.05n {vdd})
rtst tsts test 50

xdut vref vcm vth vhalf vtest test rst_n vdda 0 kd1s_divider

* next stages: ota input and path top plates on vcm, eight comparators on
* vth, the trim array on vhalf, and the test mux on vtest
xlcm vcm 0 cparasitic c=100f
xlth vth 0 cparasitic c=40f
xlhf vhalf 0 cparasitic c=20f
vin vins 0 0.3
rin vins vin 50
xmux vin vtest vs test vdda 0 kd1s_testmux
xlvs vs 0 cparasitic c=400f
* sampler draw on vs, stepped by 100 ua in test mode for the source resistance
isamp vs 0 pwl(0 0 220n 0 220.1n 100u)

.save v(vref) v(vcm) v(vth) v(vhalf) v(vtest) v(vs) i(vref)
.tran 0.1n 250n

* at reset release and at 100 ns
.meas tran vcm_rel_v find v(vcm) at=40n
.meas tran vth_rel_v find v(vth) at=40n
.meas tran vhalf_rel_v find v(vhalf) at=40n
.meas tran vref_rel_v find v(vref) at=40n
.meas tran vcm_100_v find v(vcm) at=100n
.meas tran vth_100_v find v(vth) at=100n
.meas tran vhalf_100_v find v(vhalf) at=100n
.meas tran vref_100_v find v(vref) at=100n
.meas tran vref_end_v find v(vref) at=155n
* errors against the final ratio of the reference pin
.meas tran vcm_rel_err_mv param='1000*(vcm_rel_v-vref_end_v*2/3)'
.meas tran vth_rel_err_mv param='1000*(vth_rel_v-vref_end_v*2/3)'
.meas tran vhalf_rel_err_mv param='1000*(vhalf_rel_v-vref_end_v/2)'
.meas tran vcm_100_err_mv param='1000*(vcm_100_v-vref_end_v*2/3)'
.meas tran vth_100_err_mv param='1000*(vth_100_v-vref_end_v*2/3)'
.meas tran vhalf_100_err_mv param='1000*(vhalf_100_v-vref_end_v/2)'
.meas tran vcm_end_v find v(vcm) at=155n

* reference current while converting
.meas tran iref avg i(vref) from=120n to=155n
.meas tran iref_ua param='-iref*1e6'

* test mode
.meas tran vtest_v find v(vtest) at=219n
.meas tran vref_test_v find v(vref) at=219n
.meas tran vtest_err_mv param='1000*(vtest_v-vref_test_v/2)'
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
