* the core with the auxiliary cell's VCAS and VBIAS ports swapped
.subckt doherty28_core MINP MINN MOUTP MOUTN MVCAS MVBIAS AINP AINN AOUTP AOUTN AVBIAS AVCAS VDD GND
.ends doherty28_core
