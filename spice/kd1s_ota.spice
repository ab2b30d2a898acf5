.subckt kd1s_ota INP INN OUT IBIAS VDDA VSS

* bias from the 20 ua pin current
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 20 ua reference, l=1u matches the tail
xpsink vbp IBIAS VSS VSS sg13_lv_nmos w=18u l=1u ng=3 ad=2.64p as=4.08p pd=20.52u ps=25.36u $ 60 ua, pulls vbp off vdd in about 10 ns at power-up
xcsink vbpc IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 20 ua into the cascode bias stack

* wide-swing pmos bias
* the source replica sits under its own cascode, so it runs at the same low vds as the sources
xpdiode vbp_s vbp VDDA VDDA sg13_lv_pmos w=54u l=0.5u ng=9 ad=6.84p as=8.64p pd=38.28u ps=50.88u $ same fingers as the sources, 38/9 of its current
xpcasc vbp vbpc vbp_s VDDA sg13_lv_pmos w=162u l=0.15u ng=27 ad=29.64p as=31.44p pd=172.1u ps=184.7u $ cascode density near the signal cascodes
* a triode device under a cascode replica sets the sources' vds, 0.19 v at ss and 0.12 v at ss_cold, about their vdsat
xctriode vbpc_s vbpc VDDA VDDA sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ wider raises the top of the range and costs gain and gm
xcdiode vbpc vbpc vbpc_s VDDA sg13_lv_pmos w=48u l=0.15u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u $ replica of the signal cascode, so its vth and body effect cancel

* nmos cascode bias
xnsource vbnc vbp VDDA VDDA sg13_lv_pmos w=18u l=0.5u ng=3 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ about 20 ua into the nmos cascode diode
xndiode vbnc vbnc VSS VSS sg13_lv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ leaves 0.11 to 0.16 v on the sinks, just under their vdsat; wider starves them at ff

* input pair
xtail tail IBIAS VSS VSS sg13_lv_nmos w=132u l=1u ng=22 ad=25.08p as=26.88p pd=140.36u ps=152.96u $ 22 times the pin, 405 ua, for 200 mhz at sf and 125 c
xinp foldp INP tail VSS sg13_lv_nmos w=60u l=0.25u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u $ gm 2.3 ms at ss, half the gate of 0.5u on sum
xinn foldn INN tail VSS sg13_lv_nmos w=60u l=0.25u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u $ gm 2.3 ms at ss, half the gate of 0.5u on sum

* folded cascode
xsourcep foldp vbp VDDA VDDA sg13_lv_pmos w=228u l=0.5u ng=38 ad=43.32p as=45.12p pd=242.44u ps=255.04u $ 270 ua at 0.19 v at ss, 65 ua of it into the cascode
xsourcen foldn vbp VDDA VDDA sg13_lv_pmos w=228u l=0.5u ng=38 ad=43.32p as=45.12p pd=242.44u ps=255.04u $ 270 ua at 0.19 v at ss, 65 ua of it into the cascode
xcascp mirror vbpc foldp VDDA sg13_lv_pmos w=144u l=0.15u ng=24 ad=27.36p as=29.16p pd=153.12u ps=165.72u $ weak inversion for a low vdsat, short for the folding pole
xcascn OUT vbpc foldn VDDA sg13_lv_pmos w=144u l=0.15u ng=24 ad=27.36p as=29.16p pd=153.12u ps=165.72u $ weak inversion for a low vdsat, short for the folding pole
xncascp mirror vbnc sinkp VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ gain of 15 on the sink
xncascn OUT vbnc sinkn VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ gain of 15 on the sink
* the mirror gate carries half the signal, so the sinks are short and gm holds to 530 mhz at ss
xsinkp sinkp mirror VSS VSS sg13_lv_nmos w=16.8u l=0.35u ng=4 ad=3.192p as=4.452p pd=18.32u ps=27.32u $ 65 ua, about 32 ff of gate
xsinkn sinkn mirror VSS VSS sg13_lv_nmos w=16.8u l=0.35u ng=4 ad=3.192p as=4.452p pd=18.32u ps=27.32u $ 65 ua, about 32 ff of gate

* compensation
* a small fixed load keeps the margin state at 65 deg or more at ff
xcomp OUT VSS cap_cmim w=4.4u l=4.4u $ 30 ff, costs 6 % of the ugf at ss

* wiring
xwfoldp foldp VSS cparasitic c=3f
xwfoldn foldn VSS cparasitic c=3f
xwmirror mirror VSS cparasitic c=3f
xwout OUT VSS cparasitic c=5f
xwinn INN VSS cparasitic c=3f
xwtail tail VSS cparasitic c=2f

.ends kd1s_ota
