* RING STAGE
* The starve devices mirror the bias masters (nfet W=4 L=1, pfet W=12 L=1) at the same L.
* Each switch sits between its starve device and the core, and a clamp ties the starve drain
* to its rail while the leg is off. Without the clamp the starve device goes on recharging its
* own drain in deep triode for many ns after the switch opens, and that charge is supply current.
.subckt dowsa_vco_stage in out swn swp vbp vbn vdds vsss vdda vssa
xpf sp vbp vdds vdda sky130_fd_pr__pfet_01v8 w=22.8 l=1 ad=6.612 as=6.612 pd=46.18 ps=46.18 $ 1.9x pfet master, sets the low level, L 1 um for flicker, gm/ID 7.5 at 2.3 uA/um in the table
xps pa vbp vdds vdda sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2x pfet master, adds the high level
xpw sp swp pa vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L, drops under 50 mV at ss -40 C
xpc pa swn vdds vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, pulls pa to vdda within 0.2 ns
xp out in sp vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regular vth keeps the crowbar overlap short, wide so the starve device limits
xn out in sn vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide so the starve device limits
xnw sn swn na vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, drops under 50 mV at ss -40 C
xnc na swp vsss vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, pulls na to vssa within 0.2 ns
xns na vbn vsss vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x nfet master, adds the high level
xnf sn vbn vsss vssa sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 $ 1.9x nfet master, sets the low level, L 1 um for flicker, gm/ID 8.7 at 6 uA/um in the table
.ends

* SWITCH DRIVER
* Each switch net is one inverter from its own comparator output, so both sets of legs follow the
* control edge after a single gate delay.
.subckt dowsa_vco_driver ctl ctlb swn swp vdda vssa
xp1 swp ctl vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 15 pfet switch and nfet clamp gates
xn1 swp ctl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 swn ctlb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 15 nfet switch and pfet clamp gates
xn2 swn ctlb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* RING
.subckt dowsa_vco_ring ctl ctlb vbp vbn t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vdds vsss vdda vssa
xdrv ctl ctlb swn swp vdda vssa dowsa_vco_driver
xs0 t14 t0 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs1 t0 t1 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs2 t1 t2 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs3 t2 t3 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs4 t3 t4 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs5 t4 t5 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs6 t5 t6 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs7 t6 t7 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs8 t7 t8 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs9 t8 t9 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs10 t9 t10 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs11 t10 t11 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs12 t11 t12 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs13 t12 t13 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage
xs14 t13 t14 swn swp vbp vbn vdds vsss vdda vssa dowsa_vco_stage

* tap capacitors
* With the 15 fF of wire to each sampler they set the stage delay, and so the ring
* current for a given frequency. Taps 7 and 14 carry the drawn pair's fold and wrap
* wires, 18 to 19 fF against 8.4 fF on the others, so they take no capacitor and the
* others' are sized to make up the difference. Unequal taps ripple the ring current at 4 f.
xc0 t0 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc1 t1 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc2 t2 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc3 t3 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc4 t4 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc5 t5 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc6 t6 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc8 t8 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc9 t9 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc10 t10 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc11 t11 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc12 t12 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
xc13 t13 vssa sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
.ends

* RING PAIR
* Each ring's starve devices and clamps have their own supply pins (vddp vssp, vddn vssn), tied to vdda and
* vssa at the top, so a testbench can read each ring's current on the extracted pair. Bodies stay on vdda and vssa.
.subckt dowsa_vco_pair ctlp ctln vbp vbn vm
+ tapp14 tapp13 tapp12 tapp11 tapp10 tapp9 tapp8 tapp7 tapp6 tapp5 tapp4 tapp3 tapp2 tapp1 tapp0
+ tapn14 tapn13 tapn12 tapn11 tapn10 tapn9 tapn8 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0
+ vddp vssp vddn vssn vdda vssa
xringp ctlp ctln vbp vbn
+ tapp14 tapp13 tapp12 tapp11 tapp10 tapp9 tapp8 tapp7 tapp6 tapp5 tapp4 tapp3 tapp2 tapp1 tapp0
+ vddp vssp vdda vssa dowsa_vco_ring
xringn ctln ctlp vbp vbn
+ tapn14 tapn13 tapn12 tapn11 tapn10 tapn9 tapn8 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0
+ vddn vssn vdda vssa dowsa_vco_ring

* BIAS DECOUPLING
* Both rings share vbn and vbp, so each ring's transitions ripple the other's starve current at the
* difference of their stage rates, which no window tuned to one ring removes. Separate bias lines are
* worse, because the two rings' switching kicks on the bias then no longer cancel.
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7.2 pF, above the starve gate load, so the other ring's kicks reach each ring's rails at half the level
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7.2 pF to vdda, the pfet gate reference, for the same reason

* SWITCHING POINT REPLICA
* A ring stage at the fixed level only, with its input tied to its output. The slowest tap
* slope is at the low level, so a threshold error costs the most time there.
xrep vm vm vssa vdda vbp vbn vdda vssa vdda vssa dowsa_vco_stage
* The second replica is drawn in ring N's rows where the first sits in ring P's, so both rings' end stages have the
* same neighbour with the same wiring. A dummy can't keep that wiring, because the replica's output track and ties
* join its PMOS and NMOS terminals while a dummy needs each device's terminals on one net. The two in parallel also
* halve the source resistance of vm, for one more fixed-level stage current (31 uA at tt).
xrep2 vm vm vssa vdda vbp vbn vdda vssa vdda vssa dowsa_vco_stage
xcm vm vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, holds vm against SAFF kickback
.ends
