.subckt kd1s_divider VREF VCM VTH VHALF VTEST TEST RST_N VDDA VSS

* reference string
* six matched 1.64 kohm units, 91 ua at tt and 134 ua at ff
xr1 VREF ref5 VSS rsil w=1u l=238u
xr2 ref5 VCM VSS rsil w=1u l=238u
xr3 VCM VHALF VSS rsil w=1u l=238u
xr4 VHALF ref2 VSS rsil w=1u l=238u
xr5 ref2 ref1 VSS rsil w=1u l=238u
xr6 ref1 VSS VSS rsil w=1u l=238u

* vth filter
* 0.8 kohm and 4 pf keep comparator kickback off the virtual ground and
* still let vth follow the vcm precharge within a few ns
xrth VCM VTH VSS rsil w=1u l=115u
xcth VTH VSS cap_cmim w=52u l=52u

* decoupling, 20 pf each
xcref VREF VSS cap_cmim w=116u l=116u
xccm VCM VSS cap_cmim w=116u l=116u
xchalf VHALF VSS cap_cmim w=116u l=116u

* reset precharge
* the nmos gates take rst and the pmos gates the later rstd, so both ends of
* each string open together on release: with one end open first, 1.3 ma
* would run into or out of vcm for that gap
xrstinv rst RST_N VDDA VSS sg13g2_inv_2
xrstbuf rstd rst VDDA VSS sg13g2_inv_4

* vcm precharge: 150 ohm thevenin, 3 ns into 20 pf at tt
* each pmos sits in its own well on vref, so it has no body effect and turns
* fully off once rstd rises above vref
xpcm pcmt rstd VREF VREF sg13_lv_pmos w=160u l=0.13u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u
* 205 ohm plus the 20 ohm pmos
xrcmt pcmt VCM VSS rsil w=2u l=57.7u
* 435 ohm plus the 15 ohm nmos
xrcmb VCM pcmb VSS rsil w=2u l=123.6u
xncm pcmb rst VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* vhalf precharge: 200 ohm thevenin
xphf phft rstd VREF VREF sg13_lv_pmos w=120u l=0.13u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
* 374 ohm plus the 26 ohm pmos
xrhft phft VHALF VSS rsil w=2u l=106.1u
* 385 ohm plus the 15 ohm nmos
xrhfb VHALF phfb VSS rsil w=2u l=109.3u
xnhf phfb rst VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* vtest string, 40 ohm thevenin at tt
* only the bottom is switched: with test low no current flows and vtest
* rests at vref behind the off test switch of the mux
xrtst VREF VTEST VSS rsil w=10u l=113.1u
* 77.5 ohm plus the 2.5 ohm nmos
xrtsb VTEST ptsb VSS rsil w=10u l=109.5u
xntst ptsb TEST VSS VSS sg13_lv_nmos w=240u l=0.13u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u

xwcm VCM VSS cparasitic c=20f
xwth VTH VSS cparasitic c=20f
xwhalf VHALF VSS cparasitic c=10f
xwtest VTEST VSS cparasitic c=10f

.ends kd1s_divider
