Dowsa bias start-up from a supply ramp

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdda 2

* CONVERTER LOADS
xbias vdda 0 ibop ibcmp vbp vbn vcm 0 vdda 0 vdda vdda dowsa_bias
vmeter ibop opdiode 0
xopdiode opdiode opdiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpdiode ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstarven vbn 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xstarvep vbp vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.control
save i(vmeter) v(vcm) v(vbn) v(vbp) v(vdda) i(vsupply)
tran 5n 15u
meas tran ifinal find i(vmeter) at=15u
let error = abs(i(vmeter) / ifinal - 1)
meas tran tsettle when error=0.01 cross=last
let start_us = tsettle * 1e6
let ibop_ua = ifinal * 1e6
meas tran vcm_final find v(vcm) at=15u
meas tran vbn_final find v(vbn) at=15u
meas tran vbp_final find v(vbp) at=15u
meas tran isupply avg i(vsupply) from=14u to=15u
meas tran vsupply_final find v(vdda) at=15u
let power_uw = -isupply * vsupply_final * 1e6
print start_us ibop_ua vcm_final vbn_final vbp_final power_uw
.endc
.end
