Design review
=============

A review of the plan of the on12 library and its leakage-biased read bus,
held before design work started, found the cases below, and the plan was
changed for each. Each row gives
the failing case, how much it matters, what the plan now does about it, and the
test or run that covers it. Where the part that covers a row is not built yet,
the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Every local bus has five three-state drivers, and the Yosys step of
       ORFS stops on them with "multiple conflicting drivers", so the block
       never reaches a database.
     - high
     - The structural netlist is handed to ORFS with SYNTH_NETLIST_FILES and
       Yosys does not run.
     - Not built yet: the block build in CI and signoff's routed check
       (``block:lbb_bus4x4``, ``on12:routed``).
   * - R2
     - Transient windows scaled from the FO1 inverter (25 ns at tt, 2.5 us at
       ss) close long before on12_lbbpre_1 (2.8 ms at ss) or the GDI weak-1
       arc (13 ms at ss) cross, which clips or drops tables.
     - high
     - Each arc and corner gets a pilot run that doubles its window, at most
       12 times, and records it in the cell card. A pilot that never crosses
       is an error. The restoring inverter of on12_gdimux2_1 is skewed to the
       midpoint of the weak levels. signoff's logic check takes its step from
       each corner's Liberty.
     - The characteriser checks that every measured edge of every grid point
       ends within 10% of its rail, and ``tests/test_characterize.py`` holds
       the doubling limit on an RC case (it settles at the 2nd doubling with
       a limit of two, and fails with a limit of one). Not built yet:
       ``signoff run --only arcs,logic`` on on12_lbbpre_1 and on12_gdimux2_1
       at ss (``cells:on12_lbbpre_1``, ``cells:on12_gdimux2_1``).
   * - R3
     - A lowest-supply search with a fixed window of 20 times the 0.5 V delay
       stops near 0.40 V for every cell, while the inverter's DC levels hold
       to about 0.20 V, and three-state outputs float in half their vectors.
     - high
     - The window is 20 times the delay measured at each supply, three-state
       outputs are judged only when driven, and a DC transfer-curve method
       cross-checks on12_inv_1 within 20 mV.
     - Not built yet: the pytest that compares both methods on on12_inv_1
       (``characteriser:lowest_supply``).
   * - R4
     - A planted tap case at 6.005 um fails rowguard but passes both decks,
       because Magic's deck grows tap reach to 15 um and KLayout's deck has no
       latch-up rule.
     - medium
     - The rule table holds 15 um (LU.2, LU.3) as ``wells.tap_distance``,
       measured as Magic grows tap reach. The planted pair sits at 15.000 and
       15.005 um, and the block places taps every 14 um.
     - The planted pair of rowguard's wells check: the tap block of
       ``tests/cases/wells/tap_reach.py`` at 15.000 um passes
       (``tests/test_planted.py::test_twin_inside_every_limit``), and
       ``tests/cases/wells/tap_beyond_15um.patch`` at 15.005 um fails with
       LU.2 (``tests/test_planted.py::test_planted_case_caught``, and the
       ``tap_beyond_15um`` fault of ``signoff run``). The block holds the
       n-diffusion at the limit, because the redrawn inverter's nfet
       diffusion reaches past its pfet's, and LU.3 is held at 15.000 and
       15.005 um in ``tests/test_rowguard.py``. ``make decks`` runs
       ``signoff run signoff/decks.toml --only drc`` on the pair, where Magic
       passes the block at 15.000 um and fails the copy at 15.005 um with
       LU.2, and KLayout passes both (doc/qa_report.rst).
   * - R5
     - ORFS defaults rewrite the netlist (a conb per mux, port buffers, buffer
       removal in timing-driven placement), so the source-derived schematic
       fails LVS.
     - medium
     - SKIP_REPAIR_TIE_FANOUT = 1, DONT_BUFFER_PORTS = 1,
       GPL_TIMING_DRIVEN = 0, and no repair step.
     - Not built yet: the test that the routed instances equal the source's
       plus taps and fill, and the block's LVS (``block:lbb_bus4x4``).
   * - R6
     - With three zeros and one one the bus floats high (0.42 V at tt,
       0.45 V at ss), just above a wake threshold at 90% of VDD, so
       transition time reads 0 and wake latency has no crossing.
     - high
     - Transition time and wake latency are defined on the bus's own
       excursion, and each corner's window comes from C_bus times the
       excursion over the settled current.
     - Not built yet: the study at ss with the planned window and one 10^4
       times longer (``study:lbb_bus``).
   * - R7
     - Comparing idle (SLEEP = 0) with sleep (SLEEP = 1) flips the select
       inverters and on12_buf_2, about 16 pA a bit at tt against a bus saving
       of 22.6 pA, so break-even comes out about 3 times too long.
     - medium
     - SLEEP is held at 1 in all three states, and the precharged baseline is
       PRE = 1 with SLEEP = 1.
     - Not built yet: the precharged run with SLEEP at 0 and 1, difference
       reported (``study:lbb_bus``).
   * - R8
     - The transition energy counts every source, but its hand check counts
       only the bus, so the check is 4 to 6 times off.
     - medium
     - The energy is reported as a bus term and a control and output term,
       each with its own hand calculation from extracted capacitances.
     - Not built yet: the tt energy bench, each term within a factor of 2 of
       its hand value (``study:lbb_bus``).
   * - R9
     - The CI budget had no row for the lowest-supply search or the deck
       comparison, and at about 5 s of model loading per ngspice process the
       search alone breaks the 60-minute limit on 2 cores.
     - medium
     - One ngspice process a sweep, budget rows for both steps, step times
       printed by ``.ci/run``, and the budget measured pinned to two cores.
     - ``.ci/run`` prints each step's wall time, the characterisation and the
       deck comparison among them. The search is not built yet
       (``characteriser:lowest_supply``).

Cases of the second review
--------------------------

A second reading of the plan raised three cases. Each was tried with the
shortest ngspice run we could find, with the benches in ``benches/review/``
and their figures in ``benches/review/results.md``. Note that in this kit's
models ``sf`` is the fast-n, slow-p corner and ``fs`` the slow-n, fast-p one,
the opposite of the comment at the top of ``sky130.lib.spice``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - The GDI mux depends on the balance of n against p, and no corner of
       the plan skews them. A minimum GDI stage whose restoring inverter is
       skewed to the midpoint of the ss_n40C weak levels reads the wrong
       value at sf -40 C (weak 0 15 mV above the threshold), fs -40 C and
       fs 100 C (weak 1 30 and 98 mV below it). In the mixed corners the
       threshold and the weak level move the same way, so skewing alone
       cannot mend it.
     - high
     - on12_gdimux2_1 must resolve both weak levels at sf and fs, -40 C and
       100 C, as well as at tt and ss. The cell is not built yet, and the
       rule stands in its pending row.
     - ``benches/review/gdi_skew.sp`` at six corners. The GDI mux study
       and the spec rows ``gdi_margin_*`` and
       ``gdi_swing`` on the extracted on12_gdimux2_1 at all seven corners,
       with signoff's logic check of the cell there.
   * - C2
     - The lowest working supply is searched only at ss_n40C, where DC
       levels are best. on12_inv_1 keeps its levels down to 200 mV at
       ss -40 C and 170 mV at tt 25 C, but needs 250 mV at ff 100 C, where
       the off pfet leaks most against the on nfet.
     - medium
     - The search runs at ss_n40C, tt_025C and ff_100C, and each cell
       publishes the highest supply found with its corner. The
       characteriser is not built yet.
     - ``benches/review/lowest_vdd.sp`` at three corners. Not built yet:
       the search itself (``characteriser:lowest_supply``).
   * - C3
     - gmin of 1e-15 S could be a large part of the femtoampere currents
       that set a floating bus at ss_n40C. On a bus of five off nfet ports
       and two off pull-ups, 1e-15 S moved the ss -40 C current by 4.8% and
       the level by 0.8 mV against 1e-18 S, far less than the 23% to 45%
       feared, because that bus settles near ground (13 mV) at ss -40 C
       rather than at 0.45 V. At tt 25 C it settles at 468 mV and moves by
       0.2%.
     - low
     - signoff's runs and our transients use gmin 1e-18 S. Leakage points,
       off currents and floating levels are DC points at gmin 1e-22 S, and
       one ss_n40C point of each cell or bench is repeated at 1e-23 S (E4
       below). Note that the minimal bus does not float to the plan's 0.45 V
       at ss, which the study must settle.
     - ``benches/review/gmin_bus.sp`` at tt and ss, three values of gmin.
       The characteriser repeats the first input state of every cell at
       ss_n40C, and on12_inv_1 with A low agrees within 1% at 1e-22 against
       1e-23 S (doc/characterize.rst), where it missed by 22% at 1e-18
       against 1e-19 S. Not built yet: the study's repeat
       (``study:lbb_bus``).

Cases of the plan's second round
--------------------------------

The plan's second round of review, held after the skewed corners were locked,
raised five more cases. Each row names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - With Liberty at tt and ss only and no ``step_ns``, signoff gives each
       vector 6 ns at the other five corners, and on12_inv_1 reads the wrong
       rail at fs_100C and sf_n40C. A single long ``step_ns`` hid this.
     - high
     - Liberty at all seven corners, full grids at tt and ss and 9 points
       at the others, and no ``step_ns``.
     - ``signoff run signoff/on12.toml``: logic, liberty and arcs pass for
       on12_inv_1 at all seven corners with no ``step_ns``.
   * - D2
     - One ``step_ns`` a cell cannot serve a three-state output at both
       extremes: the read port needs about 24 us a vector at the cold skewed
       corners, and at fs_100C its off gate leaks 5.1 nA into Z.
     - high
     - Per-corner steps from per-corner Liberty, and enable and disable arcs
       with Z's capacitance taken with the driver off.
     - The three-state path on a netlist of our own at all seven corners
       (``tests/test_characterize_paths.py``). Not built yet: logic and arcs
       of on12_rdtg_1 and on12_lbbpre_1 (``cells:on12_rdtg_1``,
       ``cells:on12_lbbpre_1``).
   * - D3
     - A lowest-supply search at ss, tt and ff misses fs_100C, where
       on12_inv_1 works only down to 0.46 V.
     - medium
     - Search all seven corners, one process a cell and corner, and publish
       the highest with its corner. Size the inverter's nfet for fs_100C.
     - Not built yet (``characteriser:lowest_supply``).
   * - D4
     - The DC grid behind the GDI margins falls back to a transient
       operating point at sf_n40C, which reads a weak 0 of 162.6 mV where a
       fresh deck gives 146.3 mV.
     - medium
     - Weak levels from a forced-node current crossing, and the chosen
       sizing confirmed in transient at all seven corners.
     - ``benches/gdi/study.py`` and ``benches/gdi/cell.py`` read every level
       from a forced-node crossing, ``tests/test_gdi_study.py`` holds the
       crossings against free operating points at tt, and the weak arcs run
       in transient in the study and in the ``gdi_swing`` bench.
   * - D5
     - abstol 1e-20 A stops transients with "timestep too small", and a
       bench that cannot run fails CI.
     - medium
     - abstol 1e-20 A only in the DC leakage points and 1e-18 A in every
       transient. Gear integration still stopped at 1e-18 A on the first
       pilot at fs_n40C_0v50, so the transients use trapezoidal integration.
     - Every deck kind (combinational, three-state, pass input) runs at all
       seven corners in ``tests/test_characterize_paths.py``, and
       on12_inv_1's at all seven in ``make lib``.

Cases of the third round
------------------------

The third round of review came after the QA kit and the characteriser had
landed, before the read port, the precharge device, the block and the study.
The three cases below are the characteriser's, and each is covered now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E3
     - A disabled three-state output has no DC path, so an open Z settles
       wherever the solver lands. A lone off pfet_01v8_hvt at ss_n40C gave
       Z = 0.204 V and a VPWR current of 1.26e-11 A with no warning, and that
       would be booked as the state's leakage.
     - high
     - In every disabled state Z is held at 0 and then at VDD through the
       clamp, the power of every source is booked, and the larger is
       reported. An operating point with a stepping failure or a fall-back
       to a transient op is refused, with the cell, corner and point named.
     - ``tests/test_characterize_paths.py::test_three_state_leakage_holds_each_rail``
       (ts_buf at tt, both orders of the larger hold, and the off gate alone
       as the second figure), and the refusal tests in
       ``tests/test_characterize.py`` (each log message, and a whole run that
       meets one).
   * - E4
     - Cold off currents lie below the solver's resolution. An off precharge
       device at ss_n40C reads 0 to 1.08e-19 A in steps of 2.7e-20 A, where
       its own terminal currents give 1.1e-20 A, and a repeat at a lower
       gmin reads the same. Device lines without ad, as, pd and ps get a
       junction floor of about 1e-14 A.
     - high
     - Leakage at gmin 1e-22 S, the repeat at 1e-23 S, and a point below
       3e-18 A measured again on instances of the cell in parallel, written
       out, and divided back. Hand-written device lines carry their drawn
       junction areas.
     - ``tests/test_characterize.py``: eight inverters in parallel read the
       single inverter's leakage within 1%, a resolved limit just above and
       just below one state's current sends exactly that state to the
       parallel run, and a limit of instances that cannot reach it fails.
       The repeat of every cell at ss_n40C in ``make lib``.
   * - E5
     - Every pilot started at 50 ns and doubled at most 12 times, to
       204.8 us. The devices of sky130_fd_sc_hd__inv_1 need 19.3 ms at
       ss_n40C and 74 ms at sf_n40C at 16 fF, and a precharge device's
       on-current spans about 2^22 over the corners, so no single start
       serves.
     - high
     - Each arc's pilot starts at each corner from C_load times VDD/2 over
       the on-current of its path, a DC point with the output held at VDD/2,
       within the same 12 doublings.
     - ``tests/test_characterize.py``: an RC case starts at exactly RC and
       reaches 1% of its rail at its third doubling, and a path that drives the wrong way
       has no start. on12_inv_1's start lies within one doubling of its
       slowest 50% delay at sf_n40C and fs_100C, in the same file.

Cases of the fourth round
-------------------------

The fourth round came after both muxes had landed, when signoff's arcs check
failed 17 points of on12_gdimux2_1. Two of the points were traced by running
signoff's decks beside the characteriser's, and both causes lay in the
characteriser.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F6
     - The falling edge of each arc was the second edge of one transient,
       so it started from a state that had not settled. In on12_gdimux2_1
       at tt_025C_0v50, S falling with A0 low and A1 high read 3173 ns
       16.3 us after S rose, with N at 311 mV, against 4752 ns from the DC
       point with N at 433 mV. signoff's arcs check takes the slow start and
       failed by 12 to 20%.
     - high
     - Every edge is a transient of its own that starts from the DC
       operating point of the state before it. The datasheet gives the GDI
       mux's S to X delay against the time S was held.
     - ``tests/test_characterize_edges.py``: a cell of our own with an inner
       node that follows its input through 100 us, whose rise one segment
       after the input rose reads more than 10% fast, while the Liberty
       equals a run from the DC point within 2%. ``make gdi-hold`` and its
       tests. signoff's arcs check passes every point of on12_gdimux2_1.
   * - F7
     - The largest time step was a two-hundredth of the segment, 41.5 us
       for A0 rising with S low at ss_n40C_0v50, and one step crossed a
       9.5 us output edge, so the Liberty slew read 28.95 us. The deck also
       set reltol twice, and ngspice kept the first, so the point ran at
       another reltol than its copy.
     - high
     - A grid point's step is at most a twentieth of the output transition
       of its edge's own pilot. Each option is written once, the card's
       value in place of the library's.
     - ``tests/test_characterize_edges.py``: that point at the
       characteriser's bound against a run at a tenth of it within 2%, the
       committed slew against the same run, the old bound reading at least
       twice as long, and every deck of every cell and corner read for a
       repeated option.
   * - F8
     - on12_gdimux2_1's A1 to X delays at sf_n40C_0v50 read 6 to 16% slow,
       with two steps across the input ramp or steps longer than the delay.
     - high
     - Steps are also bounded by the ramp and the delay.
     - ``tests/test_characterize_steps.py``

Case of the GDI study
---------------------

The GDI mux study changed the design of on12_gdimux2_1, so its
finding is kept here as well.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G1
     - A restoring inverter's threshold moves against both weak levels of
       the GDI node from sf to fs, by far more than sizing can move it in
       subthreshold. The plan's best plain design keeps 17.8 mV at
       fs_100C and parallel branches enabled by S keep 32.3 mV at sf_n40C
       (``make gdi-study``).
     - high
     - The restoring stage is steered by S: its always-on pair is weak
       (nfet_01v8 0.42/0.5 and pfet_01v8 0.42/0.35), and the branches
       enabled by S carry the drive, so the threshold with S low sits well
       above the threshold with S high. The extracted cell keeps at least
       54.6 mV at every corner.
     - Spec rows ``gdi_margin_weak0``, ``gdi_margin_strong1``,
       ``gdi_margin_weak1`` and ``gdi_margin_strong0`` (at least 50 mV at
       every corner), and signoff's logic check of the cell at all seven
       corners.
