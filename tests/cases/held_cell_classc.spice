* cell with a class-C replica loop in the form of an extracted netlist: the feedback gate on FB, one offset above VBIAS
.subckt cell INP OUT VBIAS VDD GND
X1 OUT INP GND GND npn13g2 nx=10
X2 GND GND GND GND npn13g2 nx=2
X3 VBIAS__label6xt1 gate VDD VDD sg13_lv_pmos w=5u l=0.13u
X5 VDD mirror__a_1t1 gate__a_2t2 VDD sg13_lv_pmos w=2u l=2u
X6 gate__a_2t6 vref tail GND sg13_lv_nmos w=2u l=2u
X7 mirror fb__a_3t1 tail GND sg13_lv_nmos w=2u l=2u
X8 gate__a_2t7 VBIAS__label6xt2 cap_cmim l=18u w=18u
X9 VDD fb GND rppd w=0.5u l=36u
X10 fb VBIAS__label6xt3 GND rppd w=0.5u l=4u
Rw0 VBIAS VBIAS__label6xt1 3.9
Rw1 VBIAS VBIAS__label6xt2 7.8
Rw2 VBIAS VBIAS__label6xt3 49.3
Rw3 gate gate__a_2t2 12.0
Rw4 gate gate__a_2t6 15.0
Rw5 gate gate__a_2t7 4.0
Rw6 mirror mirror__a_1t1 8.0
Rw7 fb fb__a_3t1 6.0
.ends cell
