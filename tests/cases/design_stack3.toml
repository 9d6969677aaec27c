# Sizes of the 28 GHz Doherty stage. The layout generators and the schematic
# writer read this file, so every committed view follows from it.

[study]
run = "none: start values of the power-cell step, before the closure study"

[pa_cell]
stack = 3                          # npn13G2 devices in series in each half
vdd = 1.2

[pa_cell.hbt]
nx = 10                            # emitter stripes of each device
devices = 4                        # devices in parallel in each position of each half
columns = "PNNPRPNNP"              # column order of both rows, R the reference; a dummy closes each end
dummy_nx = 2                       # shorted dummy at each end of each row

[pa_cell.reference]
nx = 1                             # reference diode, at the centroid of the lower row
resistor = { w = 1.0, l = 8.0 }    # rppd from VDD into the diode

[pa_cell.cascode]
cap = { w = 11.5, l = 11.5 }       # cap_cmim from each upper base to the midpoint
feed = { w = 2.6, l = 1.0 }        # rppd from each upper base to the midpoint

[pa_cell.loop]
pass = { w = 320.0, l = 0.13, ng = 64 }   # sg13_lv_pmos, VDD to VBIAS
pair = { w = 4.0, l = 1.0, ng = 2 }       # sg13_lv_nmos input pair
mirror = { w = 24.0, l = 1.0, ng = 12 }   # sg13_lv_pmos load
tail = { w = 0.5, l = 20.0 }              # rppd tail of the pair
bleed = { w = 1.0, l = 6.0 }              # rppd from VBIAS to GND, keeps the pass device conducting at rest
bypass = { w = 30.0, l = 30.0 }           # cap_cmim from VBIAS to GND
supply_bypass = { w = 20.0, l = 20.0 }    # cap_cmim from VDD to GND
compensation = { w = 18.0, l = 18.0 }     # cap_cmim from GATE to VBIAS
