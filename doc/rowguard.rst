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
notes. ``make qa`` runs all five checks on every on12 cell and its LEF, and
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
     - metals, the layers whose every shape must lie under a LEF PIN or OBS,
       and whose pin shapes are judged against their drawing
   * - layers
     - nwell, dnwell, diff, tap, poly, licon, li1, mcon, met1, nsdm, psdm,
       lvtn, hvtp, boundary, and the ``_label`` and ``_pin`` layers of each
       metal
   * - kit
     - licon.1, nwell.1, nwell.2a, ct.1, ct.2, m1.1, m1.2, m1.4, m1.5, and
       the width and spacing rules of nsdm, psdm, lvtn and hvtp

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
no shape is a finding too. A label on the label datatype that lies on drawn
metal outside every pin shape names an inner net, as Magic reads it, and is
no pin, so a testbench can probe the net after extraction (N of
on12_gdimux2_1, for example). The checks that look for pins pass over it.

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
label of the pin's own net, and every net labelled as a pin on a metal must
have a LEF PIN. A LEF pin whose only labels in the GDS name an inner net has
lost its pin shape, and is a finding. Every shape on the metals that ``[lef] metals`` names must lie under
a PIN or an OBS of that metal, and a PIN or OBS on any other metal is a
finding. Each macro's PIN and OBS are read from its own shapes, so a macro
without OBS has none, even when another macro of the same LEF file has OBS
on many layers. A LEF macro with no GDS cell is named in a note and not
judged.

lef_gds also judges the GDS pin shapes, the pin datatype of each of those
metals (``li1_pin`` and ``met1_pin`` in on12). Our LEF writer takes its
pin rectangles from these shapes, and both of the kit's decks read them as
metal, so a pin shape that has come off its metal is a fault even when the
drawing is right. A pin shape belongs to every net whose label, on the
metal's label or pin datatype, lies inside it or on its edge. It must lie
on drawn metal of the same layer that carries a label of its net, and it
must not overlap metal labelled with another net. Each piece that does not
is a finding under the rule of the pin layer (``layers.li1_pin`` or
``layers.met1_pin``), with its size::

    pin Y on li1 lies off its labelled li1 over 0.005 x 3.320 um
    pin A on li1 overlaps li1 of net Y over 0.170 x 0.200 um

A pin shape that holds no label gives ``li1 pin shape of 0.170 x 1.000 um
carries no label of any net``. A pin shape exactly flush with the edge of
its metal passes, as every pin shape of the on12 cells does.

**abutment** places every pair of cells side by side, each as drawn (N) and
mirrored about its vertical axis (FN), so a library of n cells gives 4n\ :sup:`2`
joints. A finding names the pair as ``LEFT|RIGHT``, and its message starts
with the two orientations and the joint's x in the pair's frame, where the
left cell starts at 0. Three things are judged at each joint:

1. Each rail must cover its full ``[rails] width`` on ``[rails] layer``
   over half a site either side of the joint. Each side is judged on its
   own, so a rail narrowed at one cell edge is reported on that side only.
2. The nwell must span the same heights just left and just right of the
   joint.
3. The merged nwell, nsdm, psdm, lvtn and hvtp must keep the kit's width and
   spacing rules (nwell.1 and nwell.2a, and 0.38 um for each implant). Only
   a violation that neither cell has alone and that lies within the rule's
   distance of the joint is reported, so a cell's own error is left to the
   decks.

**pin_access** finds each signal pin by its label, as grid does, and takes
every crossing of an li1 track inside the cell with a free met1 track
(``met1_first_free`` to ``met1_last_free``). A crossing is legal when an
mcon of ct.1 centred there lies inside the pin's li1, keeps ct.2 from every
other mcon of the cell, and has a met1 landing that lies inside the cell
and keeps m1.2 from every met1 shape of another net, the rails included.
The landing encloses the mcon by m1.5 on two opposite sides and by m1.4 on
the other two, and both orientations are tried. A pin with no legal
crossing gives one finding, which describes the crossing that came nearest
to legal. Every pin's count of legal crossings is a figure,
``CELL.PIN.access_points``, so the pins that pass are reported as well.
The landing's area (m1.6) is not judged, because the router's wire adds to
it.

Planted cases
-------------

Each case is a patch under ``tests/cases/`` that is applied to a copy of
the sources, and ``tests/cases/planted.toml`` lists them with every distinct
finding that each must give. ``rowguard.planted`` copies the sources, applies
the patch, runs ``make qa`` there and reads its report. The copy without a
patch is the twin inside every limit, and it must give none. Each patch is
also a ``[[fault]]`` of ``signoff/on12.toml`` that runs ``make qa`` in
signoff's own copy.

.. list-table::
   :header-rows: 1
   :widths: 18 24 40

   * - Fault
     - Patch
     - Finding
   * - pin_off_track
     - ``grid/pin_off_track.patch``, pin A of on12_inv_1 and its poly contact
       5 nm right
     - grid, tracks.li_offset, pin A centred 0.005 um right of li1 track 1,
       and pin_access, ct.1, because an mcon on the track no longer fits
   * - nwell_edge_high
     - ``wells/nwell_edge_high.patch``, the nwell of on12_inv_1 from 1.785 um
     - wells, wells.nwell_bottom, edge at 1.785 um, and abutment, at every
       joint with a cell other than the tap, the step in the nwell and a
       5 nm sliver of the one-site neighbour's nwell (nwell.1)
   * - nwell_edge_low
     - ``wells/nwell_edge_low.patch``, the nwell of on12_inv_1 from 1.775 um
     - wells, wells.nwell_bottom, edge at 1.775 um, and abutment, the step
       in the nwell at every joint
   * - lef_pin_outside
     - ``lef/lef_pin_outside.patch``, the LEF writer moves pin A 5 nm right
     - lef_gds, lef.pin outside its shape by 0.005 um, and lef.obs for the
       sliver of A's shape that the pin no longer covers
   * - tap_beyond_15um
     - ``wells/tap_beyond_15um.patch``, the inverter of the tap block 5 nm
       farther from the tap
     - wells, LU.2 at 15.005 um
   * - rail_narrowed
     - ``abutment/rail_narrowed.patch``, the VPWR rail of on12_inv_1 5 nm
       narrow over the half site at its right edge
     - abutment, rails.width, on the inverter's side of every joint at its
       right edge
   * - pin_no_landing
     - ``pin_access/pin_no_landing.patch``, a met1 strap from the VGND rail
       of on12_inv_1 0.135 um from the landings of pin A
     - pin_access, m1.2, pin A alone, while pin Y keeps its 10 crossings
   * - pin_shape_off_metal
     - ``lef/pin_shape_off_metal.patch``, the li1 pin shape (67/16) of pin Y
       of on12_inv_1 5 nm right, with its li1 and label in place
     - lef_gds, layers.li1_pin, a strip of 0.005 x 3.320 um off Y's li1, and
       lef.pin for the same strip, because the LEF writer takes pin Y from
       that shape

The tap block (``tests/cases/wells/tap_reach.py``) places on12_tap_1 and
on12_inv_1 with one nwell across, so that the far edge of the n-diffusion
lies exactly 15.000 um from the tap licon centres. The inverter's nfet is
longer than its pfet, so the p-diffusion ends 0.085 um nearer, and LU.3 is
held at exactly 15.000 um by a block of the tests instead
(``tests/test_rowguard.py::test_p_diffusion_exactly_at_the_limit``).

Verdicts against the decks
--------------------------

``make decks`` holds rowguard's verdict on every cell it judges against the
kit's KLayout deck and Magic's sky130A rules on the same cell. It builds each
planted copy as above and renames the broken cell after its case (for
example ``on12_inv_1_rail_narrowed``), with a LEF macro of the same name.
``signoff/decks.toml`` lists the library, the tap block and every copy, and
``signoff run signoff/decks.toml --only drc`` judges them, each row cell
between taps. ``rowguard decks`` then reads signoff's report.json and writes
the table of doc/qa_report.rst, which signoff's rebuilt check holds equal to
the committed copy.

A cell agrees when the three verdicts are the same. Each cell that does not
must stand in ``tests/misses.toml`` as a ``[[deck]]`` entry with its reason,
and a listed cell that agrees fails the comparison too. A report.json that is
missing, unreadable or without a drc section, an item that signoff could not
judge, and a judged cell with no item all stop the comparison with exit 2.
CI prints the entries and their count.

Limits
------

Tap reach in deep nwell (LU.2.1) is not modelled. A layout with dnwell gets
an LU.2.1 finding and no tap-distance verdict, so it never passes unjudged.

klayout.db's LEF reader skips a LEF statement that it does not know, such as
``CLAS`` for ``CLASS`` or a stray statement inside a PIN, with no error or
warning. rowguard therefore judges such a macro by the geometry that was
read. The two cases stand in ``tests/misses.toml`` as listed misses.

Pin shapes are judged on the metals of ``[lef] metals`` alone, so a pin
shape on poly or met2 is not judged. The decks pass a pin shape that lies
off its li1, because to them it is li1, so the planted copy of
pin_shape_off_metal stands in ``tests/misses.toml``.

The tracks of the grid check are the pin columns under the labels, so a pin
whose label sits on a horizontal branch is judged by that branch. Blocks are
judged for tap distance alone.

pin_access takes the mcon's enclosure by li1 as zero on every side, as ct.4
of the KLayout deck requires (in Magic an mcon carries its own li1), and it places
landings only on li1 tracks, where the on12 platform's vertical met2 tracks
lie. A pin that can only be reached between tracks is reported as having no
legal landing. Pairs are judged one joint at a time, so an error that needs
three cells in a row to appear is not found.
