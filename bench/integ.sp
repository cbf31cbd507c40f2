Dowsa op-amp loop gain in the integrator, Tian's method

* The differential loop is probed at the pins of dowsa_opamp. The CMFB loop closes inside the
* cell, so a second copy built from dowsa_opamp_core, with the sense inputs on their own pins,
* is probed between its output stage and all that the outputs drive, sense resistors included.

.subckt integrator loadp loadn drvp drvn inp inn
xcintp loadn inp sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
xcintn loadp inn sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9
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

* SUPPLIES
vdda vdda 0 {vdd}
vamp vamp 0 {vdd}

* BIAS AT TRIM CODE 01011
xbias vdda 0 ibop ibcmp vbp vbn vcm 0 vdda 0 vdda vdda dowsa_bias
xcmpref ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiascm vdda 0 ibopcm ibcmpcm vbpcm vbncm vcmcm 0 vdda 0 vdda vdda dowsa_bias
xcmprefcm ibcmpcm ibcmpcm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIFFERENTIAL LOOP
xamp inp inn drvp drvn vcm ibop vamp 0 dowsa_opamp
vprobep loadp drvp dc 0 ac 0
vproben loadn drvn dc 0 ac 0
iprobep 0 loadp dc 0 ac 0
iproben 0 loadn dc 0 ac 0
xload loadp loadn drvp drvn inp inn integrator

* COMMON-MODE LOOP
xampcm inpcm inncm drvpcm drvncm loadpcm loadncm vcmcm ibopcm vdda 0 dowsa_opamp_core
vprobepcm loadpcm drvpcm dc 0 ac 0
vprobencm loadncm drvncm dc 0 ac 0
iprobepcm 0 loadpcm dc 0 ac 0
iprobencm 0 loadncm dc 0 ac 0
xloadcm loadpcm loadncm drvpcm drvncm inpcm inncm integrator

.control
save v(drvp) v(drvn) v(inp) v(inn) v(vcm) v(vamp) i(vamp) v(loadp) v(loadn) i(vprobep) i(vproben)
+ v(drvpcm) v(drvncm) v(loadpcm) v(loadncm) i(vprobepcm) i(vprobencm)
op
let power = -1000*i(vamp)*v(vamp)
let outcm = (v(drvp) + v(drvn))/2
let cmerror = 1000*(outcm - v(vcm))
echo "opamp_power_mw = $&power"
echo "out_cm_v = $&outcm"
echo "out_cm_error_mv = $&cmerror"

* voltage then current injection, differential on the first copy
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 20 10 20g
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 20 10 20g

* voltage then current injection, common mode on the second copy
alter @vprobepcm[acmag] = 1
alter @vprobencm[acmag] = 1
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
ac dec 20 10 20g
alter @vprobepcm[acmag] = 0
alter @vprobencm[acmag] = 0
alter @iprobepcm[acmag] = 1
alter @iprobencm[acmag] = 1
ac dec 20 10 20g

* LOOP GAINS
* T = (Tv Ti - 1)/(Tv + Ti + 2), from the voltage ratio Tv and current ratio Ti at the probe
let tv = -(ac1.v(drvp) - ac1.v(drvn))/(ac1.v(loadp) - ac1.v(loadn))
let idm = (ac2.i(vprobep) - ac2.i(vproben))/2
let ti = idm/(1 - idm)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac3.v(drvpcm) + ac3.v(drvncm))/(ac3.v(loadpcm) + ac3.v(loadncm))
let icm = (ac4.i(vprobepcm) + ac4.i(vprobencm))/2
let ti = icm/(1 - icm)
let tcm = (tv*ti - 1)/(tv + ti + 2)

* OPEN-CIRCUIT GAIN
* The output current differs between the two differential runs, which gives A apart from
* the output impedance.
let vo1 = ac1.v(drvp) - ac1.v(drvn)
let vo2 = ac2.v(drvp) - ac2.v(drvn)
let vi1 = ac1.v(inp) - ac1.v(inn)
let vi2 = ac2.v(inp) - ac2.v(inn)
let io1 = ac1.i(vprobep) - ac1.i(vproben)
let io2 = ac2.i(vprobep) - ac2.i(vproben)
let gain = db((vo1*io2 - vo2*io1)/(vi1*io2 - vi2*io1))

* MEASUREMENTS
let loop_dm_db = db(tdm)
let loop_cm_db = db(tcm)
let phase_dm = 180/pi*cph(tdm)
let phase_cm = 180/pi*cph(tcm)
meas ac crossing_dm_hz when loop_dm_db=0 fall=last
meas ac crossing_cm_hz when loop_cm_db=0 fall=last
meas ac phase_dm_deg find phase_dm at=crossing_dm_hz
meas ac phase_cm_deg find phase_cm at=crossing_cm_hz
meas ac dc_gain_db find gain at=100
meas ac gain_10mhz_db find gain at=10e6
let pm_dm = 180 + phase_dm_deg - 360*floor((360 + phase_dm_deg)/360)
let pm_cm = 180 + phase_cm_deg - 360*floor((360 + phase_cm_deg)/360)
let gbw = 10*10^(gain_10mhz_db/20)
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "gbw_mhz = $&gbw"
.endc

.end
