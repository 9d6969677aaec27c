* Transformer combiner of ideal elements, after Hu, Wang and Wang, Section II.B.2
* TF1 at the main cell, TF2 at the auxiliary cell; ports main, aux and load
C1 main 0 {c1}
LP1 main 0 {lp1}
LS1 load 0 {ls1}
K1 LP1 LS1 {k1}
C3 load 0 {c3}

C2 aux 0 {c2}
LP2 aux 0 {lp2}
LS2 sec2 0 {ls2}
K2 LP2 LS2 {k2}
C4 sec2 0 {c4}
C5 sec2 load {c5}
