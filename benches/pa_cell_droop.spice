* power cell droop bench: drive sweep at 28 GHz into the load-pull target, quasi-static bias and temperature
.include "header.spice"
.include "held.spice"
.param frequency=28e9 source=5 tap=2 choke=0.5n coupling=0.99 tuned=95f

* SUPPLIES
* The bench writes supplies.spice from the design file: the parameters vcc, load and winding, and the
* source VCAS at the bias supply of the cell's own upper-base source, which drives the rails inside
* the cell.
.include "supplies.spice"
VVDD vdd 0 {vdd}
VCC vcc 0 {vcc}

* OUTPUT
* One winding in one sense, OUTP to tap to OUTN, so that the halves aid for the differential signal and
* cancel for the common mode. Its halves tune the parameter tuned, the output capacitance that the
* closure study found at R_opt. IPROBE is open in the transient and reads the cell's own capacitance in
* the AC run. The two coupled halves are written as their T equivalent, L + M from each end and -M to
* the tap, with no K element: a paused transient with a K element read and wrote freed memory (valgrind).
LWP outp wt {winding*(1+coupling)}
LWN wt outn {winding*(1+coupling)}
LWT wt vcc {-winding*coupling}
RLOAD outp outn {load}
IPROBE outn outp DC 0 AC 1

* INPUT
* VAMP sets the drive amplitude on each side. The chokes carry the DC base current round the source
* resistance, which a transformer secondary shows only at RF. 0.5 nH is 88 ohm at 28 GHz, and its
* time constant with the source resistance, 0.1 ns, is what a change of base current waits for.
VFEED vbias tap 0
RTAPP tap ap {tap}
RTAPN tap an {tap}
VAMP amp 0 DC 0
BDRVP ap bp V = v(amp) * sin(2 * pi * {frequency} * time)
BDRVN an bn V = -v(amp) * sin(2 * pi * {frequency} * time)
VBASEP bp sp 0
VBASEN bn sn 0
RSRCP sp inp {source}
RSRCN sn inn {source}
LDCP sp inp {choke}
LDCN sn inn {choke}

* CELL AND ITS HOLDS
.include "holds.spice"

* The base and feed currents are DC means of RF currents a hundred times larger, and the loop
* integrates every Newton error, so reltol is tightened from its default.
.option klu reltol=1e-4 rshunt=1e12
.end
