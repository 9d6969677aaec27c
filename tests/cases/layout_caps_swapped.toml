# Sizes of the 28 GHz Doherty stage. The layout generators and the schematic
# writer read this file, so every committed view follows from it.

[study]
run = "none: a case of the tests, not a chosen design"

[pa_cell]
stack = 3                          # npn13G2 devices in series in each half
vdd = 1.2
vcc = 1.8                          # collector supply at the primary tap

[pa_cell.hbt]
nx = 10                            # emitter stripes of each device
devices = 4                        # devices in parallel in each position of each half
columns = "PNNPRPNNP"              # column order of both rows, R the reference; a dummy closes each end
dummy_nx = 2                       # shorted dummy at each end of each row

[pa_cell.reference]
nx = 1                             # reference diode, at the centroid of the lower row
resistor = { w = 1.0, l = 8.0 }    # rppd from VDD into the diode

# Each upper base sits a Vbe (0.85 V) above its share of VCC, so that every device holds about VCC/3
# at rest. The top capacitor is the smaller, so that the top base follows more of the output swing.
[pa_cell.cascode]
caps = [{ w = 6.0, l = 6.0 }, { w = 11.5, l = 11.5 }]   # level 2 the smaller
feed = { w = 2.6, l = 1.0 }        # rppd from each upper base to its rail
rails = [1.45, 2.05]               # targets of the level-2 and level-3 bases at rest, at VCC 1.8 V

# UPPER-BASE SOURCE
# The VCAS port, a bias supply above VCC, feeds a loop for each upper level that holds the mean of its two
# bases at the level's target in rails: an npn13G2 pair compares the sense node, an rppd divider from the
# bases, with REF, divided from VCAS at the level-2 target; a PMOS mirror loads the pair and a wide PMOS from
# VCAS drives the level's rail, which feeds the bases through the cascode feed resistors.
[pa_cell.rail_source]
supply = 2.5                                # the VCAS port, in V
reference = { top = { w = 0.5, l = 29.0 }, bottom = { w = 0.5, l = 40.2 } }   # rppd VCAS to REF, REF to GND
reference_cap = { w = 10.0, l = 10.0 }      # cap_cmim from REF to GND
sense = { w = 1.0, l = 40.0 }               # rppd from each base to its level's sense node
sense_ground = [{}, { w = 0.5, l = 24.3 }]  # rppd from each sense node to GND; none at level 2, whose target is REF
pair_nx = 1                                 # npn13G2 pair of each loop
mirror = { w = 2.0, l = 2.0, ng = 1 }       # sg13_lv_pmos load of the pair, on VCAS
passes = [{ w = 32.0, l = 0.5, ng = 8 }, { w = 64.0, l = 0.5, ng = 16 }]   # sg13_lv_pmos from VCAS to each rail, level 2 first
tail = { w = 0.5, l = 66.0 }                # rppd tail of the pair
bleeds = [{ w = 0.5, l = 9.0 }, { w = 0.5, l = 10.5 }]   # rppd from each rail to GND, level 2 first, keeps the pass device conducting
compensation = { w = 36.0, l = 36.0 }       # cap_cmim from the pass device's gate to the rail
bypass = { w = 25.0, l = 25.0 }             # cap_cmim from the rail to GND
sense_cap = { w = 3.0, l = 3.0 }            # cap_cmim from the sense node to GND
supply_bypass = { w = 20.0, l = 20.0 }      # cap_cmim from VCAS to GND

[pa_cell.loop]
pass = { w = 320.0, l = 0.13, ng = 64 }   # sg13_lv_pmos, VDD to VBIAS
pair = { w = 4.0, l = 2.0, ng = 2 }       # sg13_lv_nmos input pair
mirror = { w = 24.0, l = 2.0, ng = 12 }   # sg13_lv_pmos load
tail = { w = 0.5, l = 20.0 }              # rppd tail of the pair
bleed = { w = 1.0, l = 6.0 }              # rppd from VBIAS to GND, keeps the pass device conducting at rest
bypass = { w = 30.0, l = 30.0 }           # cap_cmim from VBIAS to GND
supply_bypass = { w = 20.0, l = 20.0 }    # cap_cmim from VDD to GND
compensation = { w = 18.0, l = 18.0 }     # cap_cmim from GATE to VBIAS, splits the gate and VBIAS poles

# AUXILIARY CELL
# The main cell's stack, supplies, emitter size and upper bases, with alpha times its devices. Its
# reference runs at a tenth of the main reference's current density, and the loop holds VBIAS one
# offset under the reference's Vbe, so that the cell is off in back-off.
[aux_cell]
alpha = 1

[aux_cell.hbt]
columns = "NPPNRNPPN"

[aux_cell.reference]
nx = 1
resistor = { w = 0.5, l = 36.0 }   # rppd from VDD into the diode

[aux_cell.offset]
top = { w = 0.5, l = 36.0 }        # rppd from VDD into the feedback gate
resistor = { w = 0.5, l = 4.0 }    # rppd from the feedback gate down to VBIAS

[aux_cell.loop]
pass = { w = 320.0, l = 0.13, ng = 64 }
pair = { w = 4.0, l = 2.0, ng = 2 }
mirror = { w = 24.0, l = 2.0, ng = 12 }
tail = { w = 0.5, l = 20.0 }
bleed = { w = 1.0, l = 6.0 }
bypass = { w = 30.0, l = 30.0 }
supply_bypass = { w = 20.0, l = 20.0 }
compensation = { w = 18.0, l = 18.0 }

# TRANSFORMERS
# One octagonal turn a winding; lengths in um, targets in pH. The geometry is what
# 'python3 -m doherty transformer-size' chose for each target. TF1 and TF2 take the combiner's values at
# R_opt 41.3 ohm, R_L 50 ohm, n1 = n2 = 1 and k1 = 0.75, the stacked constant; TF2's k2 of 0.729 is
# missed by 0.021. The interstage, splitter and balun targets are start values before the driver step.
[transformer.tf1]
use = "combiner TF1 from the main cell to the load; VCC at the primary tap"
arrangement = "stacked"
turns = 1
diameter = 245.78
width = 10.5
spacing = 2.0
lead = 10.0
tap_lead = 15.0
primary_tap = true
secondary_tap = false
target = { lp = 626.2, ls = 626.2, k = 0.75 }

[transformer.tf2]
use = "combiner TF2 from the auxiliary cell to C5; VCC at the primary tap"
arrangement = "stacked"
turns = 1
diameter = 245.78
width = 10.5
spacing = 2.0
lead = 10.0
tap_lead = 15.0
primary_tap = true
secondary_tap = false
target = { lp = 626.2, ls = 626.2, k = 0.729 }

[transformer.interstage]
use = "driver to power cell, one in each path; VCCD at the primary tap, VBIAS at the secondary tap"
arrangement = "stacked"
turns = 1
diameter = 141.98
width = 10.5
spacing = 2.0
lead = 10.0
tap_lead = 15.0
primary_tap = true
secondary_tap = true
target = { lp = 300.0, ls = 300.0, k = 0.75 }

[transformer.splitter]
use = "pre-driver to the main and auxiliary driver paths"
arrangement = "stacked"
turns = 1
diameter = 175.24
width = 10.5
spacing = 2.0
lead = 10.0
tap_lead = 15.0
primary_tap = false
secondary_tap = false
target = { lp = 400.0, ls = 400.0, k = 0.75 }

[transformer.balun]
use = "RFIN to the pre-driver, the primary single-ended; pre-driver bias at the secondary tap"
arrangement = "interleaved"
turns = 1
diameter = 140.21
width = 6.5
spacing = 2.0
lead = 10.0
tap_lead = 15.0
primary_tap = false
secondary_tap = true
target = { lp = 350.0, ls = 300.0, k = 0.58 }
