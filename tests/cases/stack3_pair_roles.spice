* the small stack of 3 of the rule tests, with the net pieces and unnamed middle nets of extraction
.subckt pa_cell INP INN OUTP OUTN VCAS2 VCAS3 VBIAS VDD GND
X100 GND__label7xn43 GND__label7xn43 GND GND npn13g2 nx=2
X101 emitter__a_311_n45t1 INP
+ GND__label3xt3 GND npn13g2 nx=10
X102 OUTN base3n emitter_____ GND npn13g2 nx=10
X103 emitter____ INN GND__label3xn21 GND npn13g2 nx=10
X104 emitter_______ base2n__w_2309_1746t2 emitter______ GND npn13g2 nx=10
X105 OUTP base3p__w_2294_1746t2 emitter___ GND npn13g2 nx=10
X106 GND__label3xn39 GND__label3xn39 GND GND npn13g2 nx=2
X107 emitter_____ base2n__w_2300_1746t2 emitter____ GND npn13g2 nx=10
X108 emitter_____a_323_n45t1 base2p
+ emitter__ GND npn13g2 nx=10
X109 emitter_ base2p emitter GND npn13g2 nx=10
X110 GND__label2xn47 GND__label2xn47 GND__label3xt48 GND npn13g2 nx=2
X111 GND__label0xt45 GND__label0xt45 GND__label1xn46 GND npn13g2 nx=2
X112 OUTP__label7xt7 base3p emitter_ GND npn13g2 nx=10
X113 GND GND GND__label2xn38 GND npn13g2 nx=2
X114 emitter__ INP GND__label3xt12 GND npn13g2 nx=10
X115 emitter________a_338_n45t0 INN__label2xt29
+ GND GND npn13g2 nx=10
X116 OUTN base3n emitter_________a_346_n45t0 GND npn13g2 nx=10
XQREF vref vref GND__label4xt49 GND npn13g2 nx=1
X118 GND__label5xn41 GND__label5xn41 GND GND npn13g2 nx=2
Rw0 INP__label3xt1 INP 12.5
XRREF VDD vref GND rppd l=8u w=1u b=0
.ends pa_cell
