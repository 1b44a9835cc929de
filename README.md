# Recap

Recap measures the charge that an input pin of a sequential cell draws while its driver moves it, over a grid of input slew and output load, and writes the result as Liberty pin capacitances and receiver_capacitance tables. It runs ngspice 45 on the ASAP7 kit (BSIM-CMG through `bsimcmg.osdi`, `7nm_TT.pm`, the R flavour) and takes the header, cell structure and index grid of the shipped SEQ library. Every number in the written library comes from our own ngspice runs.

The method is described in `doc/method.rst`, and the project's table of review findings is `doc/design_review.rst`.

## Commands

| command | does |
|---|---|
| `make lib` | installs Recap into `.venv` and writes `build/lib/recap_asap7_seq_R_TT.lib` |
| `make test` | unit tests, a fresh `make lib`, then `signoff run signoff/recap.toml` |

Both start from a fresh clone and do all set-up. `make lib` uses every core; `JOBS=2 make lib` limits the worker count.

## Tools the project needs

- ngspice 45 on `PATH`, with `$PDK_ROOT/asap7` holding the kit netlist, models and OSDI.
- `$FLOW_HOME/platforms/asap7` for the shipped Liberty and LEF.
- Python 3.11 (`python3.11`), from which the Makefile builds `.venv`.
- OpenSTA's `sta` on `PATH`, for the reader timing below and its tests.
- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason, and is not a sign-off.

## Outputs

| path | holds |
|---|---|
| `build/lib/recap_asap7_seq_R_TT.lib` | the merged library |
| `build/lib/cells/CELL.lib` | one cell with the header, each under 50 KB |
| `build/lib/cells/CELL.json` | the sidecar: state, slew and load of every scalar and range end, and the state of each receiver table |
| `build/char/CELL.json` | every measured point of the cell, with the planned and used transient counts |
| `build/char/miller.csv` | the Miller part of each switching state and grid point |
| `build/kit_cap.csv` | every capacitance figure against the shipped library |
| `liberty/recap_asap7_seq_R_TT.lib` | the committed library, which signoff compares with each fresh build |

## Other commands

- `.venv/bin/recap plan` prints the planned transient counts of each cell and the stage limits.
- `.venv/bin/recap lib ICGx2` characterises the named cells only. A cell is named short (`ICGx2`) or in full (`ICGx2_ASAP7_75t_R`), and a full name must be of the selected flavour (`--flavour`, R by default).
- `.venv/bin/recap bench rx CELL --lib LIB --sidecar JSON` and `.venv/bin/recap bench kit_cap --lib LIB --shipped LIB --csv CSV` are the benches that signoff runs.
- `recap.liberty.speed.measure(PATH, repeats=3)` times our Liberty reader, liberty-parser and OpenSTA's `read_liberty` on one file and gives the best time of each and the ratios of theirs to ours.
