* pa_cell at stack 2, the cell drawn before the stack of 3
.subckt pa_cell INP INN OUTP OUTN VCAS2 VBIAS VDD GND

* STACKED HALVES
XQ1P1 MID1P1 INP GND GND npn13G2 Nx=10
XQ1P2 MID1P2 INP GND GND npn13G2 Nx=10
XQ1P3 MID1P3 INP GND GND npn13G2 Nx=10
XQ1P4 MID1P4 INP GND GND npn13G2 Nx=10
XQ2P1 OUTP BASE2P MID1P1 GND npn13G2 Nx=10
XQ2P2 OUTP BASE2P MID1P2 GND npn13G2 Nx=10
XQ2P3 OUTP BASE2P MID1P3 GND npn13G2 Nx=10
XQ2P4 OUTP BASE2P MID1P4 GND npn13G2 Nx=10
XQ1N1 MID1N1 INN GND GND npn13G2 Nx=10
XQ1N2 MID1N2 INN GND GND npn13G2 Nx=10
XQ1N3 MID1N3 INN GND GND npn13G2 Nx=10
XQ1N4 MID1N4 INN GND GND npn13G2 Nx=10
XQ2N1 OUTN BASE2N MID1N1 GND npn13G2 Nx=10
XQ2N2 OUTN BASE2N MID1N2 GND npn13G2 Nx=10
XQ2N3 OUTN BASE2N MID1N3 GND npn13G2 Nx=10
XQ2N4 OUTN BASE2N MID1N4 GND npn13G2 Nx=10

* UPPER BASES ON SPLIT CAPACITORS
XCB2P BASE2P VCAS2 cap_cmim w=11.5u l=11.5u m=1
XRB2P BASE2P VCAS2 GND rppd w=2.6u l=1u m=1 b=0
XCB2N BASE2N VCAS2 cap_cmim w=11.5u l=11.5u m=1
XRB2N BASE2N VCAS2 GND rppd w=2.6u l=1u m=1 b=0

* REPLICA BIAS LOOP
XRREF VDD VREF GND rppd w=1u l=8u m=1 b=0
XQREF VREF VREF GND GND npn13G2 Nx=1
XMIN GATE VREF TAIL GND sg13_lv_nmos w=4u l=2u ng=2 m=1
XMFB MIRROR VBIAS TAIL GND sg13_lv_nmos w=4u l=2u ng=2 m=1
XMLD MIRROR MIRROR VDD VDD sg13_lv_pmos w=24u l=2u ng=12 m=1
XMLO GATE MIRROR VDD VDD sg13_lv_pmos w=24u l=2u ng=12 m=1
XRTAIL TAIL GND GND rppd w=0.5u l=20u m=1 b=0
XMPASS VBIAS GATE VDD VDD sg13_lv_pmos w=320u l=0.13u ng=64 m=1
XRBLEED VBIAS GND GND rppd w=1u l=6u m=1 b=0
XCC GATE VBIAS cap_cmim w=18u l=18u m=1

* BYPASS
XCBIAS VBIAS GND cap_cmim w=30u l=30u m=1
XCVDD VDD GND cap_cmim w=20u l=20u m=1

* DUMMIES
XQD1L GND GND GND GND npn13G2 Nx=2
XQD1R GND GND GND GND npn13G2 Nx=2
XQD2L GND GND GND GND npn13G2 Nx=2
XQD2R GND GND GND GND npn13G2 Nx=2

.ends pa_cell
