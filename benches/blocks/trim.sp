kd1s_trim block bench

vsup vsup 0 {vdd}
rsup vsup vsupl 0.5
lsup vsupl vdd 1n

* p0 and p4 at 100 mhz, p0 high from 5 ns in every 10 ns
vp0 p0s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vp4 p4s 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vcms vcms 0 0.6
vhfs vhfs 0 0.45
vhi hi 0 {vdd}
vlo lo 0 0

* code 0
rp0_0 p0s p0_0 50
rp4_0 p4s p4_0 50
* divider taps: vcm behind 2.2 kohm and vhalf behind 2.25 kohm, 20 pf each
rcm_0 vcms vcm_0 2.2k
ccm_0 vcm_0 0 20p
rhf_0 vhfs vhalf_0 2.25k
chf_0 vhalf_0 0 20p
* sum held by 10 pf
xcs_0 sum_0 0 cap_cmim w=81.6u l=81.6u ic=0.6
xdut_0 sum_0 vcm_0 vhalf_0 p0_0 p4_0 lo lo lo lo lo vdd vdd 0 kd1s_trim

* code 15
rp0_15 p0s p0_15 50
rp4_15 p4s p4_15 50
* divider taps: vcm behind 2.2 kohm and vhalf behind 2.25 kohm, 20 pf each
rcm_15 vcms vcm_15 2.2k
ccm_15 vcm_15 0 20p
rhf_15 vhfs vhalf_15 2.25k
chf_15 vhalf_15 0 20p
* sum held by 10 pf
xcs_15 sum_15 0 cap_cmim w=81.6u l=81.6u ic=0.6
xdut_15 sum_15 vcm_15 vhalf_15 p0_15 p4_15 hi hi hi hi lo vdd vdd 0 kd1s_trim

* code 16
rp0_16 p0s p0_16 50
rp4_16 p4s p4_16 50
* divider taps: vcm behind 2.2 kohm and vhalf behind 2.25 kohm, 20 pf each
rcm_16 vcms vcm_16 2.2k
ccm_16 vcm_16 0 20p
rhf_16 vhfs vhalf_16 2.25k
chf_16 vhalf_16 0 20p
* sum held by 10 pf
xcs_16 sum_16 0 cap_cmim w=81.6u l=81.6u ic=0.6
xdut_16 sum_16 vcm_16 vhalf_16 p0_16 p4_16 lo lo lo lo hi vdd vdd 0 kd1s_trim

* code 17
rp0_17 p0s p0_17 50
rp4_17 p4s p4_17 50
* divider taps: vcm behind 2.2 kohm and vhalf behind 2.25 kohm, 20 pf each
rcm_17 vcms vcm_17 2.2k
ccm_17 vcm_17 0 20p
rhf_17 vhfs vhalf_17 2.25k
chf_17 vhalf_17 0 20p
* sum held by 10 pf
xcs_17 sum_17 0 cap_cmim w=81.6u l=81.6u ic=0.6
xdut_17 sum_17 vcm_17 vhalf_17 p0_17 p4_17 hi lo lo lo hi vdd vdd 0 kd1s_trim

* code 31
rp0_31 p0s p0_31 50
rp4_31 p4s p4_31 50
* divider taps: vcm behind 2.2 kohm and vhalf behind 2.25 kohm, 20 pf each
rcm_31 vcms vcm_31 2.2k
ccm_31 vcm_31 0 20p
rhf_31 vhfs vhalf_31 2.25k
chf_31 vhalf_31 0 20p
* sum held by 10 pf
xcs_31 sum_31 0 cap_cmim w=81.6u l=81.6u ic=0.6
xdut_31 sum_31 vcm_31 vhalf_31 p0_31 p4_31 hi hi hi hi hi vdd vdd 0 kd1s_trim

.ic v(sum_0)=0.6 v(vcm_0)=0.6 v(vhalf_0)=0.45 v(sum_15)=0.6 v(vcm_15)=0.6 v(vhalf_15)=0.45 v(sum_16)=0.6 v(vcm_16)=0.6 v(vhalf_16)=0.45 v(sum_17)=0.6 v(vcm_17)=0.6 v(vhalf_17)=0.45 v(sum_31)=0.6 v(vcm_31)=0.6 v(vhalf_31)=0.45
.save v(sum_0) v(vhalf_0) v(sum_15) v(vhalf_15) v(sum_16) v(vhalf_16) v(sum_17) v(vhalf_17) v(sum_31) v(vhalf_31) v(p0_0) v(xdut_0.bot3) v(xdut_31.bot3)
* uic: the inactive top plates float and sum sits on a bare capacitor, so
* there is no dc solution to find; the .ic lines and the logic's own settling
* in the first frame set the start
.tran 0.1n 40n uic

* charge per frame from the step of sum over the third frame, before p0 rises;
* input-referred through 8 paths of 100 ff: shift = -dv(sum)*10p/800f
.meas tran s2_0 find v(sum_0) at=24.9n
.meas tran s3_0 find v(sum_0) at=34.9n
.meas tran shift_mv_c0 param='-(s3_0-s2_0)*1000*12.5'
.meas tran s2_15 find v(sum_15) at=24.9n
.meas tran s3_15 find v(sum_15) at=34.9n
.meas tran shift_mv_c15 param='-(s3_15-s2_15)*1000*12.5'
.meas tran s2_16 find v(sum_16) at=24.9n
.meas tran s3_16 find v(sum_16) at=34.9n
.meas tran shift_mv_c16 param='-(s3_16-s2_16)*1000*12.5'
.meas tran s2_17 find v(sum_17) at=24.9n
.meas tran s3_17 find v(sum_17) at=34.9n
.meas tran shift_mv_c17 param='-(s3_17-s2_17)*1000*12.5'
.meas tran s2_31 find v(sum_31) at=24.9n
.meas tran s3_31 find v(sum_31) at=34.9n
.meas tran shift_mv_c31 param='-(s3_31-s2_31)*1000*12.5'
.meas tran step_low_mv param='shift_mv_c16-shift_mv_c15'
.meas tran step_high_mv param='shift_mv_c17-shift_mv_c16'
.meas tran reach_mv param='min(shift_mv_c31-shift_mv_c16, shift_mv_c16-shift_mv_c0)'
.meas tran step_avg_low_mv param='(shift_mv_c16-shift_mv_c0)/16'
.meas tran step_avg_high_mv param='(shift_mv_c31-shift_mv_c16)/15'

* vhalf disturbance at code 0, 16 units stepping
.meas tran vhalf_max max v(vhalf_0) from=25n to=35n
.meas tran vhalf_min min v(vhalf_0) from=25n to=35n
.meas tran vhalf_pp_mv param='(vhalf_max-vhalf_min)*1000'

* bottom plate step after p0 falls, code 0 (rising) and code 31 (falling)
.meas tran p0_fall when v(p0_0)={0.5*vdd} fall=1 td=25n
.meas tran b0_rise when v(xdut_0.bot3)=0.225 rise=1 td=25n
.meas tran b31_fall when v(xdut_31.bot3)=0.225 fall=1 td=25n
.meas tran bottom_delay_ns param='(max(b0_rise,b31_fall)-p0_fall)*1e9'
.meas tran bottom_delay_min_ns param='(min(b0_rise,b31_fall)-p0_fall)*1e9'

.end
