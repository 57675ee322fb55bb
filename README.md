# Covet

Covet characterises the sequential cells of sky130_fd_sc_hd for setup, hold and minimum operating
voltage. It renders SPICE decks from templates, runs ngspice 45 in batch mode against the combined
sky130A model library, finds setup and hold by bisection under a pass-fail and a pushout criterion,
and writes Liberty that OpenSTA and Yosys read. The cells are characterised on netlists extracted
from the kit's layout with Magic. The method is described in `doc/method.rst`, and the review of the
design in `doc/design_review.rst`.

## Set-up

The project needs these tools on `PATH`, and the sky130A kit under `$PDK_ROOT`:

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| Magic | extraction of the cell layouts |
| OpenSTA (`sta`) and Yosys | reading the written Liberty |
| `signoff` | the project's sign-off |

Two commands cover normal work. Both create a virtual environment in `.venv` with numpy, scipy,
pandas, lmfit, joblib, jinja2, liberty-parser, matplotlib and pytest.

    make run     # characterise dfxtp_1 at tt_025C_1v80 and write build/lib/tt_025C_1v80/*.lib
    make test    # tests, the CI sample, the own checks, both signoff runs and the pending list

A third command makes a release of the library, and a fourth grows the constraint grid of dfxtp_1:

    make library # characterise every cell of signoff/library.toml, sign it off and copy the passing libs to liberty/
    make grid    # python -m covet.grow: characterise, check off the grid and add points until none is missing

`make test` is what CI runs, through `.ci/run`, which also installs the Debian packages it needs.
`make run` took 296 s on 2 cores in a fresh clone at commit c5fc0ed (2026-12-20, `taskset -c 4,5`, so
`--jobs 2`), the Magic extraction included. The searches take most of it and the output arcs and
capacitance about a minute. A second `make run` in the same folder took 4 s, every deck coming from
the cache, and it says so in its last line and in the results headers.

Every target that runs covet first runs `make install`, which creates `.venv` where it is missing or
older than pyproject.toml. It prints one line saying what it installs, and pip then names each
package as it fetches it. From an empty `.venv` it took 42 s under `taskset -c 6,7` (2 cores) at commit 003f503,
fetching every package afresh because pip runs with `--no-cache-dir`.

## Sign-off

`signoff` is the project's sign-off command and is required. CI runs `signoff run signoff/covet.toml`
on the extracted library of the CI sample (dfxtp_1 at tt_025C_1v80 and tt_025C_0v90) and
`signoff run signoff/plain.toml` on the library characterised from the kit's plain netlists at
tt_025C_1v80. It then extracts every cell that has a committed lib and runs
`signoff run signoff/library.toml` on the committed library in liberty/, so every committed cell is
simulated again at every landing without being characterised again. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on
`signoff/pending`, the one list of unmet figures, which CI prints. CI fails when any row there names an
accuracy check. The time of the library run, in total and per cell and corner, is given in
`reports/ci_time.md`. CI runs `covet check --offgrid` on every library of the CI sample (dfxtp_1
extracted at both corners, and plain, and dlclkp_1 extracted at tt_025C_1v80, whose grown grid
keeps its setup and hold arcs, although the release leaves its setup arc out for the kit median of
constraints), an accuracy gate that fails CI on any miss, and prints its
report (`python -m covet.report offgrid`), whose committed copy is `reports/offgrid.md`. CI also prints the history report of the CI sample (`python -m covet.report
history`), which gives for each arc and corner the points that a history other than the first set,
the most that one raised a value and what the other histories cost. `reports/history.md` holds that
report for the release run and the CI sample.

signoff/library.toml takes its lib folders from the `[vars]` entry `lib`, which is `liberty` unless
`-D lib=build/lib` is given. Cells and corners of the specification that have no committed lib stand
on signoff/pending as `library:liberty:CELL/CORNER/present` or `library:liberty:CORNER/present`.

### Release run

`make library` clears the caches and results as the CI sample does and runs `python -m covet.release`.
The cells are those of signoff/library.toml that covet/cells.py catalogues, and the corners are those
that have a lib entry there, so a corner joins the release once its lib is added. For each cell and
corner the run calls `covet constrain`, `covet sheet --out build/` and `covet check --direct
--reference --offgrid` on every point of the grid, then runs `signoff run signoff/library.toml -D lib=build/lib` on build/lib. signoff pools
the kit median of a corner over all its cells, so the run computes each cell's own medians from the
reference file that signoff writes beside its report.json (build/signoff/library/models). The items of
report.json give only table_ps against ngspice_ps, not the kit's values. What misses is left out of
build/lib and listed on signoff/pending, and signoff runs again until no new miss comes, at most 4
times in all (`--passes`). Only then are the passing libs copied to liberty/CORNER/, where the lib of a cell left out is
removed.

| miss | left out | row on signoff/pending |
|---|---|---|
| a failed arcs item of a delay, slew, setup, hold, recovery, removal or pulse width | the arc's timing group | `own:omitted:CELL/RELATED-PIN/TIMING_TYPE/CORNER` |
| any other failed item of the cell | the cell at that corner | `library:liberty:FULL_CELL_NAME/CORNER/present` |
| a cell's kit median of delays and slews above `reference_extracted_pct`, or of constraints above the corner's goal | the cell at that corner | `library:liberty:FULL_CELL_NAME/CORNER/present` |
| a `check --direct` item | the arc's timing group | `own:omitted:CELL/RELATED-PIN/TIMING_TYPE/CORNER` |
| a `check --offgrid` table whose worst centre misses | the arc's timing group | `own:omitted:CELL/RELATED-PIN/TIMING_TYPE/CORNER` |
| an arc that the grid growth left out (covet/grids/CELL.json, CELL.plain.json) | the arc's timing group | `own:omitted:CELL/RELATED-PIN/TIMING_TYPE/CORNER`, with `/plain` for the plain library |
| a `check --reference` item | the cell at that corner | `library:liberty:FULL_CELL_NAME/CORNER/present` |

Each row gives the measured error as its reason, and the rows are kept under their own heading at
the end of signoff/pending, which every release run rewrites. A Liberty file that lost an arc says so
in its header. A failed item that names no cell of build/lib (such as a pending row under which
nothing fails any more, once a cell of the catalogue passes), a verdict other than PASS or OPEN with
nothing left to leave out, a corner left with no cell, a written Liberty whose output limits differ
from those that its own transition tables give, or a failed covet command stops the run with exit
status 1 and one line naming it, and a bad argument with status 2. signoff/pending is then
restored and liberty/ is not touched. The committed libs must come from a commit, so the run refuses
a work tree with local changes (untracked files that git does not ignore included) in the same way,
before it starts and again before it copies, when only signoff/pending may differ.
A corner whose cells all miss must have its lib entry dropped from signoff/library.toml by hand.

| file | written by the release run |
|---|---|
| build/lib/CORNER/FULL_CELL_NAME.lib | every characterised cell, less what was left out |
| liberty/CORNER/FULL_CELL_NAME.lib | the passing libs, committed |
| signoff/pending | the rows of what was left out |
| reports/library.md | per cell and corner the kit medians, the direct and reference checks, transients a point and time, the output limits with the transition at the smallest load where it already exceeds max_transition, and each signoff pass, naming the commit and command |

| option of `python -m covet.release` | meaning | default |
|---|---|---|
| `--jobs N` | decks simulated at once, passed to every covet command | the cores in the CPU affinity |
| `--passes N` | most signoff runs before the set must be stable | `4` |
| `--configuration FILE` | signoff configuration of the library | `signoff/library.toml` |
| `--cells CELL,...` | cells to characterise and copy; the others are signed off with their committed libs, and their rows on signoff/pending stay | every cell |
| `--committed-cells` | print the cells that have a committed lib, comma-separated, and stop (used by CI) | off |

### Grown constraint grids

The kit's 3 by 3 constraint grid misses the off-grid bound, the larger of 5 % and 2 ps, for
dfxtp_1. `make grid` runs `python -m covet.grow` for dfxtp_1 on each library of the CI sample: the
extracted netlist at tt_025C_1v80 and tt_025C_0v90, then the plain netlist at tt_025C_1v80. Each
netlist is a library of its own (the plain one has its own name), so each grows its own grid. Each
round characterises and writes the library at every corner given, runs `covet check --offgrid --grow`
on it, and adds the index values that the growth rule names to covet/grids/CELL.json (extracted) or
covet/grids/CELL.plain.json (plain), until a round adds none. The file lists the points added to each
axis, the arcs left out at the 7-point limit (each at one corner, with its worst error), every round
and the command and commit that made it. It is committed, and every later `constrain` of that netlist
merges its points into the kit's index vectors for every constraint table of the cell at every
corner, and `sheet` names them in the Liberty header. An arc left out there is written in no Liberty
of that corner and netlist and stands on signoff/pending by name. The run refuses a work tree with
local changes other than the grid file itself.

Each committed grid file names the `python -m covet.grow` run and commit of every round. The runs
of this kind so far, all from the kit's 3 by 3 grid {0.01, 0.5, 1.5} ns:

| grid file | corners | rounds, run | index_1 (ns) | index_2 (ns) | left out, worst error against its bound |
|---|---|---|---|---|---|
| dfxtp_1.json | tt_025C_1v80, tt_025C_0v90 | 5, at 44a089c, 3419 s on 5 cores | 0.01 0.1325 0.255 0.5 0.75 1 1.5 | 0.01 0.07125 0.1325 0.255 0.5 1 1.5 | setup_rising at 1.8 V (+2.99 ps against 2.58 ps), hold_rising at 1.8 V (-2.63 ps against 2.00 ps) and at 0.9 V (-5.89 ps against 3.02 ps) |
| dfxtp_1.plain.json | tt_025C_1v80 | 4, at 44a089c, 1140 s on 3 cores | 0.01 0.1325 0.255 0.5 1 1.5 | 0.01 0.1325 0.255 0.5 1 1.5 | setup_rising (+2.72 ps against 2.00 ps), hold_rising (-3.96 ps against 2.35 ps) |
| dlclkp_1.json | tt_025C_1v80 | 4, at 258b924, 1250 s on 3 cores | 0.01 0.1325 0.255 0.5 0.75 1 1.5 | 0.01 0.1325 0.255 0.5 1 1.5 | none; all 120 centres pass |
| dlxtp_1.json | tt_025C_1v80 | 3, at 258b924, 1050 s on 3 cores | 0.01 0.255 0.5 1 1.5 | 0.01 0.1325 0.255 0.5 1 1.5 | none; all 80 centres pass |
| edfxtp_1.json | tt_025C_1v80 | 4, at 258b924, 4752 s on 3 cores | 0.01 0.1325 0.255 0.5 0.75 1 1.5 | 0.01 0.255 0.5 0.75 1 1.5 | none; all 240 centres pass |
| dfrtp_4.json | tt_025C_1v80 | 5, at 258b924, 2276 s on 5 cores | 0.01 0.1325 0.255 0.5 0.75 1 1.5 | 0.01 0.07125 0.1325 0.255 0.5 1 1.5 | recovery_rising (+8.94 ps against 2.00 ps), setup_rising (+2.47 ps against 2.00 ps), hold_rising (-2.41 ps against 2.00 ps) |

setup_rising of dfxtp_1 at tt_025C_0v90 passes at all 72 centres, and removal_rising of dfrtp_4 at
all 36. In the dfxtp_1 run, index_1 held its 7 points after the second round (1 ns from the first,
0.1325 and 0.75 ns from the second); in the third round setup_rising at 1.8 V asked for 0.3775 ns on
it, and in the fourth hold_rising at 1.8 V for 0.07125 ns, so both were left out, each by less than
1 ps over its bound. sdfxtp_1 keeps the kit's grid (see signoff/pending for its left-out arcs).
The committed dfrtp_4 lib comes from the release at 7ab048d on its grown grid, without the three
arcs that the growth left out. The committed edfxtp_1 lib is still the one released on the kit's grid
at e701a35, without the arcs that missed there. No release has run on its grown grid yet, so its rows
stay on signoff/pending with the errors measured on the kit's grid.

| option of `python -m covet.grow` | meaning | default |
|---|---|---|
| `--cells CELL` | the one cell to grow | required |
| `--corner`, `--vdd`, `--temp` | corners, as for `covet constrain` | `tt`, `1.8`, `25` |
| `--netlist extracted\|plain` | the netlist whose library grows, on its own grid file | `extracted` |
| `--jobs N` | decks simulated at once | the cores in the CPU affinity |
| `--build BUILD` | build folder | `build` |

## Using the library

Each committed file holds one cell at one corner and carries its timing alone, with no internal_power
or leakage groups. It is read beside the kit's Liberty of the same corner and replaces the timing of
its cell there. In OpenSTA the kit's Liberty is read first and the project's files after it, one for
each cell they replace. From the project's root, with the synthesised netlist in top.v:

```tcl
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty liberty/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib
read_verilog top.v
link_design top
```

OpenSTA links each instance to the first library read that holds its cell, here the kit's, and takes
the data of each arc from the last library read that holds an arc of the same pins, role and
condition. In this order the clock to Q tables, min_pulse_width and the pin limits of dfxtp_1 come
from the project's file. Its setup and hold at tt_025C_1v80 are left out (signoff/pending), so the
kit's stay in force, and reading the file prints Warning 1111 for each. Read the other way round, the instance links to the project's
cell and all of these came from the kit. OpenSTA 3.1 gave the following in the order shown:

| part of the cell | data in use |
|---|---|
| an arc that the file lacks, such as one left out by the release run | the kit's, and reading the file prints Warning 1111 naming the arc (`CLK -> D timing group hold not found in cell covet_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1`) |
| an arc whose condition differs from the kit's, such as D of the committed edfxtp_1 with `when : "DE"` against the kit's unconditioned D arcs | the kit's, with Warning 1111 for the kit's arc missing from the file and for the file's arc missing from the kit |
| internal power | none, so `report_power` gives 0 W for the cells that the files replace, with no warning |
| leakage power | the kit's |
| max_transition and max_capacitance | the file's, which `report_check_types -max_slew -max_capacitance` checks |

The project's limits can be tighter than the kit's. For dfxtp_1 at tt_025C_1v80, Q's max_capacitance is
0.1415 pF against the kit's 0.1621 pF, because the extracted cell's Q rise_transition reaches 1.5 ns
there and 1.715 ns at the largest load index of 0.1621 pF (`covet constrain --cells dfxtp_1 --corner tt
--vdd 1.8 --temp 25 --jobs 2` at commit 51b0f11 and `covet sheet --cells dfxtp_1 --out build/` at
commit 003f503).

In Yosys, dfflibmap maps the flip-flops to the project's files and abc maps the rest of the logic to
the kit's Liberty, whose path the shell expands here:

```sh
yosys -p "read_verilog rtl.v; synth -top top; dfflibmap -liberty liberty/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib -liberty liberty/tt_025C_1v80/sky130_fd_sc_hd__edfxtp_1.lib; abc -liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; opt_clean; write_verilog -noattr top.v"
```

Yosys 0.69 maps a plain register to dfxtp_1 and a register with an enable to edfxtp_1 this way.
tests/test_usage.py runs both blocks as written, the OpenSTA one on a one-instance netlist of dfxtp_1
and on the Yosys result, and the Yosys one on a small register with and without an enable.

The files of dlxtp_1 and dlclkp_1 are read the same way, after the kit's Liberty. The clock gate's
file names the same internal node M0 as the kit's cell, because OpenSTA otherwise prints Warning 1110
for each internal pin that the two cells do not share. OpenSTA then times the latch as a
level-sensitive endpoint with the file's setup and pulse width, and the clock gate as a clock-gating
check with the file's hold and the kit's setup, because the release left the file's setup arc out
(signoff/pending). Yosys reads the clock gate with `read_liberty -lib`, as it reads
the kit's own dlclkp_1, whose statetable gives it no cell model. tests/test_latch_tools.py reads both
files, written from synthetic results, in OpenSTA and Yosys.

liberty/plain holds dfxtp_1 at tt_025C_1v80 characterised on the kit's plain SPICE netlist, which has
no diffusion areas and no wiring. It serves the comparison with the kit's tables on the same netlists
(signoff/plain.toml, at the specification's bound for plain netlists) and is not meant for timing a
design. `covet sheet --netlist plain` names its library `covet_plain_FULL_CELL_NAME_CORNER`, apart from
the extracted `covet_FULL_CELL_NAME_CORNER`, so that both can be read in one OpenSTA session, where
equal names made the second print Warning 1140 (library already exists). The committed plain file was
written before that rule and carries the extracted name until it is made again.

## Commands

`make install` installs the package into `.venv`, as every target that runs covet does first, so the
command is `.venv/bin/covet`, or `covet` once the environment is activated with
`source .venv/bin/activate`. `.venv/bin/python -m covet` runs the same command and is the form that
signoff/covet.toml uses.

    covet constrain --cells dfxtp_1 --corner tt --vdd 1.8,0.9 --temp 25 [--pushout 0.10] [--points KEY,...]
    covet sheet --cells dfxtp_1 --out build/ [--criterion pushout]
    covet check --cells dfxtp_1 --corner tt --vdd 1.8,0.9 --temp 25 --direct --reference [--points KEY,... | --kit-points]
    covet check --cells dfxtp_1 --corner tt --vdd 1.8,0.9 --temp 25 --offgrid [--grow]
    covet extract --cells dfxtp_1

dfxtp_1, dfrtp_4, edfxtp_1, sdfxtp_1, dlxtp_1 and dlclkp_1 are in the catalogue (covet/cells.py).
dfrtp_4 adds recovery and removal of RESET_B, the clear arc from RESET_B to Q and the min_pulse_width
of RESET_B, searched with CLK held high and held low after a capture of 1, whose larger width is
written. edfxtp_1 adds D when DE, and DE searched from both old values of Q with D at their
complement, whose larger value is written. sdfxtp_1 adds D when !SCE and SCD when SCE, each with the
other data input at the complement of the value to capture, and SCE searched with D and SCD at both
complementary levels, whose larger value is written. Each constraint arc with a condition is also
written without one, with the largest value of its conditions, because OpenSTA reading the project's
lib after the kit's keeps the kit's tables for an arc whose condition differs. The latch dlxtp_1
constrains D against the fall of GATE, with its setup timed from the D edge, and carries GATE to Q
and D to Q arcs and the min_pulse_width of GATE high. The clock gate dlclkp_1 constrains GATE
against the rise of CLK, carries the CLK to GCLK arc and the min_pulse_width of CLK low, and is
written as the kit writes it, a statetable with the internal node M0 and
clock_gating_integrated_cell latch_posedge. Their libraries come from the release run. The searches
of every cell and corner of one `constrain` command advance together, and the min_pulse_width
searches of the clock pins share their relaxed reference cases and their rounds. Every table point
is judged from each history of the case state that its arc uses (the stored settling pulse, the DC
point, a longer pulse where the catalogue names a floating net, and a capture followed by a fast
clear for a clear pin), and the results keep the history that set each value beside the first
history's own value. Progress goes to stderr, one line a
step naming its phase (extraction, reference delays, pulse width, search round, output arcs,
capacitance) with the cases run and those still open. `sheet` writes
the Liberty of every listed cell at every corner that has constraint results in the build folder.
`--points` takes table points as `PIN/TIMING_TYPE/TABLE/ROW/COLUMN` (`D/setup_rising/fall_constraint/0/0`),
with a sixth part for an arc searched both ways, the old value of Q for DE and the level of D for SCE.
`constrain` searches them again and replaces their rows in the existing results, and `check --direct`
checks only them. `check --direct` also takes pulse widths as `PIN/min_pulse_width/TABLE/ROW/EDGE`,
EDGE being the output's edge (`CLK/min_pulse_width/rise_constraint/0/rise`), with a sixth part
`clock_high` or `clock_low` for a clear pin (`RESET_B/min_pulse_width/fall_constraint/0/fall/clock_low`). `check --offgrid`
searches every constraint table again at the centre of each cell of its grid and fails where
bilinear interpolation of the written table misses the searched value by more than the larger of
5 % and 2 ps. With `--grow` it also searches the edges of each cell that misses and adds the index
values it needs to the netlist's grid file, covet/grids/CELL.json or CELL.plain.json, which every
later `constrain` of that netlist merges into the kit's index
vectors (see Grown constraint grids). `check --direct --kit-points` checks only the table points and
pulse widths at the kit's own index values, which is what CI runs on a grown grid; the release run
checks every point. `extract` runs Magic on the kit's GDS for each listed cell, as the other commands
do on their first use, and is what a signoff run needs before it can read build/extracted.

| option | commands | meaning | default |
|---|---|---|---|
| `--cells CELL,...` | all | cells by short or full name (`dfxtp_1` or `sky130_fd_sc_hd__dfxtp_1`), `--cell` being the same option | required |
| `--corner PROCESS` | constrain, check | process corner, `tt` only | `tt` |
| `--vdd V,...` | constrain, check | supply voltages in V | `1.8` |
| `--temp T,...` | constrain, check | temperatures in °C | `25` |
| `--pushout F` | constrain | fraction f of the pushout criterion, above 0 and below 1 | `0.10` |
| `--points KEY,...` | constrain, check `--direct` | table points to search again or to check | every point |
| `--direct`, `--reference`, `--offgrid` | check | the checks to run, at least one | off |
| `--grow` | check `--offgrid` | searches of the edges and growth of the grid | off |
| `--kit-points` | check `--direct` | check only the points at the kit's own index values | every point |
| `--tables TABLE,...` | check `--offgrid` without `--grow` | search only the named tables (`D/setup_rising/rise_constraint`), as the planted fault does | every table |
| `--out OUT` | sheet | folder that receives OUT/lib/CORNER/FULL_CELL_NAME.lib | `build` |
| `--criterion NAME` | sheet | criterion of the constraint tables, `pass-fail` or `pushout` | `pushout` |
| `--jobs N` | constrain, check | decks simulated at once, each ngspice on one thread | the cores in the process's CPU affinity (`taskset`) |
| `--kit KIT` | all | kit under `$PDK_ROOT`, `sky130A` only | `sky130A` |
| `--netlist KIND` | all but extract | `extracted` (Magic) or `plain` (the kit's SPICE netlist) | `extracted` |
| `--build BUILD` | all | results, caches and run folders, those of the plain netlist under BUILD/plain | `build` |

Option names must be given in full, so `--cel` or `--job` is refused, and the error names the unknown
option even where a required one is missing too. `covet COMMAND --help` lists the same options. Under `taskset -c 0,1` the default of `--jobs` is 2 whatever the machine's core count,
and the Makefile's `JOBS` default counts the same cores.

| command | writes |
|---|---|
| `constrain` | BUILD/results/constrain/CORNER/CELL.csv with both criteria side by side, the search probes beside it, the pulse widths under BUILD/results/pulse, and the output-arc and capacitance results under BUILD/results/delay and BUILD/results/capacitance |
| `sheet` | OUT/lib/CORNER/FULL_CELL_NAME.lib from the results, without simulating |
| `check` | BUILD/checks/CORNER/CELL.direct.json, CELL.reference.json and CELL.offgrid.json from fresh simulations of the source netlist |
| `extract` | BUILD/extracted/FULL_CELL_NAME.sp, kept while the GDS, the Magic set-up and Magic's version are unchanged |

`check --direct` and `check --offgrid` read the Liberty from BUILD/lib (BUILD/plain/lib for the plain
netlist), which is where `sheet` writes it when `--out` names the same folder.

### Corners

Only the typical process corner `tt` is supported, and every deck loads section `tt` of the kit's
combined model library. A corner is named as the kit names its Liberty files (`tt_025C_1v80`,
`tt_n40C_1v60`), and its results are filed under that name. `--vdd` therefore takes values from
0.01 V to 1.95 V in whole steps of 10 mV and `--temp` takes whole degrees from -55 °C to 150 °C. A
value that the name cannot carry exactly (1.801 V, 25.5 °C) is refused. Every pair of a listed supply
and a listed temperature is a corner. The index vectors, thresholds and units of every corner come from
the kit's tt_025C_1v80 Liberty.

### Exit status

| status | cause | output |
|---|---|---|
| 0 | success, or `--help` | |
| 1 | a `check` item that misses | Every chosen check still runs and writes its report. Stdout gives the pass count of each check and one line for each item that misses. |
| 1 | a failed run, where ngspice exits non-zero or prints an error, a required measurement is missing, a search finds no boundary, results are missing or unreadable (`sheet` or `check` before `constrain`), ngspice or Magic is not on `PATH`, or a file or folder cannot be made or written | One line on stderr names the run folder, file, search or tool. The run folder of a failed deck is kept under BUILD/runs (BUILD/plain/runs for the plain netlist). `check` looks for every results file and Liberty that its checks read before it extracts or simulates anything. |
| 2 | a bad argument, such as an unknown or abbreviated option, a malformed or out-of-range value, a cell outside the catalogue or one not characterised yet, an unknown kit, `PDK_ROOT` unset or a kit file missing | One line on stderr names it, and nothing is simulated. A cell outside the catalogue, such as dfxtp_2 of the kit, is refused with the list of the cells in it. |
| 130 | SIGINT (Ctrl-C) | One line on stderr. Every worker and ngspice run of the command is stopped before covet exits. |
| 143 | SIGTERM | the same as for SIGINT |

## Layout

| folder | holds |
|---|---|
| covet/ | the package; deck templates in covet/decks |
| signoff/ | signoff configurations, the locked limits files and the pending list |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/faults the planted faults |
| liberty/ | committed Liberty, generated by `make library` or the CI sample of `make test` (the commands are in each file) |
| reports/ | short reports of measured figures, each naming its run |
| doc/ | method and design review |
