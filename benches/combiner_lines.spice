* Three quarter-wave combiner of ideal lines, after Hu, Wang and Wang, Section II.B.1
* TL1 from the main cell to the load, TL2 and TL3 from the auxiliary cell to the load
T1 main 0 tl1_end 0 Z0={z01} TD={quarter}
VSENSE tl1_end load 0
T2 aux 0 mid 0 Z0={z02} TD={quarter}
T3 mid 0 load 0 Z0={z03} TD={quarter}
