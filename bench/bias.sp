Dowsa bias start-up from a supply ramp

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdda 2

* CONVERTER LOADS
xbias vdda 0 ibop ibcmp vbp vbn vcm 0 vdda 0 vdda vdda dowsa_bias
vmeter ibop opdiode 0
xopdiode opdiode opdiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpdiode ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The ring pair's decoupling, 7.2 pF on each line, and the gates of its 60 starve devices of each kind
xdecn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdecp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
cgaten vbn 0 4p
cgatep vbp vdda 12p

* RING REFERENCE PROBES
* One starve device of each kind, a copy of its master, shows when the ring reference has settled.
vringn vdda ringn 0
xringn ringn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vringp ringp 0 0
xringp ringp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
save i(vmeter) i(vringn) i(vringp) v(vcm) v(vbn) v(vbp) v(vdda) i(vsupply)
tran 5n 15u

* SETTLING
meas tran ifinal find i(vmeter) at=15u
let error = abs(i(vmeter) / ifinal - 1)
meas tran tsettle when error=0.01 cross=last
meas tran iringn_final find i(vringn) at=15u
let error_ringn = abs(i(vringn) / iringn_final - 1)
meas tran tsettle_ringn when error_ringn=0.01 cross=last
meas tran iringp_final find i(vringp) at=15u
let error_ringp = abs(i(vringp) / iringp_final - 1)
meas tran tsettle_ringp when error_ringp=0.01 cross=last
let start_us = tsettle * 1e6
if tsettle_ringn > tsettle
  let start_us = tsettle_ringn * 1e6
end
if tsettle_ringp * 1e6 > start_us
  let start_us = tsettle_ringp * 1e6
end
let ibop_start_us = tsettle * 1e6
let ring_start_us = tsettle_ringn * 1e6
if tsettle_ringp > tsettle_ringn
  let ring_start_us = tsettle_ringp * 1e6
end
let ibop_ua = ifinal * 1e6
let ring_probe_n_ua = iringn_final * 1e6
let ring_probe_p_ua = iringp_final * 1e6

* LEVELS AND POWER
* The probes draw the ring reference from vdda, so their current is taken out of the bias power.
meas tran vcm_final find v(vcm) at=15u
meas tran vbn_final find v(vbn) at=15u
meas tran vbp_final find v(vbp) at=15u
meas tran isupply avg i(vsupply) from=14u to=15u
meas tran iprobes avg i(vringn) from=14u to=15u
meas tran iprobep avg i(vringp) from=14u to=15u
meas tran vsupply_final find v(vdda) at=15u
let power_uw = (-isupply - iprobes - iprobep) * vsupply_final * 1e6
print start_us ibop_start_us ring_start_us ibop_ua ring_probe_n_ua ring_probe_p_ua vcm_final vbn_final vbp_final power_uw
.endc
.end
