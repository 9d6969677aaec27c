* pa_cell with one upper N device missing, against the committed layout
.subckt pa_cell INP INN OUTP OUTN VCAS2 VBIAS VDD GND
X1 MID1P1 INP GND GND npn13g2 le=70n we=0.9u
X2 MID1P2 INP GND GND npn13g2 le=70n we=0.9u
X3 MID1P3 INP GND GND npn13g2 le=70n we=0.9u
X4 MID1P4 INP GND GND npn13g2 le=70n we=0.9u
X5 OUTP BASE2P MID1P1 GND npn13g2 le=70n we=0.9u
X6 OUTP BASE2P MID1P2 GND npn13g2 le=70n we=0.9u
X7 OUTP BASE2P MID1P3 GND npn13g2 le=70n we=0.9u
X8 OUTP BASE2P MID1P4 GND npn13g2 le=70n we=0.9u
X9 MID1N1 INN GND GND npn13g2 le=70n we=0.9u
X10 MID1N2 INN GND GND npn13g2 le=70n we=0.9u
X11 MID1N3 INN GND GND npn13g2 le=70n we=0.9u
X12 MID1N4 INN GND GND npn13g2 le=70n we=0.9u
X13 OUTN BASE2N MID1N1 GND npn13g2 le=70n we=0.9u
X14 OUTN BASE2N MID1N2 GND npn13g2 le=70n we=0.9u
X15 OUTN BASE2N MID1N3 GND npn13g2 le=70n we=0.9u
X16 VREF VREF GND GND npn13g2 le=70n we=0.9u
X17 GND GND GND GND npn13g2 le=70n we=0.9u
X18 GND GND GND GND npn13g2 le=70n we=0.9u
X19 GND GND GND GND npn13g2 le=70n we=0.9u
X20 GND GND GND GND npn13g2 le=70n we=0.9u
.ends
