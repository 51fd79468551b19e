rowguard
========

rowguard judges the physical views of a standard-cell library against the
library's rule table. It reads GDS with klayout.db and LEF with klayout.db's
LEF reader, and it reports each finding as a row of cell, check, rule, place
and message. The place is in um, in the judged cell's own coordinates. We
run it on the on12 cells first, and it serves any library whose template is
written as a rule table.

Running it
----------

From a checkout, ``bin/rowguard`` runs the package on ``$PYTHON`` (default
``python3``), which must have klayout.db::

    bin/rowguard check --rules rules/on12.toml --gds build/gds/*.gds \
        --lef build/lef/on12.lef --json build/qa/rowguard.json
    bin/rowguard check --rules rules/on12.toml --gds build/gds/*.gds \
        --block build/qa/row20.gds --only wells
    bin/rowguard row --rules rules/on12.toml --gds build/gds/*.gds \
        --cells on12_inv_1 --repeat 18 --name row20 --out build/qa/row20.gds

Every top cell of every ``--gds`` file is judged. ``--block`` names placed
layouts, such as a routed block or a row from ``rowguard row``, whose tap
distance is judged. ``--only grid,wells`` selects checks, and ``--json``
writes the findings, the cells that each check judged, the figures and the
notes. ``make qa`` runs all three checks on every on12 cell and its LEF, and
on the tap block of the planted cases below.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Exit code
     - Meaning
   * - 0
     - Every selected check ran on every cell and block, and found nothing.
   * - 1
     - At least one finding. The table and the JSON list them all.
   * - 2
     - An input cannot be judged: a missing, unreadable or garbled GDS, LEF
       or rule table, a rule table with a missing key or an unknown kit, an
       unknown check, lef_gds without ``--lef``, or wells without the tap
       cell. The message names the file and the problem.
   * - 3
     - rowguard itself failed. Nothing was judged.

The rule table
--------------

rowguard needs these sections of a rule table. The on12 table adds more for
its generators (``[implants]``, ``[regions]``, the tap geometry and most of
``[kit]``), and rowguard does not read those.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Section
     - Keys that rowguard reads
   * - template
     - name, kit, grid, height, track_pitch, tracks
   * - site
     - name, width, height, class, symmetry
   * - rails
     - layer, width, ground, power
   * - tracks
     - met1_offset, met1_first_free, met1_last_free, li_offset, pin_layer
   * - wells
     - nwell_bottom, tap_distance
   * - taps
     - cell, the library's tap cell
   * - lef
     - metals, the layers whose every shape must lie under a LEF PIN or OBS
   * - layers
     - nwell, dnwell, diff, tap, poly, licon, li1, mcon, met1, nsdm, psdm,
       boundary, and the ``_label`` and ``_pin`` layers of each metal
   * - kit
     - licon.1, nwell.1, nwell.2a

The checks
----------

**grid** reads each cell alone. Every vertex of every shape and every label
must lie on the manufacturing grid, and a layer with points off it gives one
finding with their count and the lowest-left point. The prBoundary must be
one rectangle at the origin, a whole number of sites wide and the template's
height high. Each signal pin is found by its label on the pin layer's label
or pin datatype. Its column is the stretch of the labelled shape along the
label's row, and the centre of that stretch must fall exactly on a track at
``li_offset`` plus a whole number of site widths, inside the cell. A label on
no shape is a finding too.

**wells** has two parts. In each cell, every bottom edge of the nwell must
lie at ``nwell_bottom``, so a notch gives a finding even where the main edge
is right. For tap distance, rowguard places each cell of the library between
two tap cells and judges that row, and it judges every ``--block`` as it is.
Reach is grown as Magic's sky130A deck grows it for LU.2 and LU.3:

1. The tap contacts are the licons under li1 over tap or diffusion, with
   psdm outside the nwell for p-taps and nsdm inside it for n-taps.
2. From them, reach grows in square steps of nwell.1 for p-taps and
   nwell.2a for n-taps. After each step it is cut back out of
   the nwell (p-taps) or into it (n-taps), so it never jumps a well edge.
3. The steps add up to ``tap_distance`` less half a licon, so the limit
   holds from the licon centre.

n-diffusion (diff with nsdm, outside the nwell, less poly) must lie inside
p-tap reach, and p-diffusion (diff with psdm, inside the nwell, less poly)
inside n-tap reach. Each piece outside gives a finding with its own distance,
which is the least distance on the grid at which the same stepped growth
covers it. The report also gives the farthest distance of each polarity for
every row and block, as ``CELL.LU.2_farthest_um`` and ``CELL.LU.3_farthest_um``.
Diffusion with no tap of its kind anywhere in the layout is reported as such.

**lef_gds** matches each GDS cell with the LEF macro of its name. The macro's
SIZE, read as klayout.db's cell outline, must equal the prBoundary. Every LEF
pin shape must lie inside a drawn shape of the same metal that carries a
label of the pin's own net, and every labelled net of a metal must have a
LEF PIN. Every shape on the metals that ``[lef] metals`` names must lie under
a PIN or an OBS of that metal, and a PIN or OBS on any other metal is a
finding. A LEF macro with no GDS cell is named in a note and not judged.

Planted cases
-------------

Each case is a patch under ``tests/cases/`` that the tests apply to a copy of
the sources. The copy is built and checked, and it must give exactly the
findings listed. The same copy without a patch is the twin inside every
limit, and it must give none. Each patch is also a ``[[fault]]`` of
``signoff/on12.toml`` that runs ``make qa`` in signoff's own copy.

.. list-table::
   :header-rows: 1
   :widths: 18 24 40

   * - Fault
     - Patch
     - Finding
   * - pin_off_track
     - ``grid/pin_off_track.patch``, pin A of on12_inv_1 and its poly contact
       5 nm right
     - grid, tracks.li_offset, pin A centred 0.005 um right of li1 track 1
   * - nwell_edge_high
     - ``wells/nwell_edge_high.patch``, the nwell of on12_inv_1 from 1.785 um
     - wells, wells.nwell_bottom, edge at 1.785 um
   * - nwell_edge_low
     - ``wells/nwell_edge_low.patch``, the nwell of on12_inv_1 from 1.775 um
     - wells, wells.nwell_bottom, edge at 1.775 um
   * - lef_pin_outside
     - ``lef/lef_pin_outside.patch``, the LEF writer moves pin A 5 nm right
     - lef_gds, lef.pin outside its shape by 0.005 um, and lef.obs for the
       sliver of A's shape that the pin no longer covers
   * - tap_beyond_15um
     - ``wells/tap_beyond_15um.patch``, the inverter of the tap block 5 nm
       farther from the tap
     - wells, LU.2 and LU.3 at 15.005 um

The tap block (``tests/cases/wells/tap_reach.py``) places on12_tap_1 and
on12_inv_1 with one nwell across, so that the far edges of both diffusions
lie exactly 15.000 um from the tap licon centres.

Limits
------

Tap reach in deep nwell (LU.2.1) is not modelled. A layout with dnwell gets
an LU.2.1 finding and no tap-distance verdict, so it never passes unjudged.

klayout.db's LEF reader skips a LEF statement that it does not know, such as
``CLAS`` for ``CLASS`` or a stray statement inside a PIN, with no error or
warning. rowguard therefore judges such a macro by the geometry that was
read. The two cases stand in ``tests/misses.toml`` as listed misses.

The tracks of the grid check are the pin columns under the labels, so a pin
whose label sits on a horizontal branch is judged by that branch. Blocks are
judged for tap distance alone.
