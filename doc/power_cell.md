# Power-cell closure study

The stress rows and the Psat row pull the power cell in opposite directions at opposite corners: the upper device of the stack is at risk at bcs and -40 C, the lower device at wcs and 125 C, and Psat is shortest at wcs and 125 C (Design review of the first plan, findings O2, L1, B3, B4, O4, B5, F1 and F2). This study runs a load-pull of the extracted `pa_cell` and of the options around it at every corner of the limits, before the combiner is sized around the cell.

## Load-pull

`benches/pa_cell_loadpull.py` sweeps the drive of the cell into each load of a fixed list, with `doherty/loadpull.py` for the loads, the network values, the stress and stability figures and the tables. Each load and VCC is one sweep of the settling module (`doc/pa_cell.md`, Settled drive points), in a process and a run folder of its own with one ngspice thread, and the sweeps of a corner share the cores.

| part | in the bench |
|---|---|
| cell | the extracted `pa_cell` of the sign-off run, its MOS fingers merged (`doherty/reduce.py`), with the real replica bias loop. In the first study the stack of 3 ran from the schematic writer, because only the stack of 2 was drawn. The stack of 3 is now drawn and runs extracted, and the stack-of-2 options run from the schematic writer |
| collector feed | the centre-tapped primary of TF1 alone (`tf1_primary`, written by `python3 -m doherty transformers`): the two halves with their coupling, the tap lead, the loss at the run's temperature and the capacitance to the substrate. VCC reaches the tap through 0.2 ohm and 0.2 nH with 5 ohm across the inductance, and two cap_cmim of 50 um square bypass the tap |
| load | a resistor R across the collectors, and an ideal inductor or capacitor that, with the winding, tunes a stated capacitance C at 28 GHz: the load admittance is 1/R - j w C, and the winding's own loss is the network's |
| input | VBIAS to each lower base through 2 ohm, an ideal sine of opposite phase on each side behind 5 ohm, bypassed at DC by 0.5 nH (as the droop bench) |
| drive | 0.01 V first (small signal), then 0.25 and 0.35 V, then up or down the ladder 0.15, 0.25, 0.35, 0.5, 0.65, 0.8 V until a run drive lies on each side of the efficiency peak |
| Psat | as the limits define it: the output power at the drive of peak collector efficiency among drives within 3 dB of the largest output of the sweep |
| upper bases | the drawn cell's own source on its VCAS port at 2.5 V (as_drawn, source_a, source_grid), or, for the options that set their rails, the schematic writer's cell with VCAS2 and VCAS3 as ports, each tied to VCC or on a rail of its own. Until the source was drawn, the stack-of-3 options ran on the extracted cell with those ports |

Twice a load means 2R at the same tuning, the main cell's load when the auxiliary current lags.

**Settling.** Each drive level counts only when, between its last two windows, the output power has moved under 0.05 dB, the efficiency under 0.2 points, the collector current under 0.05 dB, and VBIAS, each lower base and each upper base under 0.5 mV (review case `review:bias_settling`), with the loop amplifier's output current under 5 nA and the next Newton step on the VBIAS hold under 0.2 mV. The settling module's 50 uV for that step lies under the window-to-window scatter at Psat drive, where VBIAS carries about 150 mV of ripple. A level that has not counted after 12 windows stops its sweep with a message, and the sweep gives no figure.

**Stress.** At Psat drive the bench reads the collector, base and emitter of every HBT over the last window and prints the peak Vce and Vcb of each level of the stack. The HBTs are named by their base: the inputs make the lower level, BASE2 the upper of a stack of 2 (the middle of a stack of 3) and BASE3 the upper of a stack of 3. The peak is taken on the simulator's time points, at most a fortieth of a cycle apart, which can read a sine's peak up to 0.3 % of its swing low.

**Collector current.** A zero-volt source in the collector of one P-half device of each level gives its current; the peak over the window, over the device's 10 stripes, is the peak current per stripe against the model's 3 mA.

**Stability.** At every drive level the bench takes the last 11 cycles of the differential and the common-mode output, removes the mean cycle and a quadratic drift, and searches what is left with a Hann window. The largest line against the differential fundamental is printed, and a level with a line above -40 dBc marks its sweep as oscillating, which then counts for no load. The record is 0.39 ns long, so lines closer than about 2.5 GHz to each other or to a harmonic are not told apart, and the loop's holds load the bias nodes below about 16 GHz, so a slow oscillation of the bias loop itself would not show here.

**Screen.** A load counts where its sweeps at it and at twice it, at each of the eight extreme corners, gave their figures, did not oscillate and kept every device under 1.4 V of Vce and 3.8 V of Vcb. R_opt at a corner is the load of largest Psat among those that count, and the output capacitance is the capacitance that load tunes.

**Stage gain.** The small-signal gain is the output power over the power that the inputs draw at 0.01 V drive, which is the transducer gain with a lossless conjugate match at the input. Where the inputs draw no power (a negative input resistance at 28 GHz), the bench says so and gives no gain.

**Efficiency.** Collector efficiency is the output power over VCC's power alone, as the specification defines it, and the power of the VCAS port and of VDD is recorded beside it. The tables of the options and of the stack of 3 below came from runs that counted the ideal rails' power in the DC power as well. The old droop bench read those rails at 0.59 mW at typical at Psat drive (0.173 and 0.163 mA), against 152 mW of VCC power, so those efficiencies read about 0.1 point low.

**Hand check.** In the reduced form, at 40 ohm, the output power from the fundamental, V^2/(2R), is held against the mean power in the load resistor over whole cycles, read from its own current: the ratio must lie between 0.95 and 1, the harmonics' share. The efficiency from the resistor's power over the DC power is printed beside the bench's.

### Where the bench differs from the block

- TF1's secondary is left out, with the capacitance between the windings, because the combiner that loads it is not built yet. The winding is written as a T of its two halves with no K element, because a paused transient with K elements read freed memory in the ngspice library (`doherty/session.py`).
- The transformer model gives each skin pair's inductance as a function of `temper`, which ngspice turns into a behavioural source; with the stack of 3 the transient then stopped in its first picoseconds. The bench fixes the temperature of its copy of the model at the run's own `.temp`.
- A sweep that ngspice stops with 'timestep too small' runs once more from rest at 50 steps a cycle, and its result says so.

## Options

Every option was run at each of the nine corners into R at 95 fF of tuning and into 2R, for R of 30 and 40 ohm (and 50 ohm for the cell as drawn), with the VCC values of the table. The cell as drawn also ran 40 ohm at 75 and 115 fF at typical and wcs_ss_hot, for its output capacitance. The upper-base capacitors of the stack of 2 are 11.5 um square as drawn. The options differ from it as follows.

| option | cell | VCC | upper bases |
|---|---|---|---|
| as_drawn | the extracted `pa_cell` | 1.3, 1.4, 1.5 V | VCAS2 at VCC, cap_cmim 11.5 um square |
| cap_8, cap_16 | the extracted `pa_cell` with the two upper-base cap_cmim redrawn 8 or 16 um square in its netlist | 1.3 and 1.4 V, and 1.4 V | VCAS2 at VCC |
| rail_015 | the extracted `pa_cell` | 1.4 V | VCAS2 on a rail 0.15 V above VCC |
| stack3_a, stack3_b | the schematic writer's stack of 3 | 1.8 and 2.0 V, and 1.8 V | VCAS2 at VCC/3 + 0.85 V and VCAS3 at 2 VCC/3 + 0.85 V, cap_cmim of 11.5 and 6 um (a) or 9.5 and 6 um (b) |

In the table, Psat, efficiency and gain are at R, the largest Vce is over every device, corner and both loads, and the screen counts the corner and load pairs that fail it. The figures of the stack of 3 are schematic figures, and the rest are of the extracted cell.

| option | VCC V | R ohm | least Psat dBm (corner) | Psat at wcs_ss_hot dBm | efficiency at wcs_ss_hot % | gain at typical dB | least gain dB | largest Vce V (device, corner, load) | peak Ic a stripe mA | screen |
|---|---|---|---|---|---|---|---|---|---|---|
| as_drawn | 1.3 | 30 | 11.53 (wcs_ss_cold) | 13.19 | 21.0 | 18.7 | 13.0 | 1.633 (upper, bcs_ff_cold, 60 ohm) | 2.61 | fails at 5 |
| as_drawn | 1.3 | 40 | 12.00 (wcs_ss_cold) | 13.19 | 24.5 | 20.2 | 13.9 | 1.784 (upper, bcs_ff_cold, 80 ohm) | 2.45 | fails at 8 |
| as_drawn | 1.3 | 50 | 12.25 (wcs_ss_cold) | 13.40 | 27.0 | 21.5 | 14.6 | 1.889 (upper, bcs_ff_cold, 100 ohm) | 2.32 | fails at 8 |
| as_drawn | 1.4 | 30 | 13.90 (wcs_ss_cold) | 14.58 | 23.4 | 19.1 | 13.4 | 1.788 (upper, bcs_ss_cold, 60 ohm) | 2.96 | fails at 6 |
| as_drawn | 1.4 | 40 | 13.74 (wcs_ff_cold) | 14.96 | 27.2 | 20.7 | 14.3 | 1.917 (upper, bcs_ss_cold, 80 ohm) | 2.76 | fails at 8 |
| as_drawn | 1.4 | 50 | 13.96 (wcs_ss_cold) | 14.70 | 29.8 | 22.1 | 15.0 | 1.960 (upper, bcs_ff_cold, 100 ohm) | 2.60 | fails at 16 |
| as_drawn | 1.5 | 30 | 15.34 (wcs_ss_cold) | 15.73 | 25.4 | 19.5 | 13.7 | 1.855 (upper, bcs_ss_cold, 60 ohm) | 3.28 | fails at 14 |
| as_drawn | 1.5 | 40 | 15.78 (wcs_ss_cold) | 16.08 | 29.4 | 21.1 | 14.6 | 1.927 (upper, bcs_ff_cold, 80 ohm) | 3.03 | fails at 20 |
| as_drawn | 1.5 | 50 | 15.73 (wcs_ss_hot) | 15.73 | 31.9 | 22.6 | 15.3 | 2.023 (upper, bcs_ff_cold, 100 ohm) | 2.85 | fails at 20 |
| cap_8 | 1.3 | 30 | 10.69 (wcs_ss_cold) | 12.00 | 18.5 | 16.4 | 11.5 | 1.448 (upper, bcs_ff_cold, 60 ohm) | 2.42 | fails at 3 |
| cap_8 | 1.3 | 40 | 11.07 (wcs_ss_cold) | 12.36 | 21.3 | 17.4 | 12.2 | 1.506 (upper, bcs_ff_cold, 80 ohm) | 2.27 | fails at 4 |
| cap_8 | 1.4 | 30 | 12.42 (wcs_ss_cold) | 13.84 | 20.7 | 16.8 | 11.8 | 1.587 (upper, bcs_ss_cold, 60 ohm) | 3.03 | fails at 7 |
| cap_8 | 1.4 | 40 | 12.80 (wcs_ss_cold) | 13.72 | 23.9 | 17.8 | 12.6 | 1.727 (upper, bcs_ff_cold, 80 ohm) | 2.59 | fails at 10 |
| cap_16 | 1.4 | 30 | 14.49 (wcs_ss_cold) | 15.01 | 25.2 | 22.7 | 15.0 | 1.796 (upper, bcs_ss_cold, 60 ohm) | 3.06 | fails at 8 |
| cap_16 | 1.4 | 40 | 15.00 (wcs_ss_cold) | 15.36 | 29.0 | 26.1 | 16.2 | 1.870 (upper, bcs_ff_cold, 80 ohm) | 2.84 | fails at 12 |
| rail_015 | 1.4 | 30 | 15.85 (wcs_ss_cold) | 15.85 | 27.1 | 19.5 | 13.6 | 1.551 (lower, bcs_ff_hot, 60 ohm) | 3.24 | fails at 12 |
| rail_015 | 1.4 | 40 | 15.57 (wcs_ss_hot) | 15.57 | 30.4 | 21.1 | 14.6 | 1.642 (upper, bcs_ff_cold, 80 ohm) | 3.00 | fails at 12 |
| stack3_a | 1.8 | 30 | 13.91 (wcs_ff_hot) | 14.41 | 16.3 | 15.7 | 10.9 | 1.369 (lower, bcs_ff_hot, 60 ohm) | 3.11 | passes |
| stack3_a | 1.8 | 40 | 14.41 (wcs_ff_hot) | 14.90 | 18.9 | 16.7 | 11.7 | 1.468 (upper, bcs_ff_cold, 80 ohm) | 2.99 | fails at 4 |
| stack3_a | 2 | 30 | 15.23 (wcs_ss_cold) | 15.32 | 16.7 | 15.9 | 11.2 | 1.543 (middle, bcs_ss_cold, 60 ohm) | 3.74 | fails at 11 |
| stack3_a | 2 | 40 | 15.81 (wcs_ss_cold) | 15.81 | 19.4 | 16.9 | 12.0 | 1.705 (upper, bcs_ss_cold, 80 ohm) | 3.40 | fails at 12 |
| stack3_b | 1.8 | 30 | 13.57 (wcs_ss_cold) | 13.72 | 14.8 | 15.2 | 10.2 | 1.470 (lower, bcs_ff_hot, 30 ohm) | 3.29 | fails at 4 |
| stack3_b | 1.8 | 40 | 14.12 (wcs_ss_cold) | 14.22 | 17.2 | 16.1 | 11.0 | 1.504 (upper, bcs_ff_cold, 80 ohm) | 2.94 | fails at 6 |

No stack of 2 passes the screen. At twice its load the upper device exceeds 1.4 V at the cold bcs corners in every variant, from 1.45 V (cap_8 at 1.3 V into 60 ohm) to 2.02 V (as drawn at 1.5 V into 100 ohm). A smaller upper-base capacitor or a lower VCC moves the upper device under the row only by giving up Psat (cap_8 at 1.3 V gives 10.69 dBm at wcs_ss_cold), and the rail above VCC moves the stress onto the lower device at the hot corners (1.55 V at bcs_ff_hot). The two devices together must hold the whole swing at 2R, about 2.8 to 3 V at VCC 1.4 to 1.5 V, so no division between them keeps both under 1.4 V at both temperature extremes.

The stack of 3 at 1.8 V (stack3_a) passes into 30 ohm, with 1.369 V on the lower device at bcs_ff_hot into 60 ohm as its largest Vce. At 2.0 V it fails at twice the load on the middle and upper devices at the cold corners, and the smaller level-2 capacitor of stack3_b puts the lower device over 1.4 V at the hot bcs corners.

No sweep of the study oscillated. The largest line that was not a harmonic of the drive, over every drive level of every sweep, was -59.9 dBc, in differential mode near 662 GHz, which is the transient's own noise.

## R_opt and output capacitance

No load of the drawn cell passes the screen, so it has no R_opt. Among all its loads, the largest Psat at VCC 1.5 V lies at 50 ohm and 95 fF at typical (17.31 dBm) and at 40 ohm and 95 fF at wcs_ss_hot (16.08 dBm).

For the chosen stack of 3 at 1.8 V, a second grid ran 25 ohm at 75, 95 and 115 fF, 30 ohm at the same three, and 35 ohm at 95 fF, each with its double. All but 30 ohm at 115 fF pass the screen (its middle device reaches 1.408 V at bcs_ss_cold into 60 ohm). The largest Psat among those that pass is at 35 ohm and 95 fF, both at typical (16.21 dBm) and at wcs_ss_hot (14.70 dBm). So R_opt is 35 ohm differential, and the output capacitance that the load tunes is 95 fF, at both corners. The grid's steps are 5 ohm and 20 fF, and 40 ohm fails the screen at the cold corners (1.468 V on the upper device into 80 ohm), so R_opt lies between 35 and 40 ohm.

## The chosen cell at every corner

The stack of 3 at VCC 1.8 V into 35 ohm tuning 95 fF, schematic figures.

| corner | Psat dBm | efficiency % | gain dB | Psat drive V |
|---|---|---|---|---|
| typical | 16.21 | 23.0 | 16.21 | 0.50 |
| wcs_ss_cold | 14.61 | 18.6 | 14.53 | 0.50 |
| wcs_ss_hot | 14.70 | 17.7 | 11.35 | 0.65 |
| wcs_ff_cold | 14.63 | 18.6 | 15.18 | 0.50 |
| wcs_ff_hot | 14.20 | 17.7 | 11.87 | 0.50 |
| bcs_ss_cold | 17.02 | 27.1 | 20.57 | 0.35 |
| bcs_ss_hot | 17.35 | 26.5 | 17.02 | 0.50 |
| bcs_ff_cold | 17.05 | 27.1 | 21.49 | 0.35 |
| bcs_ff_hot | 17.38 | 26.4 | 17.69 | 0.50 |

Peak Vce of each level at Psat drive, at R_opt and at twice it:

| corner | peak Vce at 35 ohm | at 70 ohm |
|---|---|---|
| typical | lower 1.140, middle2 1.021, upper 0.812 | lower 1.200, middle2 1.256, upper 1.127 |
| wcs_ss_cold | lower 1.024, middle2 0.937, upper 0.833 | lower 1.078, middle2 1.152, upper 1.095 |
| wcs_ss_hot | lower 1.291, middle2 0.977, upper 0.648 | lower 1.344, middle2 1.084, upper 0.812 |
| wcs_ff_cold | lower 1.030, middle2 0.939, upper 0.836 | lower 1.080, middle2 1.154, upper 1.093 |
| wcs_ff_hot | lower 1.211, middle2 0.891, upper 0.641 | lower 1.261, middle2 1.056, upper 0.776 |
| bcs_ss_cold | lower 0.997, middle2 1.112, upper 0.987 | lower 1.057, middle2 1.386, upper 1.383 |
| bcs_ss_hot | lower 1.317, middle2 1.087, upper 0.684 | lower 1.381, middle2 1.344, upper 1.031 |
| bcs_ff_cold | lower 0.999, middle2 1.114, upper 0.990 | lower 1.060, middle2 1.387, upper 1.387 |
| bcs_ff_hot | lower 1.319, middle2 1.089, upper 0.687 | lower 1.383, middle2 1.347, upper 1.033 |

The largest Vce is 1.387 V, on the middle and upper devices at bcs_ff_cold into 70 ohm, 13 mV under the row. The largest Vcb of the whole study is 1.35 V, against 3.8 V. The peak collector current reaches 3.05 mA a stripe, over the 3 mA of the model's range.

## Stage gain and Psat budget

The block's Psat is taken as the two cells' (main and auxiliary, alpha = 1) less the 2.5 dB of combiner and balun loss that the architecture budgets at 125 C, applied at every corner. The block's gain is taken as two stages of the same cell (driver and power cell) less 7.5 dB of passives: 3 dB for the split, 1.5 dB for the input balun and splitter, 0.5 dB for the interstage and the same 2.5 dB at the output. The architecture does not budget the input side, so those 5 dB are ours. No pre-driver is counted. The stage gain is the small-signal power gain with the input conjugately matched.

| corner | stage gain dB | cell Psat dBm | block Psat dBm | to 14 dBm | block gain dB | to 14 dB | note |
|---|---|---|---|---|---|---|---|
| typical | 16.21 | 16.21 | 16.72 | +2.72 | 24.93 | +10.93 | - |
| wcs_ss_cold | 14.53 | 14.61 | 15.12 | +1.12 | 21.57 | +7.57 | - |
| wcs_ss_hot | 11.35 | 14.70 | 15.21 | +1.21 | 15.20 | +1.20 | - |
| wcs_ff_cold | 15.18 | 14.63 | 15.14 | +1.14 | 22.87 | +8.87 | - |
| wcs_ff_hot | 11.87 | 14.20 | 14.71 | +0.71 | 16.25 | +2.25 | Psat margin under 1 dB |
| bcs_ss_cold | 20.57 | 17.02 | 17.53 | +3.53 | 33.63 | +19.63 | - |
| bcs_ss_hot | 17.02 | 17.35 | 17.86 | +3.86 | 26.54 | +12.54 | - |
| bcs_ff_cold | 21.49 | 17.05 | 17.57 | +3.57 | 35.49 | +21.49 | - |
| bcs_ff_hot | 17.69 | 17.38 | 17.89 | +3.89 | 27.88 | +13.88 | - |

The Psat margin is under 1 dB at wcs_ff_hot (0.71 dB). These are schematic figures; the extracted drawn cell gave about 0.24 dB less output power than its schematic (Architecture of the 28 GHz Doherty stage and its sizing tool, Compute budget), which would leave about 0.5 dB. The gain margin is 1.20 dB at wcs_ss_hot with two stages and the passives as assumed.

## Choice

We choose the stack of 3 at VCC 1.8 V, with VCAS2 at VCC/3 + 0.85 V, VCAS3 at 2 VCC/3 + 0.85 V, upper-base cap_cmim of 11.5 um (level 2) and 6 um (level 3) square, and R_opt of 35 ohm differential tuning 95 fF. It is the only option of the study whose loads pass the stress screen at all eight extreme corners, at R and at 2R, and it keeps the block's Psat over 14 dBm at every corner. Its costs are a collector efficiency of 17.7 % at the hot wcs corners against 27 to 30 % for the stack of 2, a Psat margin of 0.71 dB at wcs_ff_hot, 13 mV of Vce margin at bcs_ff_cold and 2R, and a peak current of 3.05 mA a stripe. The design file, the schematic, the layout and the benches now carry the stack of 3, and the drawn cell was screened again below.

## The drawn stack of 3

The grid of the stack of 3 ran again on the extracted cell once the generator drew it, with the same loads, corners and screen (`signoff sim signoff/doherty28.toml loadpull_grid --corner C` at each corner at commit 4860d7a, `python3 -m doherty loadpull-table build/loadpull_grid`). R_opt stays 35 ohm tuning 95 fF at typical and at wcs_ss_hot, and 25 ohm at 95 fF and 30 ohm at 75 and 95 fF pass too. The three loads that fail do so only because a sweep at wcs_ff_cold gave no figure (a VBIAS hold still stepping 0.05 to 0.17 mV after 12 windows), which counts against its load. 30 ohm at 115 fF no longer fails on stress: its middle device stays at 1.236 V.

| corner | Psat dBm | efficiency % | stage gain dB | Psat drive V | block Psat dBm | to 14 dBm | peak Vce at 35 ohm | at 70 ohm |
|---|---|---|---|---|---|---|---|---|
| typical | 16.40 | 24.3 | 18.54 | 0.50 | 16.91 | +2.91 | lower 1.181, middle2 1.154, upper 0.898 | lower 1.142, middle2 1.162, upper 1.121 |
| wcs_ss_cold | 15.05 | 20.8 | 16.10 | 0.50 | 15.56 | +1.56 | lower 1.053, middle2 1.091, upper 0.930 | lower 1.016, middle2 1.098, upper 1.155 |
| wcs_ss_hot | 14.53 | 17.4 | 11.86 | 0.65 | 15.04 | +1.04 | lower 1.313, middle2 1.157, upper 0.753 | lower 1.291, middle2 1.193, upper 0.861 |
| wcs_ff_cold | 15.07 | 20.8 | 17.01 | 0.50 | 15.58 | +1.58 | lower 1.056, middle2 1.095, upper 0.932 | lower 1.020, middle2 1.102, upper 1.159 |
| wcs_ff_hot | 14.06 | 17.3 | 12.53 | 0.50 | 14.57 | +0.57 | lower 1.229, middle2 1.088, upper 0.730 | lower 1.294, middle2 1.197, upper 0.864 |
| bcs_ss_cold | 17.40 | 29.5 | 27.71 | 0.35 | 17.91 | +3.91 | lower 1.061, middle2 1.108, upper 1.071 | lower 1.080, middle2 1.115, upper 1.327 |
| bcs_ss_hot | 17.19 | 25.7 | 19.74 | 0.50 | 17.70 | +3.70 | lower 1.373, middle2 1.229, upper 0.818 | lower 1.319, middle2 1.217, upper 0.982 |
| bcs_ff_cold | 17.43 | 29.5 | 32.52 | 0.35 | 17.94 | +3.94 | lower 1.063, middle2 1.113, upper 1.072 | lower 1.085, middle2 1.121, upper 1.328 |
| bcs_ff_hot | 17.22 | 25.6 | 20.87 | 0.50 | 17.73 | +3.73 | lower 1.375, middle2 1.235, upper 0.821 | lower 1.324, middle2 1.225, upper 0.985 |

Against the schematic figures above, the extracted cell gives 0.19 to 0.44 dB more Psat at typical and at the cold corners, and 0.14 to 0.17 dB less at the hot corners. The limiting device moved: the largest Vce is now 1.375 V on the lower device at bcs_ff_hot into 35 ohm (25 mV under the row), where the schematic's was 1.387 V on the middle and upper devices at bcs_ff_cold into 70 ohm. The least block Psat is 14.57 dBm at wcs_ff_hot, a margin of 0.57 dB. The peak current is 2.98 mA a stripe at 35 ohm, just inside the model's 3 mA, and 3.16 mA at 25 ohm. The least stage gain is 11.86 dB at wcs_ss_hot. The gains of 27 to 33 dB at the cold bcs corners come from a conjugate match to an input resistance near zero, as below.

The run took 126 sweeps and 4,538 CPU s, on 4 cores pinned beside a 2-core CI run.

### Again with the repaired transformer model

The load-pull feeds the collectors through TF1's primary alone, so the transformer model's repair (`doc/transformer.md`) and TF1's resize to 263.92 um at 8.5 um changed the network around the cell: the same L at 28 GHz, less loss, and 3.3 fF to the substrate instead of 27.7 fF. The grid ran again on the extracted cell (`signoff sim signoff/doherty28.toml loadpull_grid --corner C` at each corner at commit 616b3a0, in a copy of the tree, pinned to 6 cores beside a 2-core CI run; 6.8 to 12.0 CPU s a point by corner). Into 35 ohm tuning 95 fF:

| corner | Psat dBm | efficiency % | stage gain dB | Psat drive V | block Psat dBm | to 14 dBm | peak Vce at 35 ohm | at 70 ohm |
|---|---|---|---|---|---|---|---|---|
| typical | 16.40 | 24.3 | 18.57 | 0.50 | 16.91 | +2.91 | lower 1.181, middle2 1.155, upper 0.889 | lower 1.143, middle2 1.162, upper 1.117 |
| wcs_ss_cold | 15.07 | 20.9 | 16.12 | 0.50 | 15.58 | +1.58 | lower 1.055, middle2 1.091, upper 0.928 | lower 1.018, middle2 1.098, upper 1.155 |
| wcs_ss_hot | 14.53 | 17.4 | 11.89 | 0.65 | 15.04 | +1.04 | lower 1.314, middle2 1.158, upper 0.740 | lower 1.293, middle2 1.196, upper 0.854 |
| wcs_ff_cold | 15.09 | 20.9 | 17.04 | 0.50 | 15.60 | +1.60 | lower 1.057, middle2 1.095, upper 0.930 | lower 1.022, middle2 1.104, upper 1.158 |
| wcs_ff_hot | 14.07 | 17.4 | 12.55 | 0.50 | 14.58 | +0.58 | lower 1.230, middle2 1.088, upper 0.720 | lower 1.296, middle2 1.200, upper 0.858 |
| bcs_ss_cold | 17.39 | 29.5 | 27.77 | 0.35 | 17.90 | +3.90 | lower 1.064, middle2 1.109, upper 1.064 | lower 1.082, middle2 1.121, upper 1.326 |
| bcs_ss_hot | 17.17 | 25.6 | 19.78 | 0.50 | 17.68 | +3.68 | lower 1.375, middle2 1.233, upper 0.804 | lower 1.320, middle2 1.221, upper 0.973 |
| bcs_ff_cold | 17.43 | 29.5 | 32.64 | 0.35 | 17.94 | +3.94 | lower 1.066, middle2 1.114, upper 1.065 | lower 1.087, middle2 1.126, upper 1.326 |
| bcs_ff_hot | 17.19 | 25.5 | 20.91 | 0.50 | 17.70 | +3.70 | lower 1.378, middle2 1.238, upper 0.808 | lower 1.326, middle2 1.228, upper 0.976 |

R_opt stays 35 ohm tuning 95 fF at typical and at wcs_ss_hot. The least block Psat is 14.58 dBm at wcs_ff_hot, a margin of 0.58 dB (0.57 dB before). The largest Vce is 1.378 V on the lower device at bcs_ff_hot into 35 ohm, 22 mV under the row (1.375 V before). The peak current is 2.97 mA a stripe at 35 ohm and 3.26 mA at 25 ohm tuning 95 fF. The least stage gain is 11.89 dB at wcs_ss_hot. Eight of the 126 sweeps gave no figure (three before), each a drive of 0.65 V at a cold corner whose VBIAS hold still stepped after 12 windows: 25 ohm at 115 fF at bcs_ff_cold and bcs_ss_cold, 30 ohm at 95 fF and 50 ohm at 95 and 115 fF at wcs_ff_cold, and 30 ohm at 115 fF and 60 ohm at 95 and 115 fF at wcs_ss_cold. Each counts against its load, so 25 ohm at 95 and 115 fF and 30 ohm at 95 and 115 fF fail the screen on a missing figure; 25 ohm at 115 fF fails on stress too (1.424 V at bcs_ff_hot into 50 ohm). 25 ohm at 75 fF, 30 ohm at 75 fF and 35 ohm at 95 fF pass.

## The drawn cell's input

At the cold bcs corners the small-signal sweeps found the inputs drawing no power at 28 GHz. An .ac run of each sweep's deck at rest, which the reduced form prints (`zin_*`), gives the drawn cell's input impedance into 40 ohm as 0.91 - j11.06 ohm at typical and -0.26 - j12.32 ohm at bcs_ff_cold, and -0.56 - j11.73 ohm into 50 ohm at bcs_ff_cold. The small-signal gain is therefore not given where the inputs draw no power (70 of the 564 sweeps, 62 of them at the bcs corners), and the gains above about 25 dB at the cold corners come from a conjugate match to an input resistance near zero. This stands in the pending list (`pa_cell:input_resistance`) for the stability step.

## Upper-base source

The stack of 3 puts its level-3 bases above VCC, so the block needs a source for them. The block's ports are RFIN, RFOUT, VCC, VCCD, VDD and GND, and until this change every bench held VCAS2 and VCAS3 with ideal sources. Fed from those through their rppd, the upper bases fell 29 to 33 mV from rest to Psat drive at wcs_ss_hot. Two ways were studied: a DC division of the stack from VCC alone, and a bias supply port above VCC with a loop for each upper level.

### The source as drawn

A VCAS port at 2.5 V feeds the reference and one loop for each upper level. The feed resistors of 100 ohm set part of the upper bases' RF termination, so they stay, and no source ahead of them can keep their drop under drive off the bases. Each loop therefore senses the bases themselves.

| part | devices, from the design file | use |
|---|---|---|
| reference | rppd 0.5 by 32.6 um from VCAS to REF, 0.5 by 40.2 um from REF to GND, cap_cmim 10 um | REF at the level-2 target, 1.38 V |
| sense | rppd 1.0 by 40 um from each base of a level to SENSEk, cap_cmim 3 um to GND, and at level 3 rppd 0.5 by 21.3 um to GND | the mean of the two bases, divided at level 3 by 1.38/2.03 to REF's level |
| amplifier | npn13G2 pair (Nx = 1) on an rppd tail of 0.5 by 66 um, sg13_lv_pmos mirror 2/2 um on VCAS | compares SENSEk with REF |
| pass device | sg13_lv_pmos 32/0.5 um (level 2) and 64/0.5 um (level 3) from VCAS to the rail | drives VCAS2 or VCAS3 |
| load and compensation | rppd bleed of 0.5 by 9 and 10.5 um to GND, cap_cmim 25 um to GND, cap_cmim 36 um from the pass gate to the rail | keeps the pass device on, bypasses the rail at RF, splits the gate and rail poles |

The npn pair takes its inputs at about 1.38 V, where a lv MOS gate would hold more than 1.2 V to its bulk. The mirror's 2/2 um devices and the pass devices' length of 0.5 um set their gates low enough that no npn13G2 of the source holds 1.3 V of Vce at any corner. The pass device of level 2 holds 1.10 to 1.11 V from VCAS to its rail at rest, the largest voltage on any lv MOS of the cell. These figures hold with every supply up. The order in which VDD, VCAS and VCC must rise is given in the README (pa_cell, after the port table).

The source is drawn above the capacitor row of each cell, with its own channel of Metal4 tracks. Each base rises on TopMetal1 from its capacitor's top plate to its track, and its sense resistor stands over that tap. Magic extracts no wire resistance into an npn13G2 and hangs every HBT of a net on the terminal of one resistor of that net, which for each upper base is its sense resistor. With 0.5 um sense resistors at the far ends of their tracks that terminal lay 55 ohm of extracted wiring from the capacitor, and the droop bench gave 12.57 dBm at typical. Over its tap, 1.0 um wide and with four cuts a level, it lies 17.8 to 18.0 ohm away, against 19.4 ohm from the capacitor to the feed resistor, where the HBTs hung before. This stands in the pending list with the straps (`pa_cell:strap_resistance`).

### The two ways

Each way ran the load-pull of the drawn stack of 3 at the nine corners into 35 ohm tuning 95 fF and into 70 ohm. The DC division ran on the extracted cell of commit c484b0a with ideal rails at the division's levels, so it shows what the division can give at best: a divider of its own would add its Thevenin resistance to the feed's drop. Block Psat is the cell's plus 0.51 dB (two cells less 2.5 dB), as in the budget above.

| way | upper bases | Psat wcs_ss_hot / wcs_ff_hot dBm | efficiency wcs_ss_hot / wcs_ff_hot % | least block Psat dBm (corner) | largest Vce V (device, corner, load) | largest Vcb V | upper-base drop at Psat drive | source capability |
|---|---|---|---|---|---|---|---|---|
| ideal rails above VCC (before) | rails at 1.45 and 2.05 V through the feeds | 14.53 / 14.07 | 17.4 / 17.4 | 14.58 (wcs_ff_hot) | 1.378 (lower, bcs_ff_hot, 35 ohm) | 1.35 (closure study) | 29 to 33 mV at wcs_ss_hot | ideal |
| DC division a | level 3 on VCC (1.8 V), level 2 at (VCC + 0.85)/2 = 1.325 V | 12.47 / 12.51 | 14.2 / 14.2 | 12.98 (wcs_ss_hot) | 1.661 (upper, bcs_ff_cold, 70 ohm) | 0.94 | as the feeds give, and more for a real divider | none of its own |
| DC division b | level 3 on VCC, level 2 at 1.45 V | 13.10 / 13.13 | 14.7 / 14.6 | 13.61 (wcs_ss_hot) | 1.587 (upper, bcs_ff_cold, 70 ohm) | 1.07 | as for a | none of its own |
| VCAS port, bases held at 1.45 and 2.05 V | the loops of the table above at those targets | 14.72 / 14.20 | 17.6 / 17.5 | 14.71 (wcs_ff_hot) | 1.435 (lower, bcs_ff_hot, 35 ohm) | 1.13 | under 0.2 mV at typical | 1.44 mA a base (level 3, wcs_ss_hot), in an earlier drawing |
| VCAS port, bases held at 1.38 and 2.03 V (chosen) | as drawn | 14.10 / 14.13 | 16.4 / 16.4 | 14.37 (wcs_ss_cold) | 1.335 (middle, typical, 70 ohm) | 1.00 | under 0.5 mV (droop bench) | 1.59 mA a base (level 3, wcs_ss_hot) |

Neither division passes. With the level-3 base on VCC the top device holds a whole Vbe of DC (about 0.85 V against 0.6 V), and at twice the load it reaches 1.59 to 1.66 V at the cold bcs corners. Its output power falls 1.4 to 2.1 dB at the hot wcs corners, which puts the block under 14 dBm. Raising VCC to lift the level-3 base's share needs 2.55 V or more (2 VCC/3 + 0.85 V under VCC), where every device holds 0.85 V at rest.

The port with its loops holds the bases within a fraction of a millivolt, and that moved the stress. With the bases no longer sagging under drive, the lower device's collector sits about 30 mV higher at Psat drive at the hot corners, and at 1.45 V the lower device reached 1.413 to 1.435 V at wcs_ss_hot, bcs_ss_hot and bcs_ff_hot into 35 ohm. The level-2 target was therefore lowered by 70 mV and the level-3 target by 20 mV. That brings the largest Vce to 1.335 V, but the cold wcs corners then lose about 1 dB (13.86 against 14.89 dBm into 35 ohm at wcs_ss_cold), because the lower device has less room before it saturates. The targets are fixed over temperature, and a reference that falls with temperature would win back that Psat within the stress row (`sizing:rail_targets`).

We choose the VCAS port at 2.5 V with a loop for each upper level, holding the bases at 1.38 and 2.03 V. It is the only way of the study that passes the stress screen at all eight extreme corners at R_opt and twice it, and it keeps the block's Psat over 14 dBm at every corner, with 0.37 dB at wcs_ss_cold. The port draws 0.90 to 1.03 mA (2.3 to 2.6 mW) at rest and up to 1.75 mA (4.4 mW, droop bench at wcs_ss_hot) at Psat drive, beside 130 to 190 mW of VCC power. Collector efficiency counts VCC alone.

### Loops

`benches/rail_source.py` runs at every corner on each extracted cell (`rail`, `rail_aux`).

- The loop of each level is broken at its amplifier's output, between the pair and mirror on one side and the pass device's gate and compensation capacitor on the other, because every path of the loop passes there. Broken at the pair's sense input, the loop through REF stayed closed, through the ground wiring that the rail's current shares with the reference divider (with that wiring shorted in the extracted netlist the effect went away), and the loop gain's phase started near -174 degrees. Broken at the pass device's gate, the loop through the compensation capacitor stayed closed, and the phase climbed from 0 through 180 degrees before the crossover.
- The loop gain comes from Middlebrook's double injection at rest and with 0.5 mA added into each base of the level, above the rise of at most 0.73 mA for all four bases together at Psat drive. The least phase margin of both runs is the goal (45 degrees).
- The source capability is the current added into each base of a level, by a DC sweep, at which the mean of the level's bases falls 10 mV.
- Every lv MOS and npn13G2 of the cell is held at rest against 1.2 V across any two terminals of a lv MOS, and 1.4 V of Vce and 3.8 V of Vcb of an npn13G2.
- At typical the phase margin is read a second way, from the overshoot of the bases' mean after a 0.5 uA step into the sense node (about 5 mV at the bases), for a loop of two poles. The two must agree within 8 degrees, which a loop read at half or twice its margin, or the wrong loop, does not.

| corner | phase margin, level 2 / 3 deg | unity gain MHz | capability mA a base | bases less target at rest mV | VCAS at rest mA | largest across a lv MOS V | largest Vce V |
|---|---|---|---|---|---|---|---|
| typical | 57.8 / 73.1 | 24.1 / 16.6 | 2.99 / 1.95 | +3.7 / +10.8 | 0.928 | 1.110 | 1.157 |
| wcs_ss_cold | 56.0 / 72.1 | 27.8 / 19.2 | 3.58 / 2.21 | +3.6 / +10.5 | 0.919 | 1.111 | 1.194 |
| wcs_ss_hot | 60.3 / 74.6 | 20.2 / 13.6 | 2.15 / 1.59 | +3.4 / +10.7 | 1.017 | 1.105 | 0.998 |
| wcs_ff_cold | 55.9 / 71.9 | 27.7 / 19.2 | 3.63 / 2.18 | +3.6 / +10.5 | 0.922 | 1.111 | 1.292 |
| wcs_ff_hot | 60.7 / 74.7 | 20.1 / 13.6 | 2.41 / 1.67 | +3.5 / +10.9 | 1.028 | 1.104 | 1.106 |
| bcs_ss_cold | 55.3 / 71.8 | 28.6 / 19.8 | 3.57 / 2.21 | +3.7 / +10.6 | 0.900 | 1.112 | 1.187 |
| bcs_ss_hot | 58.9 / 74.0 | 20.7 / 14.1 | 2.16 / 1.62 | +3.9 / +11.4 | 0.924 | 1.110 | 0.998 |
| bcs_ff_cold | 55.3 / 71.6 | 28.4 / 19.7 | 3.63 / 2.19 | +3.7 / +10.7 | 0.901 | 1.112 | 1.284 |
| bcs_ff_hot | 59.4 / 74.1 | 20.6 / 14.1 | 2.42 / 1.71 | +4.0 / +11.6 | 0.928 | 1.109 | 1.107 |

The pa_cell figures above are from the extracted cell of `signoff run` on the tree of commit 74a238e (`rail`). In `aux_cell` the least margins are 55.2 and 71.5 degrees, the least capabilities 2.17 and 1.64 mA a base, the largest voltage across a lv MOS 1.112 V and the largest Vce 1.296 V (`rail_aux`).

The least margin is 55.3 degrees, at level 2 at the cold corners, where its pair's current and so its unity-gain frequency are highest. The least capability, 1.59 mA a base at level 3 at wcs_ss_hot, is where the pass device has the least room, 0.44 V from VCAS to its rail. At typical the step gave 10.0 % of overshoot at level 2 and 0.05 % at level 3, that is 58.6 and 74.3 degrees against 57.8 and 73.1 by double injection (58.1 and 74.2 against 57.4 and 73.0 in aux_cell).

The bases sit 3.4 to 4.1 mV (level 2) and 10.5 to 11.7 mV (level 3) over their targets at rest in the extracted cells, against 0.7 and 2.1 mV in the schematic. That was not traced further. The sense dividers and REF take their ground from the source's own GND track, which reaches the ring at its two ends, and a drop along it is the likely cause. The load-pull and droop figures are of the cells as extracted.

### Droop under drive

The droop bench (`benches/pa_cell_droop.py`) now drives VCAS at 2.5 V and reads the cell's own rails. The settling module holds each rail stiffly, through 1 ohm, and iterates it so that the mean of its bases, times the sense divider's ratio, less REF keeps its value at rest, which is the loop's own balance. The bases are read and not the sense node, because the sense divider's time constant of about 0.7 ns made the holds hunt. Each loop's gate runs free beside its held rail. The operating points that give the first Jacobian run with the rails released and their loops closed, and each gate is clamped at its rest value for the transient's own operating point and its first window, since with the rail held and the gate free an operating point off balance swings the gate to a supply or fails to converge. At Psat drive the other holds are released for the free run and the rails stay held, because a secant search of the gates on the rails' hold currents did not converge at level 2 (`miss:rail_free_run`). The current that the rails' holds give at Psat drive is counted in the VCAS port's current, since the pass devices carry it when free.

| figure at Psat drive | typical | wcs_ss_hot | bcs_ff_cold |
|---|---|---|---|
| drive amplitude | 0.35 V | 0.50 V | 0.25 V |
| output power into 35 ohm | 14.92 dBm | 13.60 dBm | 15.93 dBm |
| collector efficiency (VCC alone) | 22.1 % | 16.6 % | 26.8 % |
| drop of the level-2 bases, P and N | -0.16, +0.07 mV | -0.45, +0.49 mV | -0.05, -0.01 mV |
| drop of the level-3 bases, P and N | -0.17, +0.02 mV | -0.34, +0.40 mV | -0.06, -0.02 mV |
| rise of the rails VCAS2 and VCAS3 | 12.2, 13.7 mV | 35.8, 39.0 mV | 3.8, 4.3 mV |
| drop of INP, INN | 4.27, 4.27 mV | 9.89, 9.87 mV | 1.94, 1.93 mV |
| VCAS current at rest and at Psat drive | 0.928, 1.180 mA | 1.018, 1.749 mA | 0.901, 0.979 mA |
| power of VCAS, VDD and VCC at Psat drive | 2.95, 1.55, 140.6 mW | 4.37, 3.33, 138.1 mW | 2.45, 1.01, 146.1 mW |

Every upper base stays within 0.5 mV of its value at rest, against the 10 mV of the droop rows, where the ideal rails behind the feeds let them fall 29 to 33 mV at wcs_ss_hot and 11 to 12 mV at typical. The rails rise instead, by as much as the feeds drop. In `aux_cell` at 0.8 V of drive into 35 ohm at wcs_ss_hot the upper bases move +2.29 and -2.29 mV (level 2) and -0.20 and +0.19 mV (level 3), the rails rise 34.9 and 42.6 mV, and VCAS draws 0.882 mA at rest and 1.680 mA at Psat drive (`droop_aux`). The whole rise of the VCAS current, at most 0.73 mA at wcs_ss_hot, lies well under twice the weaker level's capability of 1.59 mA a base, which the goals `rail_source_margin_ma` and `aux_rail_source_margin_ma` hold. The droop figures are from the same run.

## Runs and cost

The tables of the options and of the stack of 3 come from `make loadpull` on a clean clone, at commit 4843f2a for the options (`python3 -m doherty loadpull-table build/loadpull`) and at commit f3d9a84 for the grid of the stack of 3 (the second loop of the same target, `python3 -m doherty loadpull-table build/loadpull_grid`), on this machine's 8 cores. The input impedances come from `signoff sim signoff/doherty28.toml loadpull --corner bcs_ff_cold` and `--corner typical` at commit 3ef9748.

| run | sweeps | settled drive points | CPU s | wall time |
|---|---|---|---|---|
| options, nine corners | 438 | 2051 | 14,261 | 50.8 min |
| grid of the stack of 3, nine corners | 126 | 622 | 4,376 | 27.8 min |
| both | 564 | 2673 | 18,637 | 50.8 min, the two side by side |

A settled drive point took 6.3 CPU s on average, and a sweep of four to six points 25 to 60 CPU s. The two runs shared the cores with each other and with two valgrind runs, so the wall times are longer than the CPU time over 8 cores. 12 sweeps were run again at 50 steps a cycle after 'timestep too small', and 13 gave no figure: 11 drive levels whose VBIAS hold still stepped 0.1 to 0.5 mV after 12 windows, and 2 operating points that did not converge with the holds engaged. Each counts against its load in the screen (`miss:loadpull_no_figure`).

The rail-source study ran `signoff sim signoff/doherty28.toml loadpull_division` and `loadpull_source` at the nine corners, 4 workers on 4 cores, the chosen source on the tree of commit 74a238e. The division (36 sweeps, 164 settled points, 813 CPU s) ran on the extracted cell of commit c484b0a, whose upper bases were still ports, and the source at 1.45 and 2.05 V (18 sweeps, 81 points, 696 CPU s; at wcs_ff_cold the 0.65 V drive into 35 ohm did not settle, a VBIAS hold still stepping 0.22 mV) and at 1.38 and 2.03 V (18 sweeps, 88 points, 724 CPU s, every sweep with its figures) on the extracted cell as drawn for each. Since the source was drawn, the division options run from the schematic writer with the rails as ports.

CI runs the reduced form, three sweeps at typical: 105 CPU s and 132 s of wall time on 2 workers in the clean-clone CI run of 616b3c6, pinned to 2 cores while the study ran beside it.

## Checks

- The reduced form holds the output power from the fundamental, V^2/(2R), against the resistor's mean power over whole cycles, at 40 ohm. In the clean-clone CI run of 616b3c6 (`build/signoff/doherty28/spec/loadpull/typical/command.log`) they were 53.249 mW and 53.658 mW (ratio 0.9924, within the harmonics' 5 %), and the efficiencies from the two 35.81 % and 36.08 %.
- `tests/test_loadpull.py` holds the loads, corners and VCC range against bad input, the tuning element against the load it must give, the stress peaks and the worst over devices and corners in both orders, the line search against records with and without a line between the harmonics, the screen just past the Vce row, the optimum, the block budget by hand and the study tables.
- `tests/test_transformer.py` holds the K-free primary against the same halves with their K element, in differential and common mode at 28 and 56 GHz, within 1e-6.
