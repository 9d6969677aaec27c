* the small core of the rule tests, as extraction names its nets and references
.subckt doherty28_core MINP MINN MOUTP MOUTN MVCAS2 MVCAS3 MVBIAS AINP AINN AOUTP AOUTN AVCAS2 AVCAS3 AVBIAS VDD GND
X200 emitter___________ xaux_cell_base2p emitter__________ GND npn13g2 nx=10
X201 AOUTP xaux_cell_base3p emitter___________ GND npn13g2 nx=10
X202 GND GND GND GND npn13g2 nx=2
X203 AOUTN xaux_cell_base3n emitter_____________ GND npn13g2 nx=10
X204 emitter_____ xpa_cell_base2n emitter____ GND npn13g2 nx=10
X205 emitter____ MINN GND GND npn13g2 nx=10
X206 MOUTN xpa_cell_base3n emitter_____ GND npn13g2 nx=10
XPA_CELL_XQREF xpa_cell_vref xpa_cell_vref GND GND npn13g2 nx=1
X208 emitter MINP GND GND npn13g2 nx=10
X209 GND GND GND GND npn13g2 nx=2
X210 emitter_____________ xaux_cell_base2n emitter____________ GND npn13g2 nx=10
X211 GND GND GND GND npn13g2 nx=2
X212 AOUTP xaux_cell_base3p emitter_________ GND npn13g2 nx=10
X213 GND GND GND GND npn13g2 nx=2
X214 emitter_______ xpa_cell_base2n emitter______ GND npn13g2 nx=10
X215 emitter__________ AINP GND GND npn13g2 nx=10
X216 GND GND GND GND npn13g2 nx=2
X217 emitter_ xpa_cell_base2p emitter GND npn13g2 nx=10
X218 GND GND GND GND npn13g2 nx=2
X219 MOUTP xpa_cell_base3p emitter_ GND npn13g2 nx=10
X220 emitter___ xpa_cell_base2p emitter__ GND npn13g2 nx=10
X221 emitter______ MINN GND GND npn13g2 nx=10
X222 GND GND GND GND npn13g2 nx=2
X223 emitter__ MINP GND GND npn13g2 nx=10
X224 MOUTP xpa_cell_base3p emitter___ GND npn13g2 nx=10
X225 AOUTN xaux_cell_base3n emitter_______________ GND npn13g2 nx=10
X226 emitter________ AINP GND GND npn13g2 nx=10
X227 emitter_________ xaux_cell_base2p emitter________ GND npn13g2 nx=10
X228 GND GND GND GND npn13g2 nx=2
X229 GND GND GND GND npn13g2 nx=2
X230 emitter____________ AINN GND GND npn13g2 nx=10
X231 MOUTN xpa_cell_base3n emitter_______ GND npn13g2 nx=10
X232 GND GND GND GND npn13g2 nx=2
X233 GND GND GND GND npn13g2 nx=2
XAUX_CELL_XQREF xaux_cell_vref xaux_cell_vref GND GND npn13g2 nx=1
X235 emitter_______________ xaux_cell_base2n emitter______________ GND npn13g2 nx=10
X236 GND GND GND GND npn13g2 nx=2
X237 emitter______________ AINN GND GND npn13g2 nx=10
.ends doherty28_core
