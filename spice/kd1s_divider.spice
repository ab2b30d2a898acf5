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
xrth VCM VTH VSS rsil w=1u l=115u

* decoupling split in the string's ratio
* every tap has caps to vref and to vss in the ratio of the string, so it
* follows the supply ramp and any vref step at once and the string only sets
* dc. this replaces a reset precharge, so rst_n and vdda are no longer used
* here. each cap to vss is short by the load that the converter puts on its
* tap. bottom plates go on vref or vss.
xccm1 VCM VREF cap_cmim w=94.9u l=94.9u $ 13.5 pf unit, 40 pf in all halves the start-up kick of the first transfers
xccm2 VCM VREF cap_cmim w=94.9u l=94.9u
xccm3 VCM VSS cap_cmim w=94u l=94u $ one unit less 0.25 pf of ota input, plates and wells
xchf1 VHALF VREF cap_cmim w=81.6u l=81.6u $ 10 pf unit
xchf2 VHALF VSS cap_cmim w=81.4u l=81.4u $ one unit less 0.05 pf of trim switches
xcth1 VTH VREF cap_cmim w=30u l=30u $ 1.36 pf unit
xcth2 VTH VREF cap_cmim w=30u l=30u
xcth3 VTH VSS cap_cmim w=28.6u l=28.6u $ one unit less 0.12 pf of comparator inputs
xcref VREF VSS cap_cmim w=116u l=116u $ 20 pf

* vtest string, 40 ohm thevenin at tt
* in test mode it draws 5.5 ma at tt and 8 ma at ff from vref. the pin drops by
* up to 39 mv through its 5 ohm source, which the ratiometric taps follow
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
