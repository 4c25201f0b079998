# HULQ

HULQ sizes, lays out and signs off multistage CMOS buffers for capacitive loads on the open IHP
SG13G2 process kit. Its first block is CLQC, a three-stage amplifier with cascode Miller
compensation and local Q-factor control on the thick-oxide devices sg13_hv_nmos and
sg13_hv_pmos, for supplies of 3.0 to 3.6 V, -40 to 125 C and loads of 10 pF to 1 nF. A
constant-gm bias generator with start-up follows it.

The specification is the locked limits file signoff/clqc.limits.toml. The open items of the
specification are listed in signoff/pending, and CI prints that list at the end of every run.

## Set-up and use

Two commands do all set-up on a fresh machine, from the root of a clone:

| command | what it does |
|---|---|
| `make` | the main job: makes the Python environment in .venv, builds the layouts (build/gds/) and schematics (cells/) of the central cells, of the amplifier's device rows, rb and Cm2 and of the whole amplifier clqc, renders the amplifier's netlist from its design file, sweeps the gm/ID tables (build/gmid/, 6 to 12 minutes on two cores) and runs the sizing again into build/size/ |
| `make test` | the build without the sizing, then the tests (pytest), the sign-off run, the extracted node capacitances against the sizing's wiring allowance, and last the pending list |

Both need `PDK_ROOT` to point at the folder that holds ihp-sg13g2. The Makefile sets
`PDK=ihp-sg13g2` itself.

## Tools

The project needs these tools on PATH, as the machine provides them: Magic 8.3, ngspice 45,
KLayout with the kit's DRC and LVS decks, and `signoff`, the sign-off command of this machine.
`signoff run signoff/clqc.toml` judges what the build has made. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

The Python packages are numpy, scipy, sympy, optuna, jinja2 and pytest, all installed from PyPI
into .venv. Every one of them is served, so none has a stand-in.

## Central cells

| cell | contents | ports |
|---|---|---|
| clqc_pair | the PMOS input pair (sg13_hv_pmos), common-centroid ABBA with one dummy at each end, inside a closed n-tap ring tied to the common source | inp, inn, d1, d2, s |
| clqc_cm | the Cm1 array, 3 by 3 cap_cmim units of 28 um by 28 um, about 10.6 pF | top, bot |
| device rows, clqc_rb, clqc_cm2 | the amplifier's device rows, rb and Cm2, drawn by `python -m hulq layout designs/clqc.json`. A row's name gives its type, length and finger width and an index, with p for a decimal point (clqc_n8x4_1, clqc_p0p5x10_1). | the amplifier's nets that the cell joins, such as f1, f2, ibias and vss for clqc_n8x4_1 |
| clqc | the whole amplifier: every cell above placed in one column with a channel of Metal2 tracks beside it and the supplies on Metal4, drawn by the same command from the [clqc_top] table | vdd, vss, inp, inn, out, ibias |

`python -m hulq cells` reads specs/cells.toml, checks every value before it writes anything,
writes a Magic script for each cell under build/layout/, runs Magic in batch to make
build/gds/CELL.gds, and writes the schematic cells/CELL.spice from the same values.
`python -m hulq layout designs/clqc.json` does the same for the amplifier's cells from the design
file and the [clqc_rows] and [clqc_top] tables of specs/cells.toml, and prints every route of the
output current against the width and cuts it needs. The schematics are generated files and are
committed. The top cell's schematic is the amplifier's netlist cells/clqc.spice.

## The amplifier

cells/clqc.spice is the amplifier's schematic and instantiates clqc_pair and clqc_cm. It is
generated from the sizes and branch currents in designs/clqc.json by
`python -m hulq netlist designs/clqc.json`, which checks the whole design file before it writes
anything and renders the template hulq/templates/clqc.spice.j2. The netlist is committed, and the
tests fail when it differs from what the design file gives. The top cell clqc is laid out whole
and extracted with wire resistance, so signoff measures the specification's rows on the extracted
netlist. Its page is doc/clqc.rst.

| bench | deck | figures |
|---|---|---|
| dc | benches/dc.sp | iq_ua, vos_mv |
| slew | benches/slew.sp | rise_v_per_us, fall_v_per_us, avg_v_per_us |
| loop | benches/loop.sp | gain_db, gbw_mhz, pm_deg, gain_margin_db, peak_db, cl_peak_db, settled, step_end_pct, step_late_pct, step_growth |
| psrr | benches/psrr.sp | psrr_db (1 kHz), psrr_10khz_db, psrr_100khz_db |
| noise | benches/noise.sp | vn_nv (1 kHz), vn_10hz_nv, vn_100khz_nv, vn_rms_uv (10 Hz to 100 kHz) |
| closed | benches/closed.sp | the closed-loop response at 10 pF, written out for the fit of hulq/closedfit.py; not a sign-off bench |

benches/pelgrom.sp.j2 is the template of the unit-device sample run from which hulq/pelgrom.py
takes the Pelgrom coefficients of [mismatch] in specs/clqc.toml (runs/clqc_pelgrom).

The decks include the cells and the kit's typical sections, so each one also runs by hand from
benches/ with the kit's .spiceinit beside it. The tests run them through hulq.bench, which sets
the corner, temperature and parameters and can put a test cell in place of the amplifier.

## Sizing data

The sizing tool reads its device data from gm/ID tables that ngspice sweeps from the template
benches/gmid.sp.j2, for both device types at every MOS corner, at -40, 27 and 125 C and at the
lengths and finger widths listed in specs/clqc.toml. `python -m hulq gmid` builds them under
build/gmid/, and `make` builds them again when a template, the specification file or the kit
changes. hulq.gmid looks them up at a current density or a gate voltage and refuses any point
outside the swept range.

`python -m hulq bias designs/clqc.json` solves the amplifier's operating point from those tables
at every corner, temperature, supply and bias tolerance of the binding rows, without running the
netlist, and names every device that comes within the saturation margin of specs/clqc.toml.
`python -m hulq predict designs/clqc.json` feeds those operating points into the small-signal
model of hulq/model.py and prints GBW, the margins, the pole, zero and Q placement and the least
damped closed-loop pair at 10 pF, 100 pF and 1 nF for tt, ss and ff. The tables also hold the
cap_cmim plates of every capacitor corner, from which the model takes Cm1 and Cm2.
doc/clqc.rst describes all three.

`python -m hulq size specs/clqc.toml` sizes the amplifier with Optuna against the design targets
of specs/clqc.toml, scoring every trial with the model at every corner, temperature, supply,
bias tolerance and load of the binding rows, and checking the best trial of each round in
ngspice. It writes a design only where every target is met, and prints and writes its report
under build/size/. The run in runs/clqc_size wrote runs/clqc_size/sized.json, whose sizing record
names the seed, the trials and the ngspice runs. designs/clqc.json is that design with its
damping branch mended after extraction (runs/clqc_damping), so it carries no sizing record. CI
builds from the committed design and never sizes.

## Repository

| folder | contents |
|---|---|
| hulq/ | the Python package |
| specs/ | design specification files: cells.toml for the central cells, clqc.toml for the tables and the bias solve |
| designs/ | design files. clqc.json holds the design that is signed off, the sized design of runs/clqc_size (sized.json, from first_cut.json) with its damping branch mended after extraction |
| cells/ | generated netlists |
| benches/ | ngspice decks, and the templates of the table sweeps |
| signoff/ | sign-off configuration, locked limits and the pending list |
| views/ | symbol, LEF and Verilog-A |
| doc/ | datasheet, design review and design notes |
| runs/ | short reports of characterisation runs and studies |
| tests/ | pytest cases, with tests/cases/, tests/fixtures/ and tests/faults/ |

Build output goes to build/, which is never committed.
