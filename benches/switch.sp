kd1s_path input switch resistance, input current and top-plate settling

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

* int below vth for the resistance levels, so d = 0 and the bottom plate starts every track from vss
* then d = 1 and d = 0 for two frames each at 0.15 and 0.75 v, the second frame after a transfer of its own kind
* then d = 1 again for the resistance levels, so the bottom plate starts every track from vref
vint int_src 0 pwl(0 0.58 277.5n 0.58 277.55n 0.62 297.5n 0.62 297.55n 0.58
+ 317.5n 0.58 317.55n 0.62 337.5n 0.62 337.55n 0.58 357.5n 0.58 357.55n 0.62)
rint int_src int 1k
cint int 0 400f

* input levels, stepped while ph is low
vvs vs_src 0 pwl(0 0.1 37.5n 0.1 37.55n 0.2 67.5n 0.2 67.55n 0.3 97.5n 0.3 97.55n 0.4
+ 127.5n 0.4 127.55n 0.45 157.5n 0.45 157.55n 0.5 187.5n 0.5 187.55n 0.6
+ 217.5n 0.6 217.55n 0.7 247.5n 0.7 247.55n 0.8 277.5n 0.8 277.55n 0.15 317.5n 0.15 317.55n 0.75
+ 357.5n 0.75 357.55n 0.15 367.5n 0.15 367.55n 0.1 387.5n 0.1 387.55n 0.2 407.5n 0.2 407.55n 0.3
+ 427.5n 0.3 427.55n 0.4 447.5n 0.4 447.55n 0.5 467.5n 0.5 467.55n 0.6 487.5n 0.6 487.55n 0.7
+ 507.5n 0.7 507.55n 0.8)
vmeter vs_src vs_meter 0
rvs vs_meter vs 50

* virtual ground of the integrator
vsum sum_src 0 0.6
rsum sum_src sum 300
csum sum 0 400f

xdut vs sum int vth vcm vref ph ps d well vdda vddd 0 kd1s_path
* junction of the isolated p-well to its ring, 3.3 by 4.9 um of well inside the model's 1.05 um ring
xwell well vdda 0 isolbox w=5.38u l=7.0u

* capture flop and its wire
xflop q qn 0 d vddd vddd 0 sg13g2_dfrbp_1
xwd d 0 cparasitic c=10f

* shadow of the input switch, for its channel current
* an extracted slice renames its devices, so the switch's own current probe is lost there
* the shadow is the schematic's xin with its terminals driven from the switch's nodes, which it only senses
eshadowd shadow_d 0 vs 0 1
eshadowg shadow_g 0 xdut.gate 0 1
eshadows shadow_s 0 xdut.bottom 0 1
eshadowb shadow_b 0 well 0 1
xshadow shadow_d shadow_g shadow_s shadow_b sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u

* the boosted gate island has no dc path, so it starts from its tracking value
.ic v(d)=0 v(xdut.d_bar)={vdd} v(xdut.gate)={vdd} v(xdut.boost_high)={vdd}
.save v(ph) v(vs) v(xdut.bottom) v(xdut.gate) v(well) vmeter#branch eshadowd#branch
+ v(xdut.top) v(vcm) v(sum) v(d)
.tran 0.1n 536n

.control
run
let ph = v(ph)
let vs = v(vs)
let bottom = v(xdut.bottom)
let gate = v(xdut.gate)
let well = v(well)
let top = v(xdut.top)
let vcm = v(vcm)
let sum = v(sum)
let d = v(d)
* psp reports ids in its own conducting direction, so the signed current is taken at the shadow's drain
let ids = -eshadowd#branch
let ivs = vmeter#branch
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata switch.dat ph vs bottom gate well ids ivs top vcm sum d
.endc
.end
