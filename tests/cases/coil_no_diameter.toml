# The tf1 coil of the design file without its diameter
[transformer.tf1]
use = "combiner TF1 from the main cell to the load; VCC at the primary tap"
arrangement = "stacked"
turns = 1
width = 10.5
spacing = 2.0
lead = 10.0
tap_lead = 15.0
primary_tap = true
secondary_tap = false
target = { lp = 626.2, ls = 626.2, k = 0.75 }
