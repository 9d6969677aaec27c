* a class-C loop cut down to its pair and offset, with the feedback net in pieces
.subckt aux_cell INP INN OUTP OUTN VCAS VBIAS VDD GND
X1 gate VREF tail GND sg13_lv_nmos w=4u l=2u
X2 mirror FB__2 tail GND
+ sg13_lv_nmos w=4u l=2u
X3 VBIAS gate VDD VDD sg13_lv_pmos w=320u l=0.13u
X4 VDD FB__2 GND rppd w=0.5u l=36u
X5 FB VBIAS GND rppd w=0.5u l=4u
R1 FB FB__2 0.5
.ends aux_cell
