# Recap

Recap measures the charge that an input pin of a sequential cell draws while its driver moves it, over a grid of input slew and output load, and writes the result as Liberty pin capacitances and receiver_capacitance tables. It runs ngspice 45 on the ASAP7 kit (BSIM-CMG through `bsimcmg.osdi`, `7nm_TT.pm`, the R flavour) and takes the header, cell structure and index grid of the shipped SEQ library. Every number in the written library comes from our own ngspice runs.

The method is described in `doc/method.rst`, and the project's table of review findings is `doc/design_review.rst`.

## Commands

| command | does |
|---|---|
| `make lib` | installs Recap into `.venv`, writes `build/lib/recap_asap7_seq_R_TT.lib`, its pF copy and the RC-branch trees, and compares the trees with their committed copy |
| `make test` | `make setup`, unit tests, a fresh `make lib`, `signoff run signoff/recap.toml`, then `make report` |

Both start from a fresh clone and do all set-up. `make lib` uses every core; `JOBS=2 make lib` limits the worker count.

With an empty cache and two workers pinned to two cores, `recap lib` took 26.5 minutes (1,589 s) for the six cells at commit 4e4225e, while other jobs ran on the machine's other cores. The cells run at once on one pool of workers, and so do the pins of a cell after its nominal stage. Each transient is cached in `build/cache` under a key of its deck, so a later build runs only the decks that no earlier build ran. While it runs, `make lib` prints a line on stderr as each ngspice session ends, with the count of transients so far, and the time that each stage of each pin took. Beside its workers, every build proves the merge of the micro-ohm resistors of each cell it characterises on the kit's full netlist, and writes no library if the merge moves a figure. The full netlist's runs come from `tests/cases/proof/records.json` wherever a record's key equals the cache key of the deck, so a build reruns them only when the netlist preparation, the models or ngspice change. `doc/method.rst` gives the two-core CI times, sections Counts and limits and The cost of a library.

`plan`, `lib`, `benchmark`, `verify` and `report` take the kit options before the command's name. `--kit` names the kit (asap7), `--flavour` the threshold flavour (R, L or SL for the RVT, LVT and SLVT cells) and `--corner` the process corner (TT, FF or SS). Together they select the kit netlist `asap7sc7p5t_28_FLAVOUR.sp`, the models `7nm_CORNER.pm`, the shipped SEQ library of that flavour and corner, and the written library `recap_asap7_seq_FLAVOUR_CORNER`. R and TT are the defaults, and signoff checks that pair alone. For example, `.venv/bin/recap --flavour L --corner FF plan` plans the LVT cells at FF.

## Tools the project needs

- ngspice 45 on `PATH`, with `$PDK_ROOT/asap7` holding the kit netlist, models and OSDI. The kit's `.sp` netlist carries extracted RC (`PM_` subcircuits of resistors and capacitors with layer tags, and `cc_` coupling capacitors), while the `.cdl` holds the plain devices. We characterise the `.sp` netlist, as signoff simulates it, so the bound of extracted netlists (10%) holds for both kit medians.
- `$FLOW_HOME/platforms/asap7` for the shipped Liberty and LEF.
- Python 3.11 (`python3.11`), from which the Makefile builds `.venv`.
- OpenSTA (`sta`), which the toolkit's tests use to read every library they write, and which `recap liberty bench` times.
- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason, and is not a sign-off.

## Outputs

| path | holds |
|---|---|
| `build/lib/recap_asap7_seq_R_TT.lib` | the merged library of the six cells |
| `build/lib/recap_asap7_seq_R_TT_pf.lib` | the same library in pF and ns, written by the toolkit's scale |
| `build/lib/cells/CELL.lib` | one cell with the header, at most 50 KB. A cell whose file would exceed 50 KB is written as `CELL.lib`, `CELL.2.lib` and so on, with its timing groups dealt out among them |
| `build/lib/cells/CELL.json` | the sidecar: state, slew and load of every scalar and range end, the state of each pin-level receiver table, and the grid of each timing group with the states whose charges its receiver tables hold |
| `build/char/CELL.json` | every measured point of the cell, with the planned and used transient counts |
| `build/char/miller.csv` | the Miller part of each switching state, edge and grid point. The state column names the measured edge. A row of a state's first edge holds the state key, such as `CLK:rise:D=0:IQN=1,IQNN=0`, and a row of the edge back holds its own edge before the key, such as `CLK:fall after CLK:rise:D=0:IQN=1,IQNN=0` |
| `build/kit_cap.csv` | every capacitance figure against the shipped library |
| `build/report/` | the report of `make report`: `report.md`, its PNG figures and the CSV behind each |
| `doc/report.md` | the short copy of the report's findings, committed with the commit and command that made it |
| `liberty/recap_asap7_seq_R_TT.lib`, `liberty/recap_asap7_seq_R_TT_pf.lib` | the committed library and its pF copy, which signoff compares with each fresh build |
| `build/trees/recap_asap7_seq_R_TT_trees.json` | the written RC-branch trees (cell, pin, state, edge, slew, load, C0a, C0b, R, Cb) and the pins and edges left out as misses, with their reasons |
| `build/trees/CELL.sp` | the playback subcircuit of each written tree's pin and edge, its elements set by parameters |
| `build/trees/fitted/recap_asap7_seq_R_TT_trees.json` | every tree as fitted, before the benches' list leaves any out, for the report's stage study |
| `liberty/recap_asap7_seq_R_TT_trees.json` | the committed trees, to five significant digits, which `make lib` compares with each fresh build |
| `liberty/recap_asap7_seq_R_TT_trees_left_out.json` | the trees that tree_pin or tree_stage found beyond a bound, written by `recap trees --leave-out`, which the next build leaves out |

## What the library holds

Each input pin carries its capacitance, its rise and fall capacitances with their ranges, and pin-level receiver_capacitance tables. Each delay arc carries those of the cell_rise, cell_fall, rise_transition and fall_transition tables that the shipped arc has, and load-indexed receiver_capacitance tables. The delay arcs are the timing groups of type combinational, combinational_rise, combinational_fall, rising_edge, falling_edge, preset and clear. The header and the cell structure are the shipped library's.

Constraint and power groups are not written yet.

- No setup, hold, recovery, removal, non_seq_setup, non_seq_hold or min_pulse_width groups, so an STA run with this library alone checks no setup or hold time at these cells.
- No internal_power, leakage_power or cell_leakage_power, so it gives no power.

## Other commands

- `.venv/bin/recap plan` first names what it plans for: the kit, flavour and corner, the model file, the netlist and the shipped library. For each cell it then prints the transient count of each stage, the states of each pin, an upper bound on the rx bench's direct runs, the transients that the planted faults add, and their processor time, and for the library the trees' benches' direct runs and stage transients at most. The nominal, held and one_d counts are exact. The grid and refinement counts are worst cases, with every allowed state on the whole grid and four points inserted on each axis, so they and the processor time are upper bounds, far above what a build takes. The library limits that plan prints apply to the transients run. `recap lib` refuses, before any run, a plan whose nominal, held or one_d total passes its limit, and `recap plan` then exits 1. Its last lines estimate each CI step in minutes on 2 cores against its allotment, from the measured figures in `recap/budget.py` and the transient times in `recap/characterise.py`. Grid and refinement count as the last build used them where `build/char/CELL.json` records them, and at their worst cases otherwise. A `ci: over:` line names each step past its allotment and leaves the exit status as it is, since the figure is an estimate.
- `.venv/bin/recap benchmark CELL --full` times one transient at each corner of the delay grid on the prepared netlist, whose resistors under 1 milli-ohm are merged, and on the kit's full netlist, and exits 1 if the merge moves any figure by more than 0.1% or 0.01 fF or 0.05 ps. `--record tests/cases/proof/records.json` then keeps the full netlist's runs for the merge proof of every build. `--step PS` runs the merged netlist at a candidate time step ceiling as well, at the corners and the nominal point, and exits 1 if it moves any figure by more than the same allowance against the build's 5 ps.
- `.venv/bin/recap lib ICGx2` characterises the named cells only. A cell is named short (`ICGx2`) or in full (`ICGx2_ASAP7_75t_R`), and a full name must be of the selected flavour (`--flavour`, R by default). Cells are built in library order whatever the order given, and naming all six is the same build as `make lib`. A build of some cells writes `build/lib/recap_asap7_seq_R_TT_ICGx2.lib` and `build/lib/recap_asap7_seq_R_TT_ICGx2_pf.lib`, named for its cells, and its Miller rows to `build/char/miller_ICGx2.csv`. The library's header comment and the command's output name its cells and say that it is not the full library, which such a build leaves as it was. Until the next full build, the full library's copy of those cells may then differ from their files in `build/lib/cells` and `build/char`.
- Every build writes its files in a staging folder under `build` and moves them into `build/lib` once all are written, so a failed build leaves the earlier one as it was. It deletes only what it replaces, the earlier `CELL.lib`, `CELL.N.lib` and `CELL.json` of each cell it builds. Other files in `build/lib` stay, a full build warns of any in `build/lib/cells`, and `make clean` removes the whole build folder.
- `make report` (`.venv/bin/recap report`) writes `build/report/` from the build: the capacitance errors against the shipped library as histograms, the variation of each pin's capacitance with slew and with load, the Miller part, the reference's two figures recomputed, the trees with the reference's linear tree fitted to the same charges, a stage-delay study in ngspice of each load model that the library offers a delay calculator and of the fitted trees, the random off-grid score, and the CharLib comparison. The stage study, the score and the CharLib comparison run at once, each in a process of its own, and the first that fails ends the others. It exits non-zero when any section cannot be made, and prints its time when it ends.
- `.venv/bin/recap verify --seed N --points K` draws K random points inside every receiver table of the library and runs each as the rx bench does, a pin-level table in its recorded state and a load-indexed table in every history that its timing group's `when` allows, printing every point and the worst ratio against the bench's bound. It is a score and gates nothing; `make report` runs it with seed 17 and one point a table. It reads the library of the selected flavour and corner, `build/lib/recap_asap7_seq_R_TT.lib` by default, unless `--lib` names another, and `recap verify --help` lists its options.
- `.venv/bin/recap trees` compares the committed trees with the fresh build's and exits 1 on the first difference, which it names; `--commit` writes the committed copy from the build. After a signoff run, `--leave-out` lists in `liberty/` each tree that tree_pin or tree_stage found beyond its bound, with the bench's measured error, and keeps the entries of trees that no bench judged. The next `make lib` writes them as misses, and both benches excuse the trees that the list names.
- `.venv/bin/recap bench rx CELL --lib LIB --sidecar JSON`, `.venv/bin/recap bench tree_pin [CELL] --lib LIB --trees JSON`, `.venv/bin/recap bench tree_stage --lib LIB --sidecars FOLDER --trees JSON`, `.venv/bin/recap bench kit_cap --lib LIB --shipped LIB --csv CSV` and `.venv/bin/recap bench paths --lib LIB --read 'build/lib/cells/*.lib'` are the benches that signoff runs; `doc/method.rst` describes each. The rx bench runs at a 20 ps time step ceiling and prints a `step:` line after its `merge:` line, the worst move of its charges between that ceiling and 5 ps at its proof state's points, and fails when a charge moves by more than 0.1% or 0.01 fF.

## CharLib

The report compares CharLib 1.0.0 with our tables on DFFHQNx2 and DHLx1. CharLib and PySpice 1.5 come from PyPI as the extra `.[charlib]`, which `make setup` installs into a virtual environment of its own, `.venv-charlib`, because CharLib pins numpy below 2 and liberty-parser 0.0.16. `make setup` also makes `.venv`. The report installs into `.venv-charlib` only what that environment lacks, so `make report` alone makes it where `make setup` has not, and a failed install leaves the comparison out with its error rather than stopping the report. To run here it needed a shim, `recap/charlib_run`, used by the comparison alone. The shim loads bsimcmg.osdi and sets one ngspice thread in each shared ngspice, takes ngspice 45's notes on stderr for notes where PySpice 1.5 fails the command, reads the `.meas` results that PySpice 1.5 drops, and stops CharLib at a fixed count of ngspice runs. CharLib also needed the prepared netlist with the cell's own subckt first, the cell name in capitals, setup and hold ranges given in ps, and a rail-to-rail ramp of 1.25 times the header's slew. With all of that it ran only in part. On both cells ngspice stopped with a time step failure at CharLib's output node in one of its transients, so it wrote no Liberty file for either, and the report takes its capacitances and its finished points from the shim's log.

## Liberty toolkit

`recap liberty VERB` reads, edits and writes any Liberty file, `.lib` or `.lib.gz`, and `recap.liberty` offers the same operations to Python callers. Every verb that writes goes through a temporary file and a rename, so a failed run leaves no output. A verb that cannot do its work exits 2 and names the file and line, or the path, at fault.

A damaged file fails with exit 2 and leaves no output. Exit 1 stays reserved for the differences that check and diff find, so a crash of the toolkit itself exits 2 too, after its traceback.

- Every verb fails on a `.lib.gz` whose compressed data ends early or is damaged, and says so. An empty file, or gzip data that holds an empty file, is named as such.
- Every verb fails on a cell defined twice in one file, or a pin twice in one cell, at the line of the second definition. Files of one cell given to merge are not duplicates.
- Every verb fails on a byte that is not UTF-8, at its line, unless the byte lies inside a comment. There it is kept and written back unchanged, as OpenSTA reads such a file.
- Every verb fails on a UTF-8 byte order mark outside a comment or string, at its line, since OpenSTA refuses the file too.
- Every verb fails on a number out of the range of a double outside a comment, at its line. That is a number that overflows to infinity, such as `1e400`, or one whose nonzero digits underflow to zero, such as `1e-400`. scale also fails on a value that its conversion would take out of that range. OpenSTA reads a table value in single precision and drops one past about 3.4e38 with a warning, which we do not check.
- check, edit, format, subset, merge and scale fail on a table whose values do not fit its indices, naming the file, the line and the table's path. get does the same when asked for that table. A value that is not a number, such as `nan`, is named with its row, at the row's line.
- A file that ends inside a group names the innermost group still open and the line where it opens.

A path names groups by their arguments and, for repeated groups, by their keys: `related_pin`, `timing_type`, `timing_sense` and `when` for timing groups. Expressions match without regard to spacing or enclosing parentheses, and an empty key (`when=`) matches a group that has none. A path that matches no group, or several, fails and lists the candidates.

| verb | example |
|---|---|
| check | `recap liberty check lib.lib` parses, writes and parses again, prints the counts of cells, pins, timing groups and tables, and exits 1 on any difference; it warns of the cells named below, which crash OpenSTA |
| diff | `recap liberty diff a.lib b.lib` prints one line for each semantic difference and exits 1 if there is any; `--normalise` first converts `b.lib` to the units of `a.lib` |
| get | `recap liberty get lib.lib 'cell(DFFASRHQNx1_ASAP7_75t_R)/pin(QN)/timing(related_pin=SETN,timing_type=clear,when=(CLK * RESETN))/cell_fall'` prints the table's indices and values |
| edit | `recap liberty edit in.lib out.lib --set 'cell(DFFHQNx2_ASAP7_75t_R)/pin(CLK)/capacitance=0.48' --remove 'cell(DFFHQNx2_ASAP7_75t_R)/pin(CLK)/receiver_capacitance'` applies each change in order; a table is set as rows separated by `;` and must fit its indices |
| format | `recap liberty format in.lib out.lib` writes the file unchanged in the toolkit's layout, which normalises it or tests the writer, and fails if the written file would read back with any value changed |
| subset | `recap liberty subset in.lib out.lib --cell ICGx2_ASAP7_75t_R --cell DFFHQNx2_ASAP7_75t_R` keeps the named cells; `--pin` keeps only the named pins, and is refused while a kept group names a dropped pin |
| merge | `recap liberty merge out.lib build/lib/cells/*.lib` joins files of one library with equal headers, of any size; files of one cell are joined when they differ only in disjoint timing groups |
| scale | `recap liberty scale in.lib out_pf.lib --capacitance pf --time ns` converts every value that carries those units, indices included, and internal power with the capacitance unit |
| bench | `recap liberty bench lib.lib` times our reader, liberty-parser and OpenSTA's read_liberty on one file |

Comments go with the statements they describe. A statement owns the comments on the lines directly above it and those after it on its own line, so merge, subset and edit move or drop them with it, and merge does so in either order of its inputs. A comment at the end of a line is written back at the end of that line. The comments after a group's opening brace and those after its last statement stay with the group.

check judges the Liberty text and its tables. The file must parse, every table must fit its indices, and a round trip through our writer must keep every value. Three faults pass all of that, yet each makes OpenSTA 3.1.0 crash while it reads the cell. check names each at its file and line on stderr as a warning and still exits 0, since the round trip holds.
- A `function` or `three_state` names something that the cell does not declare. The cell declares its pins, pg_pins, buses and bundles, the members of each bundle, and the internal nodes of its `ff`, `latch`, `ff_bank`, `latch_bank` and `statetable` groups, such as IQ and IQN.
- A `function` or `three_state` names a bus bit outside the range of the bus's `bus_type`, such as `D[4]` of a bus from 0 to 3.
- A `bundle` has no `members`.

check judges nothing else that OpenSTA may refuse or read otherwise. That includes the names in `when`, `related_pin` and the attributes of ff and latch groups, the bits of a bus whose `bus_type` it cannot find, and whether the values are plausible. The OpenSTA tests hold that each warned cell alone crashes OpenSTA 3.1.0 and that cells check passes read without a warning.

We read `include_file (name);` as OpenSTA does, with two differences. Every verb reads the named file, plain or `.gz`, in whatever group the statement stands, so check, get, diff and the rest see its cells. The verbs that write put the included statements in place of `include_file`, so their output stands alone. A missing file, a statement naming other than one file, or an `include_file` inside an included file fails with exit 2 at its line.

- We open the name relative to the folder of the file that includes it. OpenSTA opens it from its own working folder, so it reads such a library as we do only when it runs in the library's folder, and otherwise warns and reads on without the included cells.
- We take a name in double quotes. OpenSTA keeps the quotes as part of the name, so it cannot open the file and warns.

bench reports the warnings that OpenSTA prints while it reads the file, one a line on stderr, and counts them in `opensta_warnings`. OpenSTA reads on past a warning, so bench still passes. Any other line that sta prints fails the run. A file that includes another is timed as the one file that our writer makes of it, since liberty-parser does not follow `include_file`.

`recap liberty bench` on the shipped SEQ RVT TT library (1.5 MB), best of five rounds, with the command pinned to one core (`taskset -c 5 .venv/bin/recap liberty bench FILE --repeats 5`) on a machine running other jobs, gave 0.46 to 0.62 s for our reader, 1.54 to 1.85 s for liberty-parser and 0.080 to 0.104 s for OpenSTA's read_liberty, so liberty-parser took 2.9 to 3.4 times as long as ours in three runs. One run spread over six busy cores gave 1.99, as our reader suffers more from load. OpenSTA's C++ reader is still five to eight times faster than ours.
