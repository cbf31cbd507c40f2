.subckt dowsa_cint sump sumn outp outn trim_lc4 trim_lc3 trim_lc2 trim_lc1 trim_lc0 vdda vssa

* C_int, 16 fixed units of 96.3 fF and binary groups switched by TRIM_LC
xcfixp sump outn sky130_fd_pr__cap_mim_m3_1 w=27.61 l=27.61
xcfixn sumn outp sky130_fd_pr__cap_mim_m3_1 w=27.61 l=27.61
xc0p sump bot0p sky130_fd_pr__cap_mim_m3_1 w=6.79 l=6.79
xc0n sumn bot0n sky130_fd_pr__cap_mim_m3_1 w=6.79 l=6.79
xc1p sump bot1p sky130_fd_pr__cap_mim_m3_1 w=9.66 l=9.66
xc1n sumn bot1n sky130_fd_pr__cap_mim_m3_1 w=9.66 l=9.66
xc2p sump bot2p sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73
xc2n sumn bot2n sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73
xc3p sump bot3p sky130_fd_pr__cap_mim_m3_1 w=19.48 l=19.48
xc3n sumn bot3n sky130_fd_pr__cap_mim_m3_1 w=19.48 l=19.48
xc4p sump bot4p sky130_fd_pr__cap_mim_m3_1 w=27.61 l=27.61
xc4n sumn bot4n sky130_fd_pr__cap_mim_m3_1 w=27.61 l=27.61

* Transmission gates on the output side, so the summing node sees no switch channel.
* LVT devices because the outputs sit at VDD/2, where a plain pair barely turns on at ss -40 C.
* Widths scale with the group, giving about 60 Ohm x 1.5 pF (a zero near 1.7 GHz) for each.
xs0pn bot0p trim_lc0 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0pp bot0p trim_lcb0 outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0nn bot0n trim_lc0 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0np bot0n trim_lcb0 outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1pn bot1p trim_lc1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pp bot1p trim_lcb1 outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nn bot1n trim_lc1 outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1np bot1n trim_lcb1 outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pn bot2p trim_lc2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pp bot2p trim_lcb2 outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nn bot2n trim_lc2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np bot2n trim_lcb2 outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3pn bot3p trim_lc3 outn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3pp bot3p trim_lcb3 outn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3nn bot3n trim_lc3 outp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3np bot3n trim_lcb3 outp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4pn bot4p trim_lc4 outn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4pp bot4p trim_lcb4 outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4nn bot4n trim_lc4 outp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4np bot4n trim_lcb4 outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TRIM_LC COMPLEMENTS
xi0n trim_lcb0 trim_lc0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0p trim_lcb0 trim_lc0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n trim_lcb1 trim_lc1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p trim_lcb1 trim_lc1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n trim_lcb2 trim_lc2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p trim_lcb2 trim_lc2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n trim_lcb3 trim_lc3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p trim_lcb3 trim_lc3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n trim_lcb4 trim_lc4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi4p trim_lcb4 trim_lc4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dowsa_cint

.subckt dowsa_frontend vinp vinn ctlp ctln trim_lc4 trim_lc3 trim_lc2 trim_lc1 trim_lc0 ibop ibcmp vcm vdda vssa

* INPUT AND FEEDBACK RESISTORS
* R_in 9 kOhm on chip with the source's 1 kOhm and R_fb 30.8 kOhm set M = 0.855 at full scale and 1.8 V
xrinp vinp sump vssa sky130_fd_pr__res_high_po w=1 l=26.52
xrinn vinn sumn vssa sky130_fd_pr__res_high_po w=1 l=26.52
xrfbp fbp sump vssa sky130_fd_pr__res_high_po w=1 l=93.6
xrfbn fbn sumn vssa sky130_fd_pr__res_high_po w=1 l=93.6

* INTEGRATOR
xamp sump sumn outp outn vcm ibop vdda vssa dowsa_opamp
xcint sump sumn outp outn trim_lc4 trim_lc3 trim_lc2 trim_lc1 trim_lc0 vdda vssa dowsa_cint

* COMPARATOR
xcmp outp outn ctlp ctln fbp fbn ibcmp vdda vssa dowsa_cmp

* WIRE LOADS
cwsump sump vssa 16f
cwsumn sumn vssa 16f
cwoutp outp vssa 17f
cwoutn outn vssa 17f
cwfbp fbp vssa 20f
cwfbn fbn vssa 20f
.ends dowsa_frontend
