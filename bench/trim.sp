Dowsa TRIM_VCO transfer, all 32 codes

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xbias vdda 0 ibop ibcmp vbp vbn vcm trim4 trim3 trim2 trim1 trim0 dowsa_bias
xopdiode ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpdiode ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RING BIAS LOAD
* The decoupling and the gate capacitance of both rings' starve devices (about 4 and 12 pF)
xdecn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdecp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cgaten vbn 0 4p
cgatep vbp vdda 12p

* CURRENT PROBE
* A copy of the NMOS master with its drain held near the ring's starve drains
vprobe probe 0 0.6
xcopy probe vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE SEQUENCE
* Code k is held in slot k for 0.5 us after a 3 us start, so bit j rises after 2^j slots and toggles every 2^j.
.param hold=0.5u start=3u
vtrim0 trim0 0 pulse(0 {vdd} {start+hold} 2n 2n {hold-2n} {2*hold})
vtrim1 trim1 0 pulse(0 {vdd} {start+2*hold} 2n 2n {2*hold-2n} {4*hold})
vtrim2 trim2 0 pulse(0 {vdd} {start+4*hold} 2n 2n {4*hold-2n} {8*hold})
vtrim3 trim3 0 pulse(0 {vdd} {start+8*hold} 2n 2n {8*hold-2n} {16*hold})
vtrim4 trim4 0 pulse(0 {vdd} {start+16*hold} 2n 2n {16*hold-2n} {32*hold})

.control
save i(vprobe) v(vbn) v(trim0) v(trim4)
tran 2n 19u 0 2n

* CURRENT AT EACH CODE
* The mean over the last 0.1 us of each slot; bits change at the start of a slot
let codes = vector(32)
let current = vector(32)
let k = 0
while k < 32
  let slot_end = 3u + (k + 1) * 0.5u - 5n
  let slot_from = slot_end - 0.1u
  meas tran islot avg i(vprobe) from=$&slot_from to=$&slot_end
  let current[k] = -islot
  let k = k + 1
end

* DEVIATION FROM (16 + code) / 27
* Each code's current is compared with the rule scaled at the typical code 11
let worst = 0
let monotonic = 1
let k = 0
while k < 32
  let ideal = current[11] * (16 + k) / 27
  let deviation = abs(current[k] / ideal - 1) * 100
  if deviation > worst
    let worst = deviation
  end
  if k > 0
    if current[k] <= current[k - 1]
      let monotonic = 0
    end
  end
  let k = k + 1
end
let trim_vco_dev_pct = worst
let trim_vco_monotonic = monotonic
let i_code0_ua = current[0] * 1e6
let i_code11_ua = current[11] * 1e6
let i_code31_ua = current[31] * 1e6
let ratio_31_0 = current[31] / current[0]
print trim_vco_dev_pct trim_vco_monotonic i_code0_ua i_code11_ua i_code31_ua ratio_31_0
let k = 0
while k < 32
  let microamps = current[k] * 1e6
  echo "code $&k: $&microamps uA"
  let k = k + 1
end
.endc
.end
