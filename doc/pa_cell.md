# pa_cell layout notes

## Array

Both rows of npn13G2 take the column order `pa_cell.hbt.columns` of the design file, with a shorted dummy at each end. The committed order is P N N P R P N N P, so each row reads D P N N P R P N N P D. Each half then has its centroid on the reference column in every row, and a linear gradient along the row moves both half currents as it moves the reference. The reference diode sits in the R column of the lower row, and the upper-base feed resistors sit in the R column of the upper row.

Each column is its own cascode. Its lower collector meets the upper emitter of the same column by one Metal3 strap over each emitter stripe, so the inner node is one net per column (MID1P1 to MID1N4 in the schematic). Joining the inner nodes of a half would need a third crossing bus, and the columns carry equal currents, so nothing flows between them.

The halves cross each other along every bus. The P half runs on Metal4 and the N half on Metal5, each in a horizontal band:

| bus | band | P half (Metal4) | N half (Metal5) |
|---|---|---|---|
| INP, INN | below the lower row | nearer the row, 2.0 um high | 2.0 um further out, 2.0 um high |
| BASE2P, BASE2N | between the rows | from 4.2 um below the upper emitter line, 1.2 um high | from 8.2 um below it, 1.2 um high |
| OUTP, OUTN | above the upper row | nearer the row, 2.5 um high | 2.0 um further out, 2.5 um high |

Each device reaches its band through narrow risers at every fourth gap between emitter stripes, 0.62 um wide for the bases and 1.0 um for the collectors, because a riser of the N half crosses the P band. The bands of one bus are 2.0 um apart to keep their fringe coupling down. The upper bases rise on their own metal past the feed resistors and then on TopMetal1 over both output bands to the split capacitors, and VCAS2 crosses the output bands on Metal3.

## Layout rules of our own

Two KLayout rules in `rules/` read the built GDS. Each finds every npn13G2 and traces its base (lower row) or collector (upper row) through the metal stack to the INP, INN, OUTP or OUTN label. A device with collector and base on GND is a dummy, and the one device left over is the reference. Each rule then holds its count of devices in each role against the netlist that signoff extracted, and fails when they differ.

| rule | figure | goal |
|---|---|---|
| `rules/centroid.py` | largest x distance from either half's centroid in a row to the reference centre, and half the y separation of the two halves' centroids in a row | at most 0.5 um each, 2 % of the 23.85 um device pitch |
| `rules/guard_ring.py` | npn13G2 devices not wholly inside a closed ring of Activ, pSD and Metal1 outside NWell whose contacts leave no stretch longer than 1 um | none |

signoff runs a bench only for a `[[spec]]` row, so each figure has a row of our own that gates nothing, and a `[[goal]]` holds the bound. The planted fault `tests/faults/ring_gap.patch` opens a 2 um gap in the ring, and `guard_ring.py --check` must then fail.

In the run at commit d313c5e both centroid figures are 0.0000 um and all 21 devices lie inside the ring. The mirrored order of the first layout (`tests/cases/design_mirrored.toml`, D P P P P R N N N N D) gives 52.8 um in x, which is the distance from the reference to the centre of four devices on one side.

## Cost of the interleave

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

`benches/pa_cell_bias.py` runs at every corner on the extracted cell, with VCC and VCAS2 at 1.5 V and VBIAS into each lower base through 2 ohm of winding resistance. It prints, for each half, the quiescent collector current and the base voltage. One loop serves both halves, so the loop figures are the cell's.

- The loop is broken at the gates of MFB, which are moved onto a probe in a copy of the extracted netlist. Two AC runs, one with 1 V in series and one with 1 A into the gate side, give the loop gain by Middlebrook's double-injection formula, which holds whatever the loading at the break. The gates are a few fF against the VBIAS node, so the voltage run alone would be close.
- The phase margin is taken at every unity crossing, and the least is printed, once at rest and once with 3 mA of added DC load (above the base current at Psat drive).
- The source capability is the current out of VBIAS, bases and added load together, at which a DC sweep of added load lets VBIAS fall 10 mV.
- Every failed measurement stops the run with a message and no figure: an ngspice error, a loop that starts in positive feedback, no unity crossing, or a sweep that never lets VBIAS fall 10 mV.

The goals are a phase margin of at least 45 degrees at every corner, and a source capability above the DC base current at Psat drive. The goal takes the least capability over all nine corners against the base current at wcs_ss_hot, where the base current is largest, so it is stricter than the corner-by-corner comparison.

### Droop under drive

`benches/pa_cell_droop.py` drives the extracted cell at 28 GHz at typical, wcs_ss_hot and bcs_ff_cold.

| part | stand-in |
|---|---|
| collector feed | two 87 pH halves at k = 0.99 from a 1.5 V tap, tuning 93.3 fF of differential output capacitance at 28 GHz |
| load | 40 ohm differential, until the closure study finds R_opt |
| input | VBIAS to each lower base through 2 ohm, an ideal sine of opposite phase on each side, 5 ohm of source resistance bypassed at DC by 2 nH |
| drive | 0.25 and 0.35 V amplitude first, then up or down the ladder 0.15, 0.25, 0.35, 0.5, 0.6 V until a run drive lies on each side of the efficiency peak |
| transient | 24 ns, steps of a fortieth of a cycle, reltol 1e-4 |

Psat is taken as the specification takes it, at the drive of peak collector efficiency among drives within 3 dB of the largest output. Each run draws the expected feed current from VBIAS at the operating point and releases it over the first cycle, so the loop starts near its driven state. The mean of every base node over the last nanosecond must lie within 0.5 mV of its mean 2 ns earlier. A drive that misses this is run once more from the feed it measured, and a second miss stops the bench. At the default reltol of 1e-3 the feed current at bcs_ff_cold came out at less than half its value, so the decks tighten it.

### Figures

Both tables come from the sign-off run of `.ci/run` on a clean clone of commit bd4093d, on the extracted cell (`build/signoff/doherty28/spec/values.csv` and the droop bench's log). The phase margin is the lesser of the rest and the loaded run, and the source capability counts the rest base current too.

| corner | Iq per half | base voltage | loop gain | unity gain | phase margin | source capability |
|---|---|---|---|---|---|---|
| typical | 7.809 mA | 0.8108 V | 42.7 dB | 23.7 MHz | 63.8 deg | 4.83 mA |
| wcs_ss_cold | 6.093 mA | 0.8713 V | 43.6 dB | 29.4 MHz | 63.3 deg | 3.66 mA |
| wcs_ss_hot | 8.940 mA | 0.7342 V | 37.7 dB | 14.0 MHz | 66.1 deg | 4.11 mA |
| wcs_ff_cold | 6.603 mA | 0.8735 V | 43.5 dB | 32.8 MHz | 62.3 deg | 5.21 mA |
| wcs_ff_hot | 9.582 mA | 0.7372 V | 35.6 dB | 15.7 MHz | 65.6 deg | 4.35 mA |
| bcs_ss_cold | 6.347 mA | 0.8587 V | 45.5 dB | 29.7 MHz | 62.7 deg | 3.98 mA |
| bcs_ss_hot | 9.497 mA | 0.7141 V | 41.7 dB | 15.1 MHz | 65.4 deg | 4.14 mA |
| bcs_ff_cold | 6.933 mA | 0.8609 V | 45.5 dB | 33.3 MHz | 61.6 deg | 5.50 mA |
| bcs_ff_hot | 10.246 mA | 0.7173 V | 39.5 dB | 17.0 MHz | 64.8 deg | 4.24 mA |

| figure at Psat drive | typical | wcs_ss_hot | bcs_ff_cold |
|---|---|---|---|
| drive amplitude | 0.35 V | 0.35 V | 0.25 V |
| output power into 40 ohm | 16.42 dBm | 14.70 dBm | 17.09 dBm |
| collector efficiency | 35.0 % | 28.9 % | 40.0 % |
| DC base current, both halves (the loop's feed) | 0.492 mA | 0.780 mA | 0.094 mA |
| drop of VBIAS | 3.53 mV | 2.93 mV | 1.77 mV |
| drop of INP, INN | 3.97, 4.03 mV | 3.56, 3.71 mV | 1.88, 1.83 mV |
| drop of the upper bases, P and N | 11.5, 10.6 mV | 24.8, 23.0 mV | 3.4, 3.2 mV |
| cell output capacitance at rest | 93.2 fF | 97.6 fF | 88.2 fF |

Both goals pass. The least phase margin is 61.6 degrees at bcs_ff_cold, and the least source capability, 3.66 mA at wcs_ss_cold, is 2.88 mA above the 0.78 mA that the bases draw at Psat drive at wcs_ss_hot. The upper bases fall more than 10 mV at typical and wcs_ss_hot, because they are fed from VCAS2 through rppd and not from a loop, and that stands on the pending list. At wcs_ss_hot the efficiency at 0.5 V drive (28.79 %) lies only 0.13 points under the peak at 0.35 V, so the Psat drive there can move between rungs with a small change of the cell.

The lower bases fall 3 to 4 mV, several times what the static load line of the bias bench gives for the same feed current (about 1 mV at 0.78 mA). VBIAS carries 61 to 78 mV of ripple at twice the drive frequency, and the reference moves by a few mV under drive, which is the likely cause. It is listed as `pa_cell:vbias_ripple`.

### Checks of the benches

- `tests/test_bias_bench.py` compares the schematic at typical with hand calculations. The quiescent current is 40 times the reference current from (VDD - VREF) over the rppd resistance of the model card, times the exponential of the loop's offset over VT, within 5 % (7.92 against 8.01 mA). The loop gain at 1 kHz is the pair's gm over the output conductance at GATE, times the pass device's gm over its own gds, the bleed resistor and the bases' Ib/VT, within 25 % (42.9 against 42.0 dB).
- The same file probes an ideal two-stage loop in ngspice, as the bench probes the cell, and compares the loop gain, unity-gain frequency and phase margin with the closed form. A second run of the rest deck with the source capability drawn from VBIAS must show a fall of 10 mV.
- `tests/test_droop.py` holds the output power against V^2/(2R) for a sampled sine with an offset and a second harmonic, and the Psat pick, the drive ladder and the settling test against hand cases.
- The phase margin and unity-gain frequency of the real loop have no hand calculation at the design point. They rest on the ideal-loop comparison of the method.

### Run time

A bias bench run takes about 15 s of CPU per corner (seven ngspice runs), 135 s for the nine corners, which is about 70 s of wall time on two cores. A droop run takes 700 to 840 s of ngspice CPU per corner for three drives, 230 to 340 s per drive point. The clean-clone `.ci/run` of bd4093d took 951 s on eight cores, 866 s of it in the spec check, which the droop bench sets.
