* feedback gates on two pieces of one net
.subckt pa_cell INP INN OUTP OUTN VCAS2 VBIAS VDD GND
X1 mirror VBIAS__3 tail GND sg13_lv_nmos w=2u l=2u
X2 tail VBIAS__4 mirror GND sg13_lv_nmos w=2u l=2u
R1 VBIAS VBIAS__3 0.5
R2 VBIAS VBIAS__4 0.5
.ends pa_cell
