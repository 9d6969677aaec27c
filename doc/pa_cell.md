# pa_cell layout notes

## Array

The cell is the stack of 3 that the closure study chose (`doc/power_cell.md`): three npn13G2 in series in each column, VCC 1.8 V at the output winding's tap, and each upper base held by its own cap_cmim and fed through rppd from its own rail (VCAS2, VCAS3), which the cell's upper-base source sets so that the level-2 bases sit at 1.38 V and the level-3 bases at 2.03 V. Every row of npn13G2 takes the column order `pa_cell.hbt.columns` of the design file, with a shorted dummy at each end. The committed order is P N N P R P N N P, so each row reads D P N N P R P N N P D. Each half then has its centroid on the reference column in every row, and a linear gradient along the row moves both half currents as it moves the reference. The reference diode sits in the R column of the lower row, and the feed resistors of each upper level sit in the R column of that level's row.

Each column is its own stack. A collector meets the emitter of the device above it by one Metal3 strap over each emitter stripe, so each inner node is one net per column (MID1P1 to MID2N4 in the schematic). Joining the inner nodes of a half would need another crossing bus, and the columns carry equal currents, so nothing flows between them.

The halves cross each other along every bus. The P half runs on Metal4 and the N half on Metal5, each in a horizontal band:

| bus | band | P half (Metal4) | N half (Metal5) |
|---|---|---|---|
| INP, INN | below the lower row | nearer the row, 2.0 um high | 2.0 um further out, 2.0 um high |
| BASE2P, BASE2N and BASE3P, BASE3N | below the middle and the top row | from 4.2 um below the row's emitter line, 1.2 um high | from 8.2 um below it, 1.2 um high |
| OUTP, OUTN | above the top row | nearer the row, 2.5 um high | 2.0 um further out, 2.5 um high |

Each device reaches its band through narrow risers at every fourth gap between emitter stripes, 0.62 um wide for the bases and 1.0 um for the collectors, because a riser of the N half crosses the P band. The bands of one bus are 2.0 um apart to keep their fringe coupling down. The input and output bands of both halves span the whole array, so that the half whose band lies further out does not see less metal to GND. Each upper base rises on its own metal past its feed resistors and then on TopMetal1 over both output bands to its capacitors. The two capacitor pairs sit side by side above the output bands, the top level's innermost, and the rails VCAS2 and VCAS3 come up the centre on Metal3.

The auxiliary cell `aux_cell` is drawn by the same generator from its own table of the design file (its own column order, N P P N R N P P N, reference and loop) and shares the stack, VCC, emitter size and upper bases of the main cell (`doc/aux_cell.md`).

| figure (extracted, `signoff run` at 332a8d3) | pa_cell | aux_cell |
|---|---|---|
| devices matched by LVS | 50 | 52 |
| cell area | 30,817 um2 | 33,095 um2 |
| outline | 266.8 by 115.5 um | 275.1 by 120.3 um |
| wiring capacitance | 756.8 fF | 798.0 fF |
| C from OUTP and OUTN to GND | 20.40 and 20.98 fF | 20.81 and 21.04 fF |
| C from INP and INN to GND | 32.98 and 34.85 fF | 32.96 and 34.92 fF |

## Layout rules of our own

Two KLayout rules in `rules/` read the built GDS. Each finds every npn13G2 and traces its base, collector and emitter through the metal stack. A device whose base or collector reaches a half's port label (INP, INN, OUTP or OUTN by default) belongs to that half, and a device whose emitter is another device's collector belongs to the same half, so the middle row needs no label of its own. A device with collector and base on GND is a dummy, and the one device left over is the reference. Each rule then holds its count of devices in each role against the netlist that signoff extracted, and fails when they differ. `--cell` picks the devices of one cell inside a larger layout and `--ports` names the half ports there, so the same rules judge each pair inside `doherty28_core` against the rings of the whole core. A ring that also encloses another cell's npn13G2 does not count as that pair's guard, because an outer ring would otherwise hide an open one.

| rule | figure | goal |
|---|---|---|
| `rules/centroid.py` | largest x distance from either half's centroid in a row to the reference centre, and half the y separation of the two halves' centroids in a row | at most 0.5 um each, 2 % of the 23.85 um device pitch |
| `rules/guard_ring.py` | npn13G2 devices not wholly inside a closed ring of Activ, pSD and Metal1 outside NWell whose contacts leave no stretch longer than 1 um | none |

signoff runs a bench only for a `[[spec]]` row, so each figure has a row of our own that gates nothing, and a `[[goal]]` holds the bound. The planted fault `tests/faults/ring_gap.patch` opens a 2 um gap in the ring, and `guard_ring.py --check` must then fail.

In the run at commit 332a8d3 both centroid figures are 0.0000 um and all 31 devices lie inside the ring, in each cell alone and for each pair inside the core. The mirrored order of the first layout (`tests/cases/design_mirrored.toml`, D P P P P R N N N N D) gives 52.8 um in x, which is the distance from the reference to the centre of four devices on one side.

## Cost of the interleave

These figures belong to the stack of 2 at the commits named.

The capacitances come from the RC-extracted netlist of `signoff run signoff/doherty28.toml` (`build/signoff/doherty28/netlists/pa_cell.spice`), summed over every piece of each net by `python3 -m doherty netcap NETLIST OUTP:OUTN OUTP:GND OUTN:GND INP:INN INP:GND INN:GND`. The mirrored layout is the one of commit 33da68a, and the interleaved one that of commit d313c5e. The quiescent currents come from `signoff sim signoff/doherty28.toml quiescent --corner typical` with the bench of commit c6675b3 (VCC and VCAS2 at 1.5 V, VBIAS to each lower base through 2 ohm), run on each layout. These are wiring capacitances only, because the device capacitances sit in the npn13G2 model.

| figure | mirrored, 33da68a | interleaved, d313c5e |
|---|---|---|
| C between OUTP and OUTN | 0.00 fF | 8.34 fF |
| C from OUTP to GND | 13.77 fF | 20.75 fF |
| C from OUTN to GND | 13.78 fF | 18.13 fF |
| C between INP and INN | 0.00 fF | 6.27 fF |
| C from INP to GND | 28.72 fF | 32.98 fF |
| C from INN to GND | 28.56 fF | 31.42 fF |
| wiring capacitance of the cell (signoff's pex figure) | 479.6 fF | 514.6 fF |
| cell area | 22,807 um2 | 24,670 um2 |
| quiescent collector current of the P half at typical | 7.6678 mA | 7.6678 mA |
| quiescent collector current of the N half at typical | 7.6678 mA | 7.6678 mA |

The differential output capacitance of the wiring is C(OUTP, OUTN) + C(OUTP, GND) C(OUTN, GND) / (C(OUTP, GND) + C(OUTN, GND)). It grows from 6.9 fF to 18.0 fF, so C1 and C2 of the combiner must absorb 11.1 fF more at each cell. The simulation holds no process gradient, so the equal quiescent currents show only that the interleave left the bias unchanged. The gain against a gradient follows from the centroid figures alone.

Because the P half runs on Metal4, nearer the substrate, OUTP has 2.6 fF more to GND than OUTN, and INP 1.6 fF more than INN. That imbalance turns a little of the differential drive into common mode, and it stands on the pending list as `pa_cell:bus_balance` until the combiner model takes it in or the halves swap metals halfway along each bus.

## Bias loop

One replica loop feeds the lower bases of both halves at the centre tap of the interstage secondary. An npn13G2 reference diode of Nx = 1, fed from VDD through rppd, sets VREF. A mirror-loaded sg13_lv_nmos pair compares VBIAS with VREF and drives the gate of a wide sg13_lv_pmos pass device from VDD to VBIAS. The lower devices of each half have 40 times the reference's emitter stripes, so at rest each half draws about 40 times the reference current.

| device | size | role |
|---|---|---|
| MIN, MFB | sg13_lv_nmos, W = 4 um, L = 2 um, 2 fingers | input pair, MFB senses VBIAS |
| MLD, MLO | sg13_lv_pmos, W = 24 um, L = 2 um, 12 fingers | mirror load |
| MPASS | sg13_lv_pmos, W = 320 um, L = 0.13 um, 64 fingers | pass device, VDD to VBIAS |
| RTAIL, RBLEED | rppd, 0.5 by 20 um and 1 by 6 um | tail of the pair, and 0.5 mA of standing load on VBIAS |
| CC | cap_cmim, 18 by 18 um, GATE to VBIAS | Miller capacitor |
| CBIAS, CVDD | cap_cmim, 30 by 30 um and 20 by 20 um | bypass of VBIAS and VDD |

The first loop, with the pair and mirror at L = 1 um and no Miller capacitor, had its gate pole and its VBIAS pole both near 100 MHz. Its phase margin was 37.7 to 50.9 degrees over the corners, and it held VBIAS within 10 mV only up to 2.6 to 3.3 mA. CC splits the two poles, so the unity-gain frequency falls to 14 to 34 MHz and the VBIAS pole moves to the pass device's gm over the VBIAS capacitance. The longer pair and mirror give about 2 dB more gain in the loop, which raises the source capability, because the pass device works near weak inversion and the VBIAS drop grows with the logarithm of its current over the loop gain.

VBIAS and VDD are taken out at the pass device. When the VBIAS label sat at the far end of the 1 um Metal4 track, about 30 ohm of track lay between the pass drains and the port, the loop held the wrong end of it, and the source capability fell to 1.1 mA. At the pass device the feedback gate, further along the same track, carries no current and sees the port's own voltage. The route from the port to the interstage centre tap is outside the loop, so it must stay well under 1 ohm at block level.

### Bias bench

`benches/pa_cell_bias.py` runs at every corner on the extracted cell, with the collectors at VCC (1.8 V), the VCAS port at its 2.5 V, so that the cell's own source holds the upper bases, and VBIAS into each lower base through 2 ohm of winding resistance. `--cell aux_cell` runs it on the auxiliary cell, whose loop is broken at the gate that senses FB (`doc/aux_cell.md`). It prints, for each half, the quiescent collector current and the base voltage. One loop serves both halves, so the loop figures are the cell's.

- The loop is broken at the gates of MFB, which are moved onto a probe in a copy of the extracted netlist. Two AC runs, one with 1 V in series and one with 1 A into the gate side, give the loop gain by Middlebrook's double-injection formula, which holds whatever the loading at the break. The gates are a few fF against the VBIAS node, so the voltage run alone would be close.
- The phase margin is taken at every unity crossing, and the least is printed, once at rest and once with 3 mA of added DC load (above the base current at Psat drive).
- The source capability is the current out of VBIAS, bases and added load together, at which a DC sweep of added load lets VBIAS fall 10 mV.
- Every failed measurement stops the run with a message and no figure: an ngspice error, a loop that starts in positive feedback, no unity crossing, or a sweep that never lets VBIAS fall 10 mV.

The goals are a phase margin of at least 45 degrees at every corner, and a source capability above the DC base current at Psat drive. The goal takes the least capability over all nine corners against the base current at wcs_ss_hot, where the base current is largest, so it is stricter than the corner-by-corner comparison.

### Droop under drive

`benches/pa_cell_droop.py` drives the extracted cell at 28 GHz at typical, wcs_ss_hot and bcs_ff_cold. The circuit around the cell is the deck `benches/pa_cell_droop.spice`, which can be opened in ngspice on its own, and the script runs it through the settling module (see Settled drive points below).

| part | stand-in |
|---|---|
| collector feed | two coupled halves at k = 0.99 from the VCC tap (1.8 V), tuning 95 fF of differential output capacitance at 28 GHz, the closure study's tuning at R_opt. They are written as their T equivalent with no K element, because the ngspice library read and wrote freed memory after each pause of a transient that held a K element (`doherty/session.py`) |
| upper bases | the cell's own source on the VCAS port (2.5 V), each rail held and iterated by the settling module as described in `doc/power_cell.md` (Upper-base source). The figures of the table below are from before the source, with VCAS2 and VCAS3 as ideal ports feeding the bases through the cell's rppd |
| load | R_opt of the closure study, 35 ohm differential, the load-pull target (1 + alpha) R_opt / 2 of the main cell at full drive |
| input | VBIAS to each lower base through 2 ohm, an ideal sine of opposite phase on each side, 5 ohm of source resistance bypassed at DC by 0.5 nH |
| drive | 0.25 and 0.35 V amplitude first, then up or down the ladder 0.15, 0.25, 0.35, 0.5, 0.65, 0.8 V until a run drive lies on each side of the efficiency peak |
| transient | one run for the whole ladder, steps of at most a fiftieth of a cycle (at a fortieth the schematic stack of 3 stopped on 'timestep too small'), reltol 1e-4 |

Psat is taken as the specification takes it, at the drive of peak collector efficiency among drives within 3 dB of the largest output. The Psat drive is then run once more and every hold is released, and the bench judges the free run that follows. At the default reltol of 1e-3 the feed current at bcs_ff_cold came out at less than half its value, so the deck tightens it.

The choke across the source resistance was 2 nH. Its time constant with the 5 ohm, 0.4 ns, is what every change of base current waits for, so it is now 0.5 nH (0.1 ns), which is still 88 ohm at 28 GHz against the 5 ohm.

The bench also prints the ripple on VBIAS and on the reference node VREF at Psat drive: the peak-to-peak value over the last window, and the frequency and peak amplitude of the largest of the first five harmonics of the drive.

### Figures

Both tables come from `signoff run signoff/doherty28.toml` at commit 4860d7a (the bench logs in `build/signoff/doherty28/spec/`), on the extracted stack of 3. The phase margin is the lesser of the rest and the loaded run, and the source capability counts the rest base current too. The loop is the one the stack of 2 had, and its figures moved by 0.1 dB, 0.1 degree and 0.01 mA or less from that cell's (clean-clone CI of bd4093d).

| corner | Iq per half | base voltage | loop gain | unity gain | phase margin | source capability |
|---|---|---|---|---|---|---|
| typical | 7.766 mA | 0.8107 V | 42.7 dB | 23.7 MHz | 63.8 deg | 4.83 mA |
| wcs_ss_cold | 6.062 mA | 0.8713 V | 43.5 dB | 29.4 MHz | 63.3 deg | 3.66 mA |
| wcs_ss_hot | 8.874 mA | 0.7341 V | 37.6 dB | 14.0 MHz | 66.1 deg | 4.11 mA |
| wcs_ff_cold | 6.569 mA | 0.8735 V | 43.5 dB | 32.8 MHz | 62.3 deg | 5.21 mA |
| wcs_ff_hot | 9.511 mA | 0.7372 V | 35.6 dB | 15.7 MHz | 65.6 deg | 4.35 mA |
| bcs_ss_cold | 6.316 mA | 0.8587 V | 45.4 dB | 29.7 MHz | 62.7 deg | 3.98 mA |
| bcs_ss_hot | 9.446 mA | 0.7141 V | 41.7 dB | 15.1 MHz | 65.4 deg | 4.14 mA |
| bcs_ff_cold | 6.896 mA | 0.8609 V | 45.5 dB | 33.3 MHz | 61.6 deg | 5.50 mA |
| bcs_ff_hot | 10.189 mA | 0.7173 V | 39.5 dB | 17.0 MHz | 64.8 deg | 4.23 mA |

| figure at Psat drive | typical | wcs_ss_hot | bcs_ff_cold |
|---|---|---|---|
| drive amplitude | 0.35 V | 0.5 V | 0.25 V |
| output power into 35 ohm | 15.83 dBm | 14.18 dBm | 16.93 dBm |
| collector efficiency (VCC and the rails' ports, as the bench then counted it) | 25.2 % | 18.0 % | 30.8 % |
| DC base current, both halves (the loop's feed) | 0.568 mA | 2.065 mA | 0.111 mA |
| drop of VBIAS | 3.63 mV | 7.78 mV | 1.89 mV |
| drop of INP, INN | 4.17, 4.18 mV | 9.79, 9.77 mV | 2.00, 2.00 mV |
| drop of the level-2 bases, P and N | 12.24, 11.71 mV | 33.25, 32.10 mV | 3.83, 3.63 mV |
| drop of the level-3 bases, P and N | 11.47, 10.81 mV | 30.29, 29.06 mV | 3.79, 3.51 mV |
| ripple of VBIAS, peak to peak | 155.5 mV | 188.4 mV | 124.2 mV |
| its largest line | 79.4 mV at 56 GHz | 95.6 mV at 56 GHz | 63.6 mV at 56 GHz |
| ripple of VREF, peak to peak | 35.4 mV | 42.9 mV | 28.2 mV |
| its largest line | 18.8 mV at 56 GHz | 21.6 mV at 56 GHz | 15.4 mV at 56 GHz |
| cell output capacitance at rest | 92.8 fF | 99.1 fF | 86.2 fF |

Both goals pass. The least phase margin is 61.6 degrees at bcs_ff_cold, and the least source capability, 3.66 mA at wcs_ss_cold, is 1.59 mA above the 2.07 mA that the bases draw at Psat drive at wcs_ss_hot. The stack of 3 is driven harder than the stack of 2 was (0.5 V against 0.35 V at wcs_ss_hot), and its bases draw 2.6 times the current there. The upper bases fell 29 to 33 mV at wcs_ss_hot and 11 to 12 mV at typical, because they were fed from ideal rails through rppd and not from a loop. They now come from the cell's own source and stay within 0.5 mV (`doc/power_cell.md`, Upper-base source). The lower bases fall 9.8 mV at wcs_ss_hot, 0.2 mV inside the 10 mV row.

The lower bases fall several times what the static load line of the bias bench gives for the same feed current. VBIAS carries 124 to 188 mV of ripple, almost all of it at twice the drive frequency, and VREF 28 to 43 mV. Both inputs of the loop's pair see that ripple, so it can shift the pair's balance, and that is the likely cause. It stays on the pending list as `pa_cell:vbias_ripple` until a bench separates the two.

### Checks of the benches

- `tests/test_bias_bench.py` compares the schematic at typical with hand calculations. The quiescent current is 40 times the reference current from (VDD - VREF) over the rppd resistance of the model card, times the exponential of the loop's offset over VT, within 5 % (7.92 against 8.01 mA). The loop gain at 1 kHz is the pair's gm over the output conductance at GATE, times the pass device's gm over its own gds, the bleed resistor and the bases' Ib/VT, within 25 % (42.9 against 42.0 dB).
- The same file probes an ideal two-stage loop in ngspice, as the bench probes the cell, and compares the loop gain, unity-gain frequency and phase margin with the closed form. A second run of the rest deck with the source capability drawn from VBIAS must show a fall of 10 mV.
- `tests/test_droop.py` holds the output power against V^2/(2R) for a sampled sine with an offset and a second harmonic, and the Psat pick and the drive ladder against hand cases.
- The droop figures are quasi-static, and each corner's Psat point is compared with a long free run by `make droop-reference` (see Settled drive points).
- The phase margin and unity-gain frequency of the real loop have no hand calculation at the design point. They rest on the ideal-loop comparison of the method.

### Run time

A bias bench run takes about 15 s of CPU per corner (seven ngspice runs), 135 s for the nine corners, which is about 70 s of wall time on two cores. A droop run takes 52 to 76 s of CPU per corner in its own process in the clean-clone `.ci/run` of c26cda0, and two short loop-gain runs besides, against 700 to 840 s before. Each drive point takes 3.1 to 6.8 s of it, and the rest goes to the operating points and the free run at Psat drive. The same run took 232 s of wall time on six cores, 102 s of it in the spec check. Pinned to two cores (`taskset -c 0,1`), the clean-clone run of 798daa9 took 306 s, 156 s of it in the spec check, with the same droop figures, and the clean-clone run of d674f7b, before this change, took 1735 s, 1529 s of it in the spec check.

With the stack of 3, the auxiliary cell and the core, the clean-clone `.ci/run` of 4860d7a pinned to two cores (`taskset -c 0,1`, with four other cores busy with the load-pull grid) took 1029 s, 611 s of it in the spec check. The droop bench took 110 to 217 s of CPU a corner and the auxiliary cell's peak-drive run 209 s, whose 20-cycle windows make a point cost 18.7 s.

## Settled drive points

The bias loop and the self-heating of every npn13G2 are hundreds of RF cycles slow. The loop's closed-loop pair, taken at each corner from the bias bench's own loop-gain measurement, has a time constant of 5.2 to 9.1 ns and a period of 27 to 67 ns at the droop bench's three corners, and rth times cth of npn13G2 is 5.46 ns at Nx = 10 and 4.87 ns at Nx = 1 (model card). A transient that waits for them costs about 24 simulated ns a drive point. `doherty/settle.py` instead holds them and iterates them to the CW steady state, while the RF network runs free.

### Holds

The droop bench runs a copy of the extracted netlist with these changes, all made by `settle.held_netlist` and `settle.hold_lines`:

| hold | how | reads |
|---|---|---|
| pass-device gate | a transconductance of 40 mS to a set voltage, read through two RC sections at 16 GHz, so that it acts on the mean and leaves the 28 GHz and 56 GHz ripple almost free | the loop amplifier's output current, by a zero-volt source on each device that feeds the gate and a current-controlled source of 1 Mohm |
| mirror node | 10 ohm to a set voltage; the node carries no RF to keep, and its own pole, which we estimate near 60 MHz from the mirror devices' gate capacitance and transconductance, would otherwise lag every window | the hold's current, by a current-controlled source |
| VBIAS | as the gate | the hold's current, from the node's mean |
| each HBT's temperature | the kit's five-terminal npn13G2 brings out the thermal node, held through 20 K/W to a set rise | the device's dissipated power, (T - T_set)/20 + T/rth + cth dT/dt |

The loop's devices all stay in the netlist, so the RF impedances of VBIAS and the gate stay what the layout made them. A hold that carries no mean current changes nothing at DC, and the ripple that the loop's envelope and the self-heating would show at the drive's harmonics is negligible against their time constants. The held circuit is therefore in the free circuit's CW steady state once every hold carries no mean current and every rise equals rth times its device's dissipated power.

### Sweep

A sweep is one ngspice transient, run through the shared library (`doherty/session.py`) so that it can be paused at whole cycles, altered and resumed. Only its first step starts from a DC solution. The drive is a behavioural source whose amplitude is the value of a DC source, altered at a zero of the sine.

- At rest the holds take the operating point's values, and the first Jacobian of the loop-hold currents comes from four operating points, one with each hold moved 1 mV.
- At each drive the holds start on a line through the two nearest drives already run.
- A window is 11 cycles, 8 to settle and 3 to measure. After each window the loop holds take a Newton step (limited to 30 mV, the Jacobian updated by Broyden's rule when a hold moved more than 0.2 mV), and the rises a step of substitution, stepped further by the electrothermal gain measured over the last two windows (at most 0.6).
- A point counts once the next step on VBIAS is under 50 uV, the loop amplifier's output current is under 5 nA (about 17 uV at the pair's input), every rise moves under 0.02 K, and between the last two windows the output power moved under 0.05 dB, the efficiency under 0.2 points and the collector current under 0.05 dB. A point that has not counted after 12 windows stops the bench with a message, and no figure is printed.

Shorter windows did not pay in runs of the bench at typical with the window changed and nothing else. With 5 cycles to settle a point took 2.4 ns instead of 2.0, and VBIAS came out 0.16 mV lower. With 4 cycles to settle and 2 to measure the first point never counted.

### Free run at Psat drive

The droop figures depend on the bias nodes, so the rule for them is stricter. At Psat drive every hold is released and the circuit runs free for 20 ns. A constant, the thermal constant of the devices that dissipate (constants within 20 % of each other are taken as one, because over a few ns they cannot be told apart) and the loop's closed-loop pair are fitted to the cycle means of VBIAS and of every lower and upper base. The fitted distance of the first cycle from the asymptote, plus three standard errors, must be under 0.5 mV on every node, or the bench stops. In a run at typical with a free run of 10 ns, the fit put the asymptote of VBIAS 0.31 mV from where a fit over 20 ns of the same free run put it, because the pair's period is several times longer than 10 ns, so the free run is 20 ns.

| node | left at the start, typical | wcs_ss_hot | bcs_ff_cold |
|---|---|---|---|
| VBIAS | 0.042 mV | 0.103 mV | 0.091 mV |
| INP, INN | 0.039, 0.042 mV | 0.107, 0.105 mV | 0.094, 0.091 mV |
| BASE2P, BASE2N | 0.046, 0.019 mV | 0.039, 0.030 mV | 0.037, 0.028 mV |

These are the `settle_*_mv` figures of the clean-clone `.ci/run` of c26cda0.

### Reference

`make droop-reference` runs the bench with `--reference` at each of the three corners, outside CI. The free run at Psat drive goes on, 5 ns at a time, for at least 45 ns and until the fitted modes leave under 0.05 mV on every bias node. Its fitted asymptotes and the output power and efficiency of its last nanosecond are then compared with the quasi-static point. The tolerances are 0.5 mV on every node, 0.05 dB and 0.2 points.

The three runs of `make droop-reference` at commit c4520de each ran free for 45 ns, with a fitted error of 0.0008, 0.0045 and 0.0001 mV left at typical, wcs_ss_hot and bcs_ff_cold. The differences are the quasi-static figure less the reference's.

| figure | typical | wcs_ss_hot | bcs_ff_cold | tolerance |
|---|---|---|---|---|
| drive amplitude | 0.35 V | 0.35 V | 0.25 V | |
| VBIAS | +0.030 mV | -0.021 mV | -0.037 mV | 0.5 mV |
| INP, INN | +0.028, +0.026 mV | -0.022, -0.023 mV | -0.039, -0.040 mV | 0.5 mV |
| BASE2P, BASE2N | -0.060, -0.040 mV | -0.036, -0.020 mV | -0.057, -0.055 mV | 0.5 mV |
| output power | +0.001 dB | +0.000 dB | +0.000 dB | 0.05 dB |
| collector efficiency | -0.03 points | -0.01 points | -0.03 points | 0.2 points |

Every figure lies within a sixth of its tolerance.

### Cost of a simulated nanosecond

A simulated nanosecond of the extracted cell cost 8.6 to 10.9 CPU s against 1.5 to 2.2 s for the schematic. Each figure below is the CPU time of a 2 ns transient of the cell at a fixed 0.35 V drive in the droop deck's circuit (typical, reltol 1e-4, KLU, 40 steps a cycle, one thread), from three to six runs each.

| netlist | nodes | MOS instances | R | C | equations | CPU s a simulated ns |
|---|---|---|---|---|---|---|
| schematic | 22 | 5 | 0 | 0 | 270 | 1.5 to 2.2 |
| extracted | 203 | 92 | 580 | 280 | 711 | 8.6 to 10.9 |
| extracted, R and C removed | 28 | 92 | 0 | 0 | 531 | 8.4 to 9.5 |
| extracted, the 8 resistors under 0.1 ohm shorted | | 92 | 572 | 280 | 703 | 9.2 to 9.7 |
| extracted, the 176 capacitors under 1 fF dropped | 203 | 92 | 580 | 104 | 711 | 8.6 to 9.9 |
| extracted, MOS fingers merged (`doherty/reduce.py`) | 114 | 5 | 469 | 280 | 361 | 1.8 to 2.7 |

Every variant takes 3100 to 3700 time points and about 4.1 Newton iterations a point, so the cost lies in each iteration, and most of it in the matrix load. Magic writes the 64-finger pass device, the 12-finger mirror devices and the pair as 92 separate PSP instances, and each costs about 10 us of model evaluation an iteration. The parasitics cost about 1 CPU s a simulated ns once the fingers are merged, and the 8 resistors under 0.1 ohm cost nothing measurable.

`doherty/reduce.py` is the remedy the droop bench uses. It merges the fingers of each MOS device into one instance with `m` set to their count, and shorts only the pieces of a net that those fingers touch, where no two of them are more than 50 ohm apart through the extracted resistors (28 ohm at most in this cell). The wiring from those pieces to the rest of each net stays. On the same 2 ns transient the reduced netlist gave 0.001 dB of output power, 0.001 points of efficiency and 0.08 mV of VBIAS away from the extracted one, and at 0.15 V and 0.5 V drive 0.002 dB, 0.008 points and 0.18 mV at most. Merging the fingers into one instance of summed width and ng fingers instead moved VBIAS by 0.5 mV, so `m` is used.

### Budget on the core

Measured on `pa_cell` in the clean-clone `.ci/run` of c26cda0, a drive point after the first takes 1.96 simulated ns on average (5 windows of 11 cycles) against 24 ns before, and 3.1 to 6.8 CPU s (4.8, 3.6 and 4.8 s on average at typical, wcs_ss_hot and bcs_ff_cold) against 230 to 340 s. The aim of 0.5 simulated ns a point is not reached. The core will hold about three times the devices of `pa_cell`, and the cost of a simulated ns is taken to grow in proportion, to about 7.5 CPU s, so a point costs about 15 CPU s. The free run of 20 ns is needed only where a figure depends on the bias nodes to 0.5 mV, which is the cw28 run of each corner.

| run | runs | points | CPU s |
|---|---|---|---|
| cw28, nine corners, about 13 points each | 9 | 117 | 1,760 |
| its free runs at Psat drive, 20 ns each | 9 | | 1,350 |
| mc, 40 samples of about 11 points | 40 | 440 | 6,600 |
| two spec faults, each at up to nine corners | 18 | 234 | 3,510 |
| build, DRC, LVS, PEX, bias benches and tests | | | 900 |
| sum | | 791 | 14,120 |

That is about 118 minutes on 2 cores and 29 minutes on 8, against the 45 minutes on 2 cores of the compute budget, which needs about 5 CPU s a point. The miss is on the pending list as `sizing:settle_cost`, with these figures, until the core is built and its cost measured.
