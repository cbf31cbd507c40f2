Dowsa op-amp open-loop gain with its integrator loads, and the poly resistors of the front end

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

* OP-AMP
* C_int from each output to an AC ground, and the comparator input
xamp inp inn outp outn vcm ibop vdda 0 dowsa_opamp
xcint mid mid outp outn t4 t3 t2 t1 t0 vdda 0 dowsa_cint
ccmpp outp 0 40f
ccmpn outn 0 40f

* Inputs around mid, a servo with a 0.16 Hz pole holding the outputs balanced at DC
vac acin 0 dc 0 ac 1
eerror error 0 outp outn 1
rservo error slow 1g noisy=0
cservo slow 0 1n
binp inp 0 v = v(mid) + 0.5*v(acin) - 0.5*v(slow)
binn inn 0 v = v(mid) - 0.5*v(acin) + 0.5*v(slow)

* RESISTORS
* R_in and R_fb alone, 1 V across each
vrin rina 0 1
xrin rina 0 0 sky130_fd_pr__res_high_po w=1 l=26.52
vrfb rfba 0 1
xrfb rfba 0 0 sky130_fd_pr__res_high_po w=1 l=93.6

.control
op
let r_in_ohm = -1/i(vrin)
let r_fb_ohm = -1/i(vrfb)
print r_in_ohm r_fb_ohm
ac dec 20 1e3 20e9
let gain = db(v(outp) - v(outn))
meas ac a0_db find gain at=1e3
meas ac gbw_hz when gain=0
.endc
.end
