* doherty28_core, the npn13G2 lines of its extraction with the rail sources: middle nets unnamed, upper bases, references and the rail sources' pairs named after their instances
.subckt doherty28_core MINP MINN MOUTP MOUTN MVCAS MVBIAS AINP AINN AOUTP AOUTN AVCAS AVBIAS VDD GND
X214 emitter__________________________ AINN GND GND npn13g2 nx=10
X215 MOUTP xpa_cell_base3p emitter_____ GND npn13g2 nx=10
X216 emitter MINP GND GND npn13g2 nx=10
X217 emitter________________ AINP GND GND npn13g2 nx=10
X218 emitter________ MINN GND GND npn13g2 nx=10
X219 emitter________________________ AINP GND GND npn13g2 nx=10
X220 emitter____________________________ MINN GND GND npn13g2 nx=10
XPA_CELL_XQREF xpa_cell_vref xpa_cell_vref GND GND npn13g2 nx=1
X222 emitter__ MINP GND GND npn13g2 nx=10
X223 GND GND GND GND npn13g2 nx=2
X224 GND GND GND GND npn13g2 nx=2
X225 GND GND GND GND npn13g2 nx=2
X226 GND GND GND GND npn13g2 nx=2
X227 GND GND GND GND npn13g2 nx=2
X228 GND GND GND GND npn13g2 nx=2
X229 GND GND GND GND npn13g2 nx=2
X230 GND GND GND GND npn13g2 nx=2
X231 GND GND GND GND npn13g2 nx=2
X232 GND GND GND GND npn13g2 nx=2
X233 GND GND GND GND npn13g2 nx=2
X234 GND GND GND GND npn13g2 nx=2
X235 emitter_______________________________ xpa_cell_base2p emitter______________________________ GND npn13g2 nx=10
X236 emitter__________ MINN GND GND npn13g2 nx=10
X237 MOUTP xpa_cell_base3p emitter_______________________________ GND npn13g2 nx=10
X238 AOUTN xaux_cell_base3n emitter___________________ GND npn13g2 nx=10
X239 emitter_ xpa_cell_base2p emitter GND npn13g2 nx=10
X240 emitter_________ xpa_cell_base2n emitter________ GND npn13g2 nx=10
X241 emitter____________________ AINN GND GND npn13g2 nx=10
X242 emitter__________________ AINN GND GND npn13g2 nx=10
X243 MOUTP xpa_cell_base3p emitter_ GND npn13g2 nx=10
X244 emitter___________________ xaux_cell_base2n emitter__________________ GND npn13g2 nx=10
X245 emitter______ MINN GND GND npn13g2 nx=10
X246 emitter_____________________________ xpa_cell_base2n emitter____________________________ GND npn13g2 nx=10
X247 AOUTP xaux_cell_base3p emitter_________________________ GND npn13g2 nx=10
X248 emitter___ xpa_cell_base2p emitter__ GND npn13g2 nx=10
X249 MOUTN xpa_cell_base3n emitter_________ GND npn13g2 nx=10
X250 MOUTN xpa_cell_base3n emitter_____________________________ GND npn13g2 nx=10
X251 emitter____ MINP GND GND npn13g2 nx=10
X252 MOUTP xpa_cell_base3p emitter___ GND npn13g2 nx=10
X253 emitter______________________ AINP GND GND npn13g2 nx=10
X254 emitter___________ xpa_cell_base2n emitter__________ GND npn13g2 nx=10
X255 emitter_________________________ xaux_cell_base2p emitter________________________ GND npn13g2 nx=10
X256 AOUTP xaux_cell_base3p emitter_______________ GND npn13g2 nx=10
X257 AOUTN xaux_cell_base3n emitter___________________________ GND npn13g2 nx=10
X258 AOUTP xaux_cell_base3p emitter_______________________ GND npn13g2 nx=10
X259 emitter____________ AINN GND GND npn13g2 nx=10
X260 AOUTP xaux_cell_base3p emitter_________________ GND npn13g2 nx=10
X261 MOUTN xpa_cell_base3n emitter___________ GND npn13g2 nx=10
X262 AOUTN xaux_cell_base3n emitter_____________ GND npn13g2 nx=10
X263 AOUTN xaux_cell_base3n emitter_____________________ GND npn13g2 nx=10
XAUX_CELL_XQREF xaux_cell_vref xaux_cell_vref GND GND npn13g2 nx=1
X265 emitter_______________ xaux_cell_base2p emitter______________ GND npn13g2 nx=10
X266 emitter___________________________ xaux_cell_base2n emitter__________________________ GND npn13g2 nx=10
X267 emitter_______________________ xaux_cell_base2p emitter______________________ GND npn13g2 nx=10
X268 emitter_______ xpa_cell_base2n emitter______ GND npn13g2 nx=10
X269 emitter______________ AINP GND GND npn13g2 nx=10
X270 emitter______________________________ MINP GND GND npn13g2 nx=10
X271 emitter_________________ xaux_cell_base2p emitter________________ GND npn13g2 nx=10
X272 emitter_____________ xaux_cell_base2n emitter____________ GND npn13g2 nx=10
X273 emitter_____________________ xaux_cell_base2n emitter____________________ GND npn13g2 nx=10
X274 MOUTN xpa_cell_base3n emitter_______ GND npn13g2 nx=10
X275 emitter_____ xpa_cell_base2p emitter____ GND npn13g2 nx=10
XPA_CELL_XQS2 xpa_cell_mirror2 xpa_cell_sense2 xpa_cell_tail2 GND npn13g2 nx=1
X276 xpa_cell_gate2 xpa_cell_ref xpa_cell_tail2 GND npn13g2 nx=1
XPA_CELL_XQS3 xpa_cell_mirror3 xpa_cell_sense3 xpa_cell_tail3 GND npn13g2 nx=1
X277 xpa_cell_gate3 xpa_cell_ref
+ xpa_cell_tail3 GND npn13g2 nx=1
XAUX_CELL_XQS2 xaux_cell_mirror2 xaux_cell_sense2 xaux_cell_tail2 GND npn13g2 nx=1
X280 xaux_cell_gate2 xaux_cell_ref xaux_cell_tail2 GND npn13g2 nx=1
XAUX_CELL_XQS3 xaux_cell_mirror3 xaux_cell_sense3 xaux_cell_tail3 GND npn13g2 nx=1
X281 xaux_cell_gate3 xaux_cell_ref
+ xaux_cell_tail3 GND npn13g2 nx=1
.ends doherty28_core
