Dowsa comparator thresholds and delay, driven as the integrator drives it

* BIAS
vdda vdda 0 {vdd}
xbias vdda 0 ibop ibcmp vbp vbn vcm 0 vdda 0 vdda vdda dowsa_bias
xopdiode ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR
* The inputs follow a slow ramp for the thresholds, then ramps at the integrator's own slope for the delay.
* The op-amp outputs drive it, so the source impedance is small.
xcmp inp inn ctlp ctln fbp fbn ibcmp vdda 0 dowsa_cmp
bdiff diff 0 v = pwl(time, 0, -{swing}, {slow}, {swing}, {2*slow}, -{swing},
+ {2*slow + settle}, -{swing}, {2*slow + settle + 2*swing/slope}, {swing},
+ {2*slow + 2*settle + 2*swing/slope}, {swing}, {2*slow + 2*settle + 4*swing/slope}, -{swing})
bsrcp srcp 0 v = {vdd/2} + 0.5*v(diff)
bsrcn srcn 0 v = {vdd/2} - 0.5*v(diff)
rsrcp srcp inp 100
rsrcn srcn inn 100

* LOADS
* R_fb to the summing nodes, and the ring pair's two switch drivers on each control line
xrfbp fbp sump 0 sky130_fd_pr__res_high_po w=1 l=93.6
xrfbn fbn sumn 0 sky130_fd_pr__res_high_po w=1 l=93.6
vsump sump 0 {vdd/2}
vsumn sumn 0 {vdd/2}
cwctlp ctlp 0 70f
cwctln ctln 0 70f

.ic v(ctlp)=0 v(ctln)={vdd} v(fbp)={vdd} v(fbn)=0

.save v(diff) v(ctlp) v(ctln) v(fbp) v(fbn)
.tran 20p {2*slow + 2*settle + 4*swing/slope + 2n}

.control
run
wrdata cmp.txt v(diff) v(ctlp) v(ctln) v(fbp) v(fbn)
.endc
.end
