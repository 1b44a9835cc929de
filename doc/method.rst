Measurement method
==================

Recap measures the charge that an input pin draws while an ideal ramp moves it, and turns each charge into a
capacitance. This note describes the method as built for the six cells of the library. The design it follows
is the
project's architecture, sections Measurement method and Running ngspice.

.. list-table::
   :header-rows: 1

   * - cell
     - inputs
     - timing groups that carry load-indexed receiver tables
   * - ICGx2
     - CLK, ENA, SE
     - CLK to GCLK, three groups split by ``when``
   * - DFFHQNx2
     - CLK, D
     - CLK to QN, ``rising_edge``
   * - DFFLQNx1
     - CLK, D
     - CLK to QN, ``falling_edge``
   * - DHLx1
     - CLK, D
     - CLK to Q, ``rising_edge``, and D to Q, ``combinational`` while CLK is high
   * - SDFHx1
     - CLK, D, SE, SI
     - CLK to QN, ``rising_edge``, with no ``when``
   * - DFFASRHQNx1
     - CLK, D, RESETN, SETN
     - all sixteen QN groups: CLK ``rising_edge``, four RESETN ``preset``, seven SETN ``clear`` and four
       SETN ``preset`` groups, split by ``when``

DFFASRHQNx1 stands in for ASYNC_DFFHx1, which the kit does not hold. Its ``ff`` group sets
``clear_preset_var1`` and ``2`` to L, so RESETN and SETN low together is a defined state, and releasing SETN
while RESETN stays low switches QN through the SETN ``preset`` groups.

Pins with no timing group, such as D of the flops, D, SE and SI of the scan flop and ENA and SE of the clock
gate, carry pin-level tables over slew alone. D of the latch switches Q while CLK is high, so it carries both.

Stimulus
--------

The measured pin is driven by a piecewise-linear source through a zero-volt sense source. Each edge is a
straight ramp between the rails whose duration is the slew times ``slew_derate_from_library``, divided by the
span between the two slew thresholds. With the shipped header (10% and 90%, derate 1) a 40 ps slew is a 50 ps
ramp. Each ramp is written as twenty equal segments, so ngspice takes at least twenty steps across it. The pin
current steps at the ramp's start and end, and a trapezoid over ngspice's first step there counts half that
step's charge on the wrong side. Collinear breakpoints 0.1% of the ramp inside its start and past its end keep
those steps short. The one past the end took the tail of a 1 fF capacitor with a 10 kOhm, 0.5 fF branch at
40 ps from 10% high to 1% (``tests/test_spice.py``).

Every output carries one ideal capacitor of the grid load. The other inputs follow the side state's
initialising sequence, a shortest list of single-input changes from power-up found on the cell's own ``ff``,
``latch`` or ``statetable`` description. The stored state is set by that sequence and never by ``.ic``, and
every transient starts with ``uic``. A sequence step waits 200 ps plus 8 ps for each fF of load, so that an
output switched during the sequence has settled before the measured edge.

One transient holds the measured edge and the edge back. The gap after each edge is sized from the nominal
run of that state: the longer of the time from the input's delay-threshold crossing to the output passing 90%
of its swing and the tail of the pin current (below), scaled with load above the nominal load, plus 60 ps.
Where the pin current at a grid point is still above 1% of its peak when the gap ends, that point runs again
alone with the gap doubled, at most three times, and the build stops on a tail that outlasts eight times its
gap. The rerun is cached under the session's own deck. In the build committed at 36e16ae seven points of
SDFHx1's SE and SI states, all at 120 ps or more, grew their gap two or four times. In the one we probed, SE
rising at 320 ps and 5.76 fF, the current fell below 1% of its 2.45 uA peak at the ramp's end, turned and rose
to 56 nA, and decayed with a time constant of about 120 ps.

Charge windows
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - window
     - divided by
   * - pin capacitance ``c``
     - ramp start to ramp end
     - VDD
   * - ``receiver_capacitance1``
     - ramp start to the delay-threshold crossing
     - the swing up to that crossing
   * - ``receiver_capacitance2``
     - the crossing to ramp end
     - the rest of the swing

Charge into the pin on a rising edge and out of it on a falling edge both count positive. Charge after the
ramp is not part of any Liberty figure. The same transients measure it for the RC-branch trees:

* ``c3``, the charge from the ramp's end to where the pin current last falls below 1% of its peak during the
  ramp (the quiet time), over the whole swing;
* the half-time, from the ramp's end until half of that charge has flowed, read off the running charge after
  the ramp's end.

ngspice's ``meas`` returned -inf for a crossing in the first step after a ``from=`` that fell on or just before
a sample, and a tail that flows back out of the pin would cross its half during the ramp. The running charge is
therefore held at zero up to the ramp's end and searched from the ramp's start. A tail still above 1% at the
gap's end has no quiet time, and its other measures are skipped. ``tests/test_spice.py`` holds c1, c2 within
0.5%, c3 within 1.5%, the half-time within 0.2 ps and the quiet time within 1 ps of the closed forms of a 1 fF
capacitor with a 10 kOhm, 0.5 fF branch. The tail is read between time points up to 5 ps apart, so its times
hold to about a tenth of a picosecond.

The gap after each edge starts at the end of its ramp, so the transient always runs past the last ramp and no
charge window is cut, even at 320 ps, where an output can settle before its input ramp has ended.
``tests/test_spice.py`` runs such a point with the margin alone as its gap.

Delay and transition
--------------------

The same transients give the timing figures. The delay of an output edge runs from the input's
delay-threshold crossing, which is exact on an ideal ramp, to the output's crossing of its own delay
threshold. The transition is the time between the output's two slew thresholds, divided by
``slew_derate_from_library``. Every crossing is a ``meas when`` of the output after the start of its edge, and
a crossing that is missing stops the build and names the deck. ``tests/test_spice.py`` holds both figures
within 0.5% of the analytic response of a first-order low-pass, and gives unequal rise and fall delays each
on its own edge.

Side states
-----------

For each input pin we enumerate every reachable combination of the other inputs and the stored values, with
the pin starting low and starting high. A fall-first state is dropped when its edge already appears as the
edge back of a rise-first state. The cell's function predicts each output's response on both edges, and each
ngspice run must agree with it, with every output within 10% of a rail before and after each edge. A run that
disagrees stops the build.

The nominal point is the middle slew and middle load of the cell's delay tables. There each state runs once.

* For each timing group on the shipped cell and each output edge, the switching states that its type and
  ``when`` allow run at the four table corners. The slowest at the nominal point runs on the whole grid, and
  so does any other that is slower at a corner than every state already chosen by more than a tenth of the
  bound (0.5% or 0.2 ps).
* A state whose ``receiver_capacitance1`` or ``2`` of either input edge exceeds that of every state already on
  the whole grid by more than a tenth of the bound (0.5% or 0.002 fF), at the nominal point or at a corner,
  runs on the whole grid as well, so that each receiver table can hold the greatest charge of its group.
* The greatest and the least held state are the transients whose two edges are both held, ranked by the sum
  of their two capacitances. Both run on the slew axis at the middle load, and the greatest also runs once at
  the greatest load. A held state that moves by more than the bound there stops the build.

Histories
---------

A ``when`` names pins, not inner nodes, so one set of pin levels and stored values can be reached by
histories that leave the cell's inner nodes in different states. For a storage element with an asynchronous
input the enumeration therefore carries three values that no pin shows:

* what last wrote the stored value, the data path (a clock edge) or clear, preset or both together;
* whether that write changed the stored value or wrote the value it already held;
* for a flip-flop, its master latch, which follows ``next_state`` while the clock is low and holds from the
  rising edge on, so that a clear or preset while the clock is high can leave it at either value.

A state is the input levels, the stored values and these three, and its initialising sequence is the shortest
path to it from power-up. The state key ends with them, as in
``SETN:fall:CLK=1,D=0,RESETN=1:IQN=1,IQNN=0:IQN.by=data,IQN.moved=0,IQN.master=1``. DFFASRHQNx1 is the only
cell of the library with an asynchronous input. Its states grow from CLK 12, D 10, RESETN 12 and SETN 12 to 66,
47, 58 and 58 before pruning. The other cells carry no history and keep their states and keys.

Each of the three moves a receiver table of DFFASRHQNx1 by more than the bound. ``tests/test_histories.py``
runs each pair on the rx bench's decks at 16.08 ps and 7.98 fF, and gives these values of
``receiver_capacitance2`` in fF on the falling edge of the related pin:

.. list-table::
   :header-rows: 1

   * - group on QN
     - history
     - charge
   * - RESETN ``preset``, ``!CLK * D * SETN``
     - IQN = 0 written by a clock edge, or by SETN low
     - 0.7263, 0.6521
   * - SETN ``clear``, ``CLK * RESETN``
     - IQN = 1 captured again by the clock, or changed by it
     - 1.0196, 0.9317
   * - SETN ``clear``, ``CLK * !RESETN``
     - master at 1 or at 0 under IQN = 1
     - 1.0128, 0.9206

The library of commit 4a29248 wrote the first group's tables from the clear alone (0.6510 fF at that point),
and the second group's from two states in which a preset had changed IQN. The rx bench of that commit reran
the recorded states, so it passed at 0.376.

Each timing group's receiver tables hold the greatest charge over every state and history that its ``when``
allows, as its delay tables hold the slowest. The rule for the whole grid in the list above keeps the greatest
state of each table at the nominal point and at each corner. At the nominal point of the build of this
section's commit, the histories of one group spread by up to 8.7% in ``receiver_capacitance2`` where the
``when`` names every pin (RESETN ``preset`` under ``!CLK * D * SETN``, 0.7158 to 0.7840 fF) and by 1.3% at most
in ``receiver_capacitance1``. Where the ``when`` leaves D free as well the spread reaches 8.0%, and in the
groups with no ``when``, whose states also differ in CLK and the other asynchronous input, 22.4%.

We looked for the same gap in the cells whose ``when`` leaves a latch free without an asynchronous input:
DHLx1 while opaque, the latch of ICGx2, and the master latches of DFFHQNx2, DFFLQNx1 and SDFHx1. A study
outside the build ran every history of each load-indexed table on the rx bench's decks, and beside it every
state reached through a different last input change before the measured edge, at 16.08 ps and 7.98 fF and at
266.16 ps and 2.24 fF. The greatest of those variants lay above the greatest history of its table by 0.145 of
the bound on DHLx1, 0.013 on SDFHx1 and 0.001 on DFFHQNx2 and DFFLQNx1. On ICGx2 it reached 0.90. The falling
CLK edge of the ``combinational`` group draws 2.6509 fF in ``receiver_capacitance2`` at 266.16 ps and 2.24 fF
when ENA fell and rose again while CLK was high, against 2.5320 fF when it did not, because the latch's input
stage keeps a charge that no Liberty value names. The enumeration does not hold that history, and no bench
runs it, so such a table may lie up to 0.90 of the bound below it. On DFFASRHQNx1 the same study put the
greatest variant 1.84 times the bound above the greatest history while only the writer and the master latch
were enumerated, which is how the second value was found, and at most 0.16 of the bound above it with all
three.

Pruning twin states
-------------------

Many states differ only in a side input that cannot reach the measured pin's transistors. On the prepared
netlist we join each parasitic subckt into one net, start from the transistors that the pin gates, walk
their channels to every channel-connected node short of the supplies, and from each gate found there back
through the stage that drives it. A side input met on that walk is reached. Coupling capacitors are no path,
since a side input is held while the pin moves.

Two states of a pin are twins when they differ only in side inputs that are not reached, or only in the
history values of DFFASRHQNx1, and agree in the stored values before and between the edges, in every predicted
response, and in which of the pin's timing groups allow each edge. The first in enumeration order stays and the
others are pruned.

Every twin still runs at the nominal point, and its figures enter the ``_range`` groups. A twin whose charges
there differ from its kept state's by more than 0.5%, or whose delay or transition differs by more than 0.5%
or 0.1 ps, is kept after all and the cell's planned counts are taken again. The nominal run thus tests each
pruning before any corner or grid run relies on it. ``build/char/CELL.json`` lists each twin with its ratio to
that allowance.

.. list-table::
   :header-rows: 1

   * - cell
     - states before pruning
     - after pruning
   * - ICGx2
     - CLK 8, ENA 6, SE 6
     - CLK 8, ENA 5, SE 5
   * - SDFHx1
     - CLK 24, D 16, SE 16, SI 16
     - CLK 6, D 16, SE 16, SI 16
   * - DFFASRHQNx1
     - CLK 66, D 47, RESETN 58, SETN 58
     - CLK 33, D 33, RESETN 29, SETN 41

The last column counts the twins that the nominal run kept. Of the 163 twins of DFFASRHQNx1, 93 stayed
pruned, and the 70 whose figures differed at the nominal point run at the corners on their own. The rx bench
runs every history of a table, twin or not.

The clock of the scan flop drives only its first inverter, so D, SE and SI reach nothing that the clock's
charge depends on. Its 24 states fall to six, four rising first, one for each stored and captured value, and
two falling first, and the grid stage of the cell plans 212 transients instead of 848. ``tests/test_prune.py`` runs one pruned clock state
and its twin in ngspice and finds every charge within 0.5%.

Refinement
----------

After the base runs we simulate the midpoint of every slew interval of the held states, and the midpoint of
every diagonal interval of each whole-grid state. Where linear interpolation misses a probe by more than half
the bound (2.5% or 0.01 fF for a capacitance, 2.5% or 1 ps for a delay or transition), the midpoint joins the
axis. An axis gains at most four points and never holds more than eleven. The new row and column then run for
every whole-grid state and every held state.

Liberty figures
---------------

* ``rise_capacitance_range`` and ``fall_capacitance_range`` hold the least and greatest pin capacitance of
  that edge over every state and every point on the pin's axes.
* ``rise_capacitance`` and ``fall_capacitance`` are the greatest value of the range, and ``capacitance`` the
  greater of the two.
* The pin-level ``receiver_capacitance`` group holds ``receiver_capacitance1`` and ``2`` of the greatest held
  state, indexed by ``input_net_transition`` on the pin's slew axis.
* Every shipped timing group of a delay type is written with the shipped related_pin, timing_type,
  timing_sense and when, and with the delay and transition tables that the shipped group carries. At each
  point of the related pin's grid the delay is that of the slowest whole-grid state that the group's type and
  when allow, and the transition is that state's own.
* The same timing group carries ``receiver_capacitance1`` and ``2`` for each related-pin edge that switches its
  output, indexed by ``input_net_transition`` and ``total_output_net_capacitance``. At each grid point the value
  is the greatest over the group's whole-grid switching states and histories of that edge, so a clock edge
  that can switch a flop's output either way gets the greater of the two. A group carries no table for an edge that switches
  nothing in its arc, such as the falling clock of a ``rising_edge`` group. The falling-edge flop's group
  carries the falling clock's tables alone. Both edges of the latch's D switch Q while CLK is high, so its D
  to Q group carries both.
* Each table names a template of our own whose indices are the table's, since refinement gives pins axes of
  their own: ``recap_slew_N_`` and six hex digits for a table over slew, ``recap_slew_load_NxM_`` and six for
  one over slew and load, the digits a digest of the written index values. Each file of the library carries
  the templates of every table of the build, as the merge needs equal headers.

Values carry five significant digits. A sidecar next to each cell's file records the state, slew and load of
every scalar and range end, the state of each pin-level receiver table, and for each timing group its grid and
the states whose charges each receiver table holds. The rx bench reruns the scalar and pin-level points that
it records and takes each timing group's grid from it, but finds the states of a load-indexed table itself.

A cell whose file would pass 50 KB is written as several files of the same cell. Each holds the whole cell
but deals out the timing groups in order, so that the merge joins them into one cell group.
``tests/test_cell_size.py`` builds every cell of the library from the shipped structure at the largest grid
allowed, eleven points on each axis, before any simulation, with a template of an axis of its own for every
pin of the library in each header. Every file stays under 50 KB, one file a cell except DFFASRHQNx1, which
takes four.

``tests/test_handcheck.py`` repeats one point of the latch's D to Q receiver tables, D rising at 40 ps into
5.76 fF with CLK high, in a hand-written deck whose charges numpy integrates from the written waveform. Both
windows agree with the characteriser within 0.5%.

The Miller part
---------------

The Miller part of a switching state at a grid point is its pin capacitance minus that of the greatest held
state of the same pin and edge at the same slew. The greatest held state is the one whose tables the library
writes, so the Miller part is exactly what the lumped pin-level table leaves out. Held states are measured at
the middle load, and the load check shows that their capacitance does not depend on load. The rows are written
to ``build/char/miller.csv``.

The load-indexed receiver tables of the timing groups hold the switching states' capacitance, so the Miller
part at any load is the difference between a timing group's table and the pin-level table at the same slew.

Counts and limits
-----------------

``recap plan`` computes each cell's transient counts from the enumerated states and the shipped timing groups
before any run. Each stage stops with an error naming the count when it would pass its planned count or the
library limit (nominal 350, grid 2,000, held 250, 1-D pins 130, refinement 1,000). A transient stops with an
error past 40,000 accepted time points. CI characterises every cell of the library afresh, with no fixed subset.

The stage limits are budgets for the CI time, not bounds on accuracy, and each cell that is added re-derives
them. The delay and transition probes share the diagonal transients of the capacitance probes, so the timing
groups needed no new stage. The build of this section's commit used these counts, against the planned counts
in brackets.

.. list-table::
   :header-rows: 1

   * - cell
     - nominal
     - grid
     - held
     - 1-D pins
     - refinement
   * - ICGx2
     - 20 (20)
     - 116 (371)
     - 7 (16)
     - 26 (32)
     - 102 (648)
   * - DFFHQNx2
     - 10 (10)
     - 104 (212)
     - 13 (16)
     - 13 (16)
     - 50 (380)
   * - DFFLQNx1
     - 8 (8)
     - 96 (106)
     - 13 (16)
     - 13 (16)
     - 64 (224)
   * - DHLx1
     - 7 (7)
     - 144 (159)
     - 26 (32)
     - 0 (0)
     - 70 (302)
   * - SDFHx1
     - 72 (72)
     - 104 (212)
     - 13 (16)
     - 39 (48)
     - 60 (448)
   * - DFFASRHQNx1
     - 229 (229)
     - 856 (2,014)
     - 39 (48)
     - 13 (16)
     - 544 (3,100)

The grid and refinement plans are worst cases, every allowed state on the whole grid and four points inserted
on each axis, so the library limit holds what those two stages run and the plan is checked against the
limits of the other three. The histories of DFFASRHQNx1 raised its nominal states from 46 to 229, which set
the nominal limit. Its sixteen QN groups put two states on the whole grid of CLK, three on RESETN's and eleven
on SETN's, and refinement added slews and loads to all three. A build with every history at the corners and the
earlier corner rule, which took any state that was slower at a corner, put 29 states on the whole grid of
DFFASRHQNx1 and used 2,753 transients for it. The tenth of the bound also takes three states off the whole grid
of ICGx2 and two off those of DFFHQNx2 and SDFHx1. The six cells used 2,871 transients, against 2,942 at commit
4a29248.

The fresh-clone CI run of commit 4e403a4 on two cores (``fresh-ci 0,1``) took 20 minutes: 3 minutes
26 seconds of unit tests, 9 minutes 23 seconds of ``make lib`` for the four cells and about 7 minutes in
signoff, of which 5 minutes went to the seven fault builds. Before the milli-ohm merge the same run for two
cells took 22 minutes 40 seconds.

The same run of commit ebebb9f, with all six cells, took 45 minutes: 8 minutes 7 seconds of unit tests, of
which about 6 went to the full netlist of SDFHx1 in the merge proof, 26 minutes 36 seconds of ``make lib``, and
about 10 minutes in signoff, which ended SIGNOFF PASS. DFFASRHQNx1 alone took about 13 minutes of the build.
The report that ``make test`` runs after signoff adds the stage study's 84 transients, the random score and the
CharLib comparison, about 8 minutes of processor time.

The same run of commit 74a5668, with the histories of DFFASRHQNx1, took 60 minutes 50 seconds, over the 60 of
the plan, and the miss stands on ``signoff/pending``. The unit tests took 3 minutes 18 seconds on both cores
under pytest-xdist, ``make lib`` 35 minutes with the merge proof beside its workers (DFFASRHQNx1 alone 22
minutes), signoff about 16 minutes, ending SIGNOFF PASS, and the report about 5 minutes.

The cost of a library
---------------------

The histories of DFFASRHQNx1 took CI past its 60 minutes on two cores, and the steps that follow (the trees'
benches, the sample of points of the other libraries, the constraint arcs) all add runs. The architecture
gives each CI step an allotment of the 60 minutes on two cores, and the cut must come from cheaper runs, with
every state, history, grid point and bench point still judged and no bound or allowance widened.

We took three levers, none of which moves a figure of the library.

* The merge proof's full-netlist runs come from their records (section Netlist preparation), so a build runs
  only its 24 merged corners beside its workers, and its full netlist only where a record's key does not match.
* The cells of a build run at once, each in a thread of its own, on one pool of workers, and after its nominal
  stage each pin of a cell runs its choice, grid, held and refinement stages in a thread of its own. A stage
  that ends no longer leaves a core idle while its last session runs. The cell with the most planned
  transients starts first. The sidecars and ``build/char`` record the runs in a fixed order, since the order
  in which sessions end now varies. ``tests/test_cells_at_once.py`` holds the order, the start and the stop on
  the first failed cell.
* The rx bench runs at a 20 ps time step ceiling with a step proof in every run (section Benches and their
  netlist).

We did not take a 20 ps ceiling for the characteriser. ``recap benchmark --step 20`` at commit 4e4225e ran
every cell at its four corners and its nominal point at 5 ps and at 20 ps. The 20 ps runs took about 40% fewer
time points, and no charge moved by more than 0.11 of the merge proof's allowance, but output transitions
of 45 to 65 ps at the nominal point moved by up to 9.8 times it.

.. list-table::
   :header-rows: 1

   * - cell
     - worst charge
     - worst delay or transition at the corners
     - worst delay or transition at the nominal point
   * - ICGx2
     - 0.107
     - 1.30
     - 6.51 (GCLK transition, 54.857 against 55.214 ps)
   * - DFFHQNx2
     - 0.023
     - 0.33
     - 0.33
   * - DFFLQNx1
     - 0.026
     - 0.52
     - 9.80 (QN transition, 62.547 against 63.160 ps)
   * - DHLx1
     - 0.026
     - 1.25
     - 6.60 (Q transition, 45.550 against 45.880 ps)
   * - SDFHx1
     - 0.021
     - 0.71
     - 8.22 (QN transition, 62.504 against 63.018 ps)
   * - DFFASRHQNx1
     - 0.017
     - 0.74
     - 1.48 (QN transition, 64.809 against 64.905 ps)

Figures are ratios to the allowance of 0.1%, 0.01 fF or 0.05 ps. A build of the library at 20 ps moved
DFFHQNx2's QN rise_transition at 80 ps and 11.52 fF from 67.213 to 68.053 ps, a point neither proof ran. The
corners alone, which the review of the plan measured on three cells, would have passed the four flops, so the
step proof of ``recap benchmark --step PS`` runs the nominal point as well. A ceiling for the initialising
sequence alone would keep the measured window as it is, but ngspice holds one ceiling for a whole transient.

Two fresh-clone runs of commit cf2b178 on two cores each (``fresh-ci 0,1`` and ``fresh-ci 2,3`` at once, with
an empty HOME) were green and ended SIGNOFF PASS. The library they built equals the committed one, and signoff's
figures equal those of commit 6b9bd95 but for the rx worst ratios, which moved by at most 0.0015. Their steps
took these minutes.

.. list-table::
   :header-rows: 1

   * - CI step
     - first run
     - second run
     - allotment
   * - set-up
     - 0:50
     - 0:50
     - 2
   * - unit tests
     - 2:31
     - 2:32
     - 4
   * - ``make lib``
     - 26:06
     - 26:02
     - 20
   * - signoff with its faults
     - 9:46
     - 9:51
     - 12
   * - report
     - 3:47
     - 3:56
     - 3
   * - whole run
     - 43:00
     - 43:11
     - 60

``make lib`` and the report stay over their allotments, and ``budget:ci_two_cores`` stays on
``signoff/pending`` with these minutes. The build ran 2,871 transients in 3,120 s of ngspice on its two
workers, so without a cheaper transient it cannot reach 20 minutes. signoff runs its own logic and arcs checks
beside our benches, so its wall time is less than the sum of its checks' times.

We then measured five more levers for ``make lib`` on the build of commit 47aa068, and took none of them.

* A 10 ps ceiling. ``recap benchmark --step 10`` put 8 of 250 figures beyond the allowance, all of them output
  transitions, the worst DFFLQNx1's QN transition at the nominal point (62.547 against 62.981 ps, 6.9 times
  the allowance). It cut the median time of a transient by 11 to 27% on five cells, and not at all on SDFHx1.
* Shorter waits in the initialising sequence. A probe outside the project's commands ran every nominal state
  of the six cells (346 transients) against the build's figures. It kept the 8 ps/fF of a step only where the
  cell's function lets an output change. With the 200 ps base this saved 2.9% of the time points, and with a
  100 ps base 14.8%. Both moved QN transitions of DFFASRHQNx1's asynchronous states by up to 3.6 times the
  allowance (59.346 against 59.559 ps). A longer wait, 300 ps a step, moved the same transitions by up to 3.0
  times (59.376 against 59.552 ps). These figures therefore depend on how long the cell sat quiet before the
  edge, by more than the merge proof allows, so no lever that changes the sequence's timing can pass the
  proof. A test held that case as a listed miss until the ramps gained their breakpoint past the end. With it
  the same probe moves the transition by 0.56 of the allowance, so the case now passes as
  ``test_quiet_time_before_the_edge_leaves_the_figures_within_the_allowance`` and left ``signoff/pending``.
  With that breakpoint, ``recap benchmark --step 20`` at commit e0e7468 still put 7 of 250 figures beyond the
  allowance, all of them output transitions, the worst ICGx2's GCLK transition at the nominal point (55.751
  against 54.728 ps, 18.7 times the allowance). We have not measured the other levers again.
* One sequence shared by the slews of a state at one load. ngspice 45 can pause a transient before the edge
  and go on from a snapshot (``snsave`` and ``snload``), so the sequence would run once a load. A pause and
  resume alone, with no change of slew, moved DFFASRHQNx1's nominal QN crossing of a CLK state from 856.70 to
  856.81 ps, 2.2 times the allowance, while a 1 ps ceiling gave 856.66 ps. The shared sequence is therefore
  less accurate than the transient it would replace.
* ngspice's KLU solver. It took 1.90 s against 0.74 s for Sparse 1.3 on one DFFASRHQNx1 transient.
* Fewer nodes. Joining each pair of resistors whose shared node carries nothing else, 247 of DFFASRHQNx1's
  527 resistors, leaves the circuit's solution as it is, but cut the instructions of its nominal transient by
  2% only (callgrind), since the BSIM-CMG model's evaluation and its maths library take about half of them.

Most of the error of the 20 ps ceiling lies in how the crossings are read rather than in the simulation.
ngspice's ``meas`` joins the samples by straight lines. A probe outside the project's commands read the same
samples through a cubic on the two samples either side of each crossing. DFFLQNx1's nominal QN transition
then came to 62.362 ps at 20 ps and 62.408 ps at 5 ps, against 63.160 and 62.548 ps by straight lines and
62.392 ps at a 0.5 ps ceiling. Over every cell's corners and nominal point, 10 ps with cubic crossings stayed within 0.80 of
the allowance of 5 ps with cubic crossings, and 20 ps within 1.06. We did not take it. On the RC hand check of
``tests/test_spice.py`` the cubic put a 24.465 ps transition at 24.323 ps, 0.58% off against the test's 0.5%,
because there the samples themselves lie about 1 mV low and straight lines happen to offset that. A new way of
reading crossings would also move every delay and transition of the library, so it is a change of method
with its own proof, not a cheaper run.

``make lib`` thus stays at about 23 to 26 minutes on two cores. The allotment of 20 minutes assumed the 20 ps
ceiling, which failed its proof, and no other cheaper transient has passed.

The report's three studies now run at once, each in a process of its own. The stage study, the random score
and the CharLib comparison took 198, 112 and 33 core-seconds on two cores on the same build, one after the
other, so the report is bound by its processor time. CharLib's virtual environment, which took 37 s of the
report before, is made by ``make setup`` with the project's own (``.venv-charlib``), and the report only
checks its versions. The report then took 179 s on cores 0 and 1, where the three studies alone had taken
218 s one after the other with the install.

Two fresh-clone runs of commit f84f5b8 at once (``fresh-ci 0,1`` and ``fresh-ci 2,3``, with an empty HOME)
were green and ended SIGNOFF PASS, and the library they built equals the committed one.

.. list-table::
   :header-rows: 1

   * - CI step
     - cores 0 and 1
     - cores 2 and 3
     - allotment
   * - set-up, with CharLib's environment
     - 1:19
     - 1:19
     - 2
   * - unit tests
     - 2:06
     - 2:08
     - 4
   * - ``make lib``
     - 21:46
     - 21:40
     - 20
   * - signoff with its faults
     - 10:25
     - 10:26
     - 12
   * - report
     - 3:23
     - 3:21
     - 3
   * - whole run
     - 39
     - 39
     - 60

``make lib`` and the report stay over their allotments, so ``budget:ci_two_cores`` stays on
``signoff/pending``. The report's 179 s alone became 201 to 203 s with a second run on the machine's other
cores.

Netlist preparation
-------------------

The kit's ``.sp`` netlist is an extracted one. Each cell instantiates ``PM_`` subcircuits of resistors and
capacitors that carry layer tags, and carries ``cc_`` coupling capacitors, while the ``.cdl`` holds the plain
devices and is not used. signoff simulates the ``.sp`` netlist, so the locked limits hold both kit medians,
our pin capacitances and signoff's delays and slews, to the 10% bound of extracted netlists.

Every cell has three or four resistors of 10 micro-ohm among its parasitics, and at reltol 1e-4 ngspice's
Newton loop barely converges through them. Netlist preparation therefore merges the two nodes of every
resistor under 1 milli-ohm. A node that is a port of its subcircuit keeps its name. Where such a resistor
joins two ports of a parasitic subcircuit, one port goes and the cell body joins the two nets that its
instance connects there. A resistor that would join two pins of the cell stops the preparation. The prepared
netlist's first line records how many resistors went.

A second simulation proves the merge on every cell of the library. Each build runs the four corner points of
the delay grid on the merged and on the full netlist for every cell it characterises, and stops before it
writes the library if any charge figure differs by more than 0.1% or 0.01 fF, or any delay or slew by more
than 0.1% or 0.05 ps, from the full netlist's. ``recap benchmark --full`` runs the same proof alone and times
it. ``tests/test_merge_proof.py`` runs it on ICGx2 and holds each allowance just met and just passed.

The full netlist's runs cost about 8 core-minutes of every build, 353 s of it on one SDFHx1 transient, so
their figures are kept in ``tests/cases/proof/records.json``, written by ``recap benchmark --full --record``.
Each record stands under ``spice.cache_key`` of its deck: the deck text with the netlist and model paths
replaced, and the digests of the prepared netlist, the models and the OSDI file, with the ngspice version. A
build takes a record only where that key equals the one it computes for the deck, so a change of netlist
preparation, models or simulator runs the full netlist again, as the ICGx2 gate-length fault's copy does. The
merged corners run in every build and are compared as before. ``tests/test_corner_proofs.py`` builds that
fault's copy through the proof.

SDFHx1 is the exception. Its full netlist took 353 s a transient at 5 ps and 0.72 fF, 13 minutes and 39,274
time points at 320 ps and 0.72 fF, and had not finished after 20 minutes at 46.08 fF, against about 2 s for
the merged netlist. Its proof therefore runs the full netlist at the corner of the shortest transient alone,
where the two netlists gave the same charges and delay to five digits. The two light-load corners that
finished outside CI agreed to five digits as well.

The table gives the medians of such runs, one transient at a time, at commit 54fe23b for ICGx2 and DFFHQNx2
and at 73e919b for DFFLQNx1 and DHLx1. The SDFHx1 figures are from three transients at a time, and its full
figure is the one corner that its proof runs.

.. list-table::
   :header-rows: 1

   * - cell
     - resistors merged
     - median transient, full netlist
     - median transient, merged
   * - ICGx2
     - 3
     - 1.01 s
     - 0.80 s
   * - DFFHQNx2
     - 3
     - 8.72 s
     - 1.73 s
   * - DFFLQNx1
     - 3
     - 2.39 s
     - 1.29 s
   * - DHLx1
     - 3
     - 2.63 s
     - 0.72 s
   * - SDFHx1
     - 4
     - 353 s
     - 1.91 s

Sessions
--------

One ngspice batch process runs up to eight points of one cell, pin and state through ``alterparam``,
``reset``, ``tran`` and ``destroy all``, with ``set num_threads=1``, in the worker's run folder under
``build/runs``. It saves the sense current and the outputs only.

A session loads the models once, so a cell loads them once for each of its sessions, where the specification
asks for once a cell. We keep a session to one pin and state so that the states of one cell run on every
core. Loading the models and a flop's netlist took 0.04 to 0.07 s a session, against 1 to 3 s a transient,
and the build of commit 54fe23b ran 95 sessions for ICGx2 and 56 for DFFHQNx2, so the loads cost about
5 s and 3 s of processor time. ngspice's default trapezoidal integration is
used, because Gear integration stopped with ``Timestep too small`` on DFFHQNx2 during an initialising
sequence. The charge tolerance ``chgtol`` is 1e-17 C. ngspice's default of 1e-14 C is ten times the charge of a
1 fF node at 0.7 V, so its time-step control let 5 ps steps pass over an output edge of 9 ps and the slew came
out 1 ps high (ICGx2, CLK falling at 30 ps into 1.44 fF). ``tests/test_handcheck.py`` holds that slew within 2%
of the same deck run with steps of at most 0.05 ps.

Results are cached under ``build/cache`` by the SHA-256 of the deck, the prepared netlist, the model file, the
OSDI file and the ngspice version. Any error text, failed measure, missing value or non-zero exit stops the
build and names the deck.

A cache entry is checked before it is used. One that cannot be read, is not JSON, or does not hold the
session's points, edges, figures and predicted output behaviour is treated as a miss. The build prints a
warning that names the file, runs the session again and replaces the entry, so a damaged entry never serves
as a value. ``tests/test_spice.py`` damages an entry by cutting it short, by replacing it with text that is not
JSON and by reversing its edges, and checks each way of refusal on its own.

The worker processes of the characteriser and of the rx bench ask the kernel, when they start, to end them
when the build process dies. A build ended by SIGKILL, a CI time-out or an out-of-memory kill therefore leaves
no worker behind. An ngspice run that a worker had started may finish on its own, bounded by its time-point
limit. ``tests/test_pool.py`` kills a build whose workers are running ngspice and polls until they are gone.

Benches and their netlist
-------------------------

The rx and paths benches take signoff's netlist and share no netlist preparation with the characteriser.
Each flattens the cells it runs into one subcircuit and joins the nodes of every resistor under 1 milli-ohm
with its own code (``recap/bench/common.py``), and proves that merge by its own second simulation on the
netlist as given. The rx bench runs the point of its shortest transient on both and stops if any charge
figure differs by more than 0.1% or 0.01 fF. The paths bench runs the whole design on both and stops if any
arrival differs by more than 0.1% or 0.05 ps.

The rx bench judges charges alone, and its transients take a 20 ps time step ceiling, where the characteriser
and the paths and stage benches keep 5 ps. Every run of the bench proves its ceiling by a second simulation.
The state of its merge proof runs again at 5 ps at each of its points that lies at its least or greatest slew
or load, and at its middle point, and the bench stops if any charge of either edge differs by more than 0.1%
or 0.01 fF. One run of each bench on two cores with a fresh cache, at commit 41a4119 against the bench of commit
a4942d1 at 5 ps, gave these figures. The time at 20 ps holds the reference runs.

.. list-table::
   :header-rows: 1

   * - cell
     - worst of the step proof
     - worst_ratio at 5 ps
     - worst_ratio at 20 ps
     - seconds at 5 ps
     - seconds at 20 ps
   * - ICGx2
     - 0.042
     - 0.1737
     - 0.1745
     - 22.8
     - 17.2
   * - DFFHQNx2
     - 0.009
     - 0.3605
     - 0.3610
     - 13.9
     - 9.4
   * - DFFLQNx1
     - 0.002
     - 0.4674
     - 0.4674
     - 13.1
     - 8.3
   * - DHLx1
     - 0.015
     - 0.5036
     - 0.5037
     - 11.0
     - 6.4
   * - SDFHx1
     - 0.008
     - 0.4579
     - 0.4594
     - 49.6
     - 27.7
   * - DFFASRHQNx1
     - 0.024
     - 0.3759
     - 0.3759
     - 309.4
     - 218.4

Over all 10,326 rows of the six benches, no direct value moved by more than 0.088 of the proof's allowance
between the two ceilings. The worst ratio of each cell rose slightly, by at most 0.0015 on SDFHx1. The proof
of that run took the four corners and the middle point of its state, and missed two scattered points of
DFFLQNx1 and one of SDFHx1, whose proof states are made of scalar points. It now takes every point at an
extreme of slew or load.

The rx bench caches its direct runs under ``build/rx_cache`` by the SHA-256 of the deck, with paths left
out, and of the netlist, the header, the model files that the header includes and the OSDI file, with the
ngspice version. signoff plants each fault in a copy of the project and its build, so a fault in Liberty
writing finds the clean run's direct runs there and runs only points that are new. A damaged entry is
named in a warning and run again, and a failed run is not cached.

``recap plan`` prints, next to the characteriser's counts, an upper bound on each cell's rx direct runs,
the transients that the faults of ``signoff/recap.toml`` add for it (a fault patched into a file that
shapes the characteriser's decks rebuilds the cell it must fail on), and their processor time at the
measured time of one transient.

Receiver tables against direct runs
-----------------------------------

The rx bench of each cell judges every receiver table of the written library, and of its pF copy, against
direct ngspice runs on signoff's netlist, at 37% of the first, a middle and the last interval of each axis
(nine points for a load-indexed table, three for a pin-level one). Each scalar and range end is rerun at the
state, slew and load that the sidecar records, and every direct value of a pin must lie inside its range. The
figure is the worst ratio of an error to max(5% of the direct value, 0.02 fF).

The states of a load-indexed table come from the bench's own model of the cell, never from the sidecar or the
characteriser's enumeration. ``recap/bench/histories.py`` reads the pins' functions and the ``ff``, ``latch``
or ``statetable`` group from the written library, steps them with its own code (it shares only the expression
and statetable parsers with the characteriser), carries the same three history values for an element with an
asynchronous input, and walks every reachable state from all inputs low. A table's histories are the states
whose levels its ``when`` allows and in which the related pin's edge switches the output as the timing type
says. At each point the table is judged two-sided against the greatest of them, and one-sided against the
others, since it may lie above a lesser history but never below it. A table for which the model finds no such
history fails the bench.

Timed paths
-----------

The paths bench asks whether a flow gets the right answer from the library. Yosys maps a four-bit shift
register behind a clock gate (``tests/cases/paths/gated_shift.v``) with ``synth``, ``clockgate -liberty`` and
``dfflibmap -liberty`` onto ICGx2 and DFFHQNx2 alone. Each stage stores the complement of the one before, so
the inversions of the QN-only flops cancel and no other cell lies on a timed path. A mapping that leaves a
cell outside the written library, or places no clock gate of ours, fails.

OpenSTA reads the library, the mapped netlist, an SDC of the bench's own (a 500 ps clock, 20 ps input
transitions, 2 fF on the output, propagated clocks) and a SPEF of its own that puts 0.5 fF on every net and
joins each load to its driver through 1 ohm. It reports the rise and fall arrival at every flop D pin that a
flop drives and at the output, from the clock edge at the port, and writes an SDF that a second session reads
back. Any warning, a net that the SPEF leaves unannotated, or an arrival line it cannot parse fails the bench.

ngspice runs the same netlist at transistor level: the kit's cell subcircuits, a 0.5 fF capacitor on every net,
2 fF on the output, and the ports driven by straight ramps of the same transition. Data flips between clock
edges, so every stage flips on every edge and two measured cycles give each path a rising and a falling
arrival, taken at the library's delay thresholds. The bench compares the greater (max) arrival of OpenSTA with
ngspice and prints ``worst_err_pct`` over all paths, for the library and for its pF copy. Yosys must also read
every Liberty file that the build writes.

The sdf_cond of the ICGx2 group ``(ENA) | (~ENA & SE)`` is written as ``ENA | ~ENA & SE``. OpenSTA puts an
sdf_cond into SDF as it stands but matches no COND that holds both ``|`` and parentheses when it reads the
file back, so the shipped form left that arc unannotated. The meaning is unchanged, since ``&`` binds tighter
than ``|``.

RC-branch trees
---------------

The trees follow the reference document (Modeling Input Slew and Output Load Dependent Input Pin Capacitance
of a CMOS Gate using RC-Branch Trees, Abstract) as the architecture adapts it to this kit. For each input pin,
state, edge, grid slew and grid load a tree holds a pin capacitor C0a up to the delay-threshold crossing and
C0b after it, and one branch R in series with Cb on both sides of the crossing. ``recap/trees.py`` writes the
playback subcircuit, whose pin capacitor is switched by a 1 fF copy and a B source at the threshold, as the
stage study's two-piece load is.

Under an ideal ramp each element's charge in each window has a closed form, so the fit is arithmetic and one
bisection (``recap/tree_fit.py``):

* the time constant R·Cb of each state, edge and load makes the branch's half-time, averaged over the load's
  slews, equal to the measured half-times averaged, each in its own tail window;
* Cb then comes from Q3, C0a from Q1 and C0b from Q2 at each grid point exactly;
* the state with the greatest Q1 + Q2 + Q3 is kept at each grid point, and its state and edge index are
  recorded;
* a negative element, or a tail charge of zero or less that leaves R undefined, makes the pin and edge a miss.
  It is left out of the written trees and listed with its values.

A pin whose tables are pin-level takes its greatest held state at the middle load, and its trees are indexed
by slew alone. ``recap lib`` writes ``build/trees/recap_asap7_seq_R_TT_trees.json`` and a subcircuit file per
cell beside it. ``recap trees`` compares the committed copy, written to five significant digits, with each fresh
build, and ``make lib`` runs it.

The reference's slew-independent linear tree (a pin capacitor and one or two branches for each pin, edge and
load) is fitted to the same charges by least squares as a study, and the report gives its worst error per pin.

Trees against direct runs and in a stage
----------------------------------------

Two signoff benches judge the written trees, each with binding rows in ``signoff/recap.toml``.

* tree_pin drives each written tree and its real pin with the same ideal ramp at the rx bench's off-grid
  points, every cell of the library in one bench on the kit's netlist, which the bench prepares for BSIM-CMG
  through OSDI as the paths bench does. Each tree's elements are interpolated linearly in slew and load, and the
  real pin runs in the state that the tree records at the nearest grid point. The bench builds that state
  from its key with its own model of the cell (``recap/bench/histories.py``), never from the characteriser.
  Q1, Q2 and Q3 over the swing are held to 5% or 0.02 fF, and the tail's half-time to 5% or 1 ps. Both sides
  run at the characteriser's 5 ps ceiling, with the characteriser's breakpoints, because the tail's times are
  read between time points.
* tree_stage drives the clock pin of each cell from the kit's INVx1, or the cell's first input with a written
  tree where the clock pin has none, and four DFFHQNx2 clock pins from ICGx2's GCLK, through a 150 ohm,
  0.3 fF net with 3 ohm taps that no fit used, at three driver slews off the grid.
  The trees and the two-piece load are looked up at the receiver slew of their own run, in rounds until it
  moves by under 0.1 ps. The receiver's 50% delay through the trees must lie within 1% of the real pins and
  its 10 to 90% slew within 3%.

A tree that misses a bench is listed by ``recap trees --leave-out`` in
``liberty/recap_asap7_seq_R_TT_trees_left_out.json`` with that bench's measured error. The next build leaves it
out, and the benches excuse it by that list alone. A fit miss is excused by name in the bench's command. Each
bench fails when it has no written tree to judge.

The first signoff run of the trees, on the build committed at 36e16ae, judged 28 pins and edges. Q1, Q2 and Q3
held on all but one point of them, at 0.11 to 1.05 of the bound. The half-time did not:

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - tree_pin worst_ratio, per cell
     - 4.64 (ICGx2), 6.17 (DFFHQNx2), 6.60 (DFFLQNx1), 7.35 (DHLx1), 7.55 (SDFHx1), 7.64 (DFFASRHQNx1)
   * - points beyond the bound on the half-time
     - 92 of 126
   * - tree_stage worst delay
     - 1.78% (INVx1 into SDFHx1 CLK, rising, driver at 6.85 ps)
   * - tree_stage worst slew
     - 6.68% slow (ICGx2 into four DFFHQNx2 CLK, falling, driver at 6.85 ps)
   * - the two-piece load in the same cases
     - delay within 0.3%, slew up to 5.5% fast
   * - the lumped capacitance in the same cases
     - delay 3.0 to 9.4% late

A real pin's half-time moves with slew far more than one time constant a load allows. DFFLQNx1 CLK falling
gave 8.8 ps at 54.8 ps and 7.9 fF, and 0.75 ps at 219.2 ps and 0.99 fF. Only SDFHx1 D falling passed tree_pin
(0.95), so the written trees hold that pin and edge alone, and the trees left out stand on
``signoff/pending`` by cell and pin with their errors. On the build committed at 3166919, which leaves them
out, the benches judge SDFHx1 D falling:

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - tree_pin worst_ratio
     - 0.952, the half-time at 219.2 ps and 5.76 fF (tree 5.25 ps, pin 6.21 ps)
   * - tree_stage, INVx1 into SDFHx1 D, falling, trees
     - delay within 0.17%, slew within 1.41%
   * - the same, two-piece load
     - delay within 0.22%, slew within 2.89%
   * - the same, lumped capacitance
     - delay 4.5 to 5.8% late
   * - the same, the planted kilo-ohm branch
     - delay 4.65% off at the 6.85 ps driver slew, against 0.17% with the committed trees

The planted fault writes each branch resistor in kilo-ohm, where the playback reads ohm, and its build first
shows the move on that case (``tests/faults/tree_moves.py``) before tree_stage's delay row must fail.

We measured two variants with a changed copy of the fit, on the same build and benches, and took neither.

* A time constant of each grid point's own. tree_pin's worst ratio came to 1.6 to 2.8 on five cells and 7.15 on
  DFFLQNx1, and tree_stage to 2.91% in delay and 6.28% in slew. The closed forms assume the real pin's tail
  window, while a branch in playback runs until its own current falls below 1% of its own peak. Where that
  window is shorter than twice the time constant the tree misses its own half-time even at its grid point, on
  34 of 692 points.
* No branch, with the tail charge given to C0b. Delay held within 1% on every stage case but INVx1 into ICGx2
  CLK (1.44%), and the receiver slew came out 7.4 to 16.1% off on every case.

The tree as specified therefore cannot reach its bounds on this kit. A model that follows the half-time over
slew, or a tail window that the fit and the playback share, is a change of the specification's model.
