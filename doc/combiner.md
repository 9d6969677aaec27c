# Combiner

The output combiner is the transformer combiner of Hu, Wang and Wang (A 28/37/39GHz Multiband Linear Doherty Power Amplifier in Silicon for 5G Applications, Section II.B.2). It is the three quarter-wave combiner of Section II.B.1 with each line turned into a pi-network and the series and shunt inductors absorbed into two transformers. TF1 sits at the main cell and TF2 at the auxiliary cell, and their secondaries meet the load. The sizing tool gives its values for any alpha, and every value is held against an ngspice .ac run of the ideal network.

## Network

| element | between | value |
|---|---|---|
| C1 | main port and ground | net of the main cell's output capacitance |
| TF1 | primary Lp1 across the main port, secondary n1^2 Lp1 across the load node | coupling k1 |
| C3 | load node and ground | (k1/n1)^2 C1 before the cell capacitance is taken off |
| C2 | auxiliary port and ground | net of the auxiliary cell's output capacitance |
| TF2 | primary Lp2 across the auxiliary port, secondary n2^2 Lp2 from node sec2 | coupling k2 |
| C4 | sec2 and ground | (k2/n2)^2 C2 before the cell capacitance is taken off |
| C5 | sec2 and the load node | series |
| R_L | load node and ground | 50 ohm |

The turn ratio n of a transformer is sqrt(Ls/Lp). `benches/combiner_transformer.spice` holds this network and `benches/combiner_lines.spice` the three quarter-wave network with ideal lines.

The main path is one low-pass pi and turns by -90 degrees. The auxiliary path is a low-pass and a high-pass pi, which cancel, so the auxiliary current must lag the main current by 90 degrees. With ideal lines the auxiliary path is two quarter-waves and turns by -180 degrees, so there the auxiliary current leads by 90 degrees.

## Relations

`doherty/relations.py` holds the relations of Section II. Currents are normalised as in the paper, so the main cell peaks at 2/(1+alpha), the auxiliary cell at 2 alpha/(1+alpha), and the main cell's voltage is R_opt wherever it is saturated.

| relation | form |
|---|---|
| auxiliary current, equation (1) | (1+alpha) i_main - 2/(1+alpha) above the break point 2/(1+alpha)^2, else 0 |
| back-off | 20 log10(2/((1+alpha) i_main)) |
| main load at peak | (1+alpha) R_opt/2 |
| auxiliary load at peak | (1+alpha) R_opt/(2 alpha) |
| main load below the break point | (1+alpha)^2 R_opt/2 |
| inverter at the main cell, equation (5) | Z01 = (1+alpha) sqrt(R_opt R_L/2) |
| auxiliary lines, equation (6) | Z03/Z02 = sqrt(2 R_L/R_opt), with TL3 at the load |
| transformation ratios | equations (4), (7) and (8) |

The printed equations (4) and (8) read i_main where their own special cases, equations (9) and (10), and the prototype's figures need 1/i_main. We code them in that reading. They then give the prototype's figures of Section II.B.1 for R_opt = 41.3 ohm and R_L = 50 ohm: 2.42 at peak, unity at i_main = 0.583 and 1.65 at i_main = 0.5.

Between the break point and peak the closed form does not follow the network. A quarter-wave line has Z_in Z_out = Z01^2, and the main load is R_opt/i_main there, so the ratio of TL1 is R_opt/(2 R_L)/i_main^2 or its inverse. The ngspice run of the ideal lines gives that value:

| i_main | equation (7) | ideal lines in ngspice |
|---|---|---|
| 1.0 | 2.421 | 2.421 |
| 0.583 | 1.001 | 1.215 |
| 0.5 | 1.652 | 1.652 |

The network reaches unity at i_main = 0.643 (3.8 dB back-off), not at 0.583 (4.7 dB). Both forms agree at the break point and at peak, which are the points the combiner is sized at, so nothing in the sizing depends on the difference. `relations.itr_three_line` keeps the paper's form and `relations.itr_three_line_network` gives the network's. Figures from `python3 -m doherty combiner-check` at commit a018a6b.

## Derivation for any alpha

The paper derives the values for alpha = 1. With the transformers in place only the main low-pass impedance changes with alpha, to (k1/n1)(1+alpha) sqrt(R_opt R_L/2). `doherty/combiner_derivation.py` derives the rest with sympy from the conditions of the synthesis:

- Z01 and Z03/Z02 from the load-pull targets, by node analysis of the quarter-wave network at peak.
- The main low-pass pi lies on TF1's primary and sees the load through it, and the high-pass pi lies on the secondaries, so TF2's ratio enters the auxiliary pair once.
- Each transformer is a leakage (1-k^2) Lp, a magnetising k^2 Lp and an ideal 1 : n/k. The leakage is the series inductor of a low-pass pi, and the magnetising inductance is a shunt inductor of the high-pass pi referred through n/k.

sympy solves these for Lp1, Lp2, k2 and the three pi impedances, and the capacitors follow as the pi shunt and series elements. The script writes `doherty/combiner_forms.py`, which `doherty/combiner.py` calls, with k2 in the form 2/(sqrt(a^2+4)+a), a = n2 sqrt(R_opt/(2 R_L)), to avoid cancellation when a is large. The tests hold the result at alpha = 1 to equations (11) to (24), including the magnetising conditions (16), (17) and (21). `make forms` writes a fresh copy, and the sign-off run checks that it equals the committed one.

`python3 -m doherty combiner` prints the values. At R_opt = 41.3 ohm, R_L = 50 ohm, n1 = n2 = 1, k1 = 0.7, alpha = 1 and 28 GHz (commit a018a6b):

| value | size |
|---|---|
| Lp1, Ls1 | 501.4 pH |
| C1 | 126.4 fF |
| C3 | 61.9 fF |
| Lp2, Ls2 | 501.4 pH |
| k2 | 0.729 |
| C2 | 137.5 fF |
| C4 | 73.1 fF |
| C5 | 64.4 fF |

C1 and C2 come out net of a given cell output capacitance, and a capacitance at or above C1 or C2 is refused, because the network cannot absorb it.

## Comparison with ngspice

`python3 -m doherty combiner-check` sizes the combiner for a fixed list of cases and runs each network in ngspice at its design frequency, with AC current sources at the main and auxiliary ports. The sources carry the magnitudes of equation (1) and the offset of the network, -90 degrees for the transformers and +90 for the lines. The cells' output capacitances sit at their ports beside the sources. The seven cases take alpha = 0.8, 1 and 1.25, with n1 unlike n2 at each alpha and cell capacitance in three of them. The lines run at the same three alphas.

At the break point (i_aux = 0) and at full drive it compares:

| figure | expected |
|---|---|
| main impedance, V/I at the main port | (1+alpha)^2 R_opt/2 at the break point, (1+alpha) R_opt/2 at full drive |
| auxiliary impedance at full drive | (1+alpha) R_opt/(2 alpha) |
| auxiliary over main voltage at the break point | 1/(1+alpha) at the offset's phase |
| power in R_L | R_opt ((1+alpha) i_main/2)^2 times the drive current squared |
| ratio of TL1, lines only | the network's ratio above |

Each figure must lie within 1e-3 of its expected value, relative to the complex magnitude. Ideal elements at their design frequency leave only ngspice's printing error, and the worst of the 78 figures was 2.5e-12 (commit a018a6b). The tests plant slips into one case (alpha = 1.25, n1 = 0.8, n2 = 1.4) and require an error at least 100 times the tolerance. The worst errors were 2.1 with C5 doubled, 1.2 with Lp1 doubled, 5.6 with k2 halved, 3.9 with the main and auxiliary currents swapped between the ports and 2.5 with the offset conjugated.

## Faults

| fault | planted as | caught by |
|---|---|---|
| `k2_swap` | the k2 line of `doherty/combiner_forms.py` takes n1 for n2 | 18 of 78 figures outside the tolerance |
| `alpha_inverse` | `relations.aux_target` takes 1/alpha for alpha | 6 of 78 figures outside the tolerance, the auxiliary impedance at alpha = 0.8 and 1.25 |

Both are `[[fault]]` entries whose command is the comparison. Counts from the comparison run on patched copies at commit a018a6b.

## Not covered yet

- The network is ideal, lossless and single-ended. Loss, Q and the balun at the differential cell ports come with the transformer model. With R_opt taken across a differential port, C1 and C2 are capacitances across that port, which is twice the value from each collector to ground.
- R_opt and the cell output capacitance are not chosen yet. They come from the power-cell closure study, and the bus imbalance of `pa_cell` (`pa_cell:bus_balance`) is not taken into C1 and C2.
- The values are not yet placed in `design/doherty28.toml`. That happens with the output stage.
