# Transformers

The block has five transformers: TF1 and TF2 of the output combiner, one interstage transformer in each driver path, the splitter and the input balun. Each is two one-turn octagonal windings drawn on the top metals, and each is simulated through a model of coupled inductors that `doherty/transformer.py` computes from the drawn geometry, because no field solver is assumed. One geometry in `design/doherty28.toml` feeds the model, the SPICE subcircuit and the layout generator.

## Geometry

| arrangement | primary | secondary | coupling k | widths |
|---|---|---|---|---|
| stacked | TopMetal2 | TopMetal1, directly below, same diameter | 0.75 | 8.5 to 10.5 um |
| interleaved | TopMetal2, outer | TopMetal2, inside the primary at the spacing | 0.58 | 5 to 9 um |

The octagons have their flats on the axes. The primary opens on its +x flat and its leads (P1 above, P2 below) run in +x. The secondary opens on its -x flat and its leads (S1 below, S2 above) run in -x, so P1 and S1 are the dotted ends. A centre tap leaves from the flat opposite the opening. The diameter is the outer flat-to-flat diameter of the primary, on a 10 nm grid so that every flat lies on the 5 nm grid. The spacing is the gap between the two leads of a winding (and between interleaved windings), and the lead lengths are counted from the outer edge of the primary. Diameters run from 120 to 400 um. Only one-turn windings are drawn, so `turns` must be 1.

The leads and tap of an interleaved secondary must cross the primary, so they drop to TopMetal1 through a square of TopVia2 cuts under the end of the ring (9 cuts at 6.5 um) and run out below. The model counts those leads on TopMetal1 and each square at RTV2 (1.1 ohm a cut, typical).

## Model

Each winding is split at its middle into two halves, and the four halves form one coupled set. A tapped winding brings its middle out through the tap lead, so the common-mode current of a differential cell sees the real path from the tap to each end.

| quantity | closed form | source of the constants |
|---|---|---|
| loop inductance | current-sheet expression of Simple Accurate Expressions for Planar Spiral Inductances (Mohan, del Mar Hershenson, Boyd and Lee), octagon coefficients | drawn diameter and width |
| lead pair and tap lead | partial self-inductance of a straight bar (Design of Planar Rectangular Microelectronic Inductors, Greenhouse) and mutual inductance of parallel filaments (Grover, Inductance Calculations) | lead length, width, pitch |
| series resistance | rho l / (w delta (1 - exp(-t/delta))) of Physical Modeling of Spiral Inductors on Silicon (Yue and Wong), rho = R_sheet t (1 + TC1 (T - 27 C)), for each strip of each metal, and the TopVia2 cuts of dropped leads | RSTM1, RSTM2, TC1RSTM1, TC1RSTM2, RTV2 and the layer thicknesses of the SG13G2 Process Specification |
| substrate capacitance | parallel plate through oxide of relative permittivity 4.1, split 1/4, 1/2, 1/4 over the ends and the middle | metal area; height from the Layer Thickness Values |
| capacitance between windings | parallel plate over the overlap (stacked, 2.8 um of TILTM2) or across the facing side walls (interleaved), split over the four points that face each other | as above |
| k and the split into halves | stated constants | a filament sum of the drawn octagons (below) |

The plate form with 4.1 gives 42.7 aF/um2 from TopMetal1 to Metal5 and 13.0 aF/um2 from TopMetal2 to TopMetal1, against 42.5 and 13 in the Process Specification (Parasitic Capacitances).

The filament sum in the same module splits each winding into three octagonal filaments and sums Neumann's integral over every pair of segments. Over the allowed diameters and widths it gave k of 0.708 to 0.796 for stacked and 0.548 to 0.606 for interleaved windings, so each constant lies within 0.05 of it. The halves of one turn coupled at -0.025 to -0.062 (taken as -0.045), and each pair of halves on the same side of the two windings carried 0.524 to 0.568 of the mutual inductance. The current-sheet inductance lies within 8 % of the filament sum for every design coil. The robustness run takes 0.05 off each k for this reason.

The subcircuit writes each half as R at DC in series with a parallel R and L whose real part adds the skin effect. The pair is fitted at the design frequency and at twice it, and its values are ngspice functions of `temper`, so the simulator's temperature sets the loss. The pair's reactance at 27 C is taken off the half's inductance, so that the winding shows its own L at the design frequency. Two knobs serve the robustness run: a sheet-resistance factor (14.5/11 = 1.318 reaches RSTM2's maximum) and an offset added to every k.

## Figures

`python3 -m doherty transformers` writes `build/models/transformers.spice` (the sign-off configuration includes it) and prints the table below. Figures are at 28 GHz, from commit 396f610.

| transformer | use | arrangement, diameter, width | winding | L pH (target) | R 27 C | R 125 C | Q 27 C | Q 125 C | k (target) |
|---|---|---|---|---|---|---|---|---|---|
| tf1 | combiner, main cell; VCC at the primary tap | stacked, 245.78 um, 10.5 um | primary | 626.2 (626.2) | 4.547 | 5.354 | 24.2 | 20.6 | 0.75 (0.75) |
| | | | secondary | 626.4 (626.2) | 4.876 | 5.809 | 22.6 | 19.0 | |
| tf2 | combiner, auxiliary cell; VCC at the primary tap | stacked, 245.78 um, 10.5 um | primary | 626.2 (626.2) | 4.547 | 5.354 | 24.2 | 20.6 | 0.75 (0.729) |
| | | | secondary | 626.4 (626.2) | 4.876 | 5.809 | 22.6 | 19.0 | |
| interstage | driver to power cell; taps on both windings | stacked, 141.98 um, 10.5 um | primary | 300.0 (300.0) | 2.560 | 3.014 | 20.6 | 17.5 | 0.75 (0.75) |
| | | | secondary | 300.2 (300.0) | 2.745 | 3.271 | 19.2 | 16.2 | |
| splitter | pre-driver to the two paths | stacked, 175.24 um, 10.5 um | primary | 400.0 (400.0) | 3.196 | 3.764 | 22.0 | 18.7 | 0.75 (0.75) |
| | | | secondary | 400.2 (400.0) | 3.428 | 4.084 | 20.5 | 17.2 | |
| balun | RFIN to the pre-driver; tap on the secondary | interleaved, 140.21 um, 6.5 um | primary | 350.0 (350.0) | 4.241 | 4.994 | 14.5 | 12.3 | 0.58 (0.58) |
| | | | secondary | 300.5 (300.0) | 4.144 | 4.841 | 12.8 | 10.9 | |

The series resistance of TF1 rises 17.7 % from 27 to 125 C, where rho rises 37 %, because the skin depth grows with rho. TF1 and TF2 take the combiner's values at R_opt 41.3 ohm, R_L 50 ohm, n1 = n2 = 1 and k1 = 0.75 (`doc/combiner.md`). The combiner then wants k2 = 0.729, which the stacked constant misses by 0.021 (pending row `sizing:tf2_coupling`). The interstage, splitter and balun targets are start values until the driver step sizes them.

The stacked windings hold much capacitance between them: 104.4 fF in TF1 and TF2, 57.6 fF in the interstage and 72.6 fF in the splitter, against C1 of 118 fF in the combiner. The substrate takes 27.7 fF from TF1's primary and 49.8 fF from its secondary. TF1's primary with its secondary open is therefore near resonance at 28 GHz (Z11 = 635 + j714 ohm at 27 C, p1 to s1 with p2, s2 and the substrate grounded, from `transformer.spice_two_port` at commit 127bf40), and the output-stage step must size C1 to C5 with these models in place (pending row `sizing:combiner_parasitics`).

## Sizing

`python3 -m doherty transformer-size --lp 626.2 --ls 626.2 --k 0.729 --primary-tap` picks the arrangement whose constant lies nearest the wanted k. It then tries every width of that arrangement on a 0.5 um grid, finds the diameter for Lp by bisection on the 5 nm grid, and keeps the width that misses Lp, Ls and k least, then the one with the highest primary Q. It refuses a k outside (0, 1), a non-positive inductance, and a target that no drawable geometry reaches within 5 %. The geometries in the design file are its answers for the targets above.

## Checks

`tests/test_transformer.py` holds the model to these comparisons:

- TF1's primary against a hand calculation (L, R and Q at 28 GHz, at 27 and 125 C, within 0.2 %), and the loss rise at 125 C.
- The ngspice .ac two-port of the written subcircuit (p1 to s1, p2, s2 and the substrate grounded, taps open) against scikit-rf's circuit solution of the same network, for the balun and the interstage at 27 and 125 C, within 1e-4 of the largest Z-parameter. Swapping the two ports, or doubling the sheet resistance, moves the result by more than 1e-2.
- The written strip resistance against the closed form at -40, 27 and 125 C, at DC, the design frequency and twice it.
- The coupling constants and halves against the filament sum, and the current-sheet inductance against it.
- A bad entry (k outside (0, 1), a non-positive inductance, width, spacing, diameter or turn count, more than one turn, a width outside the arrangement's range, a spacing under the metal's rule, an off-grid length) or a missing entry gives an error and writes no model.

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
