Design review table
===================

Each finding of the design review of the plan, each case of the second review and of the review of the changed
plan, numbered as in the design review, with the failing case, its severity, what we did, and the test or run
that covers it. Rows whose part is not built yet say so, and
that part stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A switching state that a timing group's ``when`` excludes fills that group (DFFASRHQNx1 RESETN).
     - high
     - States are chosen per timing group and output edge from its ``when``. All allowed states run at the
       four corners, and the slowest at the nominal point or at any corner runs on the whole grid.
     - ``tests/test_states.py`` (``allowed`` and ``matches`` on the shipped ``when`` strings of ICGx2), and
       signoff's arcs check, which simulates the slowest allowed state of each delay and transition table of
       every cell, the sixteen QN groups of DFFASRHQNx1 among them.
   * - 2
     - Scalars taken at a slow slew compared with off-grid runs would fail a correct library.
     - high
     - The sidecar records the state, slew and load of every scalar and range end, and the rx bench runs
       exactly that point.
     - rx_ICGx2 and rx_DFFHQNx2, and the planted faults ``range_min_max_swapped`` and
       ``rise_fall_swapped``.
   * - 3
     - The ICGx2 group with ``when`` ``!ENA * !SE`` needs ENA to fall while CLK is high.
     - medium
     - A side state is a sequence of single-input changes found by search on the cell's statetable.
     - ``tests/test_states.py`` (the sequence ENA up, CLK up, ENA down predicts GCLK falling), and every
       characterisation run, which stops if GCLK does not fall.
   * - 4
     - A relabelled ``capacitive_load_unit`` prints the same report_lib_cell.
     - high
     - OpenSTA reads each file in its own session with command units fixed after ``read_liberty``, so a
       library in other units prints in the same ones. The semantic comparison normalises the second file to
       the first's units (``diff --normalise``). A relabel without conversion is a test case that must fail.
     - ``tests/test_liberty_opensta.py`` (report_lib_cell, a delay report and report_power of a one-flop
       netlist, for a relabelled capacitance and a relabelled time unit), ``tests/test_liberty_scale.py``, and
       the faults ``capacitance_unit_1000_ICGx2`` and ``capacitance_unit_1000_DFFHQNx2`` on the rx benches of
       the pF copy. report_lib_cell prints no time value, so a relabelled time unit leaves it unchanged; the
       test lists that case and the delay and power reports catch it.
   * - 5
     - RESETN and SETN low together is a defined state of DFFASRHQNx1.
     - medium
     - Legality comes from the cell's ``ff`` group with ``clear_preset_var1`` and ``2``. The state is
       enumerated.
     - ``tests/test_states.py`` (the clear and preset case), and on the built DFFASRHQNx1 the SETN preset
       groups, whose states release clear while RESETN is low: signoff's arcs check, rx_DFFASRHQNx1, and
       ``tests/test_handcheck.py`` (one receiver point of the group with when ``CLK * !RESETN`` in a
       hand-written deck, within 0.5%).
   * - 6
     - Scalar rise and fall capacitances differ by under 3%, so swapping them can fail nothing.
     - medium
     - The swap is planted on the pin-level receiver tables of ICGx2 ENA, where our data differ most. Its
       build first shows that the rise and fall tables differ beyond the bound at an rx point.
     - fault ``rise_fall_swapped`` (``tests/faults/differ.py``).
   * - 7
     - The transient count passes its cap.
     - high
     - Counts per cell, pin, state and timing group are computed before any run, printed by
       ``recap plan``, and each stage stops past its planned count or the library limit.
     - ``tests/test_characterise.py`` (the counts of both cells, and a case just past each limit).
   * - 8
     - DFFASRHQNx1 passes the 50 KB file limit.
     - high
     - Values carry five significant digits, and a cell whose file would pass 50 KB is written as several
       files of the cell that the merge joins. DFFASRHQNx1 is written as two files.
     - ``tests/test_cell_size.py`` (every cell built from its planned structure at eleven points an axis
       before any simulation; DFFASRHQNx1 takes three files under the limit, which join back to the unsplit
       cell in either order) and ``tests/test_libgen.py`` (a file over the limit fails and leaves nothing).
   * - 9
     - Refinement passes its cap.
     - high
     - Probes on the diagonal only, at most four points an axis, and the library limit of 400 held while
       running.
     - ``tests/test_characterise.py`` (insertion limits with unequal misses in both orders).
   * - 10
     - Fixed gaps stall the flops in femtosecond steps.
     - high
     - Gaps come from each state's own settling at the nominal point, and every point fails past a fixed
       count of time points.
     - ``tests/test_spice.py`` (a point just past the limit fails), and every build.
   * - 11
     - Session memory grows with every point.
     - medium
     - Only the sense current and the outputs are saved, and ``destroy all`` frees each point.
     - ``tests/test_spice.py`` (twenty points in one session against two).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - A when-split timing group with no receiver tables loses the Miller part of its edge.
     - high
     - Every timing group carries load-indexed receiver tables for each related-pin edge that switches its
       output, from the group's own whole-grid states. A cell whose file would pass 50 KB is split over
       several files of the cell, which the merge joins.
     - The rx benches of every cell, which judge every load-indexed table of every group at nine off-grid
       points against direct runs of the group's states, on the library and its pF copy, the sixteen QN
       groups of DFFASRHQNx1 among them; ``tests/test_bench.py``
       (an analytic Miller fixture, a table the sidecar lacks, a group missing from the file);
       ``tests/test_cell_size.py`` (the split and its join in both orders).
   * - 13
     - The four other cells and the timed paths have no binding sign-off row.
     - high
     - Each cell landed with its rx bench and a binding row of the same bound, and the paths bench with its
       own. The rows of the first two cells and of the paths bench are in the locked limits.
     - the binding rows of all six rx benches and the paths bench, in ``signoff/recap.toml`` and the locked
       limits file.
   * - 14
     - Scaling fF to pF leaves internal power 1000 times too high.
     - medium
     - The scale operation converts internal_power energies with the capacitance unit, since Liberty derives
       energy from capacitance times voltage squared.
     - ``tests/test_liberty_scale.py`` (``rise_power`` by hand) and ``tests/test_liberty_opensta.py``
       (report_power of a one-flop netlist is the same for the shipped library and its pF and ns copy, and
       differs for a relabelled copy).
   * - 15
     - A CI fallback to a fixed cell list signs off tables that CI did not build.
     - high
     - Removed. CI characterises every cell of the library on each run.
     - ``.ci/run`` runs ``make test``, which rebuilds the whole library.
   * - 16
     - The Miller part has no defined held reference and no check.
     - high
     - The held reference is the greatest held state of the same pin and edge at the same slew, the state
       whose tables the library writes.
     - ``tests/test_miller.py``: a fixture with a known input-to-output capacitor and a driven output.
   * - 17
     - An edit by related_pin and type cannot pick one of several when-split groups.
     - medium
     - The path carries timing_sense and when as keys, and a path that matches more than one group fails
       and lists the matches in path form.
     - ``tests/test_liberty_toolkit.py`` (a path matching two groups lists both) and
       ``tests/test_liberty_opensta.py`` (one of the seven SETN clear groups of the shipped DFFASRHQNx1 is
       edited, the semantic difference names only its 49 values, and OpenSTA reads the result with no
       warning; one value of one of the four SETN preset groups of our written DFFASRHQNx1 is edited, and the
       difference is that value alone).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - The merge refuses the split files of one cell.
     - high
     - Files of one cell are joined when the cell, with its timing groups set aside, is semantically equal in
       each, and its timing groups are disjoint by related_pin, timing_type, timing_sense and when. A group
       carried twice, or a differing attribute, fails and is named.
     - ``tests/test_liberty_merge.py`` (the join in both orders, a shared group, a differing cell and pin
       attribute, and the halves of our own library and of the shipped SEQ library, each half over 50 KB,
       joined back with no semantic difference), ``tests/test_cell_size.py`` (a cell file just at and just
       past its 50 KB limit, which belongs to the files of ``recap lib`` and not to the merge) and
       ``tests/test_liberty_opensta.py`` (the joined library prints as the original). Every build joins the
       two files of DFFASRHQNx1 into the library that signoff reads.
   * - 19
     - The first build's figures break the count caps.
     - high
     - The delay and transition probes share the diagonal transients of the capacitance probes, so timing
       refinement adds no probe of its own. ``recap plan`` prints the counts and the stage limits stay budgets
       for the CI time, which is reported with each issue that adds cells or arcs.
     - ``tests/test_characterise.py`` and ``tests/test_cli.py`` (the planned counts), and the transient counts
       of each build in ``build/char/CELL.json``.
   * - 20
     - The early stop would cut the charge window at slow slews.
     - medium
     - The gap after each edge starts at the end of its ramp (``edge_times`` in ``recap/spice.py``), so the
       window lies inside the transient.
     - ``tests/test_spice.py`` (a 320 ps point with the margin alone as its gap gives the whole 1 fF in every
       window, and every charge window ends before the transient stops).
   * - 21
     - The transposed-axes patch is caught by the reader, not the values.
     - medium
     - The patch exchanges the slew and load vectors of each load-indexed receiver table and transposes the
       values to fit, against the unchanged template. The rx bench takes its off-grid points from the grid
       that the sidecar records, so it looks the tables up where the direct runs are and fails on a value.
     - fault ``transposed_axes``, whose build first shows that the library parses and reads in OpenSTA with
       no warning (``tests/faults/reads_in_opensta.py``); ``tests/test_bench.py`` (a transposed analytic
       table fails the bench).
   * - 22
     - The parser speed goal has no check.
     - medium
     - ``recap liberty bench`` times our reader, liberty-parser and OpenSTA's read_liberty in one run. While
       the ratio to liberty-parser is under 2, it stands on the pending list with the measured figures. The
       reader now scans with one pattern for each parser state and feeds lark's LALR parser directly, which
       brought the ratio from about 1 to between 2.9 and 3.4 on the SEQ library (the README gives the runs).
     - ``tests/test_liberty_speed.py`` (the bench's own parsing and failures, with no bound on a time) and
       the README's figures. No row is pending while the ratio holds.

Review of the changed plan (netlist merge, extracted-RC bounds, the four cells, the report)
------------------------------------------------------------------------------------------

The micro-ohm row was found while timing the flop's transients, and the latch and scan rows come with their cells, so
none carries a number in the design review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - kit
     - A DFFHQNx2 transient cost twelve times one of ICGx2, most of it Newton iterations through the three
       10 micro-ohm resistors of its parasitics.
     - high
     - Netlist preparation merges the nodes of every resistor under 1 milli-ohm and records the count. The
       benches merge the same resistors in signoff's netlist with their own code.
     - ``tests/test_netlist.py`` (resistors just under and at the limit, a port pair joined inside a
       parasitic subckt, two pins joined, a garbled value), the proof of every build (every library cell at
       the four corners on both netlists, within 0.1% or 0.01 fF or 0.05 ps; SDFHx1 at its corner of the
       shortest transient alone, since its full netlist took 353 s to over 20 minutes a transient at reltol
       1e-4), ``tests/test_merge_proof.py`` (that proof on ICGx2, and each allowance just met and just
       passed), ``tests/test_bench_merge.py`` (the benches' merge takes the same resistors from all six kit
       cells), and each bench's own proof on the full netlist in every run.
   * - 23
     - Two libraries in one OpenSTA session hide a unit error.
     - high
     - Each file is read in its own session with command units fixed after ``read_liberty``, as built for
       case 4. The plan's words now say so.
     - ``tests/test_liberty_opensta.py`` (a relabelled capacitance and time unit change the delay and power
       reports of their own session, and the listed report_lib_cell case for time), and the faults
       ``capacitance_unit_1000_ICGx2`` and ``capacitance_unit_1000_DFFHQNx2``.
   * - 24
     - Range ends scored with no tolerance would fail a correct library.
     - medium
     - The rx bench scores the distance of a direct value outside its range against the bound, 5% or
       0.02 fF, as built. The plan's words now say so.
     - ``tests/test_bench.py`` (``range_error`` inside, below and above a range, and a range swapped in the
       library and in the Liberty alone), and the fault ``range_min_max_swapped``.
   * - 25
     - The merge does not reach the benches, so their direct runs on the full netlist would take most of the
       CI time on 2 cores.
     - high
     - The rx and paths benches flatten their cells, merge the same resistors and prove the merge by a
       second simulation on signoff's netlist as given. The rx bench caches its direct runs by deck under
       ``build/rx_cache``, so a fault in Liberty writing reruns only new points. ``recap plan`` prints each
       cell's rx direct runs and fault transients with their processor time.
     - ``tests/test_bench_merge.py`` (flattening, the limit, both proofs just inside and past their
       allowance and in both orders, the cache's hit, key, damage and failure cases), and the CI time
       of this change on 2 cores in its closing note.
   * - 26
     - Driver waveform times have no hand-calculated check, and the scale proof normalises both files with the
       same unit rule, so a value class that the rule left out would agree with itself.
     - medium
     - A test scales the shipped SEQ library to pF and ns, and to each unit alone since pF and ns move values by
       the same factor, and reads back one value of every class that scale converts against a figure worked by
       hand. The classes are a delay value with its slew index, a load index of a table and of a template, a
       constraint, a pin capacitance, a range end, max_capacitance, a receiver_capacitance value, an
       internal_power energy, max_transition, default_max_transition, and the time of PreDriver20.5:rise at
       0.32 ns and normalized voltage 1, which reads 0.426 ns. A normalized voltage and a leakage value read
       back unchanged. The shipped library has no receiver table, so the test adds one scalar table to the CLK
       pin of DFFHQNx2 before scaling.
     - ``tests/test_liberty_scale.py`` (hand figures on the shipped library). Trial runs that moved the driver
       waveform into the capacitance tables, gave internal power the time factor or gave normalized voltage
       the time unit each failed it.
   * - 27
     - One session for each cell, pin and state loads the models many times a cell, where the
       specification asks for once a cell.
     - medium
     - We keep sessions per state so that a cell's states share every core, and record the deviation with
       the measured load cost and the session count per cell.
     - ``doc/method.rst``, section Sessions, with the figures of a named build.
   * - latch
     - D of DHLx1 switches Q while CLK is high, so pin-level tables over slew alone would leave out its Miller
       part, and nothing of ours had judged the receiver value of a transparent latch's data pin under load.
     - D carries load-indexed receiver tables of both edges in the D to Q ``combinational`` group, from the
       switching state with CLK high, as well as its pin-level tables from held states.
     - rx_DHLx1 with its binding row ``rx_offgrid_DHLx1`` (every table of the group at nine off-grid points
       on signoff's netlist, in the library and its pF copy), ``tests/test_handcheck.py`` (one point of the
       group in a hand-written deck, within 0.5%), and the D rows of ``build/char/miller.csv``.
   * - scan
     - SDFHx1 enumerates 72 input states, 24 of them on CLK, and every switching clock state would run at the
       four corners and could join the whole grid.
     - States that differ only in side inputs that cannot reach the pin's transistors are pruned as twins,
       from a walk of the prepared netlist's channels and driving stages. Each twin still runs at the nominal
       point, and one whose figures differ there by more than 0.5% (or 0.1 ps) is kept after all. ``recap
       plan`` prints the states of each pin before and after pruning.
     - ``tests/test_prune.py`` (reach on a made-up netlist and on the kit cells, the twin allowance just
       inside and past and in both orders, a twin kept when its nominal run differs, and a pruned SDFHx1
       clock state against its twin in ngspice within 0.5%), and the twins of each build in
       ``build/char/CELL.json``.

Held-out receiver tables and the review of the changed plan (histories)
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - Four DFFASRHQNx1 QN groups lay up to 2.12 times the bound from a legal history of their ``when``,
       because a ``when`` leaves free what last wrote IQN, whether that write changed it, and the master
       latch, and the receiver tables came from the slowest state alone.
     - high
     - States of a storage element with an asynchronous input carry those three values, and each timing
       group's receiver tables hold the greatest charge over every state and history that its ``when``
       allows. A state that draws more than the chosen ones by a tenth of the bound at the nominal point or a
       corner joins the whole grid.
     - ``tests/test_states.py`` (the histories of one SETN state and the sequence of each),
       ``tests/test_characterise.py`` (a greater history joins the grid in both orders, one just inside a
       tenth of the bound stays off),
       ``tests/test_histories.py`` (each of the three values moves a table past the bound in ngspice, and the
       first missed point fails on the tables of commit 4a29248 and passes on the committed library), and
       rx_DFFASRHQNx1 with its binding row.
   * - 29
     - The rx bench built its decks from the sidecar's states, so it could not see a history that the
       characteriser never made, and a two-sided check in the recorded state would fail a table that rightly
       lies above a lesser history.
     - high
     - The bench enumerates the histories of each load-indexed table with its own model of the cell, read from
       the written library's functions and storage groups, runs every table's nine points in all of them, and
       judges the table two-sided against the greatest and one-sided against the others.
     - ``tests/test_histories.py`` (a sidecar that omits the capture history still gets it run, a ``when``
       that allows no switching history fails, the two-sided and one-sided judgement with unequal charges in
       both orders, garbled storage groups and ``when`` strings), and the rx bench of every cell.

Review of the changed plan (histories, RC-branch trees, corners and flavours)
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 30
     - The CI budget cannot hold the samples, the histories and the trees, and a longer tail window can fall
       into femtosecond steps.
     - high
     - The tail is measured in the transients that already run, and its window ends on the pin current: a
       point whose current is still above 1% of its peak at its gap's end runs again with the gap doubled, at
       most three times. ``recap plan`` prints the trees' allotment from tree_pin's direct runs and tree_stage's
       transients at its round limit. The samples of the other libraries are issue 24's and not built.
     - ``tests/test_spice.py`` (a 200 ps tail grown out of a 100 ps gap, and one past its count of growths),
       ``tests/test_budget.py`` and ``tests/test_cli.py`` (the trees' row against a hand calculation), and the
       closing note of this step with its two-core minutes.
   * - 31
     - No binding row could fail a wrong tree: the lumped capacitance meets 5% or 2 ps, tree_pin cannot see the
       time constant, the study indexed the two-piece load by the real pins' slew, and the kilo-ohm fault is
       close to the lumped case.
     - high
     - tree_stage binds delay at 1% and slew at 3%, tree_pin also judges the tail's half-time, and every model
       is looked up at its own run's slew in rounds. Both benches judge what the fit writes, and a tree beyond a
       bound is left out by the next build and listed by pin with its error. The kilo-ohm fault's build shows
       its move on INVx1 into SDFHx1 D, 0.17% to 4.65% in delay, before tree_stage must fail on it.
     - ``tests/test_tree_pin.py`` (a made-up cell whose exact tree passes, the resistor in kilo-ohm and a pin
       capacitor a tenth high fail), ``tests/test_tree_stage.py`` and ``tests/test_bench_stage.py`` (rounds, the
       switch on a plain capacitor within 0.001 ps), the planted fault ``tree_branch_kilo_ohm``, and the rows
       ``trees:`` of ``signoff/pending``.
   * - 32
     - Trees and tables would come from different transients, and tree_pin would have no state to compare in.
     - medium
     - A tree is fitted for each state and history from its own transient, the one with the greatest
       Q1 + Q2 + Q3 is kept at each grid point with its state, and the benches build that state with their own
       model of the cell from its key.
     - ``tests/test_tree_fit.py`` (the greater charge kept in both orders, equal charges to the greater key),
       ``tests/test_histories.py`` (the bench's state of every characteriser key of three cells predicts the
       same responses), and tree_pin and tree_stage.
   * - 33
     - One signoff configuration cannot judge a sample of other corners.
     - high
     - Not built: the configurations of the other flavours and corners come with the L and SL flavours and
       the FF and SS corners.
     - Nothing yet.

Review of the changed plan (the cost of a library)
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - A record of the merge proof keyed on the kit netlist would hand the ICGx2 gate-length fault's copy the
       clean full-netlist figures, and its build would stop on a merge error before rx_ICGx2 ran.
     - high
     - A record stands for a full-netlist run only where its key equals the cache key that the build computes
       for that deck, which covers the prepared netlist, so the fault's copy runs the full netlist of ICGx2
       again. Every build still runs the merged corners and compares.
     - ``tests/test_corner_proofs.py`` (a copy of the project takes the four ICGx2 records, and a copy with the
       gate-length patch takes none, runs all eight transients and passes its merge proof), and signoff's
       ``icg_clock_gate_length`` fault.
   * - 35
     - A key of the deck text alone holds paths that differ in every clone and leaves out the OSDI file and
       the simulator.
     - medium
     - The records live in ``tests/cases/proof/records.json`` under ``spice.cache_key`` of each full-netlist
       deck: its text with the netlist and model paths replaced, and the digests of the prepared netlist, the
       models and the OSDI file, with the ngspice version.
     - ``tests/test_corner_proofs.py`` (a copy in another folder finds its records, another ngspice version
       gives another key, a damaged record is named in a warning and run again, a missing or garbled records
       file fails).
   * - 36
     - The named levers do not reach the allotments: without the merge proof's full-netlist runs and with
       29% less a transient, ``make lib`` would still take about 22 minutes on two cores against 20.
     - medium
     - Each lever was proven by a second simulation at its old setting before it was taken. The merge proof's
       records and the cells and pins running at once on one pool change no figure. The rx bench took a
       20 ps ceiling under its own step proof in every run. The characteriser's 20 ps ceiling held at the
       corners but moved output transitions at the nominal point by up to 9.8 times the allowance, so it was
       not taken, nor were a 10 ps ceiling, shorter or shared initialising sequences and the KLU solver. The
       report's studies run at once and CharLib's environment is made at set-up. ``recap plan`` prints each CI
       step's estimate against its allotment from the rates that the last build measured, and the steps still
       over stand on ``signoff/pending`` with their measured minutes.
     - ``recap benchmark --step 20`` at commit 4e4225e and ``--step 10`` on the build of 47aa068 (doc/method.rst,
       section The cost of a library), the rx bench's step proof, ``tests/test_corner_proofs.py``,
       ``tests/test_bench_step.py``, ``tests/test_cells_at_once.py``, ``tests/test_budget.py``,
       ``tests/test_report.py`` and ``tests/test_charlib.py`` (studies at once, CharLib's environment), and
       ``test_quiet_time_before_the_edge_leaves_the_figures_within_the_allowance``, a listed miss until the
       ramps gained their breakpoint past the end.
   * - 37
     - A single fresh-clone run under the allotments would spend the margin, since two runs of commits that
       differ only in documentation took 60 minutes 50 seconds and 62 minutes 40 seconds.
     - medium
     - A step counts as within its allotment when it holds on two fresh-clone runs on two cores, and both runs'
       stage times are given.
     - The two fresh-clone runs of this change in doc/method.rst, section The cost of a library.
   * - 38
     - A figure "no worse than the run-to-run spread" cannot be met, since the runs are deterministic and a
       second run reads the cache.
     - low
     - Every signoff figure stays within its bound, and a figure that moves is named with its move against the
       time-step proof's allowance at its points. The characteriser's decks did not change, so the built
       library equals the committed one. The rx bench's worst ratios moved by at most 0.0015, and no direct
       value of its six benches by more than 0.088 of the step proof's allowance.
     - signoff's rebuilt check, which finds the built library equal to the committed one, and the rx bench's
       step proof in every run.
