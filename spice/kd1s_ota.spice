.subckt kd1s_ota INP INN OUT IBIAS VDDA VSS

* bias from the 20 ua pin current
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 20 ua reference, l=1u matches the tail
xpsink vbp IBIAS VSS VSS sg13_lv_nmos w=18u l=1u ng=3 ad=2.64p as=4.08p pd=20.52u ps=25.36u $ 60 ua, pulls vbp off vdd in about 10 ns at power-up
xcsink vbpc IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 20 ua into the cascode bias stack

* wide-swing pmos bias
* the source replica sits under its own cascode, so it runs at the same low vds as the sources
xpdiode vbp_s vbp VDDA VDDA sg13_lv_pmos w=54u l=0.5u ng=9 ad=6.84p as=8.64p pd=38.28u ps=50.88u $ same fingers as the sources, 35/9 of its current
xpcasc vbp vbpc vbp_s VDDA sg13_lv_pmos w=108u l=0.15u ng=18 ad=20.52p as=22.32p pd=114.84u ps=127.44u $ cascode density near the signal cascodes
* a triode device under a cascode replica sets the sources' vds, about 0.2 v at ss and 0.13 v at ss_cold
xctriode vbpc_s vbpc VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ wider raises the top of the range and costs gain
xcdiode vbpc vbpc vbpc_s VDDA sg13_lv_pmos w=30u l=0.15u ng=5 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ replica of the signal cascode, so its vth and body effect cancel

* nmos cascode bias
xnsource vbnc vbp VDDA VDDA sg13_lv_pmos w=18u l=0.5u ng=3 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ about 20 ua into the nmos cascode diode
xndiode vbnc vbnc VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ dense, leaves 0.17 to 0.24 v on the sinks

* input pair
xtail tail IBIAS VSS VSS sg13_lv_nmos w=120u l=1u ng=20 ad=22.8p as=24.6p pd=127.6u ps=140.2u $ 20 times the pin, 370 ua, for 200 mhz at ss with the slices on int
xinp foldp INP tail VSS sg13_lv_nmos w=60u l=0.5u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u $ gm 1.8 ms at ss, moderate inversion
xinn foldn INN tail VSS sg13_lv_nmos w=60u l=0.5u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u $ gm 1.8 ms at ss, moderate inversion

* folded cascode
xsourcep foldp vbp VDDA VDDA sg13_lv_pmos w=210u l=0.5u ng=35 ad=38.76p as=40.56p pd=216.9u ps=229.5u $ 250 ua at 0.2 v, wide for a low overdrive
xsourcen foldn vbp VDDA VDDA sg13_lv_pmos w=210u l=0.5u ng=35 ad=38.76p as=40.56p pd=216.9u ps=229.5u $ 250 ua at 0.2 v, wide for a low overdrive
xcascp mirror vbpc foldp VDDA sg13_lv_pmos w=96u l=0.15u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u $ 65 ua in weak inversion, short for a folding pole at 1.2 ghz at ss
xcascn OUT vbpc foldn VDDA sg13_lv_pmos w=96u l=0.15u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u $ 65 ua in weak inversion, short for a folding pole at 1.2 ghz at ss
xncascp mirror vbnc sinkp VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ gain of 15 on the sink
xncascn OUT vbnc sinkn VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ gain of 15 on the sink
* the mirror gate carries half the signal, so the sinks stay short to keep its pole near 1 ghz
xsinkp sinkp mirror VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 65 ua, 65 ff of gate
xsinkn sinkn mirror VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 65 ua, 65 ff of gate

* compensation
* a small fixed load keeps 59 deg at ff in the margin state
xcomp OUT VSS cap_cmim w=4.4u l=4.4u $ 30 ff, costs 3 % of the ugf at ss

* wiring
xwfoldp foldp VSS cparasitic c=3f
xwfoldn foldn VSS cparasitic c=3f
xwmirror mirror VSS cparasitic c=3f
xwout OUT VSS cparasitic c=5f
xwinn INN VSS cparasitic c=3f
xwtail tail VSS cparasitic c=2f

.ends kd1s_ota
