* pa_cell npn13G2 in every role, with net pieces and continuation lines as extraction writes them
.subckt pa_cell INP INN OUTP OUTN VCAS2 VBIAS VDD GND
X1 MID1P1 INP__3 GND__1 GND__1 npn13g2 le=70n we=0.9u
X2 MID1P2 INP__1 GND__1 GND__1 npn13g2 le=70n we=0.9u
X3 MID1P3 INP GND__2 GND__2
+ npn13g2 le=70n we=0.9u
X4 MID1P4 INP__2 GND GND npn13g2 le=70n we=0.9u
X5 OUTP__1 BASE2P MID1P1 GND npn13g2 le=70n we=0.9u
X6 OUTP__2
+ BASE2P MID1P2 GND npn13g2
+ le=70n we=0.9u
X7 OUTP BASE2P MID1P3 GND npn13g2 le=70n we=0.9u
X8 OUTP__4 BASE2P MID1P4 GND npn13g2 le=70n we=0.9u
X9 MID1N1 INN__3 GND GND npn13g2 le=70n we=0.9u
X10 MID1N2 INN GND GND npn13g2 le=70n we=0.9u
X11 MID1N3 INN__1 GND GND npn13g2 le=70n we=0.9u
X12 MID1N4 INN__2 GND GND
+ npn13g2 le=70n we=0.9u
X13 OUTN BASE2N MID1N1 GND npn13g2 le=70n we=0.9u
X14 OUTN__1 BASE2N MID1N2 GND npn13g2 le=70n we=0.9u
X15 OUTN__2 BASE2N MID1N3 GND npn13g2 le=70n we=0.9u
X16 OUTN__3 BASE2N MID1N4 GND npn13g2 le=70n we=0.9u
X17 VREF VREF GND GND npn13g2 le=70n we=0.9u
X18 GND__1 GND__1 GND__1 GND npn13g2 le=70n we=0.9u
X19 GND GND GND GND npn13g2 le=70n we=0.9u
X20 GND__2 GND__2 GND__2 GND npn13g2 le=70n we=0.9u
X21 GND GND GND GND npn13g2 le=70n we=0.9u
X22 TAIL VREF GATE GND sg13_lv_nmos w=4u l=1u ng=2
X23 VBIAS GATE VDD VDD sg13_lv_pmos w=320u l=0.13u ng=64
R1 VDD VREF rppd w=1u l=8u
.ends
