.subckt dowsa_bias vdda vssa ibop ibcmp vbp vbn vcm trim_vco4 trim_vco3 trim_vco2 trim_vco1 trim_vco0

* BETA MULTIPLIER CORE
xmn1 vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at 5 uA, L 2 for matching
xmn2 vpb vn ns vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4:1 sets the core gm against xrs
xrs ns vssa vssa sky130_fd_pr__res_high_po_0p35 l=12.8 $ 5 uA a branch at tt
xmp3 vpb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five 1 uA units, same unit as every output
xmp4 vn vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five units

* START-UP
* The inverter on vn takes its supply from vpb. While the core runs, vn sits
* above vpb or less than 0.15 V below it, so the inverter and kick device carry
* only leakage. At zero current vpb is at vdda and vn at ground, so kick rises
* and draws current out of the PMOS diode.
xmpsense kick vn vpb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only charges kick
xmnsense kick vn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds kick low
xmnkick vpb kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA at kick near vdda

* CONVERTER CURRENTS
xmpop ibop vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 units, saturated up to 1.1 V at ss
xmpcmp ibcmp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 units

* RING REFERENCE CORE
* vr holds the Vgs of xmnr1 across xrr. xmnr1 runs in strong inversion on one unit of the core above, so
* its Vgs drifts with temperature nearly as the poly resistor does and the current falls only about 9 % from
* -40 to 85 C at every process. The small fall is kept on purpose because at a fixed current the high ring
* still speeds up with temperature. The loop has no state at zero current, since xmpr3 lifts vg as soon as
* the core runs, and xmnr1 sinks more than one unit once vr rises, so it cannot latch high either.
xrr vr vssa vssa sky130_fd_pr__res_high_po_0p35 l=168 $ about 167 kOhm, 4.2 uA for four units at tt, sized so the drawn pair trims near code 11
xmnr1 vg vr vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=2.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ W/L 0.29 at one unit sets the temperature drift
xmnr3 vpr vg vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the loop, L 4 to match xmnr4
xmpr1 vpr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units
xmpr2 vr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units into xrr
xmpr3 vg vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one core unit, starts the loop and leaves it one path
xcvg vg vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole of the loop

* RING REFERENCE OUTPUT
xmnr4 vpo vg vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmnr3, keeps the leg gates out of the loop
xmso so vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, the legs' switch drop at the same density
xmpo vpo vpo so vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, same density as xmpr1

* RING REFERENCE LEGS
* Each leg is switched at its source by a PMOS of one 1/0.15 um unit per current unit, gate at vssa when on.
* Every switch then drops the same few mV, the diode's included, so the ratio holds at ss -40 C where an
* NMOS switch at vbn lost its overdrive to the body effect.
xmsbase s16 vssa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, 16 units
xmpbase vbn vpo s16 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units always on
xmsb0 s0 trimb0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xmpb0 vbn vpo s0 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xmsb1 s1 trimb1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
xmpb1 vbn vpo s1 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
xmsb2 s2 trimb2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
xmpb2 vbn vpo s2 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
xmsb3 s3 trimb3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
xmpb3 vbn vpo s3 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
xmsb4 s4 trimb4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
xmpb4 vbn vpo s4 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units

* TRIM INVERTERS
xmib0p trimb0 trim_vco0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
xmib0n trimb0 trim_vco0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmib1p trimb1 trim_vco1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
xmib1n trimb1 trim_vco1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmib2p trimb2 trim_vco2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
xmib2n trimb2 trim_vco2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmib3p trimb3 trim_vco3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
xmib3n trimb3 trim_vco3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xmib4p trimb4 trim_vco4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
xmib4n trimb4 trim_vco4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static

* RING MASTERS
xmnmaster vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the ring NMOS starve devices, 6 uA/um at gm/ID 8.7 in the table
xmncopy vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy, saturated down to vbp 0.35 V at ss
xmpmaster vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the ring PMOS starve devices

* MID-RAIL DIVIDER
xrtop vdda vcm vssa sky130_fd_pr__res_high_po_0p35 l=400 $ about 2.5 uA through the pair
xrbot vcm vssa vssa sky130_fd_pr__res_high_po_0p35 l=400

* WIRE LOADS
cvn vn vssa 3f
ckick kick vssa 1f
cvpb vpb vssa 4f
cns ns vssa 1f
cvr vr vssa 2.5f
cvg vg vssa 3f
cvpr vpr vssa 2.5f
cvpo vpo vssa 4f
cso so vssa 1f
cs16 s16 vssa 1.5f
cs0 s0 vssa 1f
cs1 s1 vssa 1f
cs2 s2 vssa 1f
cs3 s3 vssa 1.5f
cs4 s4 vssa 1.5f
cvbn vbn vssa 5f
cvbp vbp vssa 1.5f
cvcm vcm vssa 1f
.ends dowsa_bias
