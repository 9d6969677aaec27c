* four-finger PMOS with its wiring as Magic extracts it, beside a single-finger NMOS and an HBT
.subckt cell OUT IN VDD GND
X0 OUT__label1xt0 IN VDD__label2xt0 VDD__label2xt5 sg13_lv_pmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X1 VDD__label2xt1 IN OUT__label1xt0 VDD__label2xt5 sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X2 OUT__label1xt1 IN VDD__label2xt1 VDD__label2xt5 sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X3 VDD__label2xt2 IN OUT__label1xt1 VDD__label2xt5 sg13_lv_pmos ad=0.7p pd=4.7u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X4 OUT IN GND GND sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X5 OUT IN emitter__ GND npn13g2 nx=1
R0 OUT OUT__label1xn9 2
R1 OUT__label1xn9 OUT__label1xt0 10
R2 OUT__label1xn9 OUT__label1xt1 10
R3 OUT__label1xt0 OUT__label1xt1 40
R4 VDD VDD__label2xn3 1
R5 VDD__label2xn3 VDD__label2xt0 12
R6 VDD__label2xn3 VDD__label2xt1 8
R7 VDD__label2xn3 VDD__label2xt2 12
R8 VDD VDD__label2xt5 3
R9 emitter__ GND 1.5
C0 OUT__label1xt0 OUT__label1xt1 0.1f
C1 OUT__label1xt1 GND 1f
C2 emitter__ emitter 0.2f
.ends cell
