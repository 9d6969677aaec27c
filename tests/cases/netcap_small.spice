* small extracted netlist for the net-pair capacitance sums
.subckt cell OUTP OUTN GND
X1 OUTP B GND GND npn13g2 nx=10
X2 OUTN B__2 GND GND
+ npn13g2 nx=10
C1 OUTP OUTN 2f
C2 OUTN__1 OUTP__4 3e-15
C3 GND OUTP 1.5f
C4 OUTP GND 0.5e-15
C5 OUTN OUTN__1 9f
R1 OUTN OUTN__1 1.2
.ends cell
