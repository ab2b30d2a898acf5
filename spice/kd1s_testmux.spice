.subckt kd1s_testmux VIN VTEST VS TEST VDDA VSS

* mode select
* two small inverters keep the 1 pf of switch gates off the test pin
xinv1 testb TEST VDDA VSS sg13g2_inv_4
xinv2 testd testb VDDA VSS sg13g2_inv_4

* input switch, on while test is low
* 60 ohm worst near 0.65 v at ss_cold, where the nmos is body-biased off
* and the pmos only starts to conduct
xnin VS testb VIN VSS sg13_lv_nmos w=240u l=0.5u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u
* 0.13 um gives the most pmos conductance per gate area above 0.6 v
* the well sits on vin, so an input present before vdda cannot forward-bias
* 60 um2 of drain junction into the unpowered supply
xpin VS testd VIN VIN sg13_lv_pmos w=320u l=0.13u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u

* test switch, on while test is high
* vtest sits at 0.45 v, so the nmos carries it: 20 ohm at ss_cold, which
* leaves room for the 60 ohm of the vtest string at ss
xnts VS testd VTEST VSS sg13_lv_nmos w=240u l=0.3u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u
* pmos only helps at tt and ff
xpts VS testb VTEST VDDA sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

xwvs VS VSS cparasitic c=20f
xwgate1 testb VSS cparasitic c=5f
xwgate2 testd VSS cparasitic c=5f

.ends kd1s_testmux
