* a loop cell cut down to its feedback devices, with an extracted net in pieces
.subckt pa_cell INP INN OUTP OUTN VCAS2 VBIAS VDD GND
X1 mirror VBIAS__3 tail GND sg13_lv_nmos w=2u l=2u
X2 tail VBIAS__3 mirror GND
+ sg13_lv_nmos w=2u l=2u
X3 gate vref tail GND sg13_lv_nmos w=2u l=2u
X4 VBIAS__7 gate VDD VDD sg13_lv_pmos w=5u l=0.13u
X5 VBIAS__3 GND GND rppd l=6u w=1u
R1 VBIAS VBIAS__3 0.5
R2 VBIAS VBIAS__7 0.5
.ends pa_cell
