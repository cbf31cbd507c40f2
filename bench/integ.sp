Dowsa op-amp loop gain in the integrator, Tian's method

.include "$ROOT/cir/dowsa_frontend.sp"

* The differential loop is probed at the pins of dowsa_opamp. The CMFB loop closes inside the
* cell, so a second copy built from dowsa_opamp_core, with the sense inputs on their own pins,
* is probed between its output stage and all that the outputs drive, sense resistors included.
* Each loop is built twice, with C_int at TRIM_LC code 0 and at code 31, and the worse margin counts.

.subckt integrator loadp loadn drvp drvn inp inn trim vdda
xcint inp inn loadp loadn trim trim trim trim trim vdda 0 dowsa_cint
vmid mid 0 {vdd/2}
xrsp mid sump 0 sky130_fd_pr__res_high_po w=1 l=1.91
xrsn mid sumn 0 sky130_fd_pr__res_high_po w=1 l=1.91
xrinp sump inp 0 sky130_fd_pr__res_high_po w=1 l=26.54
xrinn sumn inn 0 sky130_fd_pr__res_high_po w=1 l=26.54
xrfbp inp fbp 0 sky130_fd_pr__res_high_po w=1 l=93.66
xrfbn inn fbn 0 sky130_fd_pr__res_high_po w=1 l=93.66
rdrvp fbp high 300
rdrvn fbn 0 300
vhigh high 0 {vdd}
ccmpp loadp 0 40f
ccmpn loadn 0 40f
* Each driver pushes 29 uA into its summing node, which no resistor across C_int can carry
* near balance, so a servo with a 0.16 Hz pole closes the DC loop differentially.
eservo error 0 drvp drvn 1
rservo error slow 1g
cservo slow 0 1n
gservop inp 0 slow 0 1m
gservon 0 inn slow 0 1m
.ends integrator

* SUPPLIES AND BIAS AT TRIM_VCO CODE 01011
vdda vdda 0 {vdd}
vamp vamp 0 {vdd}

* TRIM_LC CODE 0
xbiasd0 vdda 0 ibop0 ibcmp0 vbp0 vbn0 vcm0 0 vdda 0 vdda vdda dowsa_bias
xcmpref0 ibcmp0 ibcmp0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp0 inp0 inn0 drvp0 drvn0 vcm0 ibop0 vamp 0 dowsa_opamp
vprobep0 loadp0 drvp0 dc 0 ac 0
vproben0 loadn0 drvn0 dc 0 ac 0
iprobep0 0 loadp0 dc 0 ac 0
iproben0 0 loadn0 dc 0 ac 0
xload0 loadp0 loadn0 drvp0 drvn0 inp0 inn0 0 vdda integrator
xbiasc0 vdda 0 ibopc0 ibcmpc0 vbpc0 vbnc0 vcmc0 0 vdda 0 vdda vdda dowsa_bias
xcmprefc0 ibcmpc0 ibcmpc0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampc0 inpc0 innc0 drvpc0 drvnc0 loadpc0 loadnc0 vcmc0 ibopc0 vdda 0 dowsa_opamp_core
vprobepc0 loadpc0 drvpc0 dc 0 ac 0
vprobenc0 loadnc0 drvnc0 dc 0 ac 0
iprobepc0 0 loadpc0 dc 0 ac 0
iprobenc0 0 loadnc0 dc 0 ac 0
xloadc0 loadpc0 loadnc0 drvpc0 drvnc0 inpc0 innc0 0 vdda integrator

* TRIM_LC CODE 31
xbiasd31 vdda 0 ibop31 ibcmp31 vbp31 vbn31 vcm31 0 vdda 0 vdda vdda dowsa_bias
xcmpref31 ibcmp31 ibcmp31 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp31 inp31 inn31 drvp31 drvn31 vcm31 ibop31 vamp 0 dowsa_opamp
vprobep31 loadp31 drvp31 dc 0 ac 0
vproben31 loadn31 drvn31 dc 0 ac 0
iprobep31 0 loadp31 dc 0 ac 0
iproben31 0 loadn31 dc 0 ac 0
xload31 loadp31 loadn31 drvp31 drvn31 inp31 inn31 vdda vdda integrator
xbiasc31 vdda 0 ibopc31 ibcmpc31 vbpc31 vbnc31 vcmc31 0 vdda 0 vdda vdda dowsa_bias
xcmprefc31 ibcmpc31 ibcmpc31 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampc31 inpc31 innc31 drvpc31 drvnc31 loadpc31 loadnc31 vcmc31 ibopc31 vdda 0 dowsa_opamp_core
vprobepc31 loadpc31 drvpc31 dc 0 ac 0
vprobenc31 loadnc31 drvnc31 dc 0 ac 0
iprobepc31 0 loadpc31 dc 0 ac 0
iprobenc31 0 loadnc31 dc 0 ac 0
xloadc31 loadpc31 loadnc31 drvpc31 drvnc31 inpc31 innc31 vdda vdda integrator

.control
save v(drvp0) v(drvn0) v(inp0) v(inn0) v(vcm0) v(vamp) i(vamp) v(loadp0) v(loadn0) i(vprobep0) i(vproben0)
+ v(drvp31) v(drvn31) v(loadp31) v(loadn31) i(vprobep31) i(vproben31)
+ v(drvpc0) v(drvnc0) v(loadpc0) v(loadnc0) i(vprobepc0) i(vprobenc0)
+ v(drvpc31) v(drvnc31) v(loadpc31) v(loadnc31) i(vprobepc31) i(vprobenc31)
op
let power = -1000*i(vamp)*v(vamp)/2
let outcm = (v(drvp0) + v(drvn0))/2
let cmerror = 1000*(outcm - v(vcm0))
echo "opamp_power_mw = $&power"
echo "out_cm_v = $&outcm"
echo "out_cm_error_mv = $&cmerror"

* voltage then current injection, differential, both codes at once
alter @vprobep0[acmag] = 1
alter @vproben0[acmag] = 1
alter @vproben0[acphase] = 180
alter @vprobep31[acmag] = 1
alter @vproben31[acmag] = 1
alter @vproben31[acphase] = 180
ac dec 20 10 20g
alter @vprobep0[acmag] = 0
alter @vproben0[acmag] = 0
alter @vprobep31[acmag] = 0
alter @vproben31[acmag] = 0
alter @iprobep0[acmag] = 1
alter @iproben0[acmag] = 1
alter @iproben0[acphase] = 180
alter @iprobep31[acmag] = 1
alter @iproben31[acmag] = 1
alter @iproben31[acphase] = 180
ac dec 20 10 20g

* voltage then current injection, common mode
alter @iprobep0[acmag] = 0
alter @iproben0[acmag] = 0
alter @iprobep31[acmag] = 0
alter @iproben31[acmag] = 0
alter @vprobepc0[acmag] = 1
alter @vprobenc0[acmag] = 1
alter @vprobepc31[acmag] = 1
alter @vprobenc31[acmag] = 1
ac dec 20 10 20g
alter @vprobepc0[acmag] = 0
alter @vprobenc0[acmag] = 0
alter @vprobepc31[acmag] = 0
alter @vprobenc31[acmag] = 0
alter @iprobepc0[acmag] = 1
alter @iprobenc0[acmag] = 1
alter @iprobepc31[acmag] = 1
alter @iprobenc31[acmag] = 1
ac dec 20 10 20g

* LOOP GAINS
* T = (Tv Ti - 1)/(Tv + Ti + 2), from the voltage ratio Tv and current ratio Ti at the probe
let tv = -(ac1.v(drvp0) - ac1.v(drvn0))/(ac1.v(loadp0) - ac1.v(loadn0))
let idm = (ac2.i(vprobep0) - ac2.i(vproben0))/2
let ti = idm/(1 - idm)
let tdm0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac3.v(drvpc0) + ac3.v(drvnc0))/(ac3.v(loadpc0) + ac3.v(loadnc0))
let icm = (ac4.i(vprobepc0) + ac4.i(vprobenc0))/2
let ti = icm/(1 - icm)
let tcm0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac1.v(drvp31) - ac1.v(drvn31))/(ac1.v(loadp31) - ac1.v(loadn31))
let idm = (ac2.i(vprobep31) - ac2.i(vproben31))/2
let ti = idm/(1 - idm)
let tdm31 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac3.v(drvpc31) + ac3.v(drvnc31))/(ac3.v(loadpc31) + ac3.v(loadnc31))
let icm = (ac4.i(vprobepc31) + ac4.i(vprobenc31))/2
let ti = icm/(1 - icm)
let tcm31 = (tv*ti - 1)/(tv + ti + 2)

* OPEN-CIRCUIT GAIN
* The output current differs between the two differential runs, which gives A apart from
* the output impedance.
let vo1 = ac1.v(drvp0) - ac1.v(drvn0)
let vo2 = ac2.v(drvp0) - ac2.v(drvn0)
let vi1 = ac1.v(inp0) - ac1.v(inn0)
let vi2 = ac2.v(inp0) - ac2.v(inn0)
let io1 = ac1.i(vprobep0) - ac1.i(vproben0)
let io2 = ac2.i(vprobep0) - ac2.i(vproben0)
let gain = db((vo1*io2 - vo2*io1)/(vi1*io2 - vi2*io1))

* MEASUREMENTS
let loop_dm_db0 = db(tdm0)
let loop_cm_db0 = db(tcm0)
let phase_dm0 = 180/pi*cph(tdm0)
let phase_cm0 = 180/pi*cph(tcm0)
meas ac crossing_dm0_hz when loop_dm_db0=0 fall=last
meas ac crossing_cm0_hz when loop_cm_db0=0 fall=last
meas ac phase_dm0_deg find phase_dm0 at=crossing_dm0_hz
meas ac phase_cm0_deg find phase_cm0 at=crossing_cm0_hz
let pm_dm0 = 180 + phase_dm0_deg - 360*floor((360 + phase_dm0_deg)/360)
let pm_cm0 = 180 + phase_cm0_deg - 360*floor((360 + phase_cm0_deg)/360)
echo "pm_dm_code0_deg = $&pm_dm0"
echo "pm_cm_code0_deg = $&pm_cm0"
let loop_dm_db31 = db(tdm31)
let loop_cm_db31 = db(tcm31)
let phase_dm31 = 180/pi*cph(tdm31)
let phase_cm31 = 180/pi*cph(tcm31)
meas ac crossing_dm31_hz when loop_dm_db31=0 fall=last
meas ac crossing_cm31_hz when loop_cm_db31=0 fall=last
meas ac phase_dm31_deg find phase_dm31 at=crossing_dm31_hz
meas ac phase_cm31_deg find phase_cm31 at=crossing_cm31_hz
let pm_dm31 = 180 + phase_dm31_deg - 360*floor((360 + phase_dm31_deg)/360)
let pm_cm31 = 180 + phase_cm31_deg - 360*floor((360 + phase_cm31_deg)/360)
echo "pm_dm_code31_deg = $&pm_dm31"
echo "pm_cm_code31_deg = $&pm_cm31"
meas ac dc_gain_db find gain at=100
meas ac gain_10mhz_db find gain at=10e6
let gbw = 10*10^(gain_10mhz_db/20)

* WORSE CODE
let pm_dm = pm_dm0
if pm_dm31 < pm_dm0
  let pm_dm = pm_dm31
end
let pm_cm = pm_cm0
if pm_cm31 < pm_cm0
  let pm_cm = pm_cm31
end
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "gbw_mhz = $&gbw"
.endc

.end
