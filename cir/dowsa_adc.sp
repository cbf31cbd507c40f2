.subckt dowsa_adc vinp vinn clk trim_lc4 trim_lc3 trim_lc2 trim_lc1 trim_lc0 trim_vco4 trim_vco3 trim_vco2 trim_vco1 trim_vco0 pwm tapq29 tapq28 tapq27 tapq26 tapq25 tapq24 tapq23 tapq22 tapq21 tapq20 tapq19 tapq18 tapq17 tapq16 tapq15 tapq14 tapq13 tapq12 tapq11 tapq10 tapq9 tapq8 tapq7 tapq6 tapq5 tapq4 tapq3 tapq2 tapq1 tapq0 vdda vssa vddd vssd

* ANALOG CORE
xbias vdda vssa ibop ibcmp vbp vbn vcm trim_vco4 trim_vco3 trim_vco2 trim_vco1 trim_vco0 dowsa_bias
xfront vinp vinn ctlp ctln trim_lc4 trim_lc3 trim_lc2 trim_lc1 trim_lc0 ibop ibcmp vcm vdda vssa dowsa_frontend
xrings ctlp ctln vbp vbn vm tapp14 tapp13 tapp12 tapp11 tapp10 tapp9 tapp8 tapp7 tapp6 tapp5 tapp4 tapp3 tapp2 tapp1 tapp0 tapn14 tapn13 tapn12 tapn11 tapn10 tapn9 tapn8 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0 vdda vssa vdda vssa vdda vssa dowsa_vco_pair

* SAMPLERS
xsample tapp14 tapp13 tapp12 tapp11 tapp10 tapp9 tapp8 tapp7 tapp6 tapp5 tapp4 tapp3 tapp2 tapp1 tapp0 tapn14 tapn13 tapn12 tapn11 tapn10 tapn9 tapn8 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0 vm clk tapq29 tapq28 tapq27 tapq26 tapq25 tapq24 tapq23 tapq22 tapq21 tapq20 tapq19 tapq18 tapq17 tapq16 tapq15 tapq14 tapq13 tapq12 tapq11 tapq10 tapq9 tapq8 tapq7 tapq6 tapq5 tapq4 tapq3 tapq2 tapq1 tapq0 vddd vssd dowsa_sampler

* PWM TO THE CALIBRATION LOGIC
xpwm ctlp vssd vssd vddd vddd pwm sky130_fd_sc_hd__buf_2

* WIRE LOADS
* Taps run about 50 um to the samplers, sampled words about 100 um to the decimator (with its 2 fF input).
cwctlp ctlp vssa 30f
cwctln ctln vssa 30f
cwvbp vbp vssa 20f
cwvbn vbn vssa 20f
cwvm vm vssa 25f
cwvcm vcm vssa 15f
cwibop ibop vssa 15f
cwibcmp ibcmp vssa 15f
cwpwm pwm vssd 22f
cwtp0 tapp0 vssa 15f
cwtn0 tapn0 vssa 15f
cwtp1 tapp1 vssa 15f
cwtn1 tapn1 vssa 15f
cwtp2 tapp2 vssa 15f
cwtn2 tapn2 vssa 15f
cwtp3 tapp3 vssa 15f
cwtn3 tapn3 vssa 15f
cwtp4 tapp4 vssa 15f
cwtn4 tapn4 vssa 15f
cwtp5 tapp5 vssa 15f
cwtn5 tapn5 vssa 15f
cwtp6 tapp6 vssa 15f
cwtn6 tapn6 vssa 15f
cwtp7 tapp7 vssa 15f
cwtn7 tapn7 vssa 15f
cwtp8 tapp8 vssa 15f
cwtn8 tapn8 vssa 15f
cwtp9 tapp9 vssa 15f
cwtn9 tapn9 vssa 15f
cwtp10 tapp10 vssa 15f
cwtn10 tapn10 vssa 15f
cwtp11 tapp11 vssa 15f
cwtn11 tapn11 vssa 15f
cwtp12 tapp12 vssa 15f
cwtn12 tapn12 vssa 15f
cwtp13 tapp13 vssa 15f
cwtn13 tapn13 vssa 15f
cwtp14 tapp14 vssa 15f
cwtn14 tapn14 vssa 15f
cwq0 tapq0 vssd 22f
cwq1 tapq1 vssd 22f
cwq2 tapq2 vssd 22f
cwq3 tapq3 vssd 22f
cwq4 tapq4 vssd 22f
cwq5 tapq5 vssd 22f
cwq6 tapq6 vssd 22f
cwq7 tapq7 vssd 22f
cwq8 tapq8 vssd 22f
cwq9 tapq9 vssd 22f
cwq10 tapq10 vssd 22f
cwq11 tapq11 vssd 22f
cwq12 tapq12 vssd 22f
cwq13 tapq13 vssd 22f
cwq14 tapq14 vssd 22f
cwq15 tapq15 vssd 22f
cwq16 tapq16 vssd 22f
cwq17 tapq17 vssd 22f
cwq18 tapq18 vssd 22f
cwq19 tapq19 vssd 22f
cwq20 tapq20 vssd 22f
cwq21 tapq21 vssd 22f
cwq22 tapq22 vssd 22f
cwq23 tapq23 vssd 22f
cwq24 tapq24 vssd 22f
cwq25 tapq25 vssd 22f
cwq26 tapq26 vssd 22f
cwq27 tapq27 vssd 22f
cwq28 tapq28 vssd 22f
cwq29 tapq29 vssd 22f
.ends dowsa_adc
