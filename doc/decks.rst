QA decks
========

The kit's DRC and LVS do not check what guard-ringed slices rely on, so the library adds its own KLayout decks in ``rules/``. Each deck is run by the Python driver ``gatespacing.qa``, which passes it the stated values of ``rules/library.toml``, reads the report database it writes and prints one line for each finding. The guard-ring deck and the slice QA deck are written. The domain and spacing deck is not written yet and stands in ``signoff/pending``.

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

Slice QA deck
-------------

``rules/slice_qa.drc`` checks that every slice keeps the template of ``doc/template.rst`` and that every array of slices places them on the site grid. Any cell that carries its own prBoundary (189/4) is a slice. It is judged alone, with its own subtree, in its own coordinates, so a slice judges the same wherever it is placed. Any cell that places slices is judged as an array, through every level of hierarchy down to the slices. A flattened block such as ls_bank8 is one slice with one outline and is judged as one.

==============  ===================================================================================
rule            a finding is
==============  ===================================================================================
SQ.outline      a prBoundary that is not one rectangle, or whose lower left corner is not at (0, 0)
SQ.width        a prBoundary whose width is not a multiple of ``[site] width``
SQ.height       a prBoundary whose height is not ``[site] height``
SQ.rail         a VSS or VDD rail that is missing, is not ``[rails] width`` wide, is not centred on
                y = 0 (VSS) or on the stated height (VDD), or leaves part of the slice's width
                uncovered. A rail is a Metal1 pin (8/2) with its label on Metal1 text (8/25)
SQ.pin          a Metal2 pin (10/2) without a label on Metal2 text (10/25), off its track
                (``[pins] offset`` + k * ``pitch`` from the slice's left edge), not ``width`` wide or
                shorter than ``min_length``
SQ.metal3       Metal3 that does not cross the VDDL line (``stray``), or a VDDL track off its centre
                line or not ``[vddl] width`` wide
SQ.nwell        NWell missing from, or reaching past, the band from ``[wells] nwell_lower`` to the
                height plus ``nwell_overhang``, across the width plus the overhang on both sides
SQ.psd          a pSD edge that follows no ring or row (see below)
SQ.island       an island that differs from the boxes of ``[island]``, or a band that does not end
                at ``band_end`` before it
SQ.place        a slice whose placed outline is off the site pitch in x or off a row in y, or that
                is turned by 90 or 270 degrees or magnified
==============  ===================================================================================

A finding carries the measured value where there is one: the width or height drawn, the distance from the stated centre line, track or edge, or the length left uncovered. A positive distance lies to the right of or above the stated place. For the band's edges and its end before an island, a positive value is NWell missing and a negative one NWell reaching past the stated edge.

The rails, the band and the pSD are judged against the stated height, never the drawn one, so a slice drawn too tall is reported once, under ``SQ.height``. The rails and the band must still cover the drawn width, so a slice drawn too wide is also reported for both rails and for the band's right overhang.

pSD edges
~~~~~~~~~

The template places pSD by the rings, and the deck checks the same relation. Every pSD edge must lie on one of these lines, or it is reported with its distance from the nearest one:

- the ptap1 Activ (Activ with pSD, outside NWell) grown by ``[implant] ring_enclosure_rule`` (pSD.c1),
- an ntap1 ring (Activ without pSD, with a hole) grown into its hole by ``pmos_inset_rule`` (pSD.d1),
- the outline of the pSD row under the ptap rings, from y = -pSD.c1 to ``[rings] ptap_top`` + pSD.c1 across the width plus pSD.c1 on both sides, which gr_fill carries without a ring.

A pSD edge moved by 5 nm also stretches the two edges beside it by 5 nm past the ring they follow, and these are reported as well. The ntap1 rings are found without NWell, so that a band cut across a ring is reported once, under ``SQ.nwell``.

Island exception
~~~~~~~~~~~~~~~~

An NWell wholly below ``[wells] nwell_lower`` is an island. A slice may hold one, and only with a label of ``[island] supply`` (VDDL) on Metal3 text. The island's left edge is the origin of the boxes of ``[island]``, and the deck requires each of them exactly:

=============  =====================================================================
item           judged as
=============  =====================================================================
well           the island's NWell is one rectangle at ``well``
ring           the ntap1 ring inside it has the outline ``ring``
implant        the pSD inside it has the outline ``implant``
band end       the band ends at ``band_end``, so the gap is exactly the stated one
ptap end       the ptap1 ring left of the island ends at ``ptap_end``
ptap start     the ptap1 ring right of the island starts at ``ptap_start``
slice end      the slice's right edge lies at least ``slice_end`` after the island
=============  =====================================================================

Nothing else may break the band. A gap in a slice without an island is reported under ``SQ.nwell`` as ``gap``. The island's spacing to the band of another slice is left to the domain and spacing deck.

Running the deck
~~~~~~~~~~~~~~~~

The driver takes the same options and gives the same exit codes as for the guard-ring deck::

    python -m gatespacing.qa slice_qa build/gds/ls_bm_x1.gds build/gds/ls_bank8.gds
    python -m gatespacing.qa slice_qa build/cases/slice_qa.gds --cell row_middle_off_pitch

A layout in which no cell has a prBoundary cannot be judged, and the driver exits 2. ``make qa`` runs the deck on every drawn cell and on ls_bank8, and the library must give no finding. The report databases are written to ``build/qa/slice_qa/LAYOUT.lyrdb`` and open in KLayout's marker browser as described for the guard-ring deck. The driver calls KLayout as ``klayout -b -r rules/slice_qa.drc -rd input=GDS -rd report=LYRDB [-rd topcell=CELL]`` with one ``-rd`` variable for each stated value:

=================================================  ==============================================
variables                                          from
=================================================  ==============================================
``site_width``, ``height``                         ``[site]``
``rail_width``                                     ``[rails] width``
``pin_offset``, ``pin_pitch``, ``pin_width``,      ``[pins]``
``pin_min_length``
``vddl_y``, ``vddl_width``                         ``[vddl]``, with ``y_fraction`` of the height
``nwell_lower``, ``nwell_overhang``                ``[wells]``
``ptap_top``, ``ring_width``                       ``[rings] ptap_top``, ``[limits] ring_width``
``psd_enclosure``, ``psd_inset``                   the kit's rules named in ``[implant]``
``island_supply``, ``island_well``,                ``[island]``, each box as ``x0,y0,x1,y1``
``island_ring``, ``island_implant``,
``island_band_end``, ``island_ptap_end``,
``island_ptap_start``, ``island_slice_end``
=================================================  ==============================================

A missing value, or one that is not a number or a box, stops the deck, and the driver exits 2.

The deck took 3.7 s wall on ls_bank8 (``python -m gatespacing.qa slice_qa build/gds/ls_bank8.gds``), 4.1 s on the whole case file and 34 s on the eight drawn cells, one KLayout run each. Almost all of it is KLayout's start-up, which a script that only prints a line takes as well (3 to 5 s).

What the deck does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed block shift_block is not judged by this deck. Its top cell holds OpenROAD's own routing, Metal3 included, which is no slice and keeps no slice template, so ``make block`` runs only the guard-ring deck on it. The deck does not judge shapes that an array cell draws itself, the places of the rings (the guard-ring deck judges their width and contacts), which net a rail or track carries beyond its label, or whether slices in a row abut.

Cases
~~~~~

The deck's cases are Python definitions in ``tests/cases/slice_qa.py``. Each takes a cell from the generator and changes one thing. pytest writes them all as top cells of ``build/cases/slice_qa.gds`` and runs the deck on that file once (``tests/test_slice_qa.py``). There are 33 cases, of which 5 are legal and 28 must be flagged with the rules and kinds given. Three more layouts, a missing one, a garbled one and gr_inv_x1 without its prBoundary, must exit 2.

==================  ======================================================================
family              cases
==================  ======================================================================
arrays              a row of gr_inv_x1, gr_tap and gr_inv_x1 on the pitch, and with gr_tap
                    5 nm off it; four rows upward in R0, MX, MY and R180, and the MX row
                    5 nm off its row
pins                a pin 5 nm right and 5 nm left of its track, a pin on the next track, a
                    pin at the stated length and 5 nm shorter, a pin without its label
rails               VSS 5 nm narrower, VDD 5 nm higher, VDD 5 nm short of the right edge
                    (ls_rsc_x1)
outline             the prBoundary 5 nm wider, 5 nm taller and 5 nm off the origin
Metal3              a stray Metal3 box, the VDDL track of ls_bm_x1 5 nm higher and 10 nm
                    narrower
NWell and pSD       the band's lower edge 5 nm higher, its left overhang 5 nm shorter, a gap
                    in the band of gr_inv_x1, the PMOS region's pSD 5 nm lower and 5 nm
                    higher, and the top of the ptap1 ring's pSD frame 5 nm higher
island              ls_bm_x1 as drawn, with its island at the stated bottom and top; the
                    island 5 nm lower, 5 nm higher, and both at once by 5 and 10 nm in
                    either order; the band ending 5 nm before and 5 nm after its stated
                    end; the ptap1 ring before the island ending 5 nm early
==================  ======================================================================

``test_measured_offsets_match_the_drawing`` compares the measured offsets of the moved slice, both moved pins, the moved band edge and both band ends with the drawn 5 nm. ``test_nearest_and_worst_offsets_in_both_orders`` checks that the deck reports the nearest stated pSD edge whichever side it lies on, and the larger of two unequal steps of the island, whichever edge carries it. A case that the deck gets wrong stays in the suite as a strict expected failure, with a row ``miss:slice_qa:CASE`` in ``signoff/pending``. None is listed at present.

``tests/test_generator.py`` runs the deck on every cell that the generator builds, and each must give no finding.
