.subckt dowsa_cmp inp inn ctlp ctln fbp fbn ibias vdda vssa

* BIAS
xmbias ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA in, pin near 0.75 V
xmtail tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 uA tail sets the regeneration speed

* PREAMP WITH HYSTERESIS
* The cross-coupled loads are 5.5 times the diodes, which puts the trip points
* near plus and minus 100 mV differential.
xmin1 a inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT for headroom at VDD/2 input, tail still near 75 mV at ss -40 C
xmin2 b inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT for headroom at VDD/2 input, tail still near 75 mV at ss -40 C
xmda a a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L for low node capacitance
xmdb b b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L for low node capacitance
xmxa a b vdda vdda sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58 $ ratio to the diode sets Vh
xmxb b a vdda vdda sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58 $ ratio to the diode sets Vh

* CURRENT COMPARISON
* Each stage compares copies of the two diode currents, so x and y are built
* alike and their edges line up.
xmxpa mxa a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the diode
xmxpb x b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the diode
xmxna mxa mxa vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS width for equal drive
xmxnb x mxa vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS width for equal drive
xmypb myb b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the diode
xmypa y a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the diode
xmynb myb myb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS width for equal drive
xmyna y myb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS width for equal drive

* DRIVERS FROM X (x low for d = 1)
xmx1n x1 x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on x
xmx1p x1 x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on x
xmx2n x2 x1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out 4
xmx2p x2 x1 vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out 4
xmfbnn fbn x2 vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ about 230 Ohm on, up and down alike
xmfbnp fbn x2 vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ about 240 Ohm on at tt, 270 at ss
xmctlpn ctlp x2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 40 fF ring switch driver load
xmctlpp ctlp x2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF ring switch driver load

* DRIVERS FROM Y (y high for d = 1)
xmy1n y1 y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on y
xmy1p y1 y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on y
xmy2n y2 y1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out 4
xmy2p y2 y1 vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out 4
xmfbpn fbp y2 vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ about 230 Ohm on, up and down alike
xmfbpp fbp y2 vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ about 240 Ohm on at tt, 270 at ss
xmctlnn ctln y2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 40 fF ring switch driver load
xmctlnp ctln y2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF ring switch driver load

* WIRE LOADS
ctail tail vssa 1f
ca a vssa 2f
cb b vssa 2f
cmxa mxa vssa 1f
cmyb myb vssa 1f
cx x vssa 1f
cy y vssa 1f
cx1 x1 vssa 1f
cy1 y1 vssa 1f
cx2 x2 vssa 1.5f
cy2 y2 vssa 1.5f
.ends dowsa_cmp
