integrator loop gain in two frozen states

* one integrator with its own sources, phases held at dc
* ph and ps levels are 1 for high, 0 for low, scaled by vdd
.subckt frozen OTA_OUT INT
+ ph0=0 ph1=0 ph2=0 ph3=0 ph4=0 ph5=0 ph6=0 ph7=0
+ ps0=0 ps1=0 ps2=0 ps3=0 ps4=0 ps5=0 ps6=0 ps7=0
+ trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trimp0=0 trimp4=1

* supplies and references
vsupa supa 0 {vdd}
rsupa supa supa_l 0.5
lsupa supa_l VDDA 1n
vsupd supd 0 {vdd}
rsupd supd supd_l 0.5
lsupd supd_l VDDD 1n
vvref vref_src 0 {vref}
rvref vref_src vref_l 5
lvref vref_l VREF 1n
vvcm vcm_src 0 0.6
rvcm vcm_src VCM 50
vvth vth_src 0 0.6
rvth vth_src VTH 50
vvhalf vhalf_src 0 0.45
rvhalf vhalf_src VHALF 50
vvin vin_src 0 0.45
rvin vin_src VS 50
ibias 0 IBIAS 20u
rbias IBIAS 0 1meg
cbias IBIAS 0 1p

* phases
vph0 ph0_src 0 {ph0*vdd}
rph0 ph0_src PH0 50
vph1 ph1_src 0 {ph1*vdd}
rph1 ph1_src PH1 50
vph2 ph2_src 0 {ph2*vdd}
rph2 ph2_src PH2 50
vph3 ph3_src 0 {ph3*vdd}
rph3 ph3_src PH3 50
vph4 ph4_src 0 {ph4*vdd}
rph4 ph4_src PH4 50
vph5 ph5_src 0 {ph5*vdd}
rph5 ph5_src PH5 50
vph6 ph6_src 0 {ph6*vdd}
rph6 ph6_src PH6 50
vph7 ph7_src 0 {ph7*vdd}
rph7 ph7_src PH7 50
vps0 ps0_src 0 {ps0*vdd}
rps0 ps0_src PS0 50
vps1 ps1_src 0 {ps1*vdd}
rps1 ps1_src PS1 50
vps2 ps2_src 0 {ps2*vdd}
rps2 ps2_src PS2 50
vps3 ps3_src 0 {ps3*vdd}
rps3 ps3_src PS3 50
vps4 ps4_src 0 {ps4*vdd}
rps4 ps4_src PS4 50
vps5 ps5_src 0 {ps5*vdd}
rps5 ps5_src PS5 50
vps6 ps6_src 0 {ps6*vdd}
rps6 ps6_src PS6 50
vps7 ps7_src 0 {ps7*vdd}
rps7 ps7_src PS7 50

* trim code and its own p0 and p4
vtrimp0 trimp0_src 0 {trimp0*vdd}
rtrimp0 trimp0_src TRIMP0 50
vtrimp4 trimp4_src 0 {trimp4*vdd}
rtrimp4 trimp4_src TRIMP4 50
vtrim0 trim0_src 0 {trim0*vdd}
rtrim0 trim0_src TRIM0 50
vtrim1 trim1_src 0 {trim1*vdd}
rtrim1 trim1_src TRIM1 50
vtrim2 trim2_src 0 {trim2*vdd}
rtrim2 trim2_src TRIM2 50
vtrim3 trim3_src 0 {trim3*vdd}
rtrim3 trim3_src TRIM3 50
vtrim4 trim4_src 0 {trim4*vdd}
rtrim4 trim4_src TRIM4 50

* integrator
xota VCM SUM OTA_OUT IBIAS VDDA 0 kd1s_ota
xcf SUM INT cap_cmim w=16.27u l=16.27u
* holds the dc point only, since the capacitive integrator has none
rhold INT SUM 1meg

xtrim SUM VCM VHALF TRIMP0 TRIMP4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VDDD 0 kd1s_trim

* eight paths, each with its well junction as in kd1s_top
xpath0 VS SUM INT VTH VCM VREF PH0 PS0 D0 WELL0 VDDA VDDD 0 kd1s_path
xwell0 WELL0 VDDA 0 isolbox w=5.38u l=7.0u
xpath1 VS SUM INT VTH VCM VREF PH1 PS1 D1 WELL1 VDDA VDDD 0 kd1s_path
xwell1 WELL1 VDDA 0 isolbox w=5.38u l=7.0u
xpath2 VS SUM INT VTH VCM VREF PH2 PS2 D2 WELL2 VDDA VDDD 0 kd1s_path
xwell2 WELL2 VDDA 0 isolbox w=5.38u l=7.0u
xpath3 VS SUM INT VTH VCM VREF PH3 PS3 D3 WELL3 VDDA VDDD 0 kd1s_path
xwell3 WELL3 VDDA 0 isolbox w=5.38u l=7.0u
xpath4 VS SUM INT VTH VCM VREF PH4 PS4 D4 WELL4 VDDA VDDD 0 kd1s_path
xwell4 WELL4 VDDA 0 isolbox w=5.38u l=7.0u
xpath5 VS SUM INT VTH VCM VREF PH5 PS5 D5 WELL5 VDDA VDDD 0 kd1s_path
xwell5 WELL5 VDDA 0 isolbox w=5.38u l=7.0u
xpath6 VS SUM INT VTH VCM VREF PH6 PS6 D6 WELL6 VDDA VDDD 0 kd1s_path
xwell6 WELL6 VDDA 0 isolbox w=5.38u l=7.0u
xpath7 VS SUM INT VTH VCM VREF PH7 PS7 D7 WELL7 VDDA VDDD 0 kd1s_path
xwell7 WELL7 VDDA 0 isolbox w=5.38u l=7.0u

* flop load on every decision
xwd0 D0 0 cparasitic c=5f
xwd1 D1 0 cparasitic c=5f
xwd2 D2 0 cparasitic c=5f
xwd3 D3 0 cparasitic c=5f
xwd4 D4 0 cparasitic c=5f
xwd5 D5 0 cparasitic c=5f
xwd6 D6 0 cparasitic c=5f
xwd7 D7 0 cparasitic c=5f

* wires across the slices
xwsum SUM 0 cparasitic c=12f
xwint INT 0 cparasitic c=25f
xwvcm VCM 0 cparasitic c=20f
xwvth VTH 0 cparasitic c=20f
xwvs VS 0 cparasitic c=25f
xwvref VREF 0 cparasitic c=30f
.ends frozen

* speed state, just after p0 falls: paths 1 to 4 track, paths 0, 5, 6 and 7 transfer, trim code 0
xspeed ota_speed int_speed frozen
+ ph0=0 ph1=1 ph2=1 ph3=1 ph4=1 ph5=0 ph6=0 ph7=0
+ ps0=1 ps1=0 ps2=0 ps3=0 ps4=0 ps5=1 ps6=1 ps7=1
+ trim0=0 trim1=0 trim2=0 trim3=0 trim4=0

* margin state: path 0 has left sum and tracks again, three paths transfer, trim code 16
xmargin ota_margin int_margin frozen
+ ph0=1 ph1=1 ph2=1 ph3=1 ph4=1 ph5=0 ph6=0 ph7=0
+ ps0=0 ps1=0 ps2=0 ps3=0 ps4=0 ps5=1 ps6=1 ps7=1
+ trim0=0 trim1=0 trim2=0 trim3=0 trim4=1

* loop break at the ota output, middlebrook double injection
vzs int_speed ota_speed dc 0 ac 1
izs 0 int_speed dc 0 ac 0
vzm int_margin ota_margin dc 0 ac 1
izm 0 int_margin dc 0 ac 0

* the trim groups that are off leave floating plates, which stall the operating point without a shunt
.options rshunt=1e12

* a strobed latch has no unique dc point, so the nodesets steer it
* the done_bar prints below show whether each sum switch came out as intended
.nodeset v(xspeed.xpath0.out_int)=0 v(xspeed.xpath0.out_vth)=1 v(xspeed.d0)=0
.nodeset v(xspeed.xpath5.out_int)=0 v(xspeed.xpath5.out_vth)=1 v(xspeed.d5)=0
.nodeset v(xspeed.xpath6.out_int)=0 v(xspeed.xpath6.out_vth)=1 v(xspeed.d6)=0
.nodeset v(xspeed.xpath7.out_int)=0 v(xspeed.xpath7.out_vth)=1 v(xspeed.d7)=0
.nodeset v(xmargin.xpath5.out_int)=0 v(xmargin.xpath5.out_vth)=1 v(xmargin.d5)=0
.nodeset v(xmargin.xpath6.out_int)=0 v(xmargin.xpath6.out_vth)=1 v(xmargin.d6)=0
.nodeset v(xmargin.xpath7.out_int)=0 v(xmargin.xpath7.out_vth)=1 v(xmargin.d7)=0

.save v(ota_speed) v(int_speed) v(xspeed.sum) v(ota_margin) v(int_margin) v(xmargin.sum) i(vzs) i(vzm)
+ v(xspeed.xpath0.done_bar) v(xspeed.xpath1.done_bar) v(xmargin.xpath0.done_bar) v(xmargin.xpath5.done_bar)

.control
op
* state check: the sum switch is on (done_bar low) only in transferring paths
let speed_done0 = v(xspeed.xpath0.done_bar)
let speed_done1 = v(xspeed.xpath1.done_bar)
let margin_done0 = v(xmargin.xpath0.done_bar)
let margin_done5 = v(xmargin.xpath5.done_bar)
let speed_int = v(int_speed)
let margin_int = v(int_margin)
print speed_done0 speed_done1 margin_done0 margin_done5 speed_int margin_int

* voltage injection
ac dec 40 1meg 10g
let tv_speed = -v(ota_speed) / v(int_speed)
let tv_margin = -v(ota_margin) / v(int_margin)

* current injection
alter vzs acmag=0
alter vzm acmag=0
alter izs acmag=1
alter izm acmag=1
ac dec 40 1meg 10g
let ti_speed = i(vzs) / (1 - i(vzs))
let ti_margin = i(vzm) / (1 - i(vzm))
let t_speed = (ac1.tv_speed * ti_speed - 1) / (ac1.tv_speed + ti_speed + 2)
let t_margin = (ac1.tv_margin * ti_margin - 1) / (ac1.tv_margin + ti_margin + 2)
let mag_speed = mag(t_speed)
let mag_margin = mag(t_margin)
let phase_speed = 180 / pi * cph(t_speed)
let phase_margin = 180 / pi * cph(t_margin)
meas ac ugf_speed when mag_speed=1 fall=1
meas ac ugf_margin when mag_margin=1 fall=1
meas ac ph_speed find phase_speed at=ugf_speed
meas ac ph_margin find phase_margin at=ugf_margin

* feedback factor and load at 20 mhz, from the voltage injection
setplot ac1
let beta_s = mag(v(xspeed.sum) / v(int_speed))
let beta_m = mag(v(xmargin.sum) / v(int_margin))
let cl_s = imag(-i(vzs) / v(int_speed)) / (2 * pi * frequency)
let cl_m = imag(-i(vzm) / v(int_margin)) / (2 * pi * frequency)
meas ac beta_speed find beta_s at=20meg
meas ac beta_margin find beta_m at=20meg
meas ac cload_speed find cl_s at=20meg
meas ac cload_margin find cl_m at=20meg

let cload_speed_ff = cload_speed * 1e15
let cload_margin_ff = cload_margin * 1e15
let ugf_speed_mhz = ac2.ugf_speed / 1e6
let ugf_margin_mhz = ac2.ugf_margin / 1e6
let pm_speed_deg = 180 + ac2.ph_speed
let pm_margin_deg = 180 + ac2.ph_margin
print beta_speed beta_margin cload_speed_ff cload_margin_ff
print ugf_speed_mhz ugf_margin_mhz pm_speed_deg pm_margin_deg
let ugf_mhz = ugf_speed_mhz
let pm_deg = pm_speed_deg
print ugf_mhz pm_deg
let ugf_mhz = ugf_margin_mhz
let pm_deg = pm_margin_deg
print ugf_mhz pm_deg
.endc
.end
