.subckt dowsa_saff in ref clk q qb vddd vssd

* SENSE AMPLIFIER
xmtail tail clk vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast pull-down of the pair at ss
xmin si in tail vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, wide because with its tap low the matched xmref alone pulls outp down from vm at 0.76 V at ss
xmref sr ref tail vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmin
xmln outn outp si vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration
xmrn outp outn sr vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration
xmlp outn outp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration
xmrp outp outn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ regeneration

* PRECHARGE
xmpon outn clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, half a cycle to precharge
xmpop outp clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmpsi si clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the memory of the last decision
xmpsr sr clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the memory of the last decision

* SR LATCH
* outn falls when in is above ref, which sets q.
xmq1p q outn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xmq2p q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xmq1n q outn qs vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the minimum
xmq2n qs qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the minimum
xmqb1p qb outp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xmqb2p qb q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xmqb1n qb outp qbs vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the minimum
xmqb2n qbs q vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the minimum

* WIRE LOADS
ctail tail vssd 1f
csi si vssd 1f
csr sr vssd 1f
coutn outn vssd 1.5f
coutp outp vssd 1.5f
cqs qs vssd 1f
cqbs qbs vssd 1f
.ends dowsa_saff
