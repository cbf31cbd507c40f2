Dowsa front-end noise referred to the input, the source resistors noiseless

* BIAS
vdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
vt4 t4 0 {vdd*lc4}
vt3 t3 0 {vdd*lc3}
vt2 t2 0 {vdd*lc2}
vt1 t1 0 {vdd*lc1}
vt0 t0 0 {vdd*lc0}
xbias vdda 0 ibop ibcmp vbp vbn vcm 0 vdda 0 vdda vdda dowsa_bias
xcmpref ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT
vdiff srcp mid dc 0 ac 1
rsrcp srcp vinp 1k noisy=0
rsrcn mid vinn 1k noisy=0

* INTEGRATOR
* The feedback resistors end at mid through the drivers' on-resistance, an AC ground as at either rail
xrinp vinp sump 0 sky130_fd_pr__res_high_po w=1 l=26.52
xrinn vinn sumn 0 sky130_fd_pr__res_high_po w=1 l=26.52
xrfbp fbp sump 0 sky130_fd_pr__res_high_po w=1 l=93.6
xrfbn fbn sumn 0 sky130_fd_pr__res_high_po w=1 l=93.6
rdrvp fbp mid 240
rdrvn fbn mid 240
xamp sump sumn outp outn vcm ibop vdda 0 dowsa_opamp
xcint sump sumn outp outn t4 t3 t2 t1 t0 vdda 0 dowsa_cint
ccmpp outp 0 40f
ccmpn outn 0 40f

* A servo with a 0.16 Hz pole holds the integrator at balance, as the loop does on average
eerror error 0 outp outn 1
rservo error slow 1g noisy=0
cservo slow 0 1n
gservop sump 0 slow 0 1m
gservon 0 sumn slow 0 1m

.control
noise v(outp, outn) vdiff dec 20 1e3 2e6
setplot noise2
let frontend_noise_uvrms = inoise_total * 1e6
print frontend_noise_uvrms
.endc
.end
