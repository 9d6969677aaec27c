# aux_cell and the first doherty28_core

## Auxiliary cell

The auxiliary cell is the main cell at alpha times its devices (alpha = 1 for now), biased in class C. It takes the main cell's stack of 3, VCC, emitter size, upper-base capacitors, feed resistors and rails from the design file, so the two cells can only differ where the design file says so: the column order (N P P N R N P P N), the reference and the loop. The layout generator draws it with the same array placement, dummies and ptap ring as `pa_cell`.

The cell must stay off in back-off and turn on as the drive rises, with a turn-on that tracks Vbe from -40 to 125 C. Its lower bases are therefore held a fixed offset under the Vbe of an npn13G2 reference that runs at a low current density, by a replica loop of the same kind as the main cell's.

| device | size | role |
|---|---|---|
| QREF | npn13G2, Nx = 1 | reference diode, at about an eighth of the main reference's current density |
| RREF | rppd, 0.5 by 36 um | VDD into the diode |
| RTOP | rppd, 0.5 by 36 um | VDD into FB, the offset current |
| ROFF | rppd, 0.5 by 4 um | FB down to VBIAS, the offset |
| MIN, MFB | sg13_lv_nmos, W = 4 um, L = 2 um, 2 fingers | input pair, MFB senses FB |
| MLD, MLO, MPASS, RTAIL, RBLEED, CC, CBIAS, CVDD | as in `pa_cell` | mirror load, pass device, tail, bleed, Miller and bypass capacitors |

### Where the offset sits

The pair compares FB, not VBIAS, with VREF. RTOP carries a current from VDD into FB, and all of it flows on through ROFF into VBIAS, because FB drives only a gate. The loop holds FB at VREF, so

VBIAS = VREF - ROFF (VDD - VREF) / RTOP.

The offset is a ratio of two rppd resistors times VDD - VREF, so it does not depend on the sheet resistance, and it grows as Vbe falls with temperature, as the reference current does. The pass device feeds the bases directly and the offset current does not depend on the load, so the loop still holds VBIAS when the class-C bases draw their large DC current at full drive. An offset placed outside the loop, between VBIAS and the bases, would carry that base current and let the bases sag, which is how the auxiliary cell of the review's stand-in never turned on (review finding L2).

With the exponential law of the bipolar pair, each half rests at

Iq = (devices x Nx / Nx_ref) x Iref x exp(-Voff / VT), with Iref = (VDD - VREF) / RREF and Voff = ROFF (VDD - VREF) / RTOP.

### Bias target

The targets are figures at every corner, not limits. At rest each half of the auxiliary cell draws 1.4 to 2.4 % of the main cell's current, and its lower bases sit 90 to 143 mV under the main cell's. The offset inside the loop grows from 42 mV at the cold corners to 65 mV at the hot ones, with VDD - VREF, and the auxiliary reference's Vbe falls faster with temperature than the main reference's, because it runs at about an eighth of the current density. Both grow the base offset at the hot corners, but VT grows faster, so the rest current as a share of the main cell's is largest there.

The first table comes from the bench `bias_aux` on the extracted `aux_cell`, the last two columns from the bench `bias_core` on the extracted `doherty28_core` (one operating point of both cells on the core's own ports, VCC 1.8 V and the design's rails). Both halves give the same figures. All are from `signoff run` at 4860d7a.

| corner | Iq per half | VBIAS | VREF - VBIAS | loop gain | unity gain | phase margin (rest, loaded) | source capability | aux over main Iq | main less aux base |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.1456 mA | 0.6997 V | 50.8 mV | 44.9 dB | 21.1 MHz | 63.0, 64.3 deg | 4.76 mA | 1.87 % | 111.1 mV |
| wcs_ss_cold | 0.0952 mA | 0.7808 V | 44.4 mV | 45.6 dB | 26.3 MHz | 62.5, 64.2 deg | 4.59 mA | 1.57 % | 90.6 mV |
| wcs_ss_hot | 0.2056 mA | 0.5917 V | 62.4 mV | 42.9 dB | 13.0 MHz | 65.4, 65.7 deg | 3.65 mA | 2.31 % | 142.5 mV |
| wcs_ff_cold | 0.1066 mA | 0.7831 V | 42.1 mV | 45.6 dB | 29.7 MHz | 61.1, 63.1 deg | 5.48 mA | 1.62 % | 90.4 mV |
| wcs_ff_hot | 0.2276 mA | 0.5953 V | 58.7 mV | 39.9 dB | 15.0 MHz | 64.8, 65.0 deg | 3.38 mA | 2.39 % | 142.0 mV |
| bcs_ss_cold | 0.0906 mA | 0.7689 V | 45.7 mV | 45.8 dB | 26.0 MHz | 62.6, 64.2 deg | 4.81 mA | 1.43 % | 89.9 mV |
| bcs_ss_hot | 0.1991 mA | 0.5713 V | 64.7 mV | 43.1 dB | 12.7 MHz | 65.5, 65.6 deg | 3.71 mA | 2.10 % | 142.9 mV |
| bcs_ff_cold | 0.1014 mA | 0.7712 V | 43.4 mV | 45.8 dB | 29.4 MHz | 61.2, 63.1 deg | 5.62 mA | 1.47 % | 89.7 mV |
| bcs_ff_hot | 0.2204 mA | 0.5749 V | 61.0 mV | 40.1 dB | 14.7 MHz | 64.8, 64.9 deg | 3.42 mA | 2.16 % | 142.4 mV |

The bench breaks the loop at the gate of MFB, which senses FB here. With the feedback gate held, the port impedance over the closed-loop impedance, less one, agrees with the injected loop gain within 3e-5 on the schematic of both cells and within 2.3 % on the extracted auxiliary cell at typical, where about 0.13 ohm of VBIAS track lies outside the loop.

### Under drive

The bench `droop_aux` drives the extracted auxiliary cell alone at 28 GHz at wcs_ss_hot, the corner of the largest base current, into its load-pull target (1 + alpha) R_opt / (2 alpha), 35 ohm at alpha = 1 with R_opt from the closure study, tuning 95 fF. It takes its drive points from the settling module, as the main cell's droop bench does, with a window of 20 cycles. The class-C holds hunted with 8 and 12 cycles and never counted the first point, because each step of the holds was still decaying in the next window. FB is left free and checked in the free run at Psat drive, because a stiff hold there took its ripple away and the free run then ended 5.3 mV off.

| figure at wcs_ss_hot (`signoff run` at 4860d7a) | value |
|---|---|
| Psat drive | 0.8 V a side |
| output power, efficiency | 13.96 dBm, 18.4 % |
| collector current at rest and at Psat drive | 0.41 mA and 74.2 mA |
| DC base current of both halves at Psat drive | 2.80 mA |
| least source capability of the loop (wcs_ff_hot) | 3.38 mA |
| drop of VBIAS, FB and VREF from rest | 18.1, 15.8 and 8.9 mV |
| drop of the lower bases, level-2 bases and level-3 bases | 20.9, 34.8 and 31.8 mV |
| ripple of VBIAS, peak to peak | 354 mV, 174 mV of it at 56 GHz |

The goal `aux_source_margin_ma` holds the least source capability over the nine corners above the base current at Psat drive, and it passes by 0.59 mA. The margin holds only up to the Psat drive: at 1.0 V of drive the bases draw 5.1 mA, more than the loop can source at any corner. The drops of VBIAS and FB are over the 10 mV that the droop rows set for the main cell, and they stand on the pending list as `aux_cell:droop`. FB falls with VREF, which the 56 GHz ripple on VBIAS moves through the pair, so most of the drop is the loop following a reference that moves, as in the main cell (`pa_cell:vbias_ripple`).

### Hand check

`tests/test_bias_bench.py` runs the bias bench on the schematic of `aux_cell` at typical and compares the quiescent current with the law above, from the rppd values of the model card. Taken alone the law gives 0.1259 mA against 0.1493 mA simulated. The loop's own error, FB 2.46 mV above VREF, belongs in the exponent. With it the hand figure is 0.1386 mA, and the simulation lies 7.7 % above it. The test holds the two within 10 %, which a factor of 2 or an offset of the wrong sign would fail. The rest of the difference is the npn13G2 model, which needs 26.8 mV per factor of e where VT is 25.9 mV. The hand offset is 50.19 mV against 50.21 mV simulated.

## First doherty28_core

`doherty28_core` holds `pa_cell` (the main cell, ports prefixed M) and `aux_cell` (ports prefixed A) side by side, with VDD and GND shared. Each cell keeps its own ptap ring. The schematic is written by `python3 -m doherty schematic --cell doherty28_core`, and the layout by `layout/doherty28_core.py` from the two cells' GDS.

The cells sit where the combiner's coils will need them. Each cell's outputs feed the primary of its own coil (TF1 at the main cell, TF2 at the auxiliary cell), so the cell centres are at least one coil footprint plus a 20 um gap apart. The footprint of TF1 and TF2 from the design file is 288.92 um wide (263.92 um diameter, 10 um lead and 15 um tap lead) by 263.92 um high, so the pitch is 308.92 um (245.78 um and 290.78 um before the transformer model's repair resized the coils). The cells alone would need 275.9 um. At a 20 um gap the two primaries couple by about -0.024 (-0.020 with the second coil mirrored), by the transformer model's filament sum on 6 by 2 filaments (-0.032 at 5 um and -0.009 at 100 um), and the combiner model leaves this coupling out.

| port | use |
|---|---|
| MINP, MINN, AINP, AINN | lower bases of each cell's halves, at the interstage secondaries |
| MOUTP, MOUTN, AOUTP, AOUTN | collectors of each cell's top devices, at the primaries of TF1 and TF2 |
| MVCAS, AVCAS | each cell's 2.5 V bias supply of its upper-base source |
| MVBIAS, AVBIAS | each loop's output, at the interstage secondary's centre tap |
| VDD, GND | shared bias supply and ground |

The auxiliary cell is placed mirrored in x, so that both loop rows end at the gap between the cells, and VDD is labelled on a plate of Metal4 and Metal5 in that gap, which the coils will leave free. Each cell's VDD reaches the plate on its own Metal4 track with a 4.6 um Metal5 strap over it. With VDD labelled at the main cell and the auxiliary cell unmirrored, the auxiliary reference and offset resistors sat 12.2 mV under the VDD port and the auxiliary rest current came out 8.5 % higher than in the cell alone. With the plate the drop is 1.2 mV, as in the cell alone, and the two currents agree. The GND rings are joined by a 5 um Metal1 bar across the gap.

| figure (extracted, `signoff run` at 4860d7a; area, wiring and pitch at 2e5cdd1, after the coils were resized) | value |
|---|---|
| devices matched by LVS | 102 |
| area | 69,767 um2 (67,584 um2 at 4860d7a) |
| wiring capacitance | 1596.9 fF (1591.8 fF at 4860d7a) |
| cell centres | 308.92 um apart, set by the coils |
| centroid offsets of each pair in the core | 0.0000 um in x and y |
| npn13G2 of each pair outside its own closed ring | 0 of 31 |

The centroid and guard-ring rules run on each pair inside the core with `--cell` and `--ports`, and each figure is held by a goal. A pair's devices are judged against the rings of the whole core, and a ring that also encloses the other cell's devices does not count. `tests/test_rules.py` cuts the auxiliary ring in a copy of the built core and shows that the rule then fails for `aux_cell` and still passes for `pa_cell`.
