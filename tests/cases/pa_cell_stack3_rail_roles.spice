* pa_cell, stack of 3, every role with the rail source's two pairs, with the net pieces, unnamed middle nets and continuation lines of extraction
.subckt pa_cell INP INN OUTP OUTN VCAS VBIAS VDD GND
X100 OUTP base3p emitter_____ GND npn13g2 nx=10
X101 emitter_________ base2n
+ emitter________ GND npn13g2 nx=10
X102 OUTN base3n emitter___________ GND npn13g2 nx=10
X103 emitter_____________a_359_n45t1 base2n__w_2327_1746t2 emitter__________ GND npn13g2 nx=10
X104 emitter____________a_356_n45t2 INN__label2xn47 GND__label3xt48 GND npn13g2 nx=10
X105 emitter____ INP GND__label3xn21 GND npn13g2 nx=10
X106 GND__label3xt75 GND__label3xt75 GND__label4xn76 GND npn13g2 nx=2
X107 emitter_______ base2p__w_2309_1746t2 emitter______ GND npn13g2 nx=10
XQREF vref vref
+ GND__label4xn85 GND npn13g2 nx=1
X109 emitter_____a_323_n45t1 base2p emitter__ GND npn13g2 nx=10
X110 emitter__ INP GND__label3xt12 GND npn13g2 nx=10
X111 GND__label1xt73 GND__label1xt73 GND__label2xn74 GND npn13g2 nx=2
X112 emitter_____ base2p__w_2300_1746t2 emitter____ GND npn13g2 nx=10
X113 GND__label2xt83 GND__label2xt83 GND__label3xn84 GND npn13g2 nx=2
X114 GND GND GND__label1xt82 GND npn13g2 nx=2
X115 OUTP base3p__w_2294_1746t2
+ emitter___ GND npn13g2 nx=10
X116 emitter_______________a_368_n45t2 base2n__w_2336_1746t2 emitter______________a_370_n45t0 GND npn13g2 nx=10
X117 GND__label7xt79 GND__label7xt79 GND GND npn13g2 nx=2
X118 emitter__a_311_n45t1 INP GND__label3xt3 GND npn13g2 nx=10
X119 OUTP base3p emitter_________a_346_n45t0 GND npn13g2 nx=10
X120 emitter________ INN__label2xn38 GND__label3xn39 GND npn13g2 nx=10
X121 GND__label5xt77 GND__label5xt77 GND__label6xn78 GND npn13g2 nx=2
X122 OUTN__label7xt43 base3n__w_2321_1746t2
+ emitter___________a_355_n45t1 GND npn13g2 nx=10
X123 emitter________________a_374_n45t0 INN GND__label3xt66 GND npn13g2 nx=10
X124 emitter______________a_365_n45t3 INN__label2xn56 GND__label3xt57 GND npn13g2 nx=10
X125 OUTN__label7xn61 base3n emitter_____________ GND npn13g2 nx=10
X126 emitter________a_338_n45t0 INP__label2xt29 GND GND npn13g2 nx=10
X127 emitter_______________ base2n__w_2345_1746t2 emitter________________a_379_n45t1 GND npn13g2 nx=10
X128 OUTN base3n emitter_________________a_382_n45t0 GND npn13g2 nx=10
X129 emitter_ base2p
+ emitter GND npn13g2 nx=10
X130 OUTP__label7xt7 base3p emitter_ GND npn13g2 nx=10
Rw0 INP__label3xt1 INP 12.5
XRREF VDD vref GND rppd l=8u w=1u b=0
XQS2 mirror2 sense2__w_10103_17102t2 tail2 GND npn13g2 nx=1
X131 gate2__a_4480_18838t1 ref tail2
+ GND npn13g2 nx=1
XQS3 mirror3 sense3 tail3__a_8860_22038t1 GND npn13g2 nx=1
X132 gate3 ref__w_13183_17102t2 tail3 GND npn13g2 nx=1
.ends pa_cell
