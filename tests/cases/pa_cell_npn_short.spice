* pa_cell with an npn13G2 line that lost its emitter and substrate
.subckt pa_cell INP INN OUTP OUTN VCAS2 VCAS3 VBIAS VDD GND
X100 emitter INP GND GND npn13g2 nx=10
X101 OUTP base3p npn13g2 nx=10
XQREF vref vref GND GND npn13g2 nx=1
.ends pa_cell
