# EstLadderSizer

EstLadderSizer designs binary current dividers on IHP SG13G2. The divider is a stack of differential-pair current division cells, and the first block is cdn6_n, a 6-bit NMOS divider for a 10 uA full-scale input at 1.2 V. The Python package ladder_sizer sizes a divider from a short design file (designs/cdn6_n.toml, and designs/cdn6_p.toml for the PMOS twin cdn6_p) into a sizing file (sizing/cdn6_n.toml, sizing/cdn6_p.toml), which holds every device, the bias generator and the predictions at every corner (doc/sizing.rst, doc/bias.rst). Every writer reads the sizing file, so a change in it reaches schematic and layout alike. From it ladder_sizer writes the whole divider's schematic netlist into cells/ and the MSB cell's layout (cdn6_n_cell5), which it draws in Magic and writes to build/gds/. The sizing reads sg13_lv_nmos and sg13_lv_pmos from gm/ID and current-density tables that ngspice builds from the kit's models at every corner and temperature (doc/tables.rst).

## Getting started

On a fresh machine, the main job is run with

    make

and the tests are passed with

    make check

which is what CI runs (.ci/run).

Both create a virtual environment in .venv with `python3 -m venv` on first use and install the package and its Python packages there, so the system's Python is left alone. This also works where python3 is the distribution's own and refuses `pip install` as externally managed (Debian's Python 3.13, for example). On Debian the venv module comes in the package python3-venv, which .ci/run installs when it is missing. Another interpreter is chosen with `make PYTHON3=/path/to/python3`.

`make check` builds every view from source, runs pytest and then runs `signoff run signoff/cdn6_n.toml` whole. It prints the time of each stage (for example `stage build: 42 s`), and after the signoff run it prints the open list in signoff/pending whatever the verdict. It stops at the first stage that fails and then fails itself. A pytest run that collects no test counts as a failure.

## Tools

The project needs these tools besides Python 3.11 or newer. The Makefile sets PDK to ihp-sg13g2 and takes PDK_ROOT from the environment, with /opt/pdk as the default.

| Tool | Used for | Version on our machines |
|---|---|---|
| Magic | drawing the layout and writing GDS | 8.3.629 |
| netgen | LVS, inside signoff | 1.5.321 |
| KLayout | the kit's DRC deck, inside signoff | 0.30.8 |
| ngspice | every bench | 45 |
| IHP SG13G2 kit | models and rules, under $PDK_ROOT/ihp-sg13g2 | |
| signoff | the sign-off of every block | 1.6c |

These come with the machine image (in /usr/local/bin and /opt/signoff) and are not installed by the project. The Python packages (numpy, scipy, sympy, Jinja2, matplotlib and, for the tests, pytest) are taken from PyPI by pip into .venv. make, patch and rsync are taken from Debian's packages, and .ci/run installs them when they are missing.

## Make targets

| Target | What it does |
|---|---|
| `make` or `make all` | builds the device tables that are missing in build/tables/, writes the netlists of both blocks into build/cells/, the signoff benches into build/benches/ and build/gds/cdn6_n_cell5.gds, then the extracted netlist build/extracted/cdn6_n_cell5.spice |
| `make tables` | builds the device tables that are missing or stale, with a progress line for each |
| `make table-benchmark` | builds the whole table set afresh in build/table-benchmark/ with two ngspice runs at once and prints the time and the size on disk |
| `make tablecheck` | compares the tables with direct ngspice operating points and writes doc/tables_check.rst |
| `make charts` | draws gm/ID and current density against V_GS and L from the tables into doc/ |
| `make equations` | derives equations (8), (10) and (11) in sympy and prints their checks (doc/equations.rst) |
| `make sizing` | sizes cdn6_n and cdn6_p from their design files on the tables and rewrites sizing/cdn6_n.toml and sizing/cdn6_p.toml |
| `make headroom` | simulates the whole divider's compliance, its linearity at both ends of OUT and DUMP and its code steps at four corners and writes doc/headroom.rst |
| `make biasbench` | simulates the bias generator alone at every corner, with start-up runs at ss 0 C and ff 85 C, and writes doc/bias_check.rst |
| `make views` | copies the netlists and benches just written in build/cells/ and build/benches/ over the committed ones in cells/ and benches/, after a change to the sizing file or a template |
| `make test` | runs pytest |
| `make signoff` | runs `signoff run signoff/cdn6_n.toml` |
| `make check` | the test command above |
| `make cellbench` | builds, then simulates the code-32 weight and split error of the MSB cell on its extracted netlist at every corner and writes doc/cell5_split.rst |
| `make trim` | recomputes the finger width of MA6 and MA7 of cells 5 to 2 on the table model of the whole divider and prints it |
| `make bisect` | finds the same widths by bisection in ngspice on the whole divider's netlist, the check that the tests also run for cell 5 |
| `make clean` | removes build/ (the virtual environment in .venv stays) |

`make` never writes the committed netlists in cells/ or the benches in benches/, only `make sizing` writes the sizing files, and only `make cellbench`, `make biasbench`, `make headroom`, `make tablecheck` and `make charts` write into doc/. Every command of `python -m ladder_sizer` writes into build/ unless given another place with -o or --report. The commands that run ngspice start as many runs at once as the cores that the process may use (so `taskset -c 6,7 make` runs two), unless -j says otherwise, and every step that takes more than a few seconds prints a progress line on stderr, each ngspice run as it ends and each step of the sizing. A test sizes both designs afresh from the tables and compares the result with the committed sizing files, so a stale sizing file fails `make check`. Signoff's rebuilt check compares each netlist in cells/ and each bench in benches/ with the one just written under build/ byte for byte, so a stale or edited view fails `make check`.

## Device tables

`make` builds 30 tables into build/tables/ on its first run (sg13_lv_nmos and sg13_lv_pmos at mos_tt, mos_ss, mos_ff, mos_sf and mos_fs and at 0, 27 and 85 C), and later runs build only what is missing or stale. A table is refused, and rebuilt by `make tables`, when it was built from other model files of the kit, since the kit carries no version number and the tables record a SHA-256 of its MOS models instead. doc/tables.rst describes the axes, the lookup and the checks.

| Figure | Value | Run |
|---|---|---|
| build time of the whole set, two ngspice runs at once | 220 s | `taskset -c 0,1 make table-benchmark` on an 8-core AMD EPYC machine, 2026-12-24, while other simulations ran on the other cores |
| size on disk | 438 MB (30 files of about 15 MB) | the same run |

The tables are not committed, because they are rebuilt from the kit in about four minutes.

## Bias generator

`make sizing` sizes the generator from the device tables with the rest of the divider, after the equation checks of doc/equations.rst pass, and `make biasbench` holds its predictions against ngspice. The figures below come from `make biasbench` on 2026-12-24 (doc/bias_check.rst).

| Figure | Value |
|---|---|
| largest line voltage error, simulated against predicted, over the 11 corners | 1.22 mV (VB1 at ff 85 C) |
| current from VDD, IREF included | 7.616 to 7.660 uA |
| start-up from 0 V at ss 0 C and ff 85 C | every line within 1 mV after 8.5 us |

## Sizing and headroom

`make sizing` sizes both blocks (doc/sizing.rst), and `make headroom` holds the whole divider's schematic against the predictions at ss 85 C, tt 85 C, ss 0 C and ff 85 C (doc/headroom.rst, doc/headroom_p.rst). The figures below come from those two commands on 2026-12-24.

| Figure | cdn6_n | cdn6_p |
|---|---|---|
| MSB pair, sigma(DNL) at tt 0 C on the network model (from gm/ID alone) | 16 x 10/7 um, 0.094 (0.121) LSB | 16 x 10/2 um, 0.098 (0.121) LSB |
| change_lsb over OUT 0.5 to 1.0 V from the rail, simulated (predicted) | 0.109 (0.107) LSB at ss 85 C | 0.042 (0.019) LSB at ff 85 C |
| compliance voltage from the rail, simulated against predicted | 0.320 to 0.400 V, within -0.4 to +1.2 % | 0.315 to 0.395 V, within +0.2 to +1.9 % |
| largest DNL over both ends of OUT and DUMP | 0.166 LSB | 0.026 LSB |
| input node from the rail, simulated (predicted S5) | 96.5 to 120.2 mV, 3.70 to 4.10 U_T (91.9 to 119.3 mV) | 104.7 to 130.3 mV, 4.12 to 4.45 U_T (103.5 to 129.7 mV) |
| I_IN from the bench mirror's 10 uA reference | 9.27 to 10.58 uA | 9.64 to 9.74 uA |
| 0-to-63 step, bench mirror (ideal source) | 1.09 to 1.31 us (1.42 to 1.61 us) | 0.80 to 0.98 us (0.52 to 0.61 us) |

The testbench feeds IIN from a 1:1 mirror of 40 x 10/10 um (sg13_lv_nmos for cdn6_n, sg13_lv_pmos for cdn6_p) from an ideal 10 uA reference, the plain mirror that a user of the block would build, at the longest L that the kit's model card covers. Every device of every bench deck and committed netlist stays inside the card's ranges (tests/test_bench_ranges.py). The input node sits about 4 U_T from the rail, so whatever feeds it must hold its current there, and the headroom reports give the node for the datasheet. Fed by an ideal source, cdn6_n settles later than our settling aim of 1.4 us on the schematic at all four corners, though within the specification's 2 us, and this stays open (row 13 of doc/design_review.rst). cdn6_p's change over OUT is twice its prediction at 85 C because the tables hold the channel current alone and the PMOS devices' junction and gate currents flow into OUT (doc/sizing.rst).

A design file is sized at the supply of the corners in its limits file. One whose vdd differs is refused with one line, and nothing is written. ladder_sizer sizes 6-bit dividers only, and the design check refuses any other bit count.

## Linearity in signoff

signoff's linearity bench (benches/cdn6_n_linearity.spice, doc/linearity.rst) sweeps the whole divider's code from 0 to 63 at all 11 corners, over 40 mismatch samples at tt 27 C, 0 C and 85 C, with OUT and DUMP at the ends of their ranges and at 1.08 V. Until the block is laid out, it runs on the schematic, and each row's layout item stands on the pending list. The figures below come from `signoff run signoff/cdn6_n.toml` on 2026-12-24.

| Figure | 11 corners | 40 samples at tt 27 C (at tt 0 and 85 C) |
|---|---|---|
| DNL | 0.104 LSB (ss 0 C) | 0.198 (0.263) LSB |
| endpoint INL | 0.062 LSB (ss 0 C) | 0.148 (0.186) LSB |
| gain error, I_IN at the pin | -0.236 % (ff 85 C) | -0.0148 % |
| DNL and INL with OUT at 0.5 and 1.0 V | 0.137 and 0.091 LSB | 0.231 and 0.176 LSB |
| DNL and INL with DUMP at 0.5 V and VDD | 0.134 and 0.092 LSB | |
| sigma of msb_ratio_z (DNL(32) over its predicted sigma) | | 0.964 |

A run of the bench takes about 14 s on one core, because every code change needs ngspice's gmin stepping and every code is solved twice to settle the deselected chains, and its rows need 306 runs.

The compliance, headroom, settling and bias benches (benches/, doc/block_benches.rst) are written and meet their rows on the schematic under `signoff sim`, but are not yet entries of signoff/cdn6_n.toml, because their runs would take CI past 60 minutes on two cores.

## Sign-off

`signoff` judges what the project has built, and its verdict is the last line it prints. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists what is not built yet. The limits (signoff/cdn6_n.limits.toml and signoff/cdn6_p.limits.toml) and the pending list are locked copies. The project never edits the limits. It may drop or narrow rows of the pending list, and add only rows whose reason starts with `tool:`.

A run writes its report and every tool's log to build/signoff/cdn6_n/. `signoff extract signoff/cdn6_n.toml cdn6_n_cell5`, which `make` runs, writes the flat extracted netlist with the schematic's port order. Timed as a whole process over three runs on two cores of our machine on 2026-12-24, with other ngspice runs going, it took 21.6 to 24.0 s (median 21.8 s), nearly all of it one core's time. It has also been seen to take 42 s, so allow up to a minute.

## Repository layout

| Path | Contents |
|---|---|
| ladder_sizer/ | the package, with its Jinja2 and Magic templates in templates/. Each study is split by job: benches/ holds one module a testbench (the whole divider's, the MSB cell's, and signoff's linearity bench with its post script), which renders its decks and reads their results, linearity.py computes DNL, INL and the gain error, mismatch.py predicts the sigma of every major carry from the kit's mismatch, figures.py computes the figures from plain arrays, the study module (headroom.py, cellbench.py) runs the decks and holds the corners to their budgets, and the report's prose and tables sit in its .rst template. Limits of the specification are read from the limits file through limits.py |
| designs/ | the design file of each block, written by hand |
| sizing/ | the sizing file of each block, generated by `make sizing` and committed |
| cells/ | committed netlists, each equal to what the build writes |
| benches/ | committed signoff benches, rendered from the templates by `python -m ladder_sizer bench` and each equal to what the build writes |
| signoff/ | signoff configurations, the locked limits and the pending list |
| doc/ | the cell's description (cell5.rst), its split report (cell5_split.rst), the device tables' description (tables.rst), their check against ngspice (tables_check.rst) and charts (tables_*.png), the equations (equations.rst), the bias generator (bias.rst) and its bench report (bias_check.rst), the sizing (sizing.rst), the headroom study of each block (headroom.rst, headroom_p.rst), the linearity bench and its signoff figures (linearity.rst), the compliance, headroom, settling and bias benches (block_benches.rst), and the review table (design_review.rst) |
| tests/ | pytest, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for the patches of planted faults |
| .ci/run | the CI script |
| build/ | everything generated (device tables, netlists, GDS, Magic work files, extraction, signoff reports), never committed |
| .venv/ | the virtual environment that the Makefile creates, never committed |
