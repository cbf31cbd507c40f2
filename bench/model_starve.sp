Dowsa ring starve devices: current noise in the band, with and without the bias lines

* BIAS
vdda vdda 0 dc {vdd} ac 0
vc4 c4 0 {vdd*vco4}
vc3 c3 0 {vdd*vco3}
vc2 c2 0 {vdd*vco2}
vc1 c1 0 {vdd*vco1}
vc0 c0 0 {vdd*vco0}
xbias vdda 0 ibop ibcmp vbp vbn vcm c4 c3 c2 c1 c0 dowsa_bias
xopdiode ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpref ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwvbn vbn 0 20f
cwvbp vbp 0 20f
* The ring pair's decoupling on each bias line
xdcn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdcp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* GATE LOADS OF THE PAIR
* One ring at the high level and one at the low level, as the PWM holds them, so each line carries 30 fixed,
* 15 conducting and 15 clamped switched gates, and the replica stage one fixed and one clamped. The sensed
* devices below take two of the fixed places and one conducting switched place. A clamped leg has its drain
* and source on its rail.
vldn ldn 0 0.5
vldp ldp 0 {vdd - 0.5}
xlnfixed ldn vbn 0 0 sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 m=29
xlnon ldn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=14
xlnoff 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xlpfixed ldp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=22.8 l=1 ad=6.612 as=6.612 pd=46.18 ps=46.18 m=29
xlpon ldp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=14
xlpoff vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=16
vref ref 0 dc 0 ac 1
rref ref 0 1k noisy=0

* Copies of vbn and vbp without their noise, filtered at 0.16 Hz
evbn vbnq 0 vbn 0 1
rvbn vbnq vbnc 1 noisy=0
cvbn vbnc 0 1
evbp vbpq 0 vbp 0 1
rvbp vbpq vbpc 1 noisy=0
cvbp vbpc 0 1

* STARVE DEVICES OF ONE STAGE
* Low level: the fixed device alone; high level: fixed and switched in parallel. Drains held where a
* conducting stage keeps them, each current sensed by a noiseless transresistance.
vdn dn 0 0.5
vdp dp 0 {vdd - 0.5}
xnlow dn vbn snlow 0 sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
vsnlow snlow 0 0
xnhigh1 dn vbn snhigh 0 sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xnhigh2 dn vbn snhigh 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsnhigh snhigh 0 0
xnlowc dn vbnc snlowc 0 sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
vsnlowc snlowc 0 0
xnhighc1 dn vbnc snhighc 0 sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xnhighc2 dn vbnc snhighc 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsnhighc snhighc 0 0
xplow dp vbp splow vdda sky130_fd_pr__pfet_01v8 w=22.8 l=1 ad=6.612 as=6.612 pd=46.18 ps=46.18
vsplow vdda splow 0
xphigh1 dp vbp sphigh vdda sky130_fd_pr__pfet_01v8 w=22.8 l=1 ad=6.612 as=6.612 pd=46.18 ps=46.18
xphigh2 dp vbp sphigh vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
vsphigh vdda sphigh 0
xplowc dp vbpc splowc vdda sky130_fd_pr__pfet_01v8 w=22.8 l=1 ad=6.612 as=6.612 pd=46.18 ps=46.18
vsplowc vdda splowc 0
xphighc1 dp vbpc sphighc vdda sky130_fd_pr__pfet_01v8 w=22.8 l=1 ad=6.612 as=6.612 pd=46.18 ps=46.18
xphighc2 dp vbpc sphighc vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
vsphighc vdda sphighc 0
hnlow onlow 0 vsnlow 1
hnhigh onhigh 0 vsnhigh 1
hnlowc onlowc 0 vsnlowc 1
hnhighc onhighc 0 vsnhighc 1
hplow oplow 0 vsplow 1
hphigh ophigh 0 vsphigh 1
hplowc oplowc 0 vsplowc 1
hphighc ophighc 0 vsphighc 1

.control
op
let n_low_ua = i(vsnlow) * 1e6
let n_high_ua = i(vsnhigh) * 1e6
let p_low_ua = i(vsplow) * 1e6
let p_high_ua = i(vsphigh) * 1e6
print n_low_ua n_high_ua p_low_ua p_high_ua
noise v(onlow) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "n_low_noise_na = $&scaled"
noise v(onlow) vref dec 10 1e3 10e6
setplot previous
let at1 = onoise_spectrum[30] * 1e12
let at10 = onoise_spectrum[40] * 1e12
echo "n_low_1mhz_pa = $&at1"
echo "n_low_10mhz_pa = $&at10"
noise v(onlowc) vref dec 10 1e3 10e6
setplot previous
let at1 = onoise_spectrum[30] * 1e12
let at10 = onoise_spectrum[40] * 1e12
echo "n_low_own_1mhz_pa = $&at1"
echo "n_low_own_10mhz_pa = $&at10"
noise v(onhigh) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "n_high_noise_na = $&scaled"
noise v(onlowc) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "n_low_own_noise_na = $&scaled"
noise v(onhighc) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "n_high_own_noise_na = $&scaled"
noise v(oplow) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "p_low_noise_na = $&scaled"
noise v(ophigh) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "p_high_noise_na = $&scaled"
noise v(oplowc) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "p_low_own_noise_na = $&scaled"
noise v(ophighc) vref dec 10 1e3 2e6
let scaled = onoise_total * 1e9
echo "p_high_own_noise_na = $&scaled"
.endc
.end
