* pa_cell, stack of 3, with its upper-base rails as ports and no source of its own
.subckt pa_cell INP INN OUTP OUTN VCAS2 VCAS3 VBIAS VDD GND
.ends pa_cell
