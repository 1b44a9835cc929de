Measurement method
==================

Recap measures the charge that an input pin draws while an ideal ramp moves it, and turns each charge into a
capacitance. This note describes the method as built for ICGx2 and DFFHQNx2. The design it follows is the
project's architecture, sections Measurement method and Running ngspice.

Stimulus
--------

The measured pin is driven by a piecewise-linear source through a zero-volt sense source. Each edge is a
straight ramp between the rails whose duration is the slew times ``slew_derate_from_library``, divided by the
span between the two slew thresholds. With the shipped header (10% and 90%, derate 1) a 40 ps slew is a 50 ps
ramp. Each ramp is written as twenty equal segments, so ngspice takes at least twenty steps across it.

Every output carries one ideal capacitor of the grid load. The other inputs follow the side state's
initialising sequence, a shortest list of single-input changes from power-up found on the cell's own ``ff``,
``latch`` or ``statetable`` description. The stored state is set by that sequence and never by ``.ic``, and
every transient starts with ``uic``. A sequence step waits 200 ps plus 8 ps for each fF of load, so that an
output switched during the sequence has settled before the measured edge.

One transient holds the measured edge and the edge back. The gap after each edge is sized from the nominal
run of that state: the time from the input's delay-threshold crossing to the output passing 90% of its swing,
scaled with load above the nominal load, plus 60 ps.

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
ramp is not part of any figure.

Side states
-----------

For each input pin we enumerate every reachable combination of the other inputs and the stored values, with
the pin starting low and starting high. A fall-first state is dropped when its edge already appears as the
edge back of a rise-first state. The cell's function predicts each output's response on both edges, and each
ngspice run must agree with it, with every output within 10% of a rail before and after each edge. A run that
disagrees stops the build.

The nominal point is the middle slew and middle load of the cell's delay tables. There each state runs once.

* For each timing group on the shipped cell and each output edge, the switching states that its type and
  ``when`` allow run at the four table corners. The slowest at the nominal point, and any other that is
  slower at a corner, run on the whole grid.
* The greatest and the least held state are the transients whose two edges are both held, ranked by the sum
  of their two capacitances. Both run on the slew axis at the middle load, and the greatest also runs once at
  the greatest load. A held state that moves by more than the bound there stops the build.

Refinement
----------

After the base runs we simulate the midpoint of every slew interval of the held states, and the midpoint of
every diagonal interval of each whole-grid state. Where linear interpolation misses a probe by more than half
the bound (2.5% or 0.01 fF), the midpoint joins the axis. An axis gains at most four points and never holds
more than eleven. The new row and column then run for every whole-grid state and every held state.

Liberty figures
---------------

* ``rise_capacitance_range`` and ``fall_capacitance_range`` hold the least and greatest pin capacitance of
  that edge over every state and every point on the pin's axes.
* ``rise_capacitance`` and ``fall_capacitance`` are the greatest value of the range, and ``capacitance`` the
  greater of the two.
* The pin-level ``receiver_capacitance`` group holds ``receiver_capacitance1`` and ``2`` of the greatest held
  state, indexed by ``input_net_transition`` on the pin's slew axis.

Values carry five significant digits. A sidecar next to each cell's file records the state, slew and load of
every scalar and range end, and the state of each receiver table, so that the rx bench can run exactly that
point.

The Miller part
---------------

The Miller part of a switching state at a grid point is its pin capacitance minus that of the greatest held
state of the same pin and edge at the same slew. The greatest held state is the one whose tables the library
writes, so the Miller part is exactly what the lumped pin-level table leaves out. Held states are measured at
the middle load, and the load check shows that their capacitance does not depend on load. The rows are written
to ``build/char/miller.csv``.

Timing groups, when they are written, carry load-indexed receiver tables for every input edge that switches
their own output, so that no group relies on a sibling's tables. A cell that would pass 50 KB then splits its
groups over several files that the merge joins.

Counts and limits
-----------------

``recap plan`` computes each cell's transient counts from the enumerated states and the shipped timing groups
before any run. Each stage stops with an error naming the count when it would pass its planned count or the
library limit (nominal 150, grid 1,200, held 250, 1-D pins 120, refinement 400). A transient stops with an error
past 40,000 accepted time points. CI characterises every cell of the library afresh, with no fixed subset.

Sessions
--------

One ngspice batch process runs up to eight points of one cell, pin and state through ``alterparam``,
``reset``, ``tran`` and ``destroy all``, with ``set num_threads=1``, in the worker's run folder under
``build/runs``. It saves the sense current and the outputs only. ngspice's default trapezoidal integration is
used, because Gear integration stopped with ``Timestep too small`` on DFFHQNx2 during an initialising
sequence. Results are cached under ``build/cache`` by the SHA-256 of the deck, the prepared netlist, the model
file, the OSDI file and the ngspice version. Any error text, failed measure, missing value or non-zero exit
stops the build and names the deck.

A cache entry is checked before it is used. One that cannot be read, is not JSON, or does not hold the
session's points, edges, figures and predicted output behaviour is treated as a miss. The build prints a
warning that names the file, runs the session again and replaces the entry, so a damaged entry never serves
as a value. ``tests/test_spice.py`` damages an entry by cutting it short, by replacing it with text that is not
JSON and by reversing its edges, and checks each way of refusal on its own.

The worker processes of the characteriser and of the rx bench ask the kernel, when they start, to end them
when the build process dies. A build ended by SIGKILL, a CI time-out or an out-of-memory kill therefore leaves
no worker behind. An ngspice run that a worker had started may finish on its own, bounded by its time-point
limit. ``tests/test_pool.py`` kills a build whose workers are running ngspice and polls until they are gone.
