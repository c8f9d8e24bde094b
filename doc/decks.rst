QA decks
========

The kit's DRC and LVS do not check what guard-ringed slices rely on, so the library adds its own KLayout decks in ``rules/``. Each deck is run by the Python driver ``gatespacing.qa``, which passes it the stated limits from the ``[limits]`` table of ``rules/library.toml``, reads the report database it writes and prints one line for each finding. The guard-ring deck is written. The domain and spacing deck and the slice QA deck are not written yet and stand in ``signoff/pending``.

Guard-ring deck
---------------

``rules/guard_ring.drc`` checks that every NMOS sits in a closed ring of ptap1 and every PMOS in a closed ring of ntap1, that each ring is at least the stated ring width on every side, and that its contacts are no farther apart than the stated contact pitch. The deck derives its layers as follows.

=================  ==================================================================
layer              drawn as
=================  ==================================================================
ptap1              Activ with pSD, outside NWell
ntap1              Activ inside NWell, without pSD
NMOS diffusion     Activ without pSD, outside NWell, that holds a gate (GatPoly over
                   Activ)
PMOS diffusion     Activ with pSD, inside NWell, that holds a gate
=================  ==================================================================

A ring is a ptap1 or ntap1 polygon with a hole. Each hole that holds a diffusion of the matching kind is judged.

=========  ===================================================================================
rule       a finding is
=========  ===================================================================================
GR.closed  an NMOS or PMOS diffusion that does not lie wholly inside the hole of a ring of its
           kind: the ring is open, absent or of the wrong tap
GR.width   a piece of the band of the stated ring width, just outside the hole's edge, that is
           not tap of the ring's kind. It is reported on the side it lies on, with the distance
           that the tap reaches out from the hole there
GR.pitch   a piece of the band's centre line that no ring contact covers. It is reported on its
           side, with the distance between the two contacts beside it, or between the corner
           and the nearest contact
=========  ===================================================================================

Width and pitch are measured from the hole, never from the ring's own centre line. For the pitch, each contact of the ring is stretched across its side to the band's centre line, clipped where the tap ends, and grown along the side by half the stated pitch less half a contact (``Cnt_a`` from the kit's rule file). Two contacts at exactly the stated pitch therefore leave no gap, and 5 nm more leaves a gap of 5 nm. A corner of the centre line is covered when the nearest contact on each of its two sides lies within half the stated pitch of it. A ring wider than the stated width, with its contacts on its own centre line, is judged the same way.

Where two rings share one wall, each contact belongs to the hole whose outline lies nearest to it, and a contact midway between two holes belongs to both. Two slices that abut therefore form one wall of twice the ring width, and each side of that wall is judged with its own row of contacts.

Hierarchy
~~~~~~~~~

Every cell below the top is first judged alone, with its own subtree and without its neighbours. Each top cell is then judged flat. Judging each slice alone is what catches a side thinned below the stated width next to a legal neighbour, because the merged wall is wide enough, and a side left out next to a neighbour whose wall closes the ring. Note that such a finding is reported in the slice's own cell, and the top cell stays clean.

A cell that has no tap of a kind at all, such as a bare device cell whose ring is drawn by its parent, leaves its diffusions of that kind to the cells above it. A cell that has some tap of the kind but no closed ring is flagged. A layout that has been flattened cannot be judged slice by slice, so a thinned side next to a legal neighbour passes there.

Running the deck
~~~~~~~~~~~~~~~~

Run the driver on one or more layouts::

    python -m gatespacing.qa guard_ring build/gds/gr_inv_x1.gds build/gds/gr_tap.gds
    python -m gatespacing.qa guard_ring build/cases/guard_ring.gds --cell pair_thin_ptap

``--cell`` judges one cell and its subtree. The driver prints its progress on standard error, then one line for each finding and a count for each rule::

    GR.width   ptap1 right      pair_thin_ptap__left     polygon (2.36,0;2.36,2.36;2.52,2.36;2.52,0)  ptap1 reaches 0.2 um out from the hole here, stated 0.36 um
    GR.closed: 0
    GR.width: 1
    GR.pitch: 0

==========  ===================================================================================
exit code   meaning
==========  ===================================================================================
0           no finding (or ``--report-only``)
1           at least one finding
2           the deck could not run or its report could not be read: no klayout, a missing or
            garbled layout, an unknown cell, a missing report, summary or category, or a value
            that cannot be parsed
==========  ===================================================================================

``--quiet`` prints the counts without the lines, and ``--table FILE`` also writes a table of findings per cell, as ``make qa-stdcell`` does. The report databases are written to ``build/qa/guard_ring/LAYOUT.lyrdb``. ``make qa`` runs the deck on every drawn cell, and the library must give no finding.

The driver calls KLayout in batch as follows, and you can do the same by hand with the values of ``[limits]`` and the kit's contact size::

    klayout -b -r rules/guard_ring.drc -rd input=GDS -rd report=LYRDB \
        -rd ring_width=W -rd contact_pitch=P -rd contact_size=C [-rd topcell=CELL]

Reading the findings in KLayout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Open the layout together with its report database::

    klayout build/gds/gr_inv_x1.gds -m build/qa/guard_ring/gr_inv_x1.lyrdb

KLayout opens the marker browser (Tools > Marker Browser) with the report. You can also load a report into an open layout from the browser's File menu. The categories form a tree: ``GR.closed`` splits by device (NMOS, PMOS), and ``GR.width`` and ``GR.pitch`` split by tap and side (``ptap1 left``, ``ntap1 corner``). Each marker is the missing piece itself: a diffusion for ``GR.closed``, a polygon of the band for ``GR.width``, and a piece of the centre line for ``GR.pitch``. Its text gives the measured distance, which is also stored as a number. A marker in a cell below the top is recorded in that cell, with its placements, so the browser can show it in the context of the top cell.

What the deck does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck does not check which net a ring is tied to, whether its contacts are covered by Metal1, or any of the kit's own rules. A side of a hole that is neither horizontal nor vertical is flagged under ``GR.pitch`` as not judged, never passed. Antenna effects are left to the next release.

Cases
~~~~~

The deck's cases are Python definitions in ``tests/cases/guard_ring.py``. pytest writes them all as top cells of ``build/cases/guard_ring.gds`` and runs the deck on that file once (``tests/test_guard_ring.py``). There are 75 cases, of which 31 are legal and 44 must be flagged with the rule and side given. Each family below is drawn for ptap1 and for ntap1.

======================  =========================================================================
family                  cases
======================  =========================================================================
width                   each side at the stated width and 5 nm narrower
pitch                   each side at the stated pitch and 5 nm wider, and one side at 0.60 um
corner                  each corner without its contact, with its neighbours at half the pitch
                        from it and 5 nm farther
open and absent rings   a cut across each side, and a device with no ring
wide ring               0.60 um wide, contacts on its own centre line at the stated pitch and
                        5 nm wider
shared wall             two rings drawn in one cell with one wall, legal, and with one ring's row
                        in that wall at 0.60 um
nested                  a legal ring inside a legal ring
abutted pairs           two slices side by side: legal, a side thinned to 0.20 um, and a side
                        left out (these once for each tap)
======================  =========================================================================

A case that the deck gets wrong stays in the suite as a strict expected failure, with a row ``miss:guard_ring:CASE`` in ``signoff/pending``. None is listed at present.

Signoff plants ``tests/faults/ring_gap.patch`` in a copy of the project on every run. The patch stops the generator from drawing the top side of each ring, and the fault's command redraws gr_inv_x1 and runs the deck on it, which must report the NMOS outside a closed ptap1 ring.

The kit's cells
~~~~~~~~~~~~~~~

``make qa-stdcell`` runs the deck on the kit's ``sg13g2_stdcell.gds``, read in place under ``$PDK_ROOT``, and writes ``doc/reports/stdcell_guard_ring.txt``. The kit's cells tie their wells and substrate with tap strips under the rails (as read from sg13g2_inv_1 and sg13g2_nand2_1) and have no rings, so every diffusion that holds a gate is reported under ``GR.closed`` (327 in 79 of the 84 cells), and no width or pitch is judged. These findings are reported, not required to be zero. signoff's ``rebuilt`` check compares the committed report with the one that ``make test`` rebuilds.
