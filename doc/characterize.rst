Characterisation
================

The on12 Liberty is written by our own characteriser, ``characterize/``, from
ngspice runs on the very netlist that signoff simulates: the one that
``signoff extract signoff/on12.toml CELL`` writes to ``build/extracted/``. The
kit's combined models are loaded with ``.lib`` at the corner's process, and
every corner of the locked limits gets its own file, ``lib/on12_CORNER.lib``.
signoff takes each corner's time per vector from that corner's tables, so no
cell needs a ``step_ns``.

Each cell and corner is one ngspice process in a run folder of its own, with
one thread. It runs every pilot's start, every pilot, every grid and then the
leakage points, so the models (about 4 s of each run) load once. A pool of workers, one per
core that the process may use, shares the cell and corner pairs. The cell
card says which pins there are, their functions and, for a three-state output,
the condition under which it floats.

Arcs and side states
--------------------

The arcs come from the card's functions. For each output and input, every
state of the other inputs under which the input changes the output gives two
transients, one with the input rising and one with it falling. Each starts
from the DC operating point of the state before its edge, because a weak
inner node creeps toward its level for many delays and an edge taken straight
after the last one reads fast. In on12_gdimux2_1 the weak 1 of N after S
rises (A0 low, A1 high) takes about 1000 delays to settle, and the S to X fall
taken 10 delays after S rose is a fifth shorter than from the DC point at
tt_025C_0v50. The datasheet gives that delay against the time S was held.
signoff's arcs check wants the slowest start that an arc's ``when`` allows,
and the DC point is that start. A three-state output adds
enable and disable arcs from each pin of its ``three_state`` condition. Every
side state is simulated at every grid point, and each point of a table takes
the side state with the longest delay, so a table is the slowest state that
its arc allows. Equal delays go to the first state in name order, so the pick
does not depend on the order of the runs.

Windows
-------

A slow arc can take a thousand times longer than the inverter, and one arc's
speed moves by orders of magnitude between corners, so no window is scaled
from another cell or corner. Every transient is first run as a pilot at the
largest load, with an input ramp of 1% of the window. The pilot starts at the
time that the output's own path takes to carry the largest load to VDD/2:

.. math::

   W_0 = \frac{C_{max} \, V_{DD} / 2}{I_{on}}

where I\ :sub:`on` is the current that the cell drives into its output when
the output is held at VDD/2 by the clamp, in the input state after the edge.
It is a DC operating point at the corner, taken in the same ngspice run. The
rise and the fall of one side state start from the slower of the two, because
an edge whose output stage is strong can still wait on a slow inner node (the
weak 0 of on12_gdimux2_1's N at ss_n40C_0v50 is one). A path that drives no
current toward its edge, or the wrong way, is an error. The window is then
doubled until the output ends its segment within 1% of VDD of the level that
it settles at, so that all of the edge's energy falls in the window, at most
12 times. That level is a DC point of the state after the edge, and it must
lie within 10% of the rail. The library's cells hold it within 0.3 mV of the rail
at every corner in the run of ``make lib`` that wrote the committed Liberty,
but the test netlist ``ts_buf`` sits 15 mV off its rail at fs_100C_0v50,
which a window judged against the rail itself could never reach. A disable
edge needs only to leave its driven rail by 10%. A pilot that still has not settled is an error that
names the arc and corner, and no Liberty is written. The window found is
written into the card under ``[window."A>Y"]`` in ns, and ``make views``
copies it back to ``cells/``.

The start is close to the 50% delay at the largest load, so a pilot settles at
its first or second doubling. For on12_inv_1, in the run of ``make lib`` that
wrote the committed Liberty, the start was 140 us at
sf_n40C_0v50 against a slowest 50% delay of 133 us, and 26.0 ns at
fs_100C_0v50 against 29.4 ns. A resistor of 650 Mohm into the largest test load of 2 fF
starts at exactly RC, 1.3 us, and reaches 1% of its rail at the third doubling
(``tests/test_characterize.py``).

Tables
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Choice
   * - driver
     - a straight ramp, 0 to 100% in the table's slew divided by 0.6
   * - delay, slew
     - 50% of VDD in to 50% out; 20% to 80% of the output
   * - loads
     - 0.5, 1.2, 3, 7 and 16 fF at every corner
   * - slews
     - 0.05, 0.15, 0.4, 0.8 and 1.6 times the pilot's slowest output
       transition, so each corner's range follows its own speed
   * - grid
     - all 25 points at tt_025C_0v50 and ss_n40C_0v50; the first, middle and
       last slew and load (9 points) at the other five corners
   * - energy
     - charge from VPWR over the edge's segment times VDD, less the leakage
       of the old state until the output's 50% crossing and of the new state
       after it, less the load's charge on a rising output (C\ :sub:`load`
       V\ :sub:`DD` times the output's own swing over the segment)
   * - time step
     - at most a twentieth of the output transition of the edge's own pilot,
       a fortieth of the point's input ramp and a two-hundredth of the
       segment, and then a quarter of the point's own delay (see below)
   * - pin capacitance
     - charge over swing at the fastest slew and the least load, the larger
       of the pin's edges in every side state that switches the output, less
       the pin's steady current (the average over the last quarter of the
       segments before and after, switched at the output's 50% crossing)
   * - leakage
     - a DC operating point for every input state, at gmin 1e-22 S and
       abstol 1e-20 A, with a disabled three-state output held at each rail
       in turn and the larger power reported
   * - units
     - 1 ns, 1 fF, 1 fJ and 1 pW

Transients run at gmin 1e-18 S, abstol 1e-18 A, chgtol 1e-18 C and reltol
1e-4 with trapezoidal integration, and every option is written once in a
deck, because ngspice keeps the first of two values on one line. With Gear integration the first pilot of
on12_inv_1 at fs_n40C_0v50 stopped with "timestep too small" 3 ps into the
run, on the input source's branch, and with trapezoidal integration the same
deck ran and gave delays within 0.05% of Gear's at abstol 1e-17 A.

The delay bound needs the delay, so a grid point runs once at the other
bounds and reads it. Where that step is longer than half the delay, the point
runs again at a quarter of the delay, and once more if the new delay still
asks for it. No step is taken below a hundredth of the first, so that a delay
near zero does not ask for no step at all, and the characteriser refuses a
point whose last step is longer than that allows. The ramp bound matters where
an output waits on a slow inner node. For on12_gdimux2_1's A1 fall at
sf_n40C_0v50, X falls only when NB, rising at about 0.1 V per ms, reaches the
output inverter's threshold, so a small error in NB, such as two steps across
the input ramp leave, moves the crossing by hundreds of microseconds. The delay
bound matters at the largest slews, where the output crosses a few
microseconds after the input on an edge hundreds of microseconds long.
``tests/test_characterize_steps.py`` holds four such points against
transients at reltol 1e-4 and a tenth of the step that the segment and the
pilot's transition allow, and one of them against a run at half the
characteriser's step.

A cell whose inner node settles on femtoampere currents may set its own
solver options in a ``[spice]`` table of its card, with the reason for them:
``options`` replace the library's options of the same name for its
transients, and ``op_reltol`` is the
reltol of its DC operating points, which otherwise run at the library's
``op_reltol`` (1e-4, as the transients). Each operating point sets its reltol
and the transient's is restored after it. on12_gdimux2_1 is the only such
cell. Its weak-0 state at the cold corners converges only from reltol 5e-3 at
gmin 1e-22 S, and its transients' own operating point at sf_n40C_0v50 only
from 1e-3 with gmin stepping left out. The GDI mux study gives the figures.

Three-state outputs and pass inputs
-----------------------------------

Each enable and disable edge is a transient of its own from the DC point of
the state before it. Before an enable, Z is held at the other rail by a strong
clamp while the driver is off, so an enabled output always starts from the far
rail. The clamp is released as the enable pin starts to move, and the delay
runs from the enable's 50% point to Z's. A disable edge turns the driver off
from its driven state with a weak pull towards the other rail, of
conductance C\ :sub:`max` / (2 W) for the largest load C\ :sub:`max` and the
pilot's window W, and the disable delay runs from the enable's 50% point to
Z moving 10% of the swing. A last transient steps Z twice through the clamp
while the driver is off, with a conductance that lets Z settle within a
hundredth of the ramp, and the charge over swing, less the load's and less
the steady leakage at Z's new level, is Z's capacitance. The step keeps the
window short, because at fs_100C the off gate leaks nanoamperes, and a ramped
drive left a quarter of Z's charge in doubt. The clamp is a behavioural
current source whose conductance is exactly zero while it is off, so it adds
nothing to the femtoampere currents of a floating node at ss.

A pass input (A0 and A1 of a transmission-gate mux) is switched only in side
states that pass it to the output, so its capacitance is taken with the path
on and includes the cell's own next stage. The Liberty names the side state
that each of its figures was taken in, in a comment in the pin's group (for
A0, a state with S low). The tests in
``tests/test_characterize_paths.py`` run both paths on netlists of our own
under ``tests/cases/characterize/`` at all seven corners, and compare Z's
capacitance and A0's with a second measurement of their own. Z agrees within
1% at every corner. A0 agrees within 1.2% except at fs_100C, where the off
gate leaks about 5.6 nA from A0 into A1, and A0 reads 5.10 fF rising against
4.80 fF. That case is a listed miss in ``tests/misses.toml``.

Leakage
-------

Off currents at the cold corners are femtoamperes and below, so the leakage
points run at gmin 1e-22 S, far under the 1e-18 S of the transients. At
1e-18 S on12_inv_1 as first drawn, with A low at ss_n40C_0v50, read 2.96e-17 W, and at 1e-19 S
2.42e-17 W, because most of the difference was current through gmin itself
from nodes held at 0.5 V.

Every supply and every hold is booked, and the input sources are not. A
disabled three-state output has no DC path, so left open its level, and the
leakage booked to it, would be wherever the solver lands. In each disabled
state the output is held through the clamp at 0 and then at VDD, the power of
the supplies and of the hold is added up, and the larger of the two is the
state's leakage. An off transmission gate leaks toward its stored bit, so
with the bit at 0 the hold at VDD is the larger and with the bit at 1 the hold
at 0. The test netlist ``ts_buf`` shows this at
tt_025C_0v50, where the difference between its two holds matches the off gate
alone within 2%. The energy of an enable edge takes off the supply's leakage
with Z where its clamp left it.

ngspice reads branch currents in steps of about 2.7e-20 A. A current of
1e-20 A reads 0 or 5.4e-20 A at any gmin, and a repeat at a lower gmin cannot
see that. A point whose current is below 3e-18 A is therefore measured again
on many instances of the cell in parallel, written out one by one because
ngspice ignores ``m`` on a subcircuit, and the sum is divided back. The count
aims at twice 3e-18 A from the last reading, a reading under a hundredth of
the limit counts as that hundredth, and at most three rounds of up to 2,000
instances are run. A point that is still under the limit is an error. The
characteriser prints each point that it measured in parallel.

An operating point whose log shows a gmin or source stepping failure, or a
fall-back to a transient operating point, is refused, and the message names
the cell, the corner and the point (its input state and holds). Each point is
marked in the log so that the message can name it. ngspice runs under
``stdbuf`` with both of its streams line-buffered, because with its output
block-buffered a warning could land in the log ahead of its own point's marker.

The gmin repeat
---------------

At ss_n40C_0v50 the points of the first input state are repeated at gmin
1e-23 S, and the two leakage figures must agree within 1%. The characteriser
prints the comparison, and fails unless a miss stands in ``signoff/pending`` as
``characteriser:leakage_gmin`` (and fails too when that row stands with every
repeat agreeing). For on12_inv_1 with A low the run of ``make lib`` that wrote
the committed Liberty gave 6.722e-17 W at 1e-22 S and 6.744e-17 W at 1e-23 S,
0.32% apart, so the row is gone. The inverter as first drawn gave 2.407e-17 W
and 2.418e-17 W, 0.45% apart, in the run of ``make lib`` before the redraw.

Lowest working supply
---------------------

``characterize.supply`` (``make supply``) finds how far VDD can fall before a
cell stops working, at each of the seven corners. One ngspice process per cell
and corner steps VDD down from 0.5 V in 10 mV steps with ``alterparam`` and
``reset``, to a floor of 50 mV. A cell still working at the floor is an error,
because the search would then have no figure.

At each supply the inputs walk every input state in Gray order and back again,
one slot per state, so that each step between neighbouring states is taken in
both directions. Every output carries 3 fF, the middle load of the tables. The
largest 50% delay of the walk's output edges is the delay at that supply, and
the cell works while every output is within 10% of its rail 20 delays after
each edge. A disabled three-state output is not judged, and the edge that
enables it is not timed. When an output has not crossed half its swing by the
end of its slot, or 20 delays do not fit in a slot, the slot doubles, at most
four times at one supply. An output that still has not crossed fails the
supply and ends the run. A supply below 0.5 V whose operating point needs gmin
or source stepping or a transient operating point also fails, because its
figures cannot be trusted, and the message says so. At 0.5 V the same is an
error.

The first slot is the cell's largest pilot window at the corner, and the first
ramp a fiftieth of it. Below that, each supply's ramp is the delay at the
supply above and its slot 30 of those delays, so the edges keep the shape of a
chain of like cells as the cell slows down. The cell's figure at a corner is
the supply above the first one that fails, and a lower supply that works again
is not counted. A cell that fails at 0.5 V is reported as failing there. The
datasheet publishes the highest of the seven figures with its corner.

The same run traces on12_inv_1's DC transfer curve at every supply, as a
second method. The curve works while its greatest gain is above 1 and both
ends lie within 10% of the rails. It runs at reltol 1e-3, because at the
transients' 1e-4 some of its points at ss_n40C fell back to gmin stepping and a
transient operating point, and every output starts from a nodeset at its
level in the first input state, without which the first point at ss_n40C and
0.16 V needed gmin stepping. A test holds the two methods within 20 mV at
every corner.

Kit cells
---------

The datasheet compares each on12 cell with its sky130_fd_sc_hd counterpart at
0.5 V, so the kit's cells go through the same characteriser with the same
settings file: the same grid, thresholds, pilot starts and leakage points.
``make kit`` extracts each kit cell with ``signoff extract``, writes a card for
it (``characterize/kit.py``), and characterises it at tt_025C_0v50 and
ss_n40C_0v50. The pairs are listed in ``benches/kit/counterparts.toml``.

The kit's devices are much weaker at 0.5 V. The pilot of
sky130_fd_sc_hd__inv_1 at ss_n40C_0v50 starts at 10.1 ms and settles at its
second doubling in ``make kit``, and a larger kit cell may not settle within
12 doublings at all. For kit cells the characteriser is therefore run with
``--unswitched FILE``. A cell and corner whose pilot does not settle is then
written to FILE with its arc, the doublings and the last window tried, and
left out of that corner's Liberty, while the run goes on. The same holds for a
kit cell whose operating point needs gmin or source stepping or a transient
operating point, as sky130_fd_sc_hd__mux2_1's pilot start did at ss_n40C_0v50
in ``make kit``, and the record then holds the log's line. Without the option
either case is an error, as above, and our own cells never take it.

Both cells of a pair then run through the FO4 bench (``characterize/fo4.py``)
along each of the pair's paths, in one ngspice process a path and corner. A
path is a related input and an output, written as the characteriser names its
pilot families (``A>Y``, ``A0>X``). Its window is the pilot window of that
family at that corner, from ``build/cards/CELL/card.toml`` for our cells and
``build/kit/windows/CELL/card.toml`` for the kit's, and a missing window stops
the bench with the family named. The cell under test drives four copies of
itself, and is driven by a copy that drives four, behind a shaping stage that
gives the driver a chain's edge. Every copy's related input is driven by the
output before it. Each half cycle lasts four pilot windows of the cell.

The other inputs are held at a side state in which the output follows the
related input. The side states come from the card's function, as the
characteriser's arcs do, and the bench takes the one with the fewest inputs
high. A tie goes to the first in counting order, with the inputs sorted by
name and the first taken as the most significant bit. For a mux with
X = (A0&!S)|(A1&S) this gives the following.

.. list-table::
   :header-rows: 1

   * - path
     - side state
     - sense
   * - A0>X
     - A1 = 0, S = 0
     - non-inverting
   * - S>X
     - A0 = 0, A1 = 1
     - non-inverting
   * - A>Y of an inverter
     - none
     - inverting

A path on which the output never follows the input, such as B in
Y = (A&B)|(A&!B), is refused. The output always rises first, so the input
of an inverting path falls first and that of a non-inverting path rises
first, and each delay is measured from the input edge that caused it.

The energy a cycle is the charge of the cell's own supply over a rise and a
fall times VDD, less the steady current at the end of each half. A side input
of the cell under test that is held high sits on that same supply. The charge
that a pass input carries in from its side level (A1 of a transmission-gate
mux along S, for example) is therefore counted as the cell's energy, although
the Liberty tables leave it to the input's driver.

``build/kit/comparison.rst`` and ``build/kit/comparison.toml`` give our
figure, the kit's and the ratio of ours to the kit's, each with the run that
made it. Area and leakage are figures of the cell. Leakage is the average over
the input states. The FO4 delay of each edge and their mean, the energy a
cycle and the leakage energy per FO4 delay are given for each path, and the
leakage energy per FO4 delay is the average leakage power times the path's
mean FO4 delay. Where the kit cell did not switch, its delay, energy and
leakage at that corner read "does not switch within 12 doublings (last window
X ns)" and the ratio is left out.

Each pair in ``benches/kit/counterparts.toml`` gives the kit cell's outputs,
which go into its card, and its paths. A made pair must have both, and its
paths are checked on our card and on the kit cell's outputs. A pair that is
not made yet may have them too, and its paths are then checked on the
outputs alone, so that the pair needs only ``made = true`` once its cell is
in ``cells/``.

.. list-table::
   :header-rows: 1

   * - on12 cell
     - kit cell
     - outputs
     - paths
   * - on12_inv_1
     - sky130_fd_sc_hd__inv_1
     - Y = !A
     - A>Y
   * - on12_mux2_1, on12_gdimux2_1
     - sky130_fd_sc_hd__mux2_1
     - X = (A0&!S)|(A1&S)
     - A0>X, S>X
   * - on12_buf_2
     - sky130_fd_sc_hd__buf_2
     - X = A
     - A>X

The mux paths are tested end to end on the transmission-gate mux of the
characteriser's tests against sky130_fd_sc_hd__mux2_1 at tt_025C_0v50, with
windows and tables from a characteriser run of the test's own. Along both
paths each delay lies within 30% of the tables' at four times the related
pin's capacitance, and the energy within 10% where no side input charges the
cell. Each edge of the kit's mux, and of ours along S, lies nearer its own
table edge than the other. Along A0 of our mux it does not, and that test is
a listed miss. A0 is a pass input, so the internal node of each load charges
through its transmission gate after A0 has crossed. The chain's output edges
are then faster, and its delays slower, than a lumped load of four times A0's
capacitance gives in the tables.

``make fo4-supply`` runs the inverters' chains at tt_025C_0v50 from 0.5 V down to
0.2 V in 25 mV steps, in one ngspice process that steps the supply with
``alterparam`` and ``reset``. Each chain starts from the window that switched
at the supply before, doubled at most 12 times until its output ends both
halves within 10% of its rails. At 0.5 V it starts from the pilot window as
the FO4 bench does, and the tests hold its delays to the bench's within 3%.
The sweep writes ``build/kit/fo4_supply.csv`` and a plot,
``build/kit/fo4_supply.png``.

Running it
----------

``make lib`` extracts every cell with an output, runs the characteriser on all
seven corners and writes ``build/lib/``, and ``make verilog`` then takes each
Verilog model's specify delays from the middle entry of the typical tables.
In the CI run that closed the gate-length redraw, pinned to two cores
(``taskset -c 0,1``), the extraction, Liberty and Verilog of on12_inv_1 took
50 s together.
