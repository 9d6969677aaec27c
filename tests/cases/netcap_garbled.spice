* extracted netlist whose capacitor has no readable value
.subckt cell A B
C1 A B 2x
.ends cell
