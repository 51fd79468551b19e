Datasheet
=========

The on12 cells are made for a read bus that runs at 0.5 V, where every device
works near or below threshold. Drive then falls exponentially with threshold
and rises with temperature, so a cell's speed changes by four orders of
magnitude across the seven locked corners, and its output levels depend on
how its on devices compare with its off ones. This datasheet gives, for every
logic cell, its timing, switching energy and leakage at each corner, and the
lowest supply at which it still works.

Every figure comes from ngspice on the netlist that ``signoff extract`` writes
from the cell's layout, with the kit's combined models. The tables at the end
are written by ``make datasheet`` from three runs, each named above its table:
``make lib``, which characterises every cell at the seven corners
(Characterisation), ``make supply``, which searches the lowest working supply
(Characterisation, Lowest working supply), and ``make kit``, which compares
each cell with its sky130_fd_sc_hd counterpart (Characterisation, Kit cells).
``make datasheet-doc`` copies them in here.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - figure
     - condition
   * - delay
     - 50% of the input to 50% of the output
   * - slew
     - 20% to 80% of the swing
   * - load and input slew
     - 3 fF, the middle load of the tables, and the middle input slew of
       each corner's own table, given in the table because each arc's slews
       are scaled from its pilot run at that corner
   * - energy a cycle
     - the supply's energy over one rise and one fall into the load, which is
       both edges' internal energy from the Liberty and C V\ :sup:`2` of the
       load. Each edge is taken in the side state with the slowest delay. For
       the S arcs of the muxes the rise and the fall can then be two edges of
       S in the same sense, and the figure is not that of S rising and
       falling in one side state.
   * - leakage
     - the power that VPWR delivers, the least and the greatest over the
       input states, from DC operating points at gmin 1e-22 S. With A0 and A1
       of a mux at different levels, a further current flows through the cell
       from one input's driver to the other's, and it is not included.
   * - lowest working supply
     - the highest of the seven corners' figures, with its corner, from the
       corner models without mismatch

Lowest working supply of on12_inv_1
-----------------------------------

Two corners stand far above the other five in the figures of on12_inv_1, and
the pfet_01v8 pull-up at 0.18 um sets both. At sf_n40C_0v50 the high level
fails first, because the pfet (slow at this corner and cold) supplies little
more current than the off nfet_01v8_lvt (fast) leaks. At fs_100C_0v50 the low
level fails first, because the off pfet, fast and hot, leaks against the slow
nfet. The device table shows the two sides at 0.5 V. At sf_n40C the pfet_01v8
at 0.18 um gives 0.0415 nA/um on, against 0.00835 pA/um off for the
nfet_01v8_lvt at 0.35 um. At fs_100C the same pfet leaks 761 pA/um, against
344 nA/um on for the nfet. Both ratios fall as VDD falls, because the on
currents fall exponentially with it and the off currents do not.

The pfet's length moves both figures at once, because a longer pfet leaks less
at fs_100C but also drives less at sf_n40C. As first drawn, with both devices
at 0.15 um, the inverter worked only down to 0.46 V at fs_100C (Design review,
D3), and the length rule brought that corner in line with sf_n40C. The next
step is a sizing study of the pull-up against both corners, with the lowest
supply as one of its aims. It would try the pfet_01v8 at 0.18 and 0.2 um,
where its off current at fs_100C falls by 4.7 times and its on current at
sf_n40C by 3.1 times, at several widths, together with the nfet_01v8_lvt width
that holds the low level at fs_100C.

The DC transfer curve of on12_inv_1, traced in the same run, gives the same
figure as the transient search at every corner (the last column of its
table), and a test holds the two within 20 mV.

Transmission-gate mux
---------------------

on12_mux2_1 passes A0 or A1 to an internal node through a transmission gate
and restores it with two inverters sized as on12_inv_1, so its output inverter
sets its lowest supply at the same corners and to the same figures as
on12_inv_1. Its pass inputs are the end of the read bus in the block, and the
off current of a transmission gate from A0 or A1 per corner is in the account
of its sizing bench (``make mux-sizing``). The Liberty gives a pass input's
capacitance with its path on into the cell's own buffer, and names the select
state that each figure was taken in.

GDI mux
-------

on12_gdimux2_1 selects with a GDI stage onto its inner node N and restores N
with a stage steered by S, as the GDI mux study explains. A 1 from A1 and a
0 from A0 reach N as weak levels, so its own table gives, per corner, where
N stands 20 delays after each weak arc (A0 falling with S low and A1 high,
A1 rising with S high and A0 low, each input edge 1 ns long, 3 fF on X), the
swing between the two, and the DC margins of the
restoring stage against the weak and the strong level in each S state.
These come from the extracted cell through ``make gdi-figures``, which runs
``signoff sim`` on the benches ``gdi`` and ``gdi_swing``, and the spec rows
``gdi_swing``, ``gdi_level0``, ``gdi_level1`` and ``gdi_margin_*`` hold them
at every corner. The weak 0 passes through the GDI pfet with its drain as
the source, so A0 falling with S low is the cell's slowest arc at the cold
corners, and the Liberty gives it as it is.

While S is high with A0 low and A1 high, N creeps up toward its weak 1 for a
very long time, so the S to X fall depends on how long S was held high
before it. The cell's hold table gives that fall at tt_025C_0v50 and
ss_n40C_0v50 for an edge that starts from the DC point, and for S held high
for 10, 100 and 1000 of those delays after it rose from the DC point with S
low. The hold runs from the half-swing point of S rising to that of S
falling. Each row also gives N as S begins to fall and the delay as a share
of the DC point's. A short hold gives the faster fall, and by 1000 delays
the fall is back at the DC point's. The table comes from ``make gdi-hold``,
which runs the extracted cell at the least input slew and load of the
Liberty's S to X table.

Against the kit
---------------

At 0.5 V the kit's inverter is slow, because its devices have the standard
threshold, and leaks less for the same reason. The comparison table gives the
FO4 delay, energy a cycle and leakage of on12_inv_1 and
sky130_fd_sc_hd__inv_1 at tt_025C_0v50 and ss_n40C_0v50, with their ratios.
Our inverter leaks more but finishes an FO4 edge so much sooner that its
leakage energy per FO4 delay is the lower of the two at ss_n40C. The gap in
speed grows as VDD falls. In the FO4 sweep of ``make fo4-supply`` at
tt_025C_0v50 the kit's inverter is 6.9 times slower at 0.5 V and 62 times
slower at 0.2 V.

on12_mux2_1 is compared with sky130_fd_sc_hd__mux2_1 along A0 and along S. At
ss_n40C_0v50 the kit's mux2_1 could not be characterised, because one of its
operating points needed gmin stepping, and the table says so in place of its
figures. on12_gdimux2_1 is compared with the same kit cell along the same two paths at
tt_025C_0v50. At ss_n40C_0v50 its FO4 chain still draws a changing supply
current at the end of each half of the bench, because N creeps toward its
weak level for many delays, so the bench has no steady current to take the
cycle's energy from, and the table says so in place of its figures.
The kit's ebufn_1 (for on12_rdtg_1), buf_2 and conb_1 are compared once their
on12 cells are drawn, and each stands in ``signoff/pending`` until then.

Tables
------

.. tables begin

.. Generated by characterize.datasheet (make datasheet), which writes build/datasheet/tables.rst.

on12_gdimux2_1
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - function
     - devices, W/L in um
     - sites
     - area um2
     - lowest working supply
   * - X = (A0&!S)|(A1&S)
     - pfet_01v8 0.84/0.16, nfet_01v8_lvt 1.68/0.35, pfet_01v8 0.42/0.35, nfet_01v8 0.42/0.5, pfet_01v8 1.8/0.16 (2), nfet_01v8_lvt 0.84/0.35 (2), nfet_01v8_lvt 0.42/0.35, pfet_01v8 1.5/0.18
     - 14
     - 26.275
     - 0.43 V at fs_100C_0v50

Timing, switching energy and leakage at 3 fF and the middle input slew of each corner's table (make lib):

.. list-table::
   :header-rows: 1

   * - corner
     - arc
     - input slew ns
     - rise ns
     - fall ns
     - rise slew ns
     - fall slew ns
     - energy a cycle fJ
     - leakage pW
   * - tt_025C_0v50
     - A0 to X
     - 225.4
     - 697.2
     - 4059
     - 153.9
     - 494.4
     - 2.62
     - 0.213 to 2.83
   * - tt_025C_0v50
     - A1 to X
     - 430.1
     - 5861
     - 3598
     - 836.9
     - 789.8
     - 3.21
     - 0.213 to 2.83
   * - tt_025C_0v50
     - S to X
     - 429.5
     - 6296
     - 4229
     - 836.3
     - 494.2
     - 3.13
     - 0.213 to 2.83
   * - ss_n40C_0v50
     - A0 to X
     - 3.259e+05
     - 2.703e+05
     - 5.647e+06
     - 2.01e+04
     - 7.296e+05
     - 3.53
     - 0.000109 to 0.00095
   * - ss_n40C_0v50
     - A1 to X
     - 4.899e+04
     - 8.242e+05
     - 4.215e+05
     - 9.003e+04
     - 6.603e+04
     - 3.04
     - 0.000109 to 0.00095
   * - ss_n40C_0v50
     - S to X
     - 3.258e+05
     - 1.069e+06
     - 5.899e+06
     - 9.01e+04
     - 7.296e+05
     - 3.91
     - 0.000109 to 0.00095
   * - ff_100C_0v50
     - A0 to X
     - 6.942
     - 40.45
     - 57.8
     - 9.354
     - 7.499
     - 2.67
     - 215 to 2.01e+03
   * - ff_100C_0v50
     - A1 to X
     - 18.05
     - 218.7
     - 131.8
     - 34.34
     - 26.22
     - 3.72
     - 215 to 2.01e+03
   * - ff_100C_0v50
     - S to X
     - 18.02
     - 234.7
     - 120.4
     - 34.33
     - 26.21
     - 2.52
     - 215 to 2.01e+03
   * - sf_n40C_0v50
     - A0 to X
     - 1.032e+07
     - 5.104e+06
     - 3.519e+08
     - 6.933e+04
     - 2.365e+07
     - 296
     - 0.00251 to 0.0686
   * - sf_n40C_0v50
     - A1 to X
     - 1.996e+05
     - 6.79e+04
     - 1.551e+06
     - 5.003e+04
     - 4.244e+05
     - 2.86
     - 0.00251 to 0.0686
   * - sf_n40C_0v50
     - S to X
     - 1.032e+07
     - 4.606e+06
     - 3.582e+08
     - 5.962e+04
     - 2.365e+07
     - 295
     - 0.00251 to 0.0686
   * - fs_n40C_0v50
     - A0 to X
     - 2756
     - 1.336e+04
     - 5.973e+04
     - 2328
     - 6152
     - 2.44
     - 0.000584 to 0.0507
   * - fs_n40C_0v50
     - A1 to X
     - 6.937e+04
     - 1.134e+06
     - 8.576e+04
     - 1.427e+05
     - 5427
     - 3.17
     - 0.000584 to 0.0507
   * - fs_n40C_0v50
     - S to X
     - 6.938e+04
     - 1.209e+06
     - 9.705e+04
     - 1.426e+05
     - 6223
     - 3
     - 0.000584 to 0.0507
   * - sf_100C_0v50
     - A0 to X
     - 35.18
     - 107.6
     - 547.7
     - 24.08
     - 70.92
     - 3.62
     - 30 to 93.6
   * - sf_100C_0v50
     - A1 to X
     - 68
     - 174.1
     - 452.5
     - 33.7
     - 118.3
     - 3.53
     - 30 to 93.6
   * - sf_100C_0v50
     - S to X
     - 67.23
     - 221.5
     - 577.1
     - 33.69
     - 70.93
     - 4.18
     - 30 to 93.6
   * - fs_100C_0v50
     - A0 to X
     - 20.91
     - 126.1
     - 45.02
     - 35.34
     - 10.94
     - 2.75
     - 251 to 2.75e+03
   * - fs_100C_0v50
     - A1 to X
     - 156
     - 2067
     - 197.9
     - 257.9
     - 19.04
     - 8.1
     - 251 to 2.75e+03
   * - fs_100C_0v50
     - S to X
     - 156.1
     - 2208
     - 177.6
     - 257.9
     - 19.04
     - 6.6
     - 251 to 2.75e+03

Lowest working supply (make supply):

.. list-table::
   :header-rows: 1

   * - corner
     - lowest V
     - first failing supply V
   * - tt_025C_0v50
     - 0.14
     - 0.13: an output does not cross half its swing within 4 doublings of the slot, at last 6e+08 ns
   * - ss_n40C_0v50
     - 0.23
     - 0.22: an output does not cross half its swing within 4 doublings of the slot, at last 1.757e+12 ns
   * - ff_100C_0v50
     - 0.28
     - 0.27: an output does not cross half its swing within 4 doublings of the slot, at last 1.63e+06 ns
   * - sf_n40C_0v50
     - 0.39
     - 0.38: an output does not cross half its swing within 4 doublings of the slot, at last 1.321e+12 ns
   * - fs_n40C_0v50
     - 0.21
     - 0.20: an output does not cross half its swing within 4 doublings of the slot, at last 1.412e+11 ns
   * - sf_100C_0v50
     - 0.15
     - 0.14: X with A0&A1&!S is 125.8 mV, 14.2 mV from its rail against 14.0 mV, 20 delays (3.408e+05 ns) after the edge
   * - fs_100C_0v50
     - 0.43
     - 0.42: an output does not cross half its swing within 4 doublings of the slot, at last 8.158e+06 ns

Inner node and DC margins (make gdi-figures):

.. list-table::
   :header-rows: 1

   * - corner
     - N after the weak 0 arc mV
     - N after the weak 1 arc mV
     - swing mV
     - margin, weak 0 mV
     - margin, strong 1 mV
     - margin, weak 1 mV
     - margin, strong 0 mV
   * - tt_025C_0v50
     - 130.1
     - 374.8
     - 244.8
     - 271.2
     - 181.4
     - 278.0
     - 154.8
   * - ss_n40C_0v50
     - 173.8
     - 346.3
     - 172.6
     - 183.9
     - 235.4
     - 330.8
     - 136.8
   * - ff_100C_0v50
     - 62.3
     - 387.6
     - 325.3
     - 355.4
     - 126.0
     - 191.1
     - 198.3
   * - sf_n40C_0v50
     - 139.0
     - 362.9
     - 223.9
     - 62.7
     - 301.9
     - 436.1
     - 61.3
   * - fs_n40C_0v50
     - 146.0
     - 341.9
     - 196.0
     - 339.4
     - 144.4
     - 197.1
     - 202.9
   * - sf_100C_0v50
     - 103.6
     - 413.4
     - 309.8
     - 213.4
     - 210.6
     - 345.5
     - 110.9
   * - fs_100C_0v50
     - 44.7
     - 343.6
     - 299.0
     - 434.0
     - 63.2
     - 54.6
     - 288.8

S to X fall with A0 low and A1 high, at the least input slew and load of the S to X table, against the time S was held high before it (make gdi-hold):

.. list-table::
   :header-rows: 1

   * - corner
     - S held high
     - N as S falls mV
     - S to X fall ns
     - share of the DC point
   * - tt_025C_0v50
     - from its DC point
     - 432.7
     - 3833
     - 1.000
   * - tt_025C_0v50
     - 10 delays (3.833e+04 ns)
     - 340.2
     - 3043
     - 0.794
   * - tt_025C_0v50
     - 100 delays (3.833e+05 ns)
     - 406.5
     - 3729
     - 0.973
   * - tt_025C_0v50
     - 1000 delays (3.833e+06 ns)
     - 432.7
     - 3833
     - 1.000
   * - ss_n40C_0v50
     - from its DC point
     - 467.3
     - 5.418e+06
     - 1.000
   * - ss_n40C_0v50
     - 10 delays (5.418e+07 ns)
     - 372.4
     - 5.189e+06
     - 0.958
   * - ss_n40C_0v50
     - 100 delays (5.418e+08 ns)
     - 422.0
     - 5.386e+06
     - 0.994
   * - ss_n40C_0v50
     - 1000 delays (5.418e+09 ns)
     - 463.2
     - 5.417e+06
     - 1.000

on12_inv_1
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - function
     - devices, W/L in um
     - sites
     - area um2
     - lowest working supply
   * - Y = !A
     - nfet_01v8_lvt 0.42/0.35, pfet_01v8 1.5/0.18
     - 3
     - 5.630
     - 0.27 V at sf_n40C_0v50

Timing, switching energy and leakage at 3 fF and the middle input slew of each corner's table (make lib):

.. list-table::
   :header-rows: 1

   * - corner
     - arc
     - input slew ns
     - rise ns
     - fall ns
     - rise slew ns
     - fall slew ns
     - energy a cycle fJ
     - leakage pW
   * - tt_025C_0v50
     - A to Y
     - 224.1
     - 257.7
     - 139.5
     - 147.3
     - 37.41
     - 1.22
     - 0.0884 to 0.1
   * - ss_n40C_0v50
     - A to Y
     - 3.014e+04
     - 3.645e+04
     - 1.469e+04
     - 1.994e+04
     - 3701
     - 1.21
     - 6.29e-06 to 6.72e-05
   * - ff_100C_0v50
     - A to Y
     - 5.925
     - 6.595
     - 5.125
     - 3.871
     - 1.6
     - 1.24
     - 15 to 199
   * - sf_n40C_0v50
     - A to Y
     - 7.532e+04
     - 8.831e+04
     - 4967
     - 4.947e+04
     - 9329
     - 1.19
     - 5.2e-06 to 0.00364
   * - fs_n40C_0v50
     - A to Y
     - 2162
     - 2526
     - 1749
     - 1408
     - 278.9
     - 1.2
     - 3.62e-05 to 0.00051
   * - sf_100C_0v50
     - A to Y
     - 35.02
     - 39.69
     - 16.7
     - 23.22
     - 7.487
     - 1.24
     - 7.33 to 21.5
   * - fs_100C_0v50
     - A to Y
     - 13.88
     - 10.07
     - 17.4
     - 4.651
     - 9.142
     - 1.24
     - 1.6 to 246

Lowest working supply (make supply):

.. list-table::
   :header-rows: 1

   * - corner
     - lowest V
     - first failing supply V
     - transfer curve V
   * - tt_025C_0v50
     - 0.07
     - 0.06: Y with !A is 52.7 mV, 7.3 mV from its rail against 6.0 mV, 20 delays (8.708e+06 ns) after the edge
     - 0.07
   * - ss_n40C_0v50
     - 0.13
     - 0.12: Y with !A is 105.5 mV, 14.5 mV from its rail against 12.0 mV, 20 delays (5.73e+10 ns) after the edge
     - 0.13
   * - ff_100C_0v50
     - 0.14
     - 0.13: Y with A is 16.6 mV, 16.6 mV from its rail against 13.0 mV, 20 delays (2.384e+04 ns) after the edge
     - 0.14
   * - sf_n40C_0v50
     - 0.27
     - 0.26: Y with !A is 231.0 mV, 29.0 mV from its rail against 26.0 mV, 20 delays (2.578e+09 ns) after the edge
     - 0.27
   * - fs_n40C_0v50
     - 0.09
     - 0.08: Y with A is 11.5 mV, 11.5 mV from its rail against 8.0 mV, 20 delays (7.009e+09 ns) after the edge
     - 0.09
   * - sf_100C_0v50
     - 0.13
     - 0.12: Y with !A is 106.2 mV, 13.8 mV from its rail against 12.0 mV, 20 delays (1.005e+05 ns) after the edge
     - 0.13
   * - fs_100C_0v50
     - 0.25
     - 0.24: Y with A is 33.6 mV, 33.6 mV from its rail against 24.0 mV, 20 delays (5.453e+04 ns) after the edge
     - 0.25

on12_mux2_1
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - function
     - devices, W/L in um
     - sites
     - area um2
     - lowest working supply
   * - X = (A0&!S)|(A1&S)
     - nfet_01v8_lvt 0.42/0.35 (5), pfet_01v8 1.5/0.18 (3), pfet_01v8 0.42/0.18 (2)
     - 11
     - 20.645
     - 0.27 V at sf_n40C_0v50

Timing, switching energy and leakage at 3 fF and the middle input slew of each corner's table (make lib):

.. list-table::
   :header-rows: 1

   * - corner
     - arc
     - input slew ns
     - rise ns
     - fall ns
     - rise slew ns
     - fall slew ns
     - energy a cycle fJ
     - leakage pW
   * - tt_025C_0v50
     - A0 to X
     - 224.3
     - 482.3
     - 371.3
     - 147.8
     - 33.03
     - 2.38
     - 0.277 to 0.289
   * - tt_025C_0v50
     - A1 to X
     - 224.3
     - 484.6
     - 369.2
     - 147.8
     - 33.02
     - 2.38
     - 0.277 to 0.289
   * - tt_025C_0v50
     - S to X
     - 224.3
     - 594
     - 535.8
     - 147.8
     - 33.02
     - 4.37
     - 0.277 to 0.289
   * - ss_n40C_0v50
     - A0 to X
     - 3.014e+04
     - 5.775e+04
     - 4.521e+04
     - 1.996e+04
     - 3301
     - 2.35
     - 7.81e-05 to 0.000137
   * - ss_n40C_0v50
     - A1 to X
     - 3.014e+04
     - 5.797e+04
     - 4.513e+04
     - 1.996e+04
     - 3303
     - 2.35
     - 7.81e-05 to 0.000137
   * - ss_n40C_0v50
     - S to X
     - 3.014e+04
     - 7.125e+04
     - 6.628e+04
     - 1.996e+04
     - 3298
     - 4.26
     - 7.81e-05 to 0.000137
   * - ff_100C_0v50
     - A0 to X
     - 5.961
     - 16.3
     - 13.36
     - 3.982
     - 1.952
     - 2.51
     - 229 to 414
   * - ff_100C_0v50
     - A1 to X
     - 5.961
     - 16.44
     - 13.16
     - 3.981
     - 1.952
     - 2.52
     - 229 to 414
   * - ff_100C_0v50
     - S to X
     - 5.961
     - 19.68
     - 18.14
     - 3.982
     - 1.958
     - 3.58
     - 229 to 414
   * - sf_n40C_0v50
     - A0 to X
     - 7.532e+04
     - 5.779e+04
     - 8.991e+04
     - 4.969e+04
     - 7055
     - 2.32
     - 0.00364 to 0.00728
   * - sf_n40C_0v50
     - A1 to X
     - 7.532e+04
     - 5.841e+04
     - 8.981e+04
     - 4.968e+04
     - 7054
     - 2.31
     - 0.00364 to 0.00728
   * - sf_n40C_0v50
     - S to X
     - 7.532e+04
     - 1.624e+05
     - 1.244e+05
     - 4.952e+04
     - 7036
     - 4.18
     - 0.00364 to 0.00728
   * - fs_n40C_0v50
     - A0 to X
     - 2165
     - 3788
     - 4078
     - 1416
     - 362.9
     - 2.33
     - 0.000578 to 0.00105
   * - fs_n40C_0v50
     - A1 to X
     - 2165
     - 3799
     - 4039
     - 1416
     - 363.2
     - 2.33
     - 0.000578 to 0.00105
   * - fs_n40C_0v50
     - S to X
     - 2165
     - 4267
     - 5711
     - 1416
     - 363.3
     - 3.29
     - 0.000578 to 0.00105
   * - sf_100C_0v50
     - A0 to X
     - 35.08
     - 79.69
     - 54.86
     - 23.62
     - 5.883
     - 2.49
     - 36.2 to 51.6
   * - sf_100C_0v50
     - A1 to X
     - 35.08
     - 80.44
     - 54.57
     - 23.62
     - 5.883
     - 2.49
     - 36.2 to 51.6
   * - sf_100C_0v50
     - S to X
     - 35.08
     - 117.8
     - 80.13
     - 23.61
     - 5.876
     - 4.49
     - 36.2 to 51.6
   * - fs_100C_0v50
     - A0 to X
     - 13.96
     - 28.84
     - 30.32
     - 4.211
     - 9.369
     - 2.51
     - 249 to 495
   * - fs_100C_0v50
     - A1 to X
     - 13.96
     - 29.08
     - 30.18
     - 4.212
     - 9.369
     - 2.51
     - 249 to 495
   * - fs_100C_0v50
     - S to X
     - 13.96
     - 41.58
     - 35.85
     - 4.209
     - 9.368
     - 2.2
     - 249 to 495

Lowest working supply (make supply):

.. list-table::
   :header-rows: 1

   * - corner
     - lowest V
     - first failing supply V
   * - tt_025C_0v50
     - 0.08
     - 0.07: X with !A0&A1&S is 62.9 mV, 7.1 mV from its rail against 7.0 mV, 20 delays (2.929e+07 ns) after the edge
   * - ss_n40C_0v50
     - 0.13
     - 0.12: X with !A0&A1&S is 105.5 mV, 14.5 mV from its rail against 12.0 mV, 20 delays (8.659e+10 ns) after the edge
   * - ff_100C_0v50
     - 0.14
     - 0.13: X with !A0&!A1&S is 17.0 mV, 17.0 mV from its rail against 13.0 mV, 20 delays (5.656e+04 ns) after the edge
   * - sf_n40C_0v50
     - 0.27
     - 0.26: X with !A0&A1&S is 231.0 mV, 29.0 mV from its rail against 26.0 mV, 20 delays (3.679e+09 ns) after the edge
   * - fs_n40C_0v50
     - 0.09
     - 0.08: X with !A0&!A1&S is 11.7 mV, 11.7 mV from its rail against 8.0 mV, 20 delays (1.649e+10 ns) after the edge
   * - sf_100C_0v50
     - 0.13
     - 0.12: X with !A0&A1&S is 105.2 mV, 14.8 mV from its rail against 12.0 mV, 20 delays (2.771e+05 ns) after the edge
   * - fs_100C_0v50
     - 0.25
     - 0.24: X with !A0&!A1&S is 33.6 mV, 33.6 mV from its rail against 24.0 mV, 20 delays (8.46e+04 ns) after the edge

Against sky130_fd_sc_hd (make kit):

.. generated by benches/kit/compare.py (make kit); do not edit

on12_inv_1 against sky130_fd_sc_hd__inv_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - on12_inv_1
     - sky130_fd_sc_hd__inv_1
     - ours/kit
     - runs (ours, kit)
   * - area (um2)
     - all
     - 5.63
     - 3.754
     - 1.5
     - lib, kit-lef
   * - leakage, average over input states (pW)
     - tt_025C_0v50
     - 0.09418
     - 0.006719
     - 14.02
     - lib, kit-lib
   * - FO4 delay from A to Y, mean of rise and fall (ns)
     - tt_025C_0v50
     - 286.3
     - 1972
     - 0.1452
     - fo4, fo4
   * - FO4 delay from A to Y, output rising (ns)
     - tt_025C_0v50
     - 283.9
     - 1825
     - 0.1555
     - fo4, fo4
   * - FO4 delay from A to Y, output falling (ns)
     - tt_025C_0v50
     - 288.8
     - 2119
     - 0.1363
     - fo4, fo4
   * - energy per cycle from A to Y (fJ)
     - tt_025C_0v50
     - 2.939
     - 2.218
     - 1.325
     - fo4, fo4
   * - leakage energy per FO4 delay from A to Y (fJ)
     - tt_025C_0v50
     - 2.697e-05
     - 1.325e-05
     - 2.035
     - lib and fo4, kit-lib and fo4
   * - leakage, average over input states (pW)
     - ss_n40C_0v50
     - 3.675e-05
     - 5.855e-06
     - 6.278
     - lib, kit-lib
   * - FO4 delay from A to Y, mean of rise and fall (ns)
     - ss_n40C_0v50
     - 3.193e+04
     - 4.335e+06
     - 0.007365
     - fo4, fo4
   * - FO4 delay from A to Y, output rising (ns)
     - ss_n40C_0v50
     - 3.411e+04
     - 5.177e+06
     - 0.00659
     - fo4, fo4
   * - FO4 delay from A to Y, output falling (ns)
     - ss_n40C_0v50
     - 2.975e+04
     - 3.494e+06
     - 0.008514
     - fo4, fo4
   * - energy per cycle from A to Y (fJ)
     - ss_n40C_0v50
     - 2.783
     - 2.175
     - 1.28
     - fo4, fo4
   * - leakage energy per FO4 delay from A to Y (fJ)
     - ss_n40C_0v50
     - 1.174e-06
     - 2.538e-05
     - 0.04624
     - lib and fo4, kit-lib and fo4


on12_mux2_1 against sky130_fd_sc_hd__mux2_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - on12_mux2_1
     - sky130_fd_sc_hd__mux2_1
     - ours/kit
     - runs (ours, kit)
   * - area (um2)
     - all
     - 20.64
     - 11.26
     - 1.833
     - lib, kit-lef
   * - leakage, average over input states (pW)
     - tt_025C_0v50
     - 0.2828
     - 0.01195
     - 23.67
     - lib, kit-lib
   * - FO4 delay from A0 to X, mean of rise and fall (ns)
     - tt_025C_0v50
     - 733.4
     - 4154
     - 0.1766
     - fo4, fo4
   * - FO4 delay from A0 to X, output rising (ns)
     - tt_025C_0v50
     - 1164
     - 3795
     - 0.3068
     - fo4, fo4
   * - FO4 delay from A0 to X, output falling (ns)
     - tt_025C_0v50
     - 302.5
     - 4512
     - 0.06703
     - fo4, fo4
   * - energy per cycle from A0 to X (fJ)
     - tt_025C_0v50
     - 7.515
     - 2.961
     - 2.538
     - fo4, fo4
   * - leakage energy per FO4 delay from A0 to X (fJ)
     - tt_025C_0v50
     - 0.0002074
     - 4.963e-05
     - 4.179
     - lib and fo4, kit-lib and fo4
   * - FO4 delay from S to X, mean of rise and fall (ns)
     - tt_025C_0v50
     - 796.5
     - 6313
     - 0.1262
     - fo4, fo4
   * - FO4 delay from S to X, output rising (ns)
     - tt_025C_0v50
     - 1129
     - 7185
     - 0.1572
     - fo4, fo4
   * - FO4 delay from S to X, output falling (ns)
     - tt_025C_0v50
     - 463.7
     - 5440
     - 0.08524
     - fo4, fo4
   * - energy per cycle from S to X (fJ)
     - tt_025C_0v50
     - 8.735
     - 5.652
     - 1.545
     - fo4, fo4
   * - leakage energy per FO4 delay from S to X (fJ)
     - tt_025C_0v50
     - 0.0002253
     - 7.542e-05
     - 2.987
     - lib and fo4, kit-lib and fo4
   * - leakage, average over input states (pW)
     - ss_n40C_0v50
     - 0.0001076
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - FO4 delay from A0 to X, mean of rise and fall (ns)
     - ss_n40C_0v50
     - 8.755e+04
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - FO4 delay from A0 to X, output rising (ns)
     - ss_n40C_0v50
     - 1.453e+05
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - FO4 delay from A0 to X, output falling (ns)
     - ss_n40C_0v50
     - 2.98e+04
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - energy per cycle from A0 to X (fJ)
     - ss_n40C_0v50
     - 7.224
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - leakage energy per FO4 delay from A0 to X (fJ)
     - ss_n40C_0v50
     - 9.417e-06
     - not characterised: an operating point needed stepping
     - none
     - lib and fo4, kit-lib
   * - FO4 delay from S to X, mean of rise and fall (ns)
     - ss_n40C_0v50
     - 9.061e+04
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - FO4 delay from S to X, output rising (ns)
     - ss_n40C_0v50
     - 1.311e+05
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - FO4 delay from S to X, output falling (ns)
     - ss_n40C_0v50
     - 5.016e+04
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - energy per cycle from S to X (fJ)
     - ss_n40C_0v50
     - 8.495
     - not characterised: an operating point needed stepping
     - none
     - fo4, kit-lib
   * - leakage energy per FO4 delay from S to X (fJ)
     - ss_n40C_0v50
     - 9.745e-06
     - not characterised: an operating point needed stepping
     - none
     - lib and fo4, kit-lib


on12_gdimux2_1 against sky130_fd_sc_hd__mux2_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - on12_gdimux2_1
     - sky130_fd_sc_hd__mux2_1
     - ours/kit
     - runs (ours, kit)
   * - area (um2)
     - all
     - 26.28
     - 11.26
     - 2.333
     - lib, kit-lef
   * - leakage, average over input states (pW)
     - tt_025C_0v50
     - 1.071
     - 0.01195
     - 89.68
     - lib, kit-lib
   * - FO4 delay from A0 to X, mean of rise and fall (ns)
     - tt_025C_0v50
     - 3338
     - 4154
     - 0.8037
     - fo4, fo4
   * - FO4 delay from A0 to X, output rising (ns)
     - tt_025C_0v50
     - 2259
     - 3795
     - 0.5954
     - fo4, fo4
   * - FO4 delay from A0 to X, output falling (ns)
     - tt_025C_0v50
     - 4417
     - 4512
     - 0.9789
     - fo4, fo4
   * - energy per cycle from A0 to X (fJ)
     - tt_025C_0v50
     - 10.96
     - 2.961
     - 3.703
     - fo4, fo4
   * - leakage energy per FO4 delay from A0 to X (fJ)
     - tt_025C_0v50
     - 0.003577
     - 4.962e-05
     - 72.07
     - lib and fo4, kit-lib and fo4
   * - FO4 delay from S to X, mean of rise and fall (ns)
     - tt_025C_0v50
     - 5995
     - 6314
     - 0.9495
     - fo4, fo4
   * - FO4 delay from S to X, output rising (ns)
     - tt_025C_0v50
     - 7903
     - 7187
     - 1.1
     - fo4, fo4
   * - FO4 delay from S to X, output falling (ns)
     - tt_025C_0v50
     - 4087
     - 5440
     - 0.7513
     - fo4, fo4
   * - energy per cycle from S to X (fJ)
     - tt_025C_0v50
     - 10.11
     - 5.652
     - 1.788
     - fo4, fo4
   * - leakage energy per FO4 delay from S to X (fJ)
     - tt_025C_0v50
     - 0.006423
     - 7.543e-05
     - 85.15
     - lib and fo4, kit-lib and fo4
   * - leakage, average over input states (pW)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - FO4 delay from A0 to X, mean of rise and fall (ns)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - FO4 delay from A0 to X, output rising (ns)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - FO4 delay from A0 to X, output falling (ns)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - energy per cycle from A0 to X (fJ)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - leakage energy per FO4 delay from A0 to X (fJ)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - FO4 delay from S to X, mean of rise and fall (ns)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - FO4 delay from S to X, output rising (ns)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - FO4 delay from S to X, output falling (ns)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - energy per cycle from S to X (fJ)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib
   * - leakage energy per FO4 delay from S to X (fJ)
     - ss_n40C_0v50
     - not compared: the FO4 chain's supply current has not settled at the end of either half, because N creeps toward its weak level for many delays
     - not characterised: an operating point needed stepping
     - none
     - lib, kit-lib


Counterparts not made yet
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - on12 cell
     - kit cell
   * - on12_rdtg_1
     - sky130_fd_sc_hd__ebufn_1
   * - on12_buf_2
     - sky130_fd_sc_hd__buf_2
   * - on12_conb_1
     - sky130_fd_sc_hd__conb_1


Runs
~~~~

.. list-table::
   :header-rows: 1

   * - run
     - made by
     - output
   * - lib
     - make lib
     - build/lib/on12_CORNER.lib, the library's own characterisation
   * - kit-lib
     - make kit
     - build/kit/lib/on12_CORNER.lib and build/kit/unswitched.toml, characterize with --unswitched on the kit cell's extracted netlist
   * - kit-lef
     - the PDK
     - $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef, the macro's SIZE
   * - fo4
     - make kit
     - build/kit/runs/CELL/INPUT_to_OUTPUT/fo4_CORNER/fo4.log, the FO4 bench of both cells along one path, by our cell

.. tables end
