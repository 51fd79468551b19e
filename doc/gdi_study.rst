GDI mux study
=============

on12_gdimux2_1 selects with a GDI stage: S drives the gates of one
pfet_01v8 and one nfet_01v8_lvt, A0 feeds the pfet's source, A1 the nfet's
source, and both drains meet on the inner node N. With S low the pfet
passes A0 and with S high the nfet passes A1. A 1 that comes through the
nfet and a 0 that comes through the pfet arrive as weak levels, so a
restoring stage turns N into full swing on NB, and an output inverter drives
X from NB. The study below fixes the restoring stage and the sizes.

Which level is weak depends on S alone. With S low, N is either a weak 0
(A0 low, set by the pfet's drive against the off nfet's leakage from A1) or a
strong 1. With S high, N is either a weak 1 or a strong 0. At 0.5 V every
device is in subthreshold, so each weak level is a ratio of two exponential
currents, and it moves with the skew of n against p. When n is strong (sf),
both weak levels rise while an inverter's threshold falls. When p is strong
(fs), both fall while the threshold rises. A restoring inverter sized for
one skew therefore fails at the other.

How a candidate is judged
-------------------------

The tables at the end come from ``make gdi-study`` (``benches/gdi/study.py`` on
the candidates in ``benches/gdi/candidates.toml``) at the seven locked
corners. Its device lines carry the junction areas of one finger, and a
device drawn in fingers is written one line a finger, because the models bin
by the finger's width. With the fingers written as drawn, the study's levels
and thresholds of the chosen sizes agree within 0.1 mV with those of the
extracted cell at fs_100C_0v50 (``signoff sim signoff/on12.toml gdi``). A
wide device written as one line reads a different threshold, because it
falls in another bin.

- A weak or strong level of N is the zero crossing of the current into N
  while N is forced by a swept source, in the DC state that gives it. The
  sweep runs at the leakage points' gmin and abstol and the characteriser's
  operating-point reltol, and steps by 1 mV. Where solver noise gives more
  than one sign change, they must lie within 3 mV of each other, or the
  level is undecided. No level is read from a free node, so a fall-back to a
  transient operating point (the design review's case D4) cannot enter it.
- The restoring stage's threshold in each S state is the crossing of NB with
  N in the same sweep. It is read in both DC states of that S and must agree
  within one step.
- The margins are the threshold against the weak level and against the
  strong level in each S state, positive when the stage reads N right. A
  candidate's worst margin is the least of the four over the seven corners.
- The weak arcs (A1 rising with S high, A0 falling with S low) run in
  transient at ss_n40C_0v50, fs_n40C_0v50 and sf_n40C_0v50 with 3 fF on X.
  The delay runs from the input's 50% to X's 50%, and N is read 20 delays
  after the input's edge, where X must be within 10% of its rail. Each
  window doubles from a first length per corner until both arcs reach that
  point. sf_n40C is added because the weak 0 through the slow pfet is
  slowest there.
- Sites are estimated with every device on its own diffusion, fingered to
  its band. The drawn cell shares diffusion, so the estimate is an upper
  bound that serves to compare candidates.

A sweep that the solver cannot finish is printed as undecided with its
reason, and such a candidate has no worst margin.

Candidates
----------

Widths and lengths are in um. The output inverter is nfet_01v8_lvt 0.42/0.35
and pfet_01v8 1.5/0.18 in every candidate.

.. list-table::
   :header-rows: 1

   * - candidate
     - GDI stage, n and p
     - restoring stage
   * - plain
     - 3.36/0.15, 1.68/0.15
     - One inverter of 3.36/0.15 each way, the best plain design of the
       plan's coarse DC grid.
   * - branches
     - 3.36/0.15, 1.68/0.15
     - plain with a pull-down branch enabled by S high and a pull-up branch
       enabled by S low, each two devices of 4.2/0.15 in series, as the
       plan's grid tried them.
   * - steered
     - 1.68/0.35 in two fingers, 0.84/0.16
     - Our own, and the chosen design. The branches carry the drive and the
       always-on pair is weak: a pull-down of nfet_01v8 0.42/0.5 and a
       pull-up of pfet_01v8 0.42/0.35, with branches of nfet_01v8_lvt
       0.84/0.35 and pfet_01v8 1.8/0.16 in two fingers.
   * - steered_sp015
     - as steered
     - steered with the S-enabled pull-up at 0.15 um.
   * - steered_gp018
     - 0.84/0.35, 0.84/0.18
     - The first sizing of the steered stage, with the branch pull-up at
       1.8/0.15 in one line and the GDI pfet at the library's pull-up length.
   * - steered_lvt
     - as steered
     - steered with the weak pull-down made of three nfet_01v8_lvt 0.42/0.5
       in series, which keeps one nfet flavour in the cell.
   * - steered_sp018
     - as steered
     - steered with the S-enabled pull-up at the library's pull-up length of
       0.18 um.

Why steering works
------------------

In subthreshold a threshold moves by only about half of n kT/q for each
factor of e in the strength of the pull-up over the pull-down, some 13 mV
at -40 C. A parallel branch adds to a full-size inverter, so it changes that
ratio by a small factor. In the steered stage the always-on pair is weak.
With S low the pull-up branch works against the weak pull-down, and with S
high the pull-down branch works against the weak pull-up, so the ratio
between the two S states spans a whole branch over a weak device. The
threshold with S low then sits 128 to 179 mV above the threshold with S
high at every corner of the extracted cell (``signoff sim signoff/on12.toml
gdi``). That is what the GDI node
needs, because with S low the stage only has to tell a weak 0 from a strong
1, and with S high a strong 0 from a weak 1.

The weak pull-down is nfet_01v8, the standard-threshold device, because it is
far weaker than nfet_01v8_lvt of the same size. The frame opens the lvtn band
over its gate. steered_lvt shows what three lvt devices in series give
instead.

Choice
------

steered is the cell. Four candidates keep all four margins above the 50 mV
aim at every corner in ``make gdi-study``: steered (54.5 mV at worst),
steered_sp017 (51.6 mV), steered_lvt (52.4 mV) and steered_gp018 (61.3 mV).
Of these, steered has the fastest weak 0 arc at sf_n40C_0v50
(243 ms at 3 fF, against 446, 488 and 640 ms), and the characteriser's pilot
ends at a window of 0.575 s there. steered_lvt also takes 20 sites by the
estimate against 15. Run on the extracted cell with ``signoff sim
signoff/on12.toml gdi``, its least margins are:

.. list-table::
   :header-rows: 1

   * - margin
     - least, mV
     - corner
   * - threshold with S low above the weak 0
     - 62.7
     - sf_n40C_0v50
   * - strong 1 above the threshold with S low
     - 63.2
     - fs_100C_0v50
   * - weak 1 above the threshold with S high
     - 54.6
     - fs_100C_0v50
   * - threshold with S high above the strong 0
     - 61.3
     - sf_n40C_0v50

The two skewed corners set every margin, in pairs. At sf_n40C the strong
nfets pull both thresholds down, and at fs_100C the leaky pfets pull them up.
The sizes balance those pairs, and each choice below costs something.

- The S-enabled pull-up at 0.15 um (steered_sp015) lifts the threshold with S
  high through its off current at fs_100C, and the weak 1's margin there
  falls to 32.6 mV. At 0.17 um (steered_sp017) the threshold with S low at
  sf_n40C falls, so the weak 0's margin there drops to 51.6 mV and its arc
  takes 446 ms. 0.16 um sits between the two.
- The GDI pfet at 0.18 um (steered_gp018) gave the widest DC margins, but its
  weak 0 arc at sf_n40C takes 640 ms, past the pilot's last window. At
  0.16 um it drives 2.6 times more there (the device table, 0.11 against
  0.0415 nA/um).
- The GDI nfet at 1.68 um in two fingers holds the weak 1 at fs_100C against
  the off current of the shorter GDI pfet.

Both pfets at 0.16 um are shorter than the library's pull-up length of
0.18 um, so the cell leaks more than its devices at the rule would. The
datasheet gives its leakage per state.

Mismatch
--------

``signoff sim signoff/on12.toml gdi --corner fs_100C_0v50 --samples 30``
runs the margin bench on 30 mismatch samples of the extracted cell at its
worst corner. Every instance in the bench is its own sample, so each level
is judged against the threshold of the same instance.

.. list-table::
   :header-rows: 1

   * - margin at fs_100C_0v50
     - nominal, mV
     - least of 30, mV
     - greatest of 30, mV
     - sigma, mV
   * - weak 1 above the threshold with S high
     - 54.6
     - 35.5
     - 76.9
     - 9.6
   * - strong 1 above the threshold with S low
     - 63.2
     - 46.4
     - 77.5
     - 8.0
   * - least of the four
     - 54.6
     - 35.5
     - 66.9
     - 7.5

No sample reads N wrong, and the least sample keeps 35.5 mV. The nominal
margin of 54.6 mV is 5.7 sigma of the weak 1's margin. The same run at sf_n40C_0v50, the other corner that
sets the margins, gives 38.1 to 87.5 mV for the weak 0's margin (sigma
12.8 mV) and 48.2 to 83.6 mV for the strong 0's (sigma 8.5 mV), and 38.1 mV
at least over all four.

Solver settings
---------------

The weak levels sit on currents of a few femtoamperes at the cold corners,
and ngspice's defaults do not converge on them. What the study found is
written in the cell's card, whose ``[spice]`` table the characteriser and the
cell's benches apply to this cell alone:

- At gmin 1e-22 S a free operating point of the weak-0 state at ss_n40C and
  sf_n40C fails every stepping below reltol 5e-3 and falls back to a
  transient op. That op put N at the right level but drew 2,000 times the
  converged supply current. The cell's DC operating points run at reltol
  5e-3, where the point converges on the crossing's level, and the study's
  sweeps run at the same reltol.
- A transient's own operating point in the same state at sf_n40C converges
  only from reltol 1e-3, and there by source stepping once gmin stepping
  has failed. At 1e-4 it fell back to a transient op with N at 239 mV and
  NB at 264 mV, where the crossing gives 135 mV. The cell's transients run
  at reltol 1e-3 with gmin stepping left out.
- The rest of the library keeps reltol 1e-4 for both. With every cell at
  these settings, signoff's arcs check found on12_inv_1's fall slews at
  ss_n40C up to 150% off its own ngspice, and the gmin repeat of
  sky130_fd_sc_hd__inv_1 at ss_n40C read 1.32% apart against its 1%.
- With the S-enabled pull-up at 0.18 um the forced-node sweep itself fails
  at sf_n40C, so steered_sp018 stays undecided there.

Results
-------

.. tables begin

.. generated by benches/gdi/study.py from benches/gdi/candidates.toml; margins from forced-node crossings at gmin=1e-22 abstol=1e-20 reltol=5e-3, arcs at gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-3 gminsteps=0 method=trap

.. list-table:: candidates at a glance
   :header-rows: 1

   * - candidate
     - sites (estimate)
     - worst margin (mV)
     - where
     - weak 1 arc, ss_n40C_0v50
     - weak 0 arc, ss_n40C_0v50
     - weak 1 arc, sf_n40C_0v50
     - weak 0 arc, sf_n40C_0v50
     - weak 1 arc, fs_n40C_0v50
     - weak 0 arc, fs_n40C_0v50
   * - plain
     - 13
     - 17.8
     - weak1 at fs_100C_0v50
     - 926 us
     - 18.6 ms
     - 64.7 us
     - 448 ms
     - 4.68 ms
     - 62.2 us
   * - branches
     - 26
     - 32.3
     - weak0 at sf_n40C_0v50
     - 1.08 ms
     - 25 ms
     - 54.3 us
     - 585 ms
     - 4.84 ms
     - 87.7 us
   * - steered
     - 15
     - 54.5
     - weak1 at fs_100C_0v50
     - 593 us
     - 4.11 ms
     - 50.7 us
     - 243 ms
     - 866 us
     - 43.6 us
   * - steered_sp015
     - 15
     - 32.6
     - weak1 at fs_100C_0v50
     - 609 us
     - 2.51 ms
     - 43.2 us
     - 119 ms
     - 888 us
     - 29.2 us
   * - steered_sp017
     - 15
     - 51.6
     - weak0 at sf_n40C_0v50
     - 591 us
     - 6.32 ms
     - 61.6 us
     - 446 ms
     - 852 us
     - 62.5 us
   * - steered_gp018
     - 13
     - 61.3
     - strong0 at sf_n40C_0v50
     - 741 us
     - 16.5 ms
     - 96 us
     - 640 ms
     - 1.09 ms
     - 80 us
   * - steered_lvt
     - 20
     - 52.4
     - weak0 at sf_n40C_0v50
     - 581 us
     - 7.89 ms
     - 66.2 us
     - 488 ms
     - 844 us
     - 52 us
   * - steered_sp018
     - 15
     - undecided
     - sf_n40C_0v50
     - 576 us
     - 11.4 ms
     - 96.3 us
     - 756 ms
     - 840 us
     - 86.9 us

.. list-table:: plain: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 59.8
     - 437.9
     - 253.3
     - 253.3
     - 193.5
     - 246.7
     - 184.6
     - 253.3
   * - ss_n40C_0v50
     - 90.7
     - 471.1
     - 223.1
     - 223.1
     - 132.4
     - 276.9
     - 248.0
     - 223.1
   * - ff_100C_0v50
     - 32.3
     - 400.9
     - 273.4
     - 273.4
     - 241.1
     - 226.5
     - 127.5
     - 273.3
   * - sf_n40C_0v50
     - 143.9
     - 497.2
     - 166.2
     - 166.2
     - 22.3
     - 333.8
     - 331.0
     - 166.2
   * - fs_n40C_0v50
     - 27.1
     - 404.8
     - 295.7
     - 295.7
     - 268.6
     - 204.3
     - 109.1
     - 295.7
   * - sf_100C_0v50
     - 89.3
     - 462.0
     - 215.6
     - 215.6
     - 126.3
     - 284.3
     - 246.4
     - 215.6
   * - fs_100C_0v50
     - 6.3
     - 355.0
     - 337.2
     - 337.2
     - 330.9
     - 162.8
     - 17.8
     - 336.7

.. list-table:: branches: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 59.8
     - 437.9
     - 268.2
     - 235.8
     - 208.4
     - 231.8
     - 202.1
     - 235.8
   * - ss_n40C_0v50
     - 90.7
     - 471.1
     - 232.7
     - 209.5
     - 142.0
     - 267.3
     - 261.6
     - 209.5
   * - ff_100C_0v50
     - 32.3
     - 400.9
     - 294.5
     - 254.8
     - 262.1
     - 205.5
     - 146.1
     - 254.7
   * - sf_n40C_0v50
     - 143.9
     - 497.2
     - 176.2
     - 152.6
     - 32.3
     - 323.8
     - 344.6
     - 152.6
   * - fs_n40C_0v50
     - 27.1
     - 404.8
     - 305.8
     - 280.9
     - 278.7
     - 194.2
     - 123.9
     - 280.9
   * - sf_100C_0v50
     - 89.3
     - 462.0
     - 235.5
     - 194.8
     - 146.2
     - 264.3
     - 267.2
     - 194.8
   * - fs_100C_0v50
     - 6.3
     - 355.0
     - 357.8
     - 318.0
     - 351.5
     - 142.2
     - 36.9
     - 317.6

.. list-table:: steered: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 47.4
     - 432.7
     - 318.6
     - 154.8
     - 271.2
     - 181.4
     - 278.0
     - 154.8
   * - ss_n40C_0v50
     - 81.0
     - 467.6
     - 264.6
     - 136.8
     - 183.6
     - 235.4
     - 330.8
     - 136.8
   * - ff_100C_0v50
     - 18.6
     - 389.5
     - 374.0
     - 198.4
     - 355.4
     - 126.0
     - 191.0
     - 198.4
   * - sf_n40C_0v50
     - 135.0
     - 497.4
     - 198.1
     - 61.3
     - 63.1
     - 301.9
     - 436.1
     - 61.3
   * - fs_n40C_0v50
     - 16.2
     - 399.9
     - 355.6
     - 202.9
     - 339.4
     - 144.4
     - 197.0
     - 202.9
   * - sf_100C_0v50
     - 75.8
     - 456.3
     - 289.4
     - 111.0
     - 213.6
     - 210.6
     - 345.3
     - 111.0
   * - fs_100C_0v50
     - 2.7
     - 343.6
     - 436.8
     - 289.1
     - 434.0
     - 63.2
     - 54.5
     - 288.9

.. list-table:: steered_sp015: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 47.4
     - 432.7
     - 333.0
     - 158.5
     - 285.6
     - 167.0
     - 274.2
     - 158.5
   * - ss_n40C_0v50
     - 81.0
     - 467.6
     - 276.7
     - 136.9
     - 195.7
     - 223.3
     - 330.7
     - 136.9
   * - ff_100C_0v50
     - 18.6
     - 389.5
     - 390.3
     - 219.9
     - 371.7
     - 109.6
     - 169.6
     - 219.8
   * - sf_n40C_0v50
     - 135.0
     - 497.4
     - 211.6
     - 61.3
     - 76.6
     - 288.4
     - 436.1
     - 61.3
   * - fs_n40C_0v50
     - 16.2
     - 399.9
     - 370.4
     - 207.6
     - 354.2
     - 129.6
     - 192.3
     - 207.6
   * - sf_100C_0v50
     - 75.8
     - 456.3
     - 303.9
     - 115.2
     - 228.0
     - 196.1
     - 341.1
     - 115.2
   * - fs_100C_0v50
     - 2.7
     - 343.6
     - 449.8
     - 311.0
     - 447.1
     - 50.2
     - 32.6
     - 310.8

.. list-table:: steered_sp017: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 47.4
     - 432.7
     - 305.8
     - 153.5
     - 258.4
     - 194.2
     - 279.3
     - 153.5
   * - ss_n40C_0v50
     - 81.0
     - 467.6
     - 254.2
     - 136.8
     - 173.2
     - 245.8
     - 330.8
     - 136.8
   * - ff_100C_0v50
     - 18.6
     - 389.5
     - 359.2
     - 184.8
     - 340.6
     - 140.8
     - 204.7
     - 184.8
   * - sf_n40C_0v50
     - 135.0
     - 497.4
     - 186.6
     - 61.3
     - 51.6
     - 313.4
     - 436.1
     - 61.3
   * - fs_n40C_0v50
     - 16.2
     - 399.9
     - 342.5
     - 201.6
     - 326.2
     - 157.5
     - 198.4
     - 201.6
   * - sf_100C_0v50
     - 75.8
     - 456.3
     - 276.5
     - 109.2
     - 200.7
     - 223.4
     - 347.1
     - 109.2
   * - fs_100C_0v50
     - 2.7
     - 343.6
     - 424.0
     - 272.3
     - 421.3
     - 76.0
     - 71.4
     - 272.0

.. list-table:: steered_gp018: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 58.3
     - 447.2
     - 320.6
     - 155.4
     - 262.3
     - 179.4
     - 291.8
     - 155.4
   * - ss_n40C_0v50
     - 92.8
     - 480.7
     - 259.5
     - 136.8
     - 166.8
     - 240.5
     - 343.9
     - 136.8
   * - ff_100C_0v50
     - 25.5
     - 402.4
     - 381.0
     - 209.7
     - 355.5
     - 119.0
     - 192.7
     - 209.7
   * - sf_n40C_0v50
     - 144.8
     - 499.4
     - 207.0
     - 61.3
     - 62.2
     - 293.0
     - 438.1
     - 61.3
   * - fs_n40C_0v50
     - 27.1
     - 417.9
     - 349.0
     - 202.3
     - 321.9
     - 151.0
     - 215.6
     - 202.3
   * - sf_100C_0v50
     - 86.1
     - 465.9
     - 299.5
     - 113.9
     - 213.4
     - 200.4
     - 352.0
     - 113.9
   * - fs_100C_0v50
     - 5.1
     - 359.4
     - 433.7
     - 286.6
     - 428.6
     - 66.3
     - 72.8
     - 286.4

.. list-table:: steered_lvt: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 47.4
     - 432.7
     - 293.6
     - 153.6
     - 246.2
     - 206.4
     - 279.2
     - 153.6
   * - ss_n40C_0v50
     - 81.0
     - 467.6
     - 244.6
     - 136.6
     - 163.6
     - 255.4
     - 331.0
     - 136.6
   * - ff_100C_0v50
     - 18.6
     - 389.5
     - 347.7
     - 204.7
     - 329.1
     - 152.2
     - 184.8
     - 204.6
   * - sf_n40C_0v50
     - 135.0
     - 497.4
     - 187.4
     - 60.1
     - 52.4
     - 312.6
     - 437.3
     - 60.1
   * - fs_n40C_0v50
     - 16.2
     - 400.0
     - 319.8
     - 200.4
     - 303.6
     - 180.2
     - 199.6
     - 200.4
   * - sf_100C_0v50
     - 75.8
     - 456.3
     - 275.9
     - 112.4
     - 200.1
     - 224.0
     - 343.9
     - 112.4
   * - fs_100C_0v50
     - 2.7
     - 343.6
     - 403.2
     - 282.5
     - 400.5
     - 96.8
     - 61.1
     - 282.3

.. list-table:: steered_sp018: levels of N and margins (mV)
   :header-rows: 1

   * - corner
     - weak 0
     - weak 1
     - threshold, S = 0
     - threshold, S = 1
     - margin, weak 0
     - margin, strong 1
     - margin, weak 1
     - margin, strong 0
   * - tt_025C_0v50
     - 47.4
     - 432.7
     - 294.6
     - 152.9
     - 247.1
     - 205.4
     - 279.8
     - 152.9
   * - ss_n40C_0v50
     - 81.0
     - 467.6
     - 239.8
     - 136.8
     - 158.8
     - 260.2
     - 330.8
     - 136.8
   * - ff_100C_0v50
     - 18.6
     - 389.5
     - 348.2
     - 179.5
     - 329.6
     - 151.8
     - 210.0
     - 179.4
   * - sf_n40C_0v50
     - undecided
     - undecided
     - undecided
     - undecided
     - undecided
     - undecided
     - undecided
     - undecided
   * - fs_n40C_0v50
     - 16.2
     - 399.9
     - 330.9
     - 201.2
     - 314.7
     - 169.1
     - 198.8
     - 201.2
   * - sf_100C_0v50
     - 75.8
     - 456.3
     - 265.1
     - 108.3
     - 189.3
     - 234.8
     - 348.0
     - 108.3
   * - fs_100C_0v50
     - 2.7
     - 343.6
     - 412.0
     - 260.7
     - 409.3
     - 88.0
     - 83.0
     - 260.4

.. list-table:: levels of N 20 delays after the input's edge (mV)
   :header-rows: 1

   * - corner
     - candidate
     - N after the weak 1 arc
     - N after the weak 0 arc
     - window
   * - ss_n40C_0v50
     - plain
     - 350.5
     - 148.8
     - 640 ms
   * - ss_n40C_0v50
     - branches
     - 341.0
     - 153.1
     - 640 ms
   * - ss_n40C_0v50
     - steered
     - 346.1
     - 172.9
     - 160 ms
   * - ss_n40C_0v50
     - steered_sp015
     - 347.1
     - 183.4
     - 80 ms
   * - ss_n40C_0v50
     - steered_sp017
     - 345.9
     - 163.8
     - 160 ms
   * - ss_n40C_0v50
     - steered_gp018
     - 339.2
     - 178.8
     - 640 ms
   * - ss_n40C_0v50
     - steered_lvt
     - 340.8
     - 162.6
     - 160 ms
   * - ss_n40C_0v50
     - steered_sp018
     - 345.4
     - 151.1
     - 320 ms
   * - sf_n40C_0v50
     - plain
     - 430.2
     - 144.0
     - 10.2 s
   * - sf_n40C_0v50
     - branches
     - 361.2
     - 144.1
     - 20.5 s
   * - sf_n40C_0v50
     - steered
     - 395.2
     - 138.6
     - 5.12 s
   * - sf_n40C_0v50
     - steered_sp015
     - 374.4
     - 147.6
     - 2.56 s
   * - sf_n40C_0v50
     - steered_sp017
     - 419.3
     - 135.8
     - 10.2 s
   * - sf_n40C_0v50
     - steered_gp018
     - 435.2
     - 148.6
     - 20.5 s
   * - sf_n40C_0v50
     - steered_lvt
     - 404.2
     - 136.0
     - 10.2 s
   * - sf_n40C_0v50
     - steered_sp018
     - 482.2
     - 135.5
     - 20.5 s
   * - fs_n40C_0v50
     - plain
     - 382.2
     - 144.8
     - 128 ms
   * - fs_n40C_0v50
     - branches
     - 370.6
     - 149.8
     - 128 ms
   * - fs_n40C_0v50
     - steered
     - 343.1
     - 145.3
     - 32 ms
   * - fs_n40C_0v50
     - steered_sp015
     - 343.8
     - 155.1
     - 32 ms
   * - fs_n40C_0v50
     - steered_sp017
     - 342.6
     - 136.7
     - 32 ms
   * - fs_n40C_0v50
     - steered_gp018
     - 336.4
     - 169.9
     - 32 ms
   * - fs_n40C_0v50
     - steered_lvt
     - 337.7
     - 145.2
     - 32 ms
   * - fs_n40C_0v50
     - steered_sp018
     - 342.0
     - 129.0
     - 32 ms

Undecided figures:

- steered_sp018 at sf_n40C_0v50: Warning: Dynamic gmin stepping failed (build/gdi/dc_sf_n40C_0v50_steered_sp018/dc.log)

.. tables end
