.subckt dowsa_sampler tapp14 tapp13 tapp12 tapp11 tapp10 tapp9 tapp8 tapp7 tapp6 tapp5 tapp4 tapp3 tapp2 tapp1 tapp0 tapn14 tapn13 tapn12 tapn11 tapn10 tapn9 tapn8 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0 vm clk tapq29 tapq28 tapq27 tapq26 tapq25 tapq24 tapq23 tapq22 tapq21 tapq20 tapq19 tapq18 tapq17 tapq16 tapq15 tapq14 tapq13 tapq12 tapq11 tapq10 tapq9 tapq8 tapq7 tapq6 tapq5 tapq4 tapq3 tapq2 tapq1 tapq0 vddd vssd

* CLOCK TREE
* Ring N is read on the falling edge. Each branch starts to evaluate only on the delayed copy clkd, so that the
* other ring's flip-flops have begun to precharge and their kick on vm has passed when a decision starts.
xroot clk vssd vssd vddd vddd clkr sky130_fd_sc_hd__clkbuf_4
xdelay clkr vssd vssd vddd vddd clkd sky130_fd_sc_hd__clkbuf_1
xgatep clkr clkd vssd vssd vddd vddd clkpb sky130_fd_sc_hd__nand2_4
xdrivep clkpb vssd vssd vddd vddd clkp sky130_fd_sc_hd__clkinv_8
xgaten clkr clkd vssd vssd vddd vddd clkng sky130_fd_sc_hd__nor2_4
xdriven clkng vssd vssd vddd vddd clkn sky130_fd_sc_hd__clkbuf_8
cwclkr clkr vssd 15f
cwclkd clkd vssd 5f
cwclkpb clkpb vssd 5f
cwclkng clkng vssd 5f
cwclkp clkp vssd 32f
cwclkn clkn vssd 32f

* RING P FLIP-FLOPS
xsp0 tapp0 vm clkp tapq0 qbp0 vddd vssd dowsa_saff
xsp1 tapp1 vm clkp tapq1 qbp1 vddd vssd dowsa_saff
xsp2 tapp2 vm clkp tapq2 qbp2 vddd vssd dowsa_saff
xsp3 tapp3 vm clkp tapq3 qbp3 vddd vssd dowsa_saff
xsp4 tapp4 vm clkp tapq4 qbp4 vddd vssd dowsa_saff
xsp5 tapp5 vm clkp tapq5 qbp5 vddd vssd dowsa_saff
xsp6 tapp6 vm clkp tapq6 qbp6 vddd vssd dowsa_saff
xsp7 tapp7 vm clkp tapq7 qbp7 vddd vssd dowsa_saff
xsp8 tapp8 vm clkp tapq8 qbp8 vddd vssd dowsa_saff
xsp9 tapp9 vm clkp tapq9 qbp9 vddd vssd dowsa_saff
xsp10 tapp10 vm clkp tapq10 qbp10 vddd vssd dowsa_saff
xsp11 tapp11 vm clkp tapq11 qbp11 vddd vssd dowsa_saff
xsp12 tapp12 vm clkp tapq12 qbp12 vddd vssd dowsa_saff
xsp13 tapp13 vm clkp tapq13 qbp13 vddd vssd dowsa_saff
xsp14 tapp14 vm clkp tapq14 qbp14 vddd vssd dowsa_saff

* RING N FLIP-FLOPS
xsn0 tapn0 vm clkn tapq15 qbn0 vddd vssd dowsa_saff
xsn1 tapn1 vm clkn tapq16 qbn1 vddd vssd dowsa_saff
xsn2 tapn2 vm clkn tapq17 qbn2 vddd vssd dowsa_saff
xsn3 tapn3 vm clkn tapq18 qbn3 vddd vssd dowsa_saff
xsn4 tapn4 vm clkn tapq19 qbn4 vddd vssd dowsa_saff
xsn5 tapn5 vm clkn tapq20 qbn5 vddd vssd dowsa_saff
xsn6 tapn6 vm clkn tapq21 qbn6 vddd vssd dowsa_saff
xsn7 tapn7 vm clkn tapq22 qbn7 vddd vssd dowsa_saff
xsn8 tapn8 vm clkn tapq23 qbn8 vddd vssd dowsa_saff
xsn9 tapn9 vm clkn tapq24 qbn9 vddd vssd dowsa_saff
xsn10 tapn10 vm clkn tapq25 qbn10 vddd vssd dowsa_saff
xsn11 tapn11 vm clkn tapq26 qbn11 vddd vssd dowsa_saff
xsn12 tapn12 vm clkn tapq27 qbn12 vddd vssd dowsa_saff
xsn13 tapn13 vm clkn tapq28 qbn13 vddd vssd dowsa_saff
xsn14 tapn14 vm clkn tapq29 qbn14 vddd vssd dowsa_saff

* WIRE LOADS
cwqbp0 qbp0 vssd 1f
cwqbn0 qbn0 vssd 1f
cwqbp1 qbp1 vssd 1f
cwqbn1 qbn1 vssd 1f
cwqbp2 qbp2 vssd 1f
cwqbn2 qbn2 vssd 1f
cwqbp3 qbp3 vssd 1f
cwqbn3 qbn3 vssd 1f
cwqbp4 qbp4 vssd 1f
cwqbn4 qbn4 vssd 1f
cwqbp5 qbp5 vssd 1f
cwqbn5 qbn5 vssd 1f
cwqbp6 qbp6 vssd 1f
cwqbn6 qbn6 vssd 1f
cwqbp7 qbp7 vssd 1f
cwqbn7 qbn7 vssd 1f
cwqbp8 qbp8 vssd 1f
cwqbn8 qbn8 vssd 1f
cwqbp9 qbp9 vssd 1f
cwqbn9 qbn9 vssd 1f
cwqbp10 qbp10 vssd 1f
cwqbn10 qbn10 vssd 1f
cwqbp11 qbp11 vssd 1f
cwqbn11 qbn11 vssd 1f
cwqbp12 qbp12 vssd 1f
cwqbn12 qbn12 vssd 1f
cwqbp13 qbp13 vssd 1f
cwqbn13 qbn13 vssd 1f
cwqbp14 qbp14 vssd 1f
cwqbn14 qbn14 vssd 1f
.ends dowsa_sampler
