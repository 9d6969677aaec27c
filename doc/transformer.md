# Transformers

The block has five transformers: TF1 and TF2 of the output combiner, one interstage transformer in each driver path, the splitter and the input balun. Each is two one-turn octagonal windings drawn on the top metals, and each is simulated through a model of coupled inductors that `doherty/transformer.py` computes from the drawn geometry, because no field solver is assumed. One geometry in `design/doherty28.toml` feeds the model, the SPICE subcircuit and the layout generator.

## Geometry

| arrangement | primary | secondary | widths |
|---|---|---|---|
| stacked | TopMetal2 | TopMetal1, directly below, same diameter | 8.5 to 10.5 um |
| interleaved | TopMetal2, outer | TopMetal2, inside the primary at the spacing | 5 to 9 um |

The octagons have their flats on the axes. The primary opens on its +x flat and its leads (P1 above, P2 below) run in +x. The secondary opens on its -x flat and its leads (S1 below, S2 above) run in -x, so P1 and S1 are the dotted ends. A centre tap leaves from the flat opposite the opening. The diameter is the outer flat-to-flat diameter of the primary, on a 10 nm grid so that every flat lies on the 5 nm grid. The spacing is the gap between the two leads of a winding (and between interleaved windings), and the lead lengths are counted from the outer edge of the primary. Diameters run from 120 to 400 um. Only one-turn windings are drawn, so `turns` must be 1.

The leads and tap of an interleaved secondary must cross the primary, so they drop to TopMetal1 through a square of TopVia2 cuts under the end of the ring and run out below. The model counts those leads on TopMetal1 and each square at RTV2 (1.1 ohm a cut, typical).

## Model

`doherty/transformer.py` computes the model from the drawn geometry at a design frequency (28 GHz). It was repaired after the Design review of the first plan, Findings at the third review (T1 to T5), which found the earlier model's inductance about 10 % high, its loss 1.4 to 1.8 times high, its coupling a stated 0.75 against about 0.78, a resonance at 28 GHz that came from lumping the capacitance between the windings at four points, and the primary's substrate capacitance counted through the secondary that shields it.

| quantity | how | source |
|---|---|---|
| loop inductance at DC | the circular ring of rectangular section, L = mu0 a (ln(8a/g) - 2), at the radius a of the circle of the same area as the octagon of the centre line, g = 0.2235 (w + t) | Grover, Inductance Calculations (the circular ring, and the geometric mean distance of a rectangle) |
| opening and leads | the filament sum of the drawn path less that of the closed octagon | filament sum, below |
| inductance at the design frequency | the DC value plus the change from DC to f of the cross-section solution, per length of the ring, times the winding's length | cross-section, below |
| mutual inductance and k | the filament sum of the drawn paths at DC, plus the cross-section's change to f per length of the shorter ring | filament sum and cross-section |
| series resistance | the cross-section solution per length of the ring: a winding alone, or in transformer operation, Re(Z11 - Z12) with the other winding carrying the same current the other way; the leads alone on their own metal; the TopVia2 cuts | RSTM1, RSTM2, TC1RSTM1, TC1RSTM2, RTV2 and the layer thicknesses of the SG13G2 Process Specification |
| substrate capacitance | a strip over a plane with its fringe, C/l = eps (1.15 w/h + 2.80 (t/h)^0.222), over the length of a winding that no winding lies under, and over the leads and tap | Sakurai and Tamaru, Simple Formulas for Two- and Three-Dimensional Capacitances |
| capacitance between windings | parallel plate over the overlap (stacked, 2.8 um of TILTM2) or across the facing side walls (interleaved) | as above |

The plate form with relative permittivity 4.1 gives 42.7 aF/um2 from TopMetal1 to Metal5 and 13.0 aF/um2 from TopMetal2 to TopMetal1, against 42.5 and 13 in the Process Specification (Parasitic Capacitances).

**Filament sum.** Each winding's drawn path is its octagon, opened over the lead pitch, with its two leads from the ring's centre line to the ports. The ring is cut into 12 by 4 filaments across its width and thickness, and each lead is one filament of the whole strip. Neumann's integral is summed over every pair of straight pieces. Parallel pieces use the closed form for parallel filaments of any length and offset (Grover), so the close filaments of one strip carry no quadrature error. Other pieces use 8 Gauss-Legendre points along one piece and the closed-form integral of 1/r along the other. A piece with itself takes the partial self-inductance of its bar (Greenhouse). Doubling the filaments (24 by 8), or doubling the points, moves L and M of TF1 as drawn before and of the balun by under 0.02 % (test, bound 0.5 %). The earlier sum's 8-point rule overstated the mutual inductance of close parallel filaments, which hid the current-sheet form's 8 % excess. For TF1 as drawn before the repair (245.78 um, 10.5 um), the closed loop is 575.5 pH by the sum and 572.3 pH by the form, the drawn path 566.9 pH, and the drawn paths' mutual 443.7 pH with k = 0.776 at DC.

**Cross-section.** Each winding becomes a ring of the same area, its section cut into 30 by 10 cells, cosine-spaced so that the cells are finest at the faces and edges. Each cell is a coaxial ring carrying a uniform current, and the cells of one winding are driven in parallel: the partial element equivalent circuit of Ruehli (Equivalent Circuit Models for Three-Dimensional Multiconductor Systems) on coaxial rings. Two cells couple by Maxwell's mutual inductance of coaxial circles, and a cell's own inductance is the ring form with the cell's geometric mean distance. The solution counts the current on both faces and both edges of each strip, and with both windings the other winding's field. At 28 GHz TF1's primary as drawn before had 2.52 ohm alone and 2.79 ohm in transformer operation, against 4.55 ohm from the one-face skin form used before. Its inductance fell 4.6 % from DC.

**Ladder.** Each winding is written as 8 coupled sections of 45 degrees from its port 1, one coupled inductor for each lead, and the tap lead from the middle node. The inductance matrix is the filament sum's: each winding's block is scaled to its inductance at f, and the blocks between the windings to the mutual. A section is R at DC, a parallel R and L that adds the loss above DC, and its coupled inductor. The pair is fitted to the cross-section's loss at f and 2f, and its reactance at 27 C is taken off the section's own inductance. R at DC and the excess at f and 2f are polynomials of `temper` through -40, 27 and 125 C, so the simulator's temperature sets the loss. The substrate capacitance and the capacitance between the windings go to the section ends, half of each section's share at either end. A primary section faces the secondary section at the same angle from the centre. Doubling the sections to 16 moves the two-port (p1 to s1, p2, s2 and the substrate grounded) by under 0.5 % of its largest Z-parameter at 28 and 56 GHz, for TF1 as drawn before and now and for the balun (test). The subcircuit `NAME_primary` is the primary alone, for benches that leave the secondary open. It has two halves as a T with no K element, and its loss alone.

Two knobs serve the robustness run: a sheet-resistance factor (14.5/11 = 1.318 reaches RSTM2's maximum) and an offset added to every k (the robustness run takes 0.05 off). The sheet factor also moves the crowding a little, so k and L at f move with it (under 0.5 % and 0.005 for TF1).

## Figures

`python3 -m doherty transformers` writes `build/models/transformers.spice` (the sign-off configuration includes it) and prints the table below. Figures are at 28 GHz, from that command at commit 2e5cdd1. R is in transformer operation, and "alone" with the other winding open. Both capacitances are to the substrate.

| transformer | use | arrangement, diameter, width | winding | L pH (target) | R 27 C | R 125 C | R alone 27 C | Q 27 C | Q 125 C | k (target) | C sub fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tf1 | combiner, main cell; VCC at the primary tap | stacked, 263.92 um, 8.5 um | primary | 626.2 (626.2) | 3.504 | 4.070 | 3.158 | 31.4 | 27.1 | 0.781 (0.75) | 3.3 |
| | | | secondary | 647.4 (626.2) | 4.121 | 4.875 | 3.735 | 27.6 | 23.4 | | 119.6 |
| tf2 | combiner, auxiliary cell; VCC at the primary tap | stacked, 263.92 um, 8.5 um | primary | 626.2 (626.2) | 3.504 | 4.070 | 3.158 | 31.4 | 27.1 | 0.781 (0.729) | 3.3 |
| | | | secondary | 647.4 (626.2) | 4.121 | 4.875 | 3.735 | 27.6 | 23.4 | | 119.6 |
| interstage | driver to power cell; taps on both windings | stacked, 161.26 um, 10.5 um | primary | 300.0 (300.0) | 1.800 | 2.089 | 1.651 | 29.3 | 25.3 | 0.751 (0.75) | 3.8 |
| | | | secondary | 311.1 (300.0) | 2.079 | 2.456 | 1.922 | 26.3 | 22.3 | | 78.8 |
| splitter | pre-driver to the two paths | stacked, 197.93 um, 10.5 um | primary | 400.0 (400.0) | 2.229 | 2.586 | 2.028 | 31.6 | 27.2 | 0.772 (0.75) | 3.8 |
| | | | secondary | 413.6 (400.0) | 2.573 | 3.039 | 2.363 | 28.3 | 23.9 | | 97.3 |
| balun | RFIN to the pre-driver; tap on the secondary | interleaved, 173.34 um, 9 um | primary | 350.0 (350.0) | 3.202 | 3.715 | 1.989 | 19.2 | 16.6 | 0.634 (0.58) | 62.5 |
| | | | secondary | 296.2 (300.0) | 2.556 | 2.964 | 1.984 | 20.4 | 17.6 | | 58.4 |

The capacitance between the windings is 92.1 fF in TF1 and TF2, 66.3 fF in the interstage, 82.8 fF in the splitter and 25.1 fF in the balun. In a stacked coil the secondary (TopMetal1) carries nearly all the substrate capacitance, because the primary lies over it. The loss in transformer operation is 8 to 11 % over the loss alone in a stacked coil, and 29 to 61 % in the interleaved balun, whose windings face each other 2 um apart.

TF1 and TF2 keep the combiner's values at R_opt 41.3 ohm, R_L 50 ohm, n1 = n2 = 1 and k1 = 0.75 (`doc/combiner.md`) until the output stage restates them. The stacked windings give k = 0.781 at 28 GHz, so k1 is missed by 0.031 and k2 = 0.729 by 0.052, and the secondary's L lies 3.4 % over the primary's (pending row `sizing:tf2_coupling`). The interstage, splitter and balun targets are start values until the driver step sizes them.

### Old and new

The model before the repair (figures at commit 396f610) and the repaired model, on the geometry drawn before and on the geometry resized to the same targets. The repaired figures come from `transformer.Model` at commit 2e5cdd1; L is at 28 GHz, R in transformer operation at 27 C.

| coil, winding | before: geometry, L pH, R, Q, k | repaired model, geometry before: L pH, R, Q, k | repaired model, resized: geometry, L pH, R, Q, k |
|---|---|---|---|
| tf1, tf2 primary | 245.78 um, 10.5 um; 626.2, 4.547, 24.2, 0.75 | 537.7, 2.788, 33.9, 0.790 | 263.92 um, 8.5 um; 626.2, 3.504, 31.4, 0.781 |
| tf1, tf2 secondary | 626.4, 4.876, 22.6 | 554.7, 3.217, 30.3 | 647.4, 4.121, 27.6 |
| interstage primary | 141.98 um, 10.5 um; 300.0, 2.560, 20.6, 0.75 | 249.8, 1.574, 27.9, 0.737 | 161.26 um, 10.5 um; 300.0, 1.800, 29.3, 0.751 |
| interstage secondary | 300.2, 2.745, 19.2 | 259.5, 1.820, 25.1 | 311.1, 2.079, 26.3 |
| splitter primary | 175.24 um, 10.5 um; 400.0, 3.196, 22.0, 0.75 | 337.4, 1.963, 30.2, 0.760 | 197.93 um, 10.5 um; 400.0, 2.229, 31.6, 0.772 |
| splitter secondary | 400.2, 3.428, 20.5 | 349.5, 2.268, 27.1 | 413.6, 2.573, 28.3 |
| balun primary | 140.21 um, 6.5 um; 350.0, 4.241, 14.5, 0.58 | 288.9, 2.968, 17.1, 0.632 | 173.34 um, 9 um; 350.0, 3.202, 19.2, 0.634 |
| balun secondary | 300.5, 4.144, 12.8 | 247.1, 2.566, 16.9 | 296.2, 2.556, 20.4 |

Before the repair the substrate took 27.7 fF from TF1's primary and 49.8 fF from its secondary; the repaired model gives 3.8 and 121.4 fF on the same geometry, the fringe included.

### The secondary left open

With p2, s2 and the substrate grounded and s1 open, the earlier model of TF1 read Z11 = 635 + j714 ohm at 28 GHz and -j151 ohm at 40 GHz. The ladder of the same geometry reads 47.6 + j50.0 ohm at 28 GHz and 9.5 - j179 ohm at 40 GHz, and the resized TF1 52.3 + j94.4 ohm at 28 GHz (scikit-rf solution of the written network, 8 sections; 16 sections move these by under 0.5 ohm). The real part of Z11 peaks near 24 and 34 GHz on the old geometry and near 22.8 and 33.5 GHz on the resized one. The secondary grounded at one end and open at the other is a resonator of about a quarter wave: with its 555 pH and about 225 fF to the substrate and to the primary, 1/(4 sqrt(LC)) is 22 GHz. These modes come from the drawn coil, not from the lumping, so the output stage sizes C1 to C5 with them in place (pending row `sizing:combiner_parasitics`).

## Sizing

`python3 -m doherty transformer-size --lp 626.2 --ls 626.2 --k 0.729 --primary-tap` sizes a coil for L at the design frequency. For each arrangement and each width on a 0.5 um grid, it finds the diameter for Lp on a coarse model (3 by 1 filaments, 12 by 4 cells). To do so it solves the loop form for Lp less the coarse model's excess over the form, three times. It keeps the candidate whose Lp and Ls lie within 5 % and that misses Lp, Ls and k least, then the one with the highest primary Q. It then finds that candidate's diameter again against the full model. It refuses a k outside (0, 1), a non-positive inductance, and a target that no drawable geometry reaches within 5 %. The geometries in the design file are its answers for the targets above (10 s a coil on this machine). At TF1's size the stacked widths give k of 0.780 (8.5 um) to 0.795 (10.5 um) on the coarse model, so for TF1 and TF2 the choice falls on the narrowest width, whose k lies nearest 0.75.

## Checks

`tests/test_transformer.py` holds the model to these comparisons. Each failing case of the review (TF1 as drawn before) is a test.

- T1. The loop form against a hand calculation (572.3 pH). TF1's closed loop by the form and by the filament sum, each within 3 % of the review's 575 pH, while the current-sheet form's 623 pH lies outside. The form against the filament sum within 3 % for every winding of the design file. The sum's convergence, as above. L at 28 GHz 2 to 7 % under L at DC.
- T2. The loss per length of TF1's primary, alone and in transformer operation, against a second cross-section of our own in the test: straight strips with the logarithmic kernel of parallel lines. They agree within 3 % at 27 and 125 C (under 1 % found), and the one-face skin form lies over 1.4 times above. The primary's resistance against the review's 2.49 and 2.89 ohm within 15 %. DC against rho l/(w t). The rise at 125 C lies between the square root of rho's rise and rho's rise.
- T3. M and k of the drawn paths at DC against the review's 444 pH and 0.776. k at 28 GHz between 0.78 and 0.81, and more than 0.025 over the old constant. The coupling offset moves k and leaves L.
- T4. The two-port with 8 and 16 sections within 1 % at 28 and 56 GHz, for TF1 before and now and for the balun. Two sections a winding lie more than 5 % from 16, and the review's 635 + j714 ohm lies far from the ladder.
- T5. The primary's substrate capacitance against a hand calculation (3.80 fF), under a fifth of the old 27.7 fF. The secondary's capacitance against the line form over its whole length. The capacitance between the windings at the plate value.
- The ngspice .ac two-port of the written subcircuit against scikit-rf's solution of the same network, for the balun, the interstage and TF1 at 27 and 125 C, within 1e-4 of the largest Z-parameter. Swapping the two ports, or doubling the sheet resistance, moves the result by more than 1e-2.
- One written section's loss in ngspice .ac and .op against the cross-section at DC, f and 2f, at -40, 27, 80 and 125 C (80 C is not a fit point), within 0.2 %.
- The T form of the primary alone against the same halves with a K element, in differential and common mode at 28 and 56 GHz.
- Limits: the section count (2, 4, 8, 16 or 32; 0, 1, 3, 6, 64, a float, a string and none refused), the parallel pair's range 1 < g2/g1 < 4 with cases just inside and just past each end, the coupling offset just inside and just past k = 1, and the sizing's 5 % (Ls of 200 pH with Lp of 300 pH refused).
- A bad entry (k outside (0, 1), a non-positive inductance, width, spacing, diameter or turn count, more than one turn, a width outside the arrangement's range, a spacing under the metal's rule, an off-grid length, a non-number) or a missing entry gives an error and writes no model. So do a section count of 0 or 3, and a non-number on the command line.

## Drawn coils

`layout/transformer.py` draws each transformer as its own cell (`make coils` writes `build/gds/NAME.gds`) from the same geometry, with klayout.db alone. An IND marker covers the coil, which the layout rules exempt from the slit rules and TM2.bR. The ports are labelled P1, P2, PT, S1, S2 and ST on the metal of each lead. `signoff run` passes every coil in the kit's DRC.

LVS and extraction can't judge a coil in `signoff`. Magic reads the IND layer as a comment, so a winding extracts as plain metal with its ports on one net, and the kit has no transformer device that a schematic could name. The schematic `schematic/coils.spice` (written by `python3 -m doherty.coil_schematic`) states each winding as the model's coupled halves, and `signoff` refuses those as ideal elements. These further tries did not pass either:

| try | what signoff printed |
|---|---|
| no devices in the schematic, ports only | the schematic holds no device |
| the kit's `inductor2` in the schematic | the kit's KLayout deck then extracts, drops the metal inside IND from the nets, and finds no label on a shape for any port |
| the IND pins and LA/LB texts of the SG13G2 Layout Rules (Inductors), on the splitter | the KLayout deck found one inductor of 4 ports where it takes 2, because both windings lie in one IND region |
| a TopMetal2 or TopMetal1 wire-resistor marker across each half | Magic extracts an ideal resistor of a few mohm, which signoff refuses, and a kit subcircuit of that name does not exist |
| the model as the `extracted` netlist | only kit devices, resistors and capacitors may stand in an extracted netlist |

Each coil's LVS and PEX therefore stand in `signoff/pending` under `tool:` rows, and the winding rule of our own (`rules/winding.py`) stands in for the connectivity. It traces each port label through TopMetal1, TopVia2 and TopMetal2 and fails when a winding's two ports are not joined, when the two windings touch, when a tap joins its ring away from the middle, or when the taps drawn differ from those of the design file. `signoff run` runs it on every coil and holds its fault count to zero, and two planted faults (a strap between the windings, a cut through a ring) must make it fail.
