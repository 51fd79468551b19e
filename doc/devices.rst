Device table
============

At 0.5 V every on12 device works near or below threshold, where the drain
current follows the threshold voltage exponentially. The width scales the on
and off current together and leaves their ratio alone, but the gate length
moves the threshold, so at this supply the length is the knob that sets a
cell's on/off ratio. From 0.15 to 0.20 um at tt_025C_0v50, for example, the
pfet_01v8 gives up a factor of 8 in on current (46.8 to 5.88 nA/um) and a
factor of 180 in off current (8.42 to 0.0467 pA/um).

The tables below give the on and off current per um of width of the three
devices that the library uses, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt, at
eight lengths from 0.15 to 0.5 um and at the seven locked corners, and the
gate capacitance per um at tt_025C_0v50. The cells' lengths are chosen from
them.

What the table shows
--------------------

The pfet_01v8 gains on/off ratio with length up to about 0.25 um. Past that
its off current stops falling, because it reaches the reverse current of the
drawn drain junction: about 0.0007 pA/um at tt_025C_0v50, 1.6 to 1.7 pA/um at
the 100 C corners and 2e-8 pA/um at the -40 C corners. The on current keeps
falling, so the ratio drops again. The ratio peaks at 0.25 um at tt, ss, ff
and sf_n40C, at 0.2 um at sf_100C_0v50 and at 0.35 um at the two fs corners.
One deck with the drain area and perimeter cut to 0.01 read 0.00002 pA/um off
at L = 0.5 um at tt_025C_0v50, against 0.00069 pA/um with the drawn junction,
so the junction is nearly all of the floor.

The nfet_01v8_lvt goes the other way. Its on current falls from 0.15 to 0.17 um and then rises, to 282 nA/um at
0.35 um at tt_025C_0v50 against 139 nA/um at 0.15 um, while its off current
stays between 0.24 and 0.53 pA/um. The models give short lvt gates a higher
threshold (a reverse short-channel effect). At every corner the nfet's ratio
is two to four times higher at 0.25 um than at 0.15 um, and it changes by less
than 30% beyond.

The pfet_01v8_hvt leaks 4,600 times less than the pfet_01v8 at 0.15 um at
tt_025C_0v50 (0.00182 against 8.42 pA/um) and drives 26 times less (1.82
against 46.8 nA/um). Its off current is within a factor of three of the
junction floor already at the shortest length, so its ratio is best at 0.15 um
at tt and falls with length. At ss_n40C_0v50 and sf_n40C_0v50 every hvt off
current is within 20% of the floor.

Length rule
-----------

Every cell follows this rule for its gate lengths. The widths then follow
from the drive that the cell needs.

.. list-table::
   :header-rows: 1
   :widths: 20 18 8 54

   * - Role
     - Device
     - L (um)
     - Reason
   * - logic pull-down
     - nfet_01v8_lvt
     - 0.35
     - Twice the on current of 0.15 um at tt_025C_0v50 (282 against
       139 nA/um) and eight times at ss_n40C_0v50 (22.4 against 2.85), with
       a third of the off current at ff_100C_0v50 (48.7 against 135 pA/um).
       The gate costs 1.53 against 0.876 fF/um.
   * - logic pull-up
     - pfet_01v8
     - 0.18
     - At 0.15 um it leaks 8.42 pA/um at tt and 4,980 pA/um at ff_100C.
       0.18 um cuts that 22 and 8.5 times for a quarter of the drive. Every
       inverter candidate with a 0.20 um pull-up missed the delay aim below.
   * - transmission gate, n
     - nfet_01v8_lvt
     - 0.35
     - As the pull-down.
   * - transmission gate, p
     - pfet_01v8
     - 0.18 or longer
     - As the pull-up. A cell whose off gate sets a floating node (the read
       port) may go longer in its own study, because there the off current
       counts for more than the drive. At 0.20 um the off current at ff_100C
       is 90.5 against 584 pA/um.
   * - GDI stage, p
     - pfet_01v8
     - 0.16
     - The weak 0 of on12_gdimux2_1 passes through it with its own drain as
       the source, and at sf_n40C_0v50 that arc is the library's slowest. At
       0.18 um it ran past the characteriser's last pilot window, and 0.16 um
       drives 2.6 times more there (0.11 against 0.0415 nA/um). GDI mux
       study, Choice.
   * - GDI stage, n
     - nfet_01v8_lvt
     - 0.35
     - As the pull-down.
   * - steered restoring stage, branch pull-up
     - pfet_01v8
     - 0.16
     - At 0.15 um its off current at fs_100C_0v50 lifts the threshold with S
       high to the weak 1, and at 0.17 um the weak 0 arc at sf_n40C_0v50
       slows toward the pilot's last window. GDI mux study, Choice.
   * - steered restoring stage, weak pair
     - nfet_01v8, pfet_01v8
     - 0.5, 0.35
     - Weak on purpose, so that the branches enabled by S set the threshold.
   * - precharge
     - pfet_01v8_hvt
     - 0.15
     - Its off current is already within a factor of three of the junction
       floor at 0.15 um, so a longer gate saves little leakage and loses
       drive (274 against 63.6 nA/um at ff_100C at 0.18 um). Its width sets
       the restore time.

Note that 0.18 um is a bin edge of the models (Model bins, below). ngspice
takes the upper bin there, and so do the characteriser and signoff, which
load the same models, so the cells' Liberty and their sign-off runs agree
with the figures here.

Inverter candidates
-------------------

on12_inv_1 was redrawn to the rule. Eight sizings of it were drawn by its own
generator, extracted with ``signoff extract``, characterised at tt_025C_0v50,
ss_n40C_0v50 and ff_100C_0v50 by our characteriser, and run through two
benches of ``benches/inverters/study.py`` (``make inverters``). The FO4 bench
is a chain of copies of the cell that each drive four others: a shaping
stage, a driver, the cell under test and its loads. The delay runs from the
cell's input at 50% to its output at 50%, and the energy a cycle is the
charge of the cell's own supply over one rise and one fall times VDD, less
the steady current. The DC bench gives the output with the input at each
rail at all seven corners. sky130_fd_sc_hd__inv_1 runs through the same
characteriser and FO4 bench.

inv_l15 is the inverter as first drawn, and the aims are ratios to it:

.. list-table::
   :header-rows: 1

   * - Aim
     - Limit
   * - average leakage at tt_025C_0v50 and at ff_100C_0v50
     - 0.2 each, at most
   * - FO4 delay at tt_025C_0v50, mean of rise and fall
     - 3, at most
   * - energy a cycle at tt_025C_0v50
     - 1.5, at most
   * - output levels at every locked corner
     - within 10% of the rails

The pick takes the candidate with the fewest missed aims, then the fewest
sites, then the lowest mean of its two leakage ratios. All eight fit three
sites. inv_n35_p18w (nfet_01v8_lvt 0.42/0.35, pfet_01v8 1.5/0.18) meets
every aim with the least leakage, and on12_inv_1 is now drawn to it. Against
the first drawing it leaks 23 times less at tt_025C_0v50 and 12 times less at
ff_100C_0v50, for 2.25 times the FO4 delay and 1.35 times the energy. Its low
output at fs_100C_0v50, which was 15.2 mV, is now 0.15 mV. Against
sky130_fd_sc_hd__inv_1 it still leaks 14 times more at tt, and it is 7 times
faster there and about 140 times faster at ss_n40C_0v50.

The tables below are the file ``doc/inverter_candidates.rst``, which
``make inverters`` writes and signoff's rebuilt check holds equal to a fresh
run. Leakage is the Liberty average of the two input states, in pW.

.. include:: inverter_candidates.rst

The FO4 figures are checked against the characteriser's own tables in
``tests/test_inverters.py``, at four times the cell's input capacitance and
the slews at which the chain repeats itself. Energy agrees within 1%, and the
delays within about a fifth, because the chain's edges at 0.5 V are not the
characteriser's ramps. That is close enough to catch a factor of 2 but not a
swap of the rise and fall figures, which is a listed miss.

Measurement
-----------

``benches/devices/table.py`` writes one ngspice deck per corner. Each device
and length has its own instance of W = 1 um in one finger, with drain and
source drawn as in our hand-written netlists (ad = as = 0.28 um2, pd = ps =
2.56 um). Without them the models put a floor of 1.0e-14 A under every off
current at ss_n40C_0v50, which hides the cold figures (pfet_01v8_hvt at
0.15 um read 1.00e-14 A without them and 1.9e-20 A with them). Source and body sit on
the device's rail, VGND for the nfet and VPWR for the pfets. The on point
takes gate and drain to the other rail (\|Vgs\| = \|Vds\| = VDD), and the off
point takes only the drain there (Vgs = 0). The current is read in the drain's
source, in the sense in which the device conducts, and divided by the width.

Each point is a DC operating point of its own, at the characteriser's leakage
settings (gmin 1e-22 S, abstol 1e-20 A), taken with every other instance idle
at zero bias, so the log names the point if the solver struggles. The decks
use ngspice's KLU solver, because SPARSE reorders the matrix at every
operating point, about 6 s with 2,000 instances. On the deck of ss_n40C_0v50
both solvers gave the same pfet currents, and nfet off currents the same or
one step of 8.7e-19 A (0.4%) apart.

A current under 3e-18 A is at the solver's resolution, as
Characterisation, Leakage describes. It is measured again in a second run of
the corner, on instances written out one by one in parallel on the same
drain, and the sum is divided back. The count follows the characteriser's
rule (twice 3e-18 A from the last reading, at most 2,000 instances and three
rounds), and the "off instances" column gives it. The long pfets and the
hvt at the -40 C corners take up to 200 instances, for currents down to
1.6e-20 A/um.

The bench stops with an error, and writes no table, in these cases:

* a length outside the rule table's l_min to l_max for its device, checked
  before anything is simulated;
* ngspice's "could not find a valid modelname", reported with the device and
  length of the instance that it names;
* a gmin or source stepping failure, or a fall-back to a transient operating
  point, reported with the point;
* a printed figure that is not a number;
* a current against the device's sense, or an off current not below the on
  current;
* a current still under 3e-18 A after the last parallel round.

Model bins
----------

The kit's models are binned in length, and 0.18, 0.25 and 0.5 um are bin
edges. At an edge ngspice takes the bin above. The bins meet at
tt_025C_0v50, but not at the other corners. A run of the bench at 0.17999
and 0.18 um gave these figures:

=====================  =============  ================  ===========  ==========
device                 corner         figure            L 0.17999    L 0.18
=====================  =============  ================  ===========  ==========
pfet_01v8              tt_025C_0v50   off (pA/um)       0.39         0.389
pfet_01v8              ff_100C_0v50   off (pA/um)       430          584
pfet_01v8              ss_n40C_0v50   on (nA/um)        0.114        0.103
pfet_01v8_hvt          ss_n40C_0v50   on (nA/um)        0.00123      0.000314
nfet_01v8_lvt          ff_100C_0v50   on (nA/um)        1150         1010
=====================  =============  ================  ===========  ==========

A length on an edge therefore carries the upper bin's corner shifts, and
a step in a row of the tables below (the hvt on current at ss_n40C_0v50
between 0.17 and 0.18 um) can be the bin and not the device.

Gate capacitance
----------------

A second deck, one ngspice run at tt_025C_0v50, ramps the gate of every
instance from 0 to VDD in 10 ns with source, drain and body on the device's
rail, and integrates the gate source's current over 20 ns. The charge over
VDD, per um of width, is the gate capacitance in the last table. It is the
average over the swing with the drain held, so it leaves out the Miller
charge that a switching drain adds in a cell. A ramp of 100 ns gave the same
three figures at 0.15, 0.25 and 0.5 um.

Tables
------

These tables were written from a ``make devices`` run. On and off current are
per um of width at VDD 0.5 V, and "off instances" is the count that the off
current was measured on.

.. tables begin

.. Generated by benches/devices/table.py (make devices), which writes build/devices/tables.rst.

tt_025C_0v50
~~~~~~~~~~~~

=============  ======  ==========  ===========  ======  =============
device         L (um)  on (nA/um)  off (pA/um)  on/off  off instances
=============  ======  ==========  ===========  ======  =============
nfet_01v8_lvt  0.15    139         0.526        2.64e5  1
nfet_01v8_lvt  0.16    125         0.438        2.86e5  1
nfet_01v8_lvt  0.17    121         0.397        3.03e5  1
nfet_01v8_lvt  0.18    122         0.383        3.18e5  1
nfet_01v8_lvt  0.2     144         0.343        4.21e5  1
nfet_01v8_lvt  0.25    170         0.247        6.9e5   1
nfet_01v8_lvt  0.35    282         0.395        7.14e5  1
nfet_01v8_lvt  0.5     318         0.444        7.17e5  1
pfet_01v8      0.15    46.8        8.42         5.57e3  1
pfet_01v8      0.16    27.2        2.62         1.03e4  1
pfet_01v8      0.17    17.2        0.946        1.82e4  1
pfet_01v8      0.18    11.7        0.389        3.01e4  1
pfet_01v8      0.2     5.88        0.0467       1.26e5  1
pfet_01v8      0.25    1.81        0.00228      7.92e5  1
pfet_01v8      0.35    0.222       0.000776     2.86e5  1
pfet_01v8      0.5     0.0498      0.000693     7.18e4  1
pfet_01v8_hvt  0.15    1.82        0.00182      1e6     1
pfet_01v8_hvt  0.16    1.19        0.00132      8.98e5  1
pfet_01v8_hvt  0.17    0.91        0.00112      8.1e5   1
pfet_01v8_hvt  0.18    0.823       0.00105      7.85e5  1
pfet_01v8_hvt  0.2     0.306       0.000834     3.67e5  1
pfet_01v8_hvt  0.25    0.0438      0.000718     6.09e4  1
pfet_01v8_hvt  0.35    0.00618     0.000683     9.05e3  1
pfet_01v8_hvt  0.5     0.002       0.00068      2.95e3  1
=============  ======  ==========  ===========  ======  =============

ss_n40C_0v50
~~~~~~~~~~~~

=============  ======  ==========  ===========  ======  =============
device         L (um)  on (nA/um)  off (pA/um)  on/off  off instances
=============  ======  ==========  ===========  ======  =============
nfet_01v8_lvt  0.15    2.85        0.000234     1.22e7  1
nfet_01v8_lvt  0.16    2.98        0.000229     1.3e7   1
nfet_01v8_lvt  0.17    3.29        0.000239     1.37e7  1
nfet_01v8_lvt  0.18    4.01        0.000233     1.72e7  1
nfet_01v8_lvt  0.2     5.39        0.000219     2.46e7  1
nfet_01v8_lvt  0.25    9.08        0.000212     4.29e7  1
nfet_01v8_lvt  0.35    22.4        0.00045      4.97e7  1
nfet_01v8_lvt  0.5     33.2        0.000618     5.38e7  1
pfet_01v8      0.15    0.405       0.000356     1.14e6  1
pfet_01v8      0.16    0.247       0.00011      2.24e6  1
pfet_01v8      0.17    0.162       4.07e-5      3.99e6  1
pfet_01v8      0.18    0.103       9.91e-6      1.04e7  1
pfet_01v8      0.2     0.0469      1.25e-6      3.76e7  5
pfet_01v8      0.25    0.00711     6.75e-8      1.05e8  89
pfet_01v8      0.35    0.000453    2.31e-8      1.96e7  200
pfet_01v8      0.5     7.57e-5     2.1e-8       3.61e6  200
pfet_01v8_hvt  0.15    0.00055     1.87e-8      2.95e7  200
pfet_01v8_hvt  0.16    0.000563    1.84e-8      3.06e7  200
pfet_01v8_hvt  0.17    0.000708    1.87e-8      3.79e7  200
pfet_01v8_hvt  0.18    0.000314    1.76e-8      1.78e7  200
pfet_01v8_hvt  0.2     0.000103    1.69e-8      6.11e6  200
pfet_01v8_hvt  0.25    1.62e-5     1.62e-8      1e6     200
pfet_01v8_hvt  0.35    1.77e-6     1.59e-8      1.11e5  200
pfet_01v8_hvt  0.5     5.05e-7     1.59e-8      3.17e4  200
=============  ======  ==========  ===========  ======  =============

ff_100C_0v50
~~~~~~~~~~~~

=============  ======  ==========  ===========  ======  =============
device         L (um)  on (nA/um)  off (pA/um)  on/off  off instances
=============  ======  ==========  ===========  ======  =============
nfet_01v8_lvt  0.15    1.85e3      135          1.37e4  1
nfet_01v8_lvt  0.16    1.46e3      97.1         1.5e4   1
nfet_01v8_lvt  0.17    1.25e3      78.2         1.6e4   1
nfet_01v8_lvt  0.18    1.01e3      66.5         1.51e4  1
nfet_01v8_lvt  0.2     1.14e3      59.2         1.93e4  1
nfet_01v8_lvt  0.25    1.14e3      37.1         3.06e4  1
nfet_01v8_lvt  0.35    1.49e3      48.7         3.06e4  1
nfet_01v8_lvt  0.5     1.41e3      47.5         2.97e4  1
pfet_01v8      0.15    1.89e3      4.98e3       380     1
pfet_01v8      0.16    1.09e3      2.09e3       522     1
pfet_01v8      0.17    661         924          715     1
pfet_01v8      0.18    469         584          803     1
pfet_01v8      0.2     201         90.5         2.22e3  1
pfet_01v8      0.25    67.3        4.68         1.44e4  1
pfet_01v8      0.35    13.2        1.79         7.39e3  1
pfet_01v8      0.5     4.22        1.61         2.61e3  1
pfet_01v8_hvt  0.15    274         20.2         1.36e4  1
pfet_01v8_hvt  0.16    146         8.45         1.72e4  1
pfet_01v8_hvt  0.17    92.8        5.09         1.82e4  1
pfet_01v8_hvt  0.18    63.6        4.03         1.58e4  1
pfet_01v8_hvt  0.2     41.1        2.63         1.56e4  1
pfet_01v8_hvt  0.25    9.28        1.91         4.86e3  1
pfet_01v8_hvt  0.35    1.65        1.75         943     1
pfet_01v8_hvt  0.5     0.627       1.74         360     1
=============  ======  ==========  ===========  ======  =============

sf_n40C_0v50
~~~~~~~~~~~~

=============  ======  ==========  ===========  ======  =============
device         L (um)  on (nA/um)  off (pA/um)  on/off  off instances
=============  ======  ==========  ===========  ======  =============
nfet_01v8_lvt  0.15    177         0.0212       8.36e6  1
nfet_01v8_lvt  0.16    145         0.0152       9.54e6  1
nfet_01v8_lvt  0.17    130         0.0123       1.05e7  1
nfet_01v8_lvt  0.18    125         0.011        1.14e7  1
nfet_01v8_lvt  0.2     145         0.00901      1.61e7  1
nfet_01v8_lvt  0.25    157         0.00544      2.89e7  1
nfet_01v8_lvt  0.35    241         0.00835      2.88e7  1
nfet_01v8_lvt  0.5     248         0.00876      2.83e7  1
pfet_01v8      0.15    0.204       0.000111     1.83e6  1
pfet_01v8      0.16    0.11        2.74e-5      4.02e6  1
pfet_01v8      0.17    0.0651      8.41e-6      7.73e6  1
pfet_01v8      0.18    0.0415      3.11e-6      1.33e7  1
pfet_01v8      0.2     0.0135      2.97e-7      4.56e7  21
pfet_01v8      0.25    0.0014      2.85e-8      4.9e7   200
pfet_01v8      0.35    7.76e-5     2.1e-8       3.7e6   200
pfet_01v8      0.5     1.43e-5     2.06e-8      6.96e5  200
pfet_01v8_hvt  0.15    0.000172    1.69e-8      1.02e7  200
pfet_01v8_hvt  0.16    0.000142    1.66e-8      8.57e6  200
pfet_01v8_hvt  0.17    0.000144    1.66e-8      8.7e6   200
pfet_01v8_hvt  0.18    0.000175    1.66e-8      1.06e7  200
pfet_01v8_hvt  0.2     5.06e-5     1.63e-8      3.11e6  200
pfet_01v8_hvt  0.25    8.08e-6     1.61e-8      5.03e5  200
pfet_01v8_hvt  0.35    8.09e-7     1.59e-8      5.08e4  200
pfet_01v8_hvt  0.5     2.31e-7     1.59e-8      1.45e4  200
=============  ======  ==========  ===========  ======  =============

fs_n40C_0v50
~~~~~~~~~~~~

=============  ======  ==========  ===========  ======  =============
device         L (um)  on (nA/um)  off (pA/um)  on/off  off instances
=============  ======  ==========  ===========  ======  =============
nfet_01v8_lvt  0.15    1.72        0.000155     1.11e7  1
nfet_01v8_lvt  0.16    1.66        0.000135     1.23e7  1
nfet_01v8_lvt  0.17    1.75        0.000132     1.33e7  1
nfet_01v8_lvt  0.18    1.96        0.000138     1.42e7  1
nfet_01v8_lvt  0.2     2.85        0.000134     2.12e7  1
nfet_01v8_lvt  0.25    4.9         0.000114     4.32e7  1
nfet_01v8_lvt  0.35    14.8        0.000286     5.16e7  1
nfet_01v8_lvt  0.5     24          0.000434     5.53e7  1
pfet_01v8      0.15    8.27        0.179        4.61e4  1
pfet_01v8      0.16    4.29        0.0395       1.09e5  1
pfet_01v8      0.17    2.48        0.0106       2.33e5  1
pfet_01v8      0.18    1.57        0.00343      4.57e5  1
pfet_01v8      0.2     0.717       0.000238     3.02e6  1
pfet_01v8      0.25    0.22        4.03e-6      5.47e7  1
pfet_01v8      0.35    0.0124      1.05e-7      1.18e8  58
pfet_01v8      0.5     0.00141     2.87e-8      4.91e7  200
pfet_01v8_hvt  0.15    0.317       3.9e-6       8.12e7  1
pfet_01v8_hvt  0.16    0.202       2.1e-6       9.65e7  3
pfet_01v8_hvt  0.17    0.156       1.44e-6      1.08e8  5
pfet_01v8_hvt  0.18    0.147       1.24e-6      1.18e8  5
pfet_01v8_hvt  0.2     0.0394      3.54e-7      1.11e8  17
pfet_01v8_hvt  0.25    0.00265     6.3e-8       4.2e7   96
pfet_01v8_hvt  0.35    0.00013     1.73e-8      7.54e6  200
pfet_01v8_hvt  0.5     2.18e-5     1.61e-8      1.35e6  200
=============  ======  ==========  ===========  ======  =============

sf_100C_0v50
~~~~~~~~~~~~

=============  ======  ==========  ===========  ======  =============
device         L (um)  on (nA/um)  off (pA/um)  on/off  off instances
=============  ======  ==========  ===========  ======  =============
nfet_01v8_lvt  0.15    2.01e3      140          1.43e4  1
nfet_01v8_lvt  0.16    1.72e3      113          1.52e4  1
nfet_01v8_lvt  0.17    1.56e3      98.5         1.58e4  1
nfet_01v8_lvt  0.18    1.47e3      90.5         1.62e4  1
nfet_01v8_lvt  0.2     1.56e3      78           2e4     1
nfet_01v8_lvt  0.25    1.53e3      53.3         2.87e4  1
nfet_01v8_lvt  0.35    1.79e3      63           2.84e4  1
nfet_01v8_lvt  0.5     1.63e3      58.3         2.79e4  1
pfet_01v8      0.15    217         195          1.11e3  1
pfet_01v8      0.16    135         79.4         1.7e3   1
pfet_01v8      0.17    90.1        36.2         2.49e3  1
pfet_01v8      0.18    63.8        18.5         3.45e3  1
pfet_01v8      0.2     33.6        4.53         7.41e3  1
pfet_01v8      0.25    10.5        1.74         6.05e3  1
pfet_01v8      0.35    2.32        1.59         1.46e3  1
pfet_01v8      0.5     0.822       1.57         522     1
pfet_01v8_hvt  0.15    12.7        1.9          6.69e3  1
pfet_01v8_hvt  0.16    8.28        1.83         4.53e3  1
pfet_01v8_hvt  0.17    6.18        1.8          3.44e3  1
pfet_01v8_hvt  0.18    5.3         1.78         2.98e3  1
pfet_01v8_hvt  0.2     2.62        1.76         1.49e3  1
pfet_01v8_hvt  0.25    0.607       1.74         349     1
pfet_01v8_hvt  0.35    0.17        1.73         98.2    1
pfet_01v8_hvt  0.5     0.0857      1.73         49.5    1
=============  ======  ==========  ===========  ======  =============

fs_100C_0v50
~~~~~~~~~~~~

=============  ======  ==========  ===========  ======  =============
device         L (um)  on (nA/um)  off (pA/um)  on/off  off instances
=============  ======  ==========  ===========  ======  =============
nfet_01v8_lvt  0.15    142         8.71         1.63e4  1
nfet_01v8_lvt  0.16    137         8.14         1.68e4  1
nfet_01v8_lvt  0.17    138         7.96         1.74e4  1
nfet_01v8_lvt  0.18    144         8.05         1.79e4  1
nfet_01v8_lvt  0.2     170         7.68         2.21e4  1
nfet_01v8_lvt  0.25    206         6.56         3.14e4  1
nfet_01v8_lvt  0.35    344         9.42         3.65e4  1
nfet_01v8_lvt  0.5     402         10.6         3.79e4  1
pfet_01v8      0.15    2.23e3      5.64e3       395     1
pfet_01v8      0.16    1.43e3      2.78e3       514     1
pfet_01v8      0.17    943         1.42e3       663     1
pfet_01v8      0.18    649         761          853     1
pfet_01v8      0.2     330         163          2.03e3  1
pfet_01v8      0.25    115         9.71         1.19e4  1
pfet_01v8      0.35    27          2.22         1.21e4  1
pfet_01v8      0.5     9.01        1.7          5.31e3  1
pfet_01v8_hvt  0.15    294         26.6         1.11e4  1
pfet_01v8_hvt  0.16    188         13.9         1.35e4  1
pfet_01v8_hvt  0.17    133         8.82         1.51e4  1
pfet_01v8_hvt  0.18    107         6.65         1.61e4  1
pfet_01v8_hvt  0.2     65.4        3.61         1.81e4  1
pfet_01v8_hvt  0.25    15.9        2.08         7.63e3  1
pfet_01v8_hvt  0.35    3.27        1.78         1.84e3  1
pfet_01v8_hvt  0.5     1.23        1.74         706     1
=============  ======  ==========  ===========  ======  =============

Gate capacitance at tt_025C_0v50
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ======  ============
device         L (um)  gate (fF/um)
=============  ======  ============
nfet_01v8_lvt  0.15    0.876
nfet_01v8_lvt  0.16    0.919
nfet_01v8_lvt  0.17    0.963
nfet_01v8_lvt  0.18    1.01
nfet_01v8_lvt  0.2     1.07
nfet_01v8_lvt  0.25    1.2
nfet_01v8_lvt  0.35    1.53
nfet_01v8_lvt  0.5     2.02
pfet_01v8      0.15    0.718
pfet_01v8      0.16    0.728
pfet_01v8      0.17    0.736
pfet_01v8      0.18    0.742
pfet_01v8      0.2     0.75
pfet_01v8      0.25    0.742
pfet_01v8      0.35    0.953
pfet_01v8      0.5     1.27
pfet_01v8_hvt  0.15    0.594
pfet_01v8_hvt  0.16    0.629
pfet_01v8_hvt  0.17    0.665
pfet_01v8_hvt  0.18    0.7
pfet_01v8_hvt  0.2     0.721
pfet_01v8_hvt  0.25    0.755
pfet_01v8_hvt  0.35    0.994
pfet_01v8_hvt  0.5     1.35
=============  ======  ============

.. tables end

Checks
------

``tests/test_devices.py`` runs nfet_01v8_lvt and pfet_01v8 at 0.15, 0.2 and
0.35 um at tt_025C_0v50 with the resolved limit raised to 1e-13 A, so that
the pfet off currents at 0.2 and 0.35 um are measured on 5 and 200 instances,
and holds each within 1% of the single instance's reading (they agree to six
figures). It also holds the pfet_01v8 off current at 0.15 um (8.42 pA/um) and
the nfet_01v8_lvt on current at 0.35 um (282 nA/um) within 2% of the figures
that the issue "Gate lengths for 0.5 V" quotes (What is wrong today), which
were taken with the same method, and it holds the sense of every current.
The gate capacitance of nfet_01v8_lvt at 0.35 um and pfet_01v8 at 0.2 um is
held within 5% of a second method, the model's small-signal gate capacitance
at 1 MHz averaged over eleven gate biases from 0 to VDD. The two agree within
0.1%.

Those earlier figures agree with the table within 1% at tt_025C_0v50 for all
six of their rows. At the other corners they differ:

===================  ======================  =======  =======  ==========
device, L (um)       figure                  earlier  table    difference
===================  ======================  =======  =======  ==========
nfet_01v8_lvt, 0.15  off at ff_100C (pA/um)  124      135      +8.6%
nfet_01v8_lvt, 0.35  on at ss_n40C (nA/um)   23.6     22.4     -5.1%
pfet_01v8, 0.18      off at ff_100C (pA/um)  442      584      +32%
pfet_01v8, 0.18      on at ss_n40C (nA/um)   0.11     0.103    -6.7%
pfet_01v8_hvt, 0.15  off at ff_100C (pA/um)  21.3     20.2     -5.2%
pfet_01v8_hvt, 0.15  on at ss_n40C (nA/um)   0.00057  0.00055  -3.5%
===================  ======================  =======  =======  ==========

The two pfet_01v8 rows at 0.18 um match the bin below the edge (430 pA/um
and 0.114 nA/um at 0.17999 um). We have not found the cause of the others. A
separate deck with a single instance of each device gave the same figures as
the bench, and dropping the drawn junctions moves the nfet off current at
ff_100C_0v50 by 1.4% only.

Running it
----------

``make devices`` runs every corner and the gate capacitance, prints the
table and writes ``build/devices/``: ``table.csv`` (one row per corner,
device and length, in A/um), ``gate_capacitance.csv``, ``tables.rst`` and
``on_off_ratio.png``, the on/off ratio against length at tt_025C_0v50,
ff_100C_0v50 and ss_n40C_0v50. ``make devices-doc`` then copies
``tables.rst`` into this document between its markers. ``table.py`` takes
``--devices``, ``--lengths`` and ``--corners`` for part of the table, which
is how the bin figures above were taken.

On two cores ``make devices`` took 70 to 81 s here. Most of that is the kit's
models, which take about 10 s to load in each of the eleven ngspice runs:
seven corners, the parallel rounds of the three -40 C corners and the gate
capacitance. The parallel rounds add about 5 ms for each of their 5,100
instances.
