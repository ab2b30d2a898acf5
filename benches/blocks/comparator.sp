kd1s_path comparator decision time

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

* int 10 mv above vth for odd strobes, below for even ones
vint int_src 0 pulse(0.61 0.59 10n 50p 50p 9.95n 20n)
rint int_src int 1k
cint int 0 400f

* input and virtual ground
vvs vs_src 0 0.45
rvs vs_src vs 50
vsum sum_src 0 0.6
rsum sum_src sum 300
csum sum 0 400f

xdut vs sum int vth vcm vref ph ps d well vdda vddd 0 kd1s_path
* junction of the isolated p-well to its ring, as in kd1s_top
xwell well vdda 0 isolbox w=5.38u l=7.0u

* capture flop and its wire
xflop q qn 0 d vddd vddd 0 sg13g2_dfrbp_1
xwd d 0 cparasitic c=10f

* the boosted gate island has no dc path, so it starts from its tracking value
.ic v(d)=0 v(xdut.d_bar)={vdd} v(xdut.gate)={vdd} v(xdut.boost_high)={vdd}
.save v(ps) v(d) v(vddd)
.tran 0.1n 40n

.control
run
let half = 0.5 * v(vddd)[0]
meas tran t_rise trig v(ps) val=$&half td=24n rise=1 targ v(d) val=$&half td=24n rise=1
meas tran t_fall trig v(ps) val=$&half td=34n rise=1 targ v(d) val=$&half td=34n fall=1
* the slower of the two edges
let decision_ps = 0.5e12 * (t_rise + t_fall + abs(t_rise - t_fall))
print decision_ps
.endc
.end
