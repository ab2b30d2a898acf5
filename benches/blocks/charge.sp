kd1s_path charge error at the configured tolerance

* supplies
vdda vdda_src 0 {vdd}
rdda vdda_src vdda_l 0.5
ldda vdda_l vdda 1n
vddd vddd_src 0 {vdd}
rddd vddd_src vddd_l 0.5
lddd vddd_l vddd 1n
cdecap_a vdda 0 20p
cdecap_d vddd 0 20p

* references
vref vref_src 0 {vref}
rref vref_src vref_l 5
lref vref_l vref 1n
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 2k
cvcm vcm 0 20p
vvth vth_src 0 0.6
rvth vth_src vth 2k
cvth vth 0 20p

* phases, path 0
vph ph_src 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rph ph_src ph 50
vps ps_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rps ps_src ps 50

* int 10 mv above vth for odd strobes, below for even ones, so d alternates
vint int_src 0 pulse(0.61 0.59 10n 50p 50p 9.95n 20n)
rint int_src int 1k
cint int 0 400f

* input, and the virtual ground as a large capacitor whose voltage counts the charge
vvs vs_src 0 0.45
rvs vs_src vs 50
vsum sum_src 0 0.6
rsum sum_src sum 1g
csum sum 0 100p

xdut vs sum int vth vcm vref ph ps d well vdda vddd 0 kd1s_path
* its isolated well's junction, as kd1s_top places it
xwell well vdda 0 isolbox w=5.38u l=7.0u

* capture flop and its wire
xflop q qn 0 d vddd vddd 0 sg13g2_dfrbp_1
xwd d 0 cparasitic c=10f

.ic v(d)=0 v(xdut.d_bar)={vdd} v(xdut.gate)={vdd} v(xdut.boost_high)={vdd} v(sum)=0.6
.save v(sum)
.tran 0.1n 110n

* charge into the virtual ground over eight frames, four decisions of each sign, at the configured
* tolerance and again at reltol=1e-4; the difference is the simulator's charge error for one slice
.control
run
meas tran start_loose find v(sum) at=29.9n
meas tran end_loose find v(sum) at=109.9n
reset
option reltol=1e-4
run
meas tran start_tight find v(sum) at=29.9n
meas tran end_tight find v(sum) at=109.9n
let charge_error_fc = 1e15 * 100e-12 * abs((tran1.end_loose - tran1.start_loose) - (end_tight - start_tight)) / 8
* the same charge on the 100 fF sampling capacitor, input-referred
let charge_error_mv = 10 * charge_error_fc
print charge_error_fc charge_error_mv
.endc
.end
