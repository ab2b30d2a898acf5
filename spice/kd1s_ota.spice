.subckt kd1s_ota INP INN OUT IBIAS VDDA VSS

* bias from the 20 ua pin current
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 20 ua reference, l=1u matches the tail
xpsink vbp IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 20 ua into the pmos diode
xpdiode vbp vbp VDDA VDDA sg13_lv_pmos w=7.5u l=0.5u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ sources run at 12.8 times this
xcsink vbpc IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 20 ua into the cascode diode
xcdiode vbpc vbpc VDDA VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ dense, splits the 0.48 v above out between source and cascode
xnsource vbnc vbp VDDA VDDA sg13_lv_pmos w=7.5u l=0.5u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ 20 ua into the nmos cascode diode
xndiode vbnc vbnc VSS VSS sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u $ dense, leaves 0.2 to 0.3 v on the sinks

* input pair
xtail tail IBIAS VSS VSS sg13_lv_nmos w=108u l=1u ng=18 ad=20.52p as=22.32p pd=114.8u ps=127.4u $ 18 times the pin, 340 ua, for 200 mhz at ss with the slices on int
xinp foldp INP tail VSS sg13_lv_nmos w=48u l=0.5u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u $ gm 1.7 ms at ss for 150 ua, about 110 ff on inn
xinn foldn INN tail VSS sg13_lv_nmos w=48u l=0.5u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u $ gm 1.7 ms at ss for 150 ua, about 110 ff on inn

* folded cascode
xsourcep foldp vbp VDDA VDDA sg13_lv_pmos w=96u l=0.5u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u $ 260 ua, l=0.5u keeps the folding node light
xsourcen foldn vbp VDDA VDDA sg13_lv_pmos w=96u l=0.5u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u $ 260 ua, l=0.5u keeps the folding node light
xcascp mirror vbpc foldp VDDA sg13_lv_pmos w=40u l=0.3u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 110 ua, short for a folding pole above 1 ghz
xcascn OUT vbpc foldn VDDA sg13_lv_pmos w=40u l=0.3u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 110 ua, short for a folding pole above 1 ghz
xncascp mirror vbnc sinkp VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ gain of 15 on the sink
xncascn OUT vbnc sinkn VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ gain of 15 on the sink
* the mirror gate carries half the signal, so the sinks stay short to keep its pole near 1 ghz
xsinkp sinkp mirror VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 110 ua at 0.25 v, 65 ff of gate
xsinkn sinkn mirror VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 110 ua at 0.25 v, 65 ff of gate

* compensation
* a small fixed load keeps 58 deg at ss_cold with three paths on sum, where the switches are slow
xcomp OUT VSS cap_cmim w=4.4u l=4.4u $ 30 ff, costs 10 % of the ugf at ss

* wiring
xwfoldp foldp VSS cparasitic c=3f
xwfoldn foldn VSS cparasitic c=3f
xwmirror mirror VSS cparasitic c=3f
xwout OUT VSS cparasitic c=5f
xwinn INN VSS cparasitic c=3f
xwtail tail VSS cparasitic c=2f

.ends kd1s_ota
