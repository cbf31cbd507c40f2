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

* RING REFERENCE LEGS
* Every leg passes a switch, the fixed one too, so all unit drains sit alike.
xmpbase leg16 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units always on
xmsbase vbn vdda leg16 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT for vgs margin at ss, W scaled to the leg
xmpb0 leg0 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xmsb0 vbn trim_vco0 leg0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest LVT bin
xmpb1 leg1 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
xmsb1 vbn trim_vco1 leg1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest LVT bin
xmpb2 leg2 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
xmsb2 vbn trim_vco2 leg2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drop under 20 mV
xmpb3 leg3 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
xmsb3 vbn trim_vco3 leg3 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop under 20 mV
xmpb4 leg4 vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
xmsb4 vbn trim_vco4 leg4 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop under 20 mV

* RING MASTERS
xmnmaster vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the ring NMOS starve devices
xmncopy vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy, saturated down to vbp 0.35 V at ss
xmpmaster vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the ring PMOS starve devices

* MID-RAIL DIVIDER
xrtop vdda vcm vssa sky130_fd_pr__res_high_po_0p35 l=400 $ about 2.5 uA through the pair
xrbot vcm vssa vssa sky130_fd_pr__res_high_po_0p35 l=400

* WIRE LOADS
cvn vn vssa 3f
ckick kick vssa 1f
cvpb vpb vssa 6f
cns ns vssa 1f
cvbn vbn vssa 5f
cvbp vbp vssa 1.5f
cvcm vcm vssa 1f
.ends dowsa_bias
