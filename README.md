# tekra-doherty

A sizing tool for a two-way 28 GHz Doherty power stage with its driver, and the stage itself on IHP SG13G2. Phased-array front ends are usually sized by hand in spreadsheets, with the combiner and the active cells sized apart, so back-off efficiency is lost at the seams and no figure can be traced from its equation to the extracted layout. Here one design file (`design/doherty28.toml`) sizes the whole stage, every schematic and layout is generated from it, and the block is to be signed off after extraction over corners and mismatch.

The block is being built in steps. The main power cell `pa_cell` (a differential stack of three npn13G2 with its replica bias loop), the class-C auxiliary cell `aux_cell` and the first `doherty28_core`, which holds the two side by side, are in place, drawn by generators and clean in DRC, LVS and extraction. Everything not built yet is listed in `signoff/pending`.

## Use

On a fresh machine of the project's kind, these two commands do the whole set-up:

| command | does |
|---|---|
| `make` | installs the Python packages, writes every netlist and layout from the design file into `build/`, and runs `signoff run signoff/doherty28.toml -v`, which lists every item that passed too |
| `make test` | the same build, the unit tests (`pytest`), and the same sign-off run |

CI runs `.ci/run`, which installs the system packages and calls `make test`.

Only `SIGNOFF PASS` on the last line of `signoff` is signed off. `SIGNOFF OPEN` means that every item still failing stands in `signoff/pending` with its reason.

## Tools

| tool | use |
|---|---|
| IHP SG13G2 PDK under `PDK_ROOT` | models, PCells (SG13_dev), DRC and LVS rules |
| KLayout | layout generators (`klayout -zz -r`) and the layout rules of our own (`klayout.db`) |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| ngspice | simulation, and its shared library (`libngspice`) for the paused and resumed transients of the settling module |
| xschem | schematics and the testbench schematic (later steps) |
| OpenVAF | the Verilog-A model of the block (later steps) |
| `signoff` | the project's sign-off command |
| Python 3.11 with numpy, scipy, sympy, scikit-rf, optuna, klayout, pytest and hypothesis | the sizing tool, the layout rules and their tests |

The limits in `signoff/doherty28.limits.toml` are an exact copy of the locked specification. `make lock` renews the copy, and `signoff run` fails if it differs.

## Layout generation

The layouts are drawn with KLayout's `klayout.db` on instances of the SG13_dev PCells, so every device is the kit's own PCell and only the wiring, taps and guard ring are ours. The plan named laygo2 for placement on grids built from those PCells. laygo2 0.6.9 is served by PyPI, and its placement and routing model did work on npn13G2 templates made from the PCells, but it can't serve as it is, so `klayout.db` stands in:

- `import laygo2` fails until matplotlib is installed, which the package does not declare.
- Its GDS export needs gdspy, which PyPI serves only as source, and there is no KLayout export.
- The export ignores its unit arguments and writes nanometres as micrometres, so a layout comes out 1000 times too large.
- Pin labels are written on layer 0/0, where LVS does not see them.
- A mirrored instance is written unmirrored ("Instance transform is not implemented yet").
- A template keeps only its outline's size, not its origin. The npn13G2 PCell has its origin inside its outline, so every template must be shifted first.

Each of these needs a repair outside laygo2, and a repaired export would be a second layout writer to keep in step with the first.

## Repository

| folder | holds |
|---|---|
| `doherty/` | the sizing tool: design-file reader, schematic writer, the net-pair capacitance sum of an extracted netlist, the Doherty relations and the transformer combiner, the transformer model with its SPICE writer and sizing, the settling module of the large-signal benches with its ngspice session, the merge of MOS fingers in an extracted netlist, and the load-pull's loads, stress and stability figures and study tables |
| `design/` | the design file |
| `schematic/` | generated SPICE subcircuits, written from the design file apart from the layout |
| `layout/` | the KLayout generators and the SG13G2 layer and rule helpers |
| `rules/` | the layout rules of our own: common centroid of the halves and the closed guard ring, for a cell alone or for each pair inside the core (`--cell`, `--ports`), and the space beside wide metal lines (M1.e, M1.f, Mn.e and Mn.f), which the kit's KLayout deck does not report |
| `benches/` | ngspice benches run by `signoff`: the bias bench of either cell (`pa_cell_bias.py --cell`), the core's bias targets (`core_bias.py`), the droop bench of either cell (its deck is `pa_cell_droop.spice`), the load-pull (`pa_cell_loadpull.py`), and the ideal combiner networks of the combiner comparison |
| `signoff/` | the sign-off configuration, the limits copy and the pending list |
| `tests/` | unit tests, with the inputs we write in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design notes (`pa_cell.md`, `aux_cell.md`, `power_cell.md`, `combiner.md`, `transformer.md`) and the design review table |

`make droop-reference` runs, outside CI, the comparison of the droop bench's settled points with long free runs at its three corners (`doc/pa_cell.md`, Reference).

`make loadpull` runs, outside CI, the power-cell closure study: the load-pull of every option of `benches/pa_cell_loadpull.py` at every corner of the limits, gathered in `build/loadpull` and printed as the tables of `doc/power_cell.md` by `python3 -m doherty loadpull-table build/loadpull`. CI runs its reduced form, three loads at typical, as the bench `loadpull`.

`schematic/pa_cell.spice`, `schematic/aux_cell.spice` and `schematic/doherty28_core.spice` are generated by `python3 -m doherty schematic --cell CELL`, and `doherty/combiner_forms.py` by the sympy derivation in `doherty/combiner_derivation.py` (`make forms`). The sign-off run checks that each committed copy equals a fresh one in `build/`.

## Combiner

The combiner is the transformer combiner of Hu, Wang and Wang (A 28/37/39GHz Multiband Linear Doherty Power Amplifier in Silicon for 5G Applications, Section II.B.2), sized for any alpha. `doc/combiner.md` gives the network, the derivation and the comparison.

| command | prints |
|---|---|
| `python3 -m doherty combiner --r-opt 41.3 --r-load 50 --n1 1 --k1 0.7 --n2 1 --alpha 1 --frequency 28e9` | Lp1, C1, C3, Lp2, C5, k2, C2 and C4; `--c-out-main` and `--c-out-aux` (fF) take the cell capacitance off C1 and C2 |
| `python3 -m doherty relations --r-opt 41.3 --r-load 50 --alpha 1 --i-main 0.5` | the auxiliary current, back-off, loads, quarter-wave impedances and transformation ratios at one main current |
| `python3 -m doherty combiner-check` | the comparison of the combiner with ngspice .ac runs of its ideal network, and exit 1 if a figure misses |

A value out of range, a missing argument or a non-number gives an error and a non-zero exit.

## Transformers

The five transformers (TF1, TF2, the interstage, the splitter and the input balun) are one-turn octagonal windings on TopMetal2 and TopMetal1. `doherty/transformer.py` models each from its drawn geometry: a one-turn loop form and a converged filament sum for the inductance and coupling, a cross-section solution for the loss with both faces and edges and the other winding, and the substrate capacitance and the capacitance between the windings spread over a ladder of coupled sections. `doc/transformer.md` gives the model, its sources and the figures.

| command | does |
|---|---|
| `python3 -m doherty transformers` | writes every model to `build/models/transformers.spice` and prints L, R and Q at 27 and 125 C; `--sheet-factor` and `--coupling-offset` set the robustness knobs, `--sections` the ladder |
| `python3 -m doherty transformer-size --lp 300 --ls 300 --k 0.75` | chooses a geometry for a wanted Lp, Ls (pH) and k and prints what it reaches |

## pa_cell

Each half is four columns in parallel, each a stack of three npn13G2 of Nx = 10: a common-emitter device under two common-base devices. The lower bases (INP, INN) take their DC bias at the differential virtual ground, which in the block is the centre tap of the interstage secondary, from the VBIAS port. A replica loop on VDD holds VBIAS at the base voltage of an npn13G2 reference diode fed through rppd: an NMOS pair with a PMOS mirror drives a wide sg13_lv_pmos pass device, and an rppd bleed keeps that device conducting at rest. The bases of each upper level sit on cap_cmim capacitors to their rail (VCAS2, VCAS3), with an rppd feed from the rail to each base. The rails come from the cell's own source on the VCAS port (2.5 V): for each upper level an npn13G2 pair compares the mean of the level's two bases, through an rppd divider, with a reference divided from VCAS, and a sg13_lv_pmos pass device from VCAS drives the rail, so that the bases stay at 1.38 and 2.03 V from rest to Psat drive. The replica loop's lv MOS devices sit between VDD (1.2 V) and GND, and the rail source's between VCAS and its rails, each within 1.2 V (`doc/power_cell.md`, Upper-base source).

| port | use |
|---|---|
| INP, INN | RF input, lower bases |
| OUTP, OUTN | RF output, top collectors, fed from VCC (1.8 V) at the combiner's centre tap |
| VCAS | 2.5 V bias supply of the upper-base source, which holds the level-2 and level-3 bases at 1.38 and 2.03 V (about a Vbe over a third and two thirds of VCC) |
| VBIAS | lower-base bias from the replica loop, to the interstage centre tap |
| VDD | 1.2 V supply of the bias loop |
| GND | ground and substrate, with the ptap guard ring |

VDD, VCAS and VCC must rise together and slowly, and VCC must be up whenever VCAS is. With VCC off while VCAS is up, the upper-base loops run out of range, and lv MOS devices and npn13G2 of the upper-base source and of the stack hold more than their ratings for as long as VCC stays off. A supply that steps up overstresses the source's level-3 npn13G2 briefly. Every bench starts from an operating point with all supplies up, so none covers a sequence.

`aux_cell` is the same cell at alpha times the devices, with its own column order and a class-C loop that holds VBIAS one rppd offset under a low-density reference. `doherty28_core` places the two cells at the pitch of the combiner's coils, with the main cell's ports prefixed M and the auxiliary cell's A (so MVCAS and AVCAS), and VDD and GND shared (`doc/aux_cell.md`).

In the layout each row holds the columns of the design file, D P N N P R P N N P D, so that each half and the reference diode share one centroid in every row. The P half's buses run on Metal4 and the N half's on Metal5 where they cross. The upper-base feed resistors sit on the centre line and the capacitors above the output bands, the upper-base source above the capacitors with its own channel of tracks, and the loop with its bypass capacitors lies below the array. A ptap ring surrounds the cell. Two rules of our own, run by `signoff`, hold the centroid and the closed ring to goals. `doc/pa_cell.md` gives the layout, the rules and what the interleave costs in capacitance.
