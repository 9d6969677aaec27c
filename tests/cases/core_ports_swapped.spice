* the core with the auxiliary cell's VCAS3 and VBIAS ports swapped
.subckt doherty28_core MINP MINN MOUTP MOUTN MVCAS2 MVCAS3 MVBIAS AINP AINN AOUTP AOUTN AVCAS2 AVBIAS AVCAS3
+ VDD GND
.ends doherty28_core
