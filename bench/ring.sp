Dowsa ring pair alone, trimmed to 33 states a clock

* BIAS FIXTURE
* The bias block's ring masters as kit diodes. The current steps as TRIM_VCO steps the bias block's legs,
* (16 + code) / 27 of base. base is near the block's current at code 11, which is 29.9 to 33.2 uA over the corners.
.param base=30u code=11 level=1
vsupply vdda 0 {vdd}
ibias vdda vbn {base * (16 + code) / 27}
xmaster vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmaster vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* LEVEL CONTROL
* level 1 puts ring P at the high level and ring N at the low one, level 0 the other way round
vctlp srcp 0 pulse({vdd * (1 - level)} {vdd * level} 0.5n 100p 100p 1 2)
vctln srcn 0 pulse({vdd * level} {vdd * (1 - level)} 0.5n 100p 100p 1 2)
rctlp srcp ctlp 300
rctln srcn ctln 300

xpair ctlp ctln vbp vbn vm
+ tapp14 tapp13 tapp12 tapp11 tapp10 tapp9 tapp8 tapp7 tapp6 tapp5 tapp4 tapp3 tapp2 tapp1 tapp0
+ tapn14 tapn13 tapn12 tapn11 tapn10 tapn9 tapn8 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0
+ vdda 0 vdda 0 vdda 0 dowsa_vco_pair

* LOADS
* Each tap carries 15 fF of wire to its sampler and the 3.9 fF that a clocked SAFF adds on average
cwctlp ctlp 0 30f
cwctln ctln 0 30f
cwvbp vbp 0 20f
cwvbn vbn 0 20f
cwvm vm 0 25f
cwp0 tapp0 0 15f
cwp1 tapp1 0 15f
cwp2 tapp2 0 15f
cwp3 tapp3 0 15f
cwp4 tapp4 0 15f
cwp5 tapp5 0 15f
cwp6 tapp6 0 15f
cwp7 tapp7 0 15f
cwp8 tapp8 0 15f
cwp9 tapp9 0 15f
cwp10 tapp10 0 15f
cwp11 tapp11 0 15f
cwp12 tapp12 0 15f
cwp13 tapp13 0 15f
cwp14 tapp14 0 15f
cwn0 tapn0 0 15f
cwn1 tapn1 0 15f
cwn2 tapn2 0 15f
cwn3 tapn3 0 15f
cwn4 tapn4 0 15f
cwn5 tapn5 0 15f
cwn6 tapn6 0 15f
cwn7 tapn7 0 15f
cwn8 tapn8 0 15f
cwn9 tapn9 0 15f
cwn10 tapn10 0 15f
cwn11 tapn11 0 15f
cwn12 tapn12 0 15f
cwn13 tapn13 0 15f
cwn14 tapn14 0 15f
csp0 tapp0 0 3.9f
csp1 tapp1 0 3.9f
csp2 tapp2 0 3.9f
csp3 tapp3 0 3.9f
csp4 tapp4 0 3.9f
csp5 tapp5 0 3.9f
csp6 tapp6 0 3.9f
csp7 tapp7 0 3.9f
csp8 tapp8 0 3.9f
csp9 tapp9 0 3.9f
csp10 tapp10 0 3.9f
csp11 tapp11 0 3.9f
csp12 tapp12 0 3.9f
csp13 tapp13 0 3.9f
csp14 tapp14 0 3.9f
csn0 tapn0 0 3.9f
csn1 tapn1 0 3.9f
csn2 tapn2 0 3.9f
csn3 tapn3 0 3.9f
csn4 tapn4 0 3.9f
csn5 tapn5 0 3.9f
csn6 tapn6 0 3.9f
csn7 tapn7 0 3.9f
csn8 tapn8 0 3.9f
csn9 tapn9 0 3.9f
csn10 tapn10 0 3.9f
csn11 tapn11 0 3.9f
csn12 tapn12 0 3.9f
csn13 tapn13 0 3.9f
csn14 tapn14 0 3.9f

* START
* The pair has no stable operating point, so each ring starts one defect away from a valid state
.ic v(tapp0)=0 v(tapp1)={vdd} v(tapp2)=0 v(tapp3)={vdd} v(tapp4)=0 v(tapp5)={vdd} v(tapp6)=0 v(tapp7)={vdd}
.ic v(tapp8)=0 v(tapp9)={vdd} v(tapp10)=0 v(tapp11)={vdd} v(tapp12)=0 v(tapp13)={vdd} v(tapp14)={vdd} v(tapn0)=0
.ic v(tapn1)={vdd} v(tapn2)=0 v(tapn3)={vdd} v(tapn4)=0 v(tapn5)={vdd} v(tapn6)=0 v(tapn7)={vdd} v(tapn8)=0
.ic v(tapn9)={vdd} v(tapn10)=0 v(tapn11)={vdd} v(tapn12)=0 v(tapn13)={vdd} v(tapn14)={vdd}

.control
set num_threads=1
save v(tapp0) v(tapn0) v(vdda)
let fclk = 160e6
let target = 1.1 * fclk
let warm = 15n

* TRIM SEARCH
* The calibration keeps the code whose f_low + f_high is nearest 1.1 fclk, counting up from code 0. Each run
* predicts the next code from the current needed, so a few codes bracket the target.
* Every vector that outlives a run is made here, before the first run, because a vector first made after a run
* belongs to that run's plot and is gone once the next run starts.
let lo = -1
let hi = 32
let trial = 16
let guess = 34e6
let sum = 0
let sum_lo = 0
let sum_hi = 0
let high_lo = 0
let high_hi = 0
let low_lo = 0
let low_hi = 0
let code = 0
let high = 0
let low = 0
let next = 0
let f_high_ratio = 0
let f_low_ratio = 0
let sum_ratio = 0
let trim_code = 0
while hi - lo > 1
  alterparam code = $&trial
  reset
  let stop = warm + 10 / guess
  tran 0.1n $&stop
  let vth = v(vdda)[0] / 2
  meas tran span_p trig v(tapp0) val=$&vth td=$&warm rise=1 targ v(tapp0) val=$&vth td=$&warm rise=9
  meas tran span_n trig v(tapn0) val=$&vth td=$&warm rise=1 targ v(tapn0) val=$&vth td=$&warm rise=9
  let f_p = 8 / span_p
  let f_n = 8 / span_n
  let sum = f_p + f_n
  if sum >= target
    let hi = trial
    let sum_hi = sum
    let high_hi = f_p
    let low_hi = f_n
  else
    let lo = trial
    let sum_lo = sum
    let high_lo = f_p
    let low_lo = f_n
  end
  let guess = 0.9 * f_n
  let next = floor((16 + trial) * target / sum - 16 + 0.5)
  if next <= lo
    let next = lo + 1
  end
  if next >= hi
    let next = hi - 1
  end
  let guess = guess * (16 + next) / (16 + trial)
  let trial = next
end

let code = hi
let sum = sum_hi
let high = high_hi
let low = low_hi
if hi > 31
  let code = lo
  let sum = sum_lo
  let high = high_lo
  let low = low_lo
else
  if lo >= 0
    if abs(sum_lo - target) < abs(sum_hi - target)
      let code = lo
      let sum = sum_lo
      let high = high_lo
      let low = low_lo
    end
  end
end

* OTHER LEVELS
* The kept code again with ring N high and ring P low
alterparam level = 0
alterparam code = $&code
reset
let stop = warm + 10 / (0.9 * low)
tran 0.1n $&stop
let vth = v(vdda)[0] / 2
meas tran span_p trig v(tapp0) val=$&vth td=$&warm rise=1 targ v(tapp0) val=$&vth td=$&warm rise=9
meas tran span_n trig v(tapn0) val=$&vth td=$&warm rise=1 targ v(tapn0) val=$&vth td=$&warm rise=9
let f_p = 8 / span_p
let f_n = 8 / span_n

* RESULTS
* The faster high ring and the slower low ring of the two
let f_high_ratio = high / fclk
if f_n > high
  let f_high_ratio = f_n / fclk
end
let f_low_ratio = low / fclk
if f_p < low
  let f_low_ratio = f_p / fclk
end
let sum_ratio = sum / fclk
let trim_code = code
print trim_code sum_ratio f_high_ratio f_low_ratio
.endc
.end
