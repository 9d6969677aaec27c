* extracted netlist whose second finger lost its width
.subckt cell D G S B
X0 D G S B sg13_lv_pmos w=2u l=0.13u
X1 S G D B sg13_lv_pmos l=0.13u
.ends cell
