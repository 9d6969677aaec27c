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
