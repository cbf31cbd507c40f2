.subckt dowsa_opamp_core inp inn outp outn senp senn vcm ibias vdda vssa

* BIAS
xmb ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA at 4 uA/um, pin near 0.7 V
xmt tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 200 uA, Vdsat 0.12 V
xmr rtail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a tenth of the tail
xm1r pref vcm rtail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ replica input device, so xmr sits at the tail voltage
xmpr pref pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 20 uA, 3.6 uA/um like every PMOS here

* INPUT STAGE
xm1p firstn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ LVT, gm/ID 17, tail above 0.15 V at ss -40 C
xm1n firstp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2p firstn pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.5 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34 $ fixed 80 uA, LVT because 01v8 needs 1.3 V of Vsg at ss -40 C
xm2n firstp pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.5 nf=4 ad=3.248 as=4.872 pd=23.56 ps=35.34
xm2cp firstn errs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ CMFB share, 20 uA
xm2cn firstp errs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* OUTPUT STAGE
xm3p outp firstn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.1 $ 300 uA, gm 2.5 mS for the second pole (gm/ID 7 at 3.6 uA/um in the table)
xm3n outn firstp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.1
xm4p outp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 300 uA, 15x reference
xm4n outn ibias vssa vssa sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64

* MILLER COMPENSATION
xrzp firstn millerp vssa sky130_fd_pr__res_high_po w=1 l=2 $ 1 k against 1/gm3 of 0.4 k, zero near 500 MHz in the left half plane
xrzn firstp millern vssa sky130_fd_pr__res_high_po w=1 l=2
xccp millerp outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
xccn millern outn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* COMMON-MODE SENSE
xrsp senp sense vssa sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 k, narrow so its own capacitance adds no CM pole
xrsn senn sense vssa sky130_fd_pr__res_high_po_0p35 l=99.5
xcsp senp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, bypasses the sense pole
xcsn senn sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* COMMON-MODE AMPLIFIER
xm6 errtail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 40 uA, 2x reference
xm7s errs sense errtail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ LVT like the main pair, same density
xm7r errr vcm errtail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm8s errs errs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1:1 into the CMFB share of the loads
xm8r errr errr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* WIRE LOAD
cwtail tail vssa 2f
cwfirstn firstn vssa 3f
cwfirstp firstp vssa 3f
cwoutp outp vssa 2.5f
cwoutn outn vssa 2.5f
cwsense sense vssa 1.5f
cwerrs errs vssa 2f
cwpref pref vssa 2f
cwrtail rtail vssa 1f
cwbias ibias vssa 4.5f
cwerrtail errtail vssa 1f
cwerrr errr vssa 1f
cwmillerp millerp vssa 1f
cwmillern millern vssa 1f
.ends dowsa_opamp_core

.subckt dowsa_opamp inp inn outp outn vcm ibias vdda vssa
* The core keeps the sense inputs on their own pins so that the integ testbench can open the CMFB loop.
xcore inp inn outp outn outp outn vcm ibias vdda vssa dowsa_opamp_core
.ends dowsa_opamp
