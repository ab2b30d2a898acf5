kd1s_testmux block bench

vsup vsup 0 {vdd}
rsup vsup vsupl 0.5
lsup vsupl vdda 1n
vlow low 0 0
vhigh high 0 {vdd}

* swept source and a fixed 0.45 v one, each through 50 ohm
vsweep sw 0 0.45
vfix fix 0 0.45 ac 1

* normal mode: vin swept, vtest parked
rin1 sw vin1 50
rts1 fix vts1 50
xnorm vin1 vts1 vs1 low vdda 0 kd1s_testmux
* eight samplers: 10 uA average draw, 0.4 pf of switch and cs load
isamp1 vs1 0 10u
xl1 vs1 0 cparasitic c=400f

* test mode: vtest swept, vin parked
rin2 fix vin2 50
rts2 sw vts2 50
xtest vin2 vts2 vs2 high vdda 0 kd1s_testmux
isamp2 vs2 0 10u
xl2 vs2 0 cparasitic c=400f

* on resistance at the sampler current
brn rn 0 v=(v(vin1)-v(vs1))/10u
brt rt 0 v=(v(vts2)-v(vs2))/10u

.save v(rn) v(rt) v(vs1) v(vs2)

.control
dc vsweep 0.1 0.8 0.01
meas dc r_max_ohm max v(rn)
meas dc r_test_ohm find v(rt) at=0.45
meas dc r_test_max_ohm max v(rt) from=0.35 to=0.55
meas dc r_test_full_max_ohm max v(rt)

* off isolation at 100 mhz: the parked source carries ac 1, so vs1 sees it
* through the off test switch and vs2 through the off input switch
ac lin 3 90meg 110meg
meas ac leak_test find vm(vs1) at=100meg
meas ac leak_input find vm(vs2) at=100meg
let iso_test_off_db = -20*log10(leak_test)
let iso_input_off_db = -20*log10(leak_input)
print iso_test_off_db iso_input_off_db
.endc

.end
