.subckt dowsa_saff in ref clk q qb vddd vssd

* INPUT PAIR
* The sources sit on vssd with the clock switch stacked above, so no tail node swings under the tap gate.
xmin dn in vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ LVT for current at 0.85 V and ss, narrow because a fF on a tap moves the ring 5 %
xmref dp ref vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xmin

* CLOCK SWITCHES
xmsn mn clk dn vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 1.5 times the input, small drop in the stack
xmsp mp clk dp vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches xmsn

* LATCH
xmln outn outp mn vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration
xmrn outp outn mp vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration
xmlp outn outp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration
xmrp outp outn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration

* PRECHARGE
* mn and mp need no switch of their own: both latch devices are on during precharge and charge them alike.
xmpon outn clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, half a cycle to precharge
xmpop outp clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* SET AND RESET
xmsetn set outn vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on outn
xmsetp set outn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, trips low so a partial dip is ignored
xmresn reset outp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on outp
xmresp reset outp vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, trips low

* OUTPUT LATCH
* Each output is pulled up straight from its own sense node and pulled down from the other side's inverter,
* so q and qb change one gate after the decision and hold through precharge on the keepers.
xmqp q outn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 12 fF at ss
xmqn q reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 12 fF at ss
xmqbp qb outp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 12 fF at ss
xmqbn qb set vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 12 fF at ss
xmkqn q qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, the drivers overpower it
xmkqp q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L keeper
xmkqbn qb q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L keeper
xmkqbp qb q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L keeper

* WIRE LOADS
cdn dn vssd 1f
cdp dp vssd 1f
cmn mn vssd 1f
cmp mp vssd 1f
coutn outn vssd 4f
coutp outp vssd 4f
cset set vssd 1.5f
creset reset vssd 1.5f
.ends dowsa_saff
