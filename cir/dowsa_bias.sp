.subckt dowsa_bias vdda vssa ibop ibcmp vbp vbn vcm trim_vco4 trim_vco3 trim_vco2 trim_vco1 trim_vco0

* BETA MULTIPLIER CORE
* 4:1 pair in moderate inversion; 5 uA a branch at tt
xmn1 vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vpb vn ns vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns vssa vssa sky130_fd_pr__res_high_po_0p35 l=20
xmp3 vpb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4 vn vpb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* START-UP
* The leaky LVT pull-down holds sense low while the core sits at zero current,
* so the injector turns on; once the core runs, its mirror pulls sense to vdda
* and the injector and pull-down carry only leakage.
xmps1 sense vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns2 sense vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs sense vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xmps3 vn sense vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONVERTER CURRENTS
* 20 uA each into the op-amp and comparator diodes
xmpop ibop vpb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpcmp ibcmp vpb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RING REFERENCE LEGS
* 1 uA unit legs; every leg passes a switch so all drains sit alike
xmpbase leg16 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsbase vbn vdda leg16 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb0 leg0 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb0 vbn trim_vco0 leg0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb1 leg1 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb1 vbn trim_vco1 leg1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb2 leg2 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb2 vbn trim_vco2 leg2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpb3 leg3 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb3 vbn trim_vco3 leg3 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb4 leg4 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb4 vbn trim_vco4 leg4 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RING MASTERS
xmnmaster vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncopy vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpmaster vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* MID-RAIL DIVIDER
xrtop vdda vcm vssa sky130_fd_pr__res_high_po_0p35 l=400
xrbot vcm vssa vssa sky130_fd_pr__res_high_po_0p35 l=400

* WIRE LOADS
cvn vn vssa 3f
cvpb vpb vssa 6f
cns ns vssa 1f
cvbn vbn vssa 5f
cvbp vbp vssa 1.5f
cvcm vcm vssa 1f
.ends dowsa_bias
