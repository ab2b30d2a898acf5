sampling noise of one path-sum code

* method
* the tracking network (input switch on, cs, top-plate switch to vcm) is solved for the noise across cs,
* and the integrator is frozen in its transfer state with four paths on sum and the trim at code 0,
* where the noise across one transferring cs is taken as well. both are integrated from 1 khz to
* 100 ghz and referred to the input with unity gain. one code holds eight independent samples,
* so its input-referred rms is sqrt((sampling^2 + transfer^2) / 8).

* supplies and references
vsupply supply 0 {vdd}
rsupply supply supply_l 0.5
lsupply supply_l vdda 1n
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50
vvin vin_src 0 dc 0.45 ac 1
rvin vin_src vs 50

* tracking network of one path
* the bootstrapped gate sits 0.87 v above vs and the isolated well follows vs
vboot gate vs 0.87
xin vs gate bottom vs sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xcs top bottom cap_cmim w=8.11u l=8.11u
xvcm top 0 vcm vcm sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
xvcmn top vdda vcm 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwtop top 0 cparasitic c=3f
xwbottom bottom 0 cparasitic c=3f

* integrator in the transfer state, with its own supply and bias
vsupply_t supply_t 0 {vdd}
rsupply_t supply_t supply_t_l 0.5
lsupply_t supply_t_l vdda_t 1n
vvcm_t vcm_t_src 0 dc 0.6 ac 1
rvcm_t vcm_t_src vcm_t 50
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
xota vcm_t sum int ibias vdda_t 0 kd1s_ota
xcf sum int cap_cmim w=16.27u l=16.27u
* holds the dc point only, and stays quiet
rhold int sum 1meg noisy=0

* four transferring paths, decision 0 so each bottom plate sits on vss
xsum1 top1 0 sum vcm_t sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
xsum1n top1 vdda_t sum 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcs1 top1 bottom1 cap_cmim w=8.11u l=8.11u
xdac1 bottom1 vdda_t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsum2 top2 0 sum vcm_t sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
xsum2n top2 vdda_t sum 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcs2 top2 bottom2 cap_cmim w=8.11u l=8.11u
xdac2 bottom2 vdda_t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsum3 top3 0 sum vcm_t sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
xsum3n top3 vdda_t sum 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcs3 top3 bottom3 cap_cmim w=8.11u l=8.11u
xdac3 bottom3 vdda_t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsum4 top4 0 sum vcm_t sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
xsum4n top4 vdda_t sum 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcs4 top4 bottom4 cap_cmim w=8.11u l=8.11u
xdac4 bottom4 vdda_t 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sixteen active trim units on sum at code 0, 64 ff
xtrimsw sum vdda_t trimtop 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtrimcap trimtop 0 cap_cmim w=6.4u l=6.4u

* comparators, tracking slices and wires
xwsum sum 0 cparasitic c=40f
xwint int 0 cparasitic c=50f


* klu has no noise analysis, so this deck keeps the sparse solver
.option sparse

.control
op
let int_v = v(int)
print int_v

noise v(top, bottom) vvin dec 20 1k 100g
setplot noise2
let sampling_uvrms = onoise_total * 1e6
print sampling_uvrms

noise v(top1, bottom1) vvcm_t dec 20 1k 100g
setplot noise4
let transfer_uvrms = onoise_total * 1e6
print transfer_uvrms

let input_uvrms = sqrt((noise2.sampling_uvrms^2 + transfer_uvrms^2) / 8)
print input_uvrms
.endc
.end
