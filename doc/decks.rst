QA decks
========

The kit's DRC and LVS do not check what guard-ringed slices rely on, so the library adds its own KLayout decks in ``rules/``. Each deck is run by the Python driver ``gatespacing.qa``, which passes it the stated values of ``rules/library.toml``, reads the report database it writes and prints one line for each finding. The guard-ring deck, the antenna-aware guard-ring deck, the slice QA deck and the domain and spacing deck are written.

All four load ``rules/deck_common.rb`` from their own folder, and both guard-ring decks load the ring judge, ``rules/ring_judge.rb``, from there too. It reads the stated values and the layout and writes the report database, so a deck copied elsewhere needs that file beside it; without it KLayout stops with an error, and the driver exits 2.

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

Where two rings share one wall, each contact belongs to the hole whose outline lies nearest to it, and a contact midway between two holes belongs to both. A contact also belongs to every other hole whose band of the stated width holds its centre, on the band's outer edge too. A wall of the stated width between two holes is therefore judged with the same row of contacts from both sides, and so is the contact in the corner where that wall meets an outer wall, even when one hole's edge is set back by a few nanometres (as in the kit's sg13g2_IOPadVdd). Two slices that abut form one wall of twice the ring width, and each side of that wall is judged with its own row of contacts.

Hierarchy
~~~~~~~~~

Every cell below the top is first judged alone, with its own subtree and without its neighbours, from the bottom of the hierarchy up. Each top cell is then judged flat. Judging each slice alone is what catches a side thinned below the stated width next to a legal neighbour, because the merged wall is wide enough, and a side left out next to a neighbour whose wall closes the ring. Note that such a finding is reported in the slice's own cell, and the top cell stays clean.

Each finding is reported once, in the lowest cell that gives it. A cell above reports only what the cells placed in it have not reported already. A finding is left out when its marker is wholly covered by markers of the same rule and the same device or tap kind in the placed cells, moved, turned or mirrored as they are placed. What the context adds is still reported, such as a ring that a neighbour's shape opens, or a ring that a neighbour closes and that then falls short of the stated width or pitch. A cell placed many times, such as a bit cell in an array, therefore reports its findings in its own cell only. A placement that scales its cell, or turns it by other than a right angle, is not compared, so the cell above reports its findings again.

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
            garbled layout, an unknown cell, a missing report, summary or category, a value
            that cannot be parsed, or runs that would need more memory than is available
==========  ===================================================================================

``--quiet`` prints the counts without the lines, and ``--table FILE`` also writes a table of findings per cell, as ``make qa-stdcell`` does. ``--threads N`` shares the deck's work among N KLayout runs at once. Without it the driver chooses the number of runs from the cores, the rings of the layout and the available memory (see `Large layouts`_). The report databases are written to ``build/qa/guard_ring/LAYOUT.lyrdb``. ``make qa`` runs the deck on every drawn cell, and the library must give no finding.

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

The deck does not check which net a ring is tied to, whether its contacts are covered by Metal1, or any of the kit's own rules. A side of a hole that is neither horizontal nor vertical is flagged under ``GR.pitch`` as not judged, never passed. Antenna ratios are not judged here. The antenna-aware guard-ring deck, ``rules/guard_ring_antenna.drc``, judges them together with the same ring rules (see `Antenna-aware guard-ring deck`_).

Cases
~~~~~

The deck's cases are Python definitions in ``tests/cases/guard_ring.py``. pytest writes them all as top cells of ``build/cases/guard_ring.gds`` and runs the deck on that file once (``tests/test_guard_ring.py``). There are 108 cases, of which 45 are legal and 63 must be flagged with the rule and side given. Each family below is drawn for ptap1 and for ntap1, except the abutted pairs.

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
two holes               two holes in one tap with one wall of the stated width between them and
                        contacts 0.34 um apart, one in each corner: the holes' edges aligned,
                        the upper hole's left edge 10 nm and right edge 5 nm inward, the same
                        without the contact in the left corner between the holes, the lower
                        hole's edges inward instead, and 18 holes in one column, every second one
                        inward. A wall of 1.5 times the stated width with
                        one row of contacts on the lower hole's centre line, which lies on the
                        edge of the upper hole's band, and a wall 5 nm wider
placed cells            a cell with a cut ring placed twice, a cell with a thin left side and
                        sparse top contacts placed upright, turned by 90 and 180 degrees and
                        mirrored, a cell with a cut ring placed twice in a row cell that the
                        top places twice, once mirrored, and a cell with a thin left side that
                        a neighbour's shape narrows further over 0.50 um of its length
abutted pairs           two slices side by side: legal, a side thinned to 0.20 um, and a side
                        left out (these once for each tap), and a legal slice whose ptap1 ring
                        the neighbour's NWell crosses
======================  =========================================================================

``test_findings_sit_at_the_lowest_level`` holds the placed cells and the crossed pair to the number of findings in each cell. A placed cell must report its findings once, in its own cell, and the cells above it none. The crossed ring must be reported in the top cell only, and the narrowed side once in its cell and once more in the top cell, whose marker adds the narrowed piece. ``test_threads_give_the_same_findings`` runs the deck on the cases as three runs at once, which must give the same findings as one run.

A case that the deck gets wrong stays in the suite as a strict expected failure, with a row ``miss:guard_ring:CASE`` in ``signoff/pending``. None is listed at present.

Signoff plants ``tests/faults/ring_gap.patch`` in a copy of the project on every run. The patch stops the generator from drawing the top side of each ring, and the fault's command redraws gr_inv_x1 and runs the deck on it, which must report the NMOS outside a closed ptap1 ring.

The kit's cells
~~~~~~~~~~~~~~~

``make qa-stdcell`` runs the deck on the kit's ``sg13g2_stdcell.gds``, read in place under ``$PDK_ROOT``, and writes ``doc/reports/stdcell_guard_ring.txt``. The kit's cells tie their wells and substrate with tap strips under the rails (as read from sg13g2_inv_1 and sg13g2_nand2_1) and have no rings, so every diffusion that holds a gate is reported under ``GR.closed`` (327 in 79 of the 84 cells), and no width or pitch is judged. These findings are reported, not required to be zero. signoff's ``rebuilt`` check compares the committed report with the one that ``make test`` rebuilds.

Slice QA deck
-------------

``rules/slice_qa.drc`` checks that every slice keeps the template of ``doc/template.rst`` and that every array of slices places them on the site grid. A slice is a cell whose own prBoundary (189/4) is the site height, or at most ``[slices] height_steps`` height steps taller or shorter. With the stated one step, that is 6.72 to 8.40 um, so a slice drawn one step too tall or too short is still judged and reported under ``SQ.height``. Where a prBoundary is drawn in several pieces, each piece must have a slice's height, so a cell into which slices were drawn flat is one slice. A slice is judged alone, with its own subtree, in its own coordinates, so it judges the same wherever it is placed. Any cell that places slices is judged as an array, through every level of hierarchy down to the slices. A flattened block such as ls_bank8 is one slice with one outline and is judged as one.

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

Cells that are not slices
~~~~~~~~~~~~~~~~~~~~~~~~~

A cell with a prBoundary of any other height, such as a block 60 um tall, one of the kit's IO cells (180 um) or a memory macro, is not held to the template, and the deck gives no finding in it. The deck lists it instead, once, in the report's description, with the height that kept it out::

    sg13g2_Corner: not judged as a slice, because its prBoundary is 180 um tall and a slice's is 6.72 to 8.4 um

The driver prints these lines ahead of the findings, whether or not ``--quiet`` is given, and ``--table`` adds them at the end of the table. A run that lists a cell exits 1, as for a finding, so that a library cell drawn at the wrong height cannot pass ``make qa``. Use ``--report-only`` on a layout that holds other cells by design. Such a cell is still judged as an array where it places slices, so the placements of its slices are checked, and the slices themselves are judged as usual. A cell without a prBoundary is neither judged nor listed, unless it places slices.

On the kit's IO library, ``python -m gatespacing.qa slice_qa $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds --report-only`` lists each of its 22 cells with a prBoundary, all 180 um tall, and gives no finding. On ``RM_IHPSG13_1P_64x64_c2_bm_bist.gds`` it lists the three cells with a prBoundary (4.2, 42 and 64.36 um tall) and gives no finding.

Running the deck
~~~~~~~~~~~~~~~~

The driver takes the same options and gives the same exit codes as for the guard-ring deck::

    python -m gatespacing.qa slice_qa build/gds/ls_bm_x1.gds build/gds/ls_bank8.gds
    python -m gatespacing.qa slice_qa build/cases/slice_qa.gds --cell row_middle_off_pitch

A layout in which no cell has a prBoundary cannot be judged, and the driver exits 2. The summary in the report's description counts the cells judged, the slices, the placements and the other cells with a prBoundary, and the work that grows with the layout: the labels and legal pSD edges searched and the placements walked. ``make qa`` runs the deck on every drawn cell and on ls_bank8, and the library must give no finding. The report databases are written to ``build/qa/slice_qa/LAYOUT.lyrdb`` and open in KLayout's marker browser as described for the guard-ring deck. The driver calls KLayout as ``klayout -b -r rules/slice_qa.drc -rd input=GDS -rd report=LYRDB [-rd topcell=CELL]`` with one ``-rd`` variable for each stated value:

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
``slice_heights``                                  ``[site] height`` less and plus ``[slices]
                                                   height_steps`` times ``height_step``, as
                                                   ``low,high``
=================================================  ==============================================

A missing value, or one that is not a number, a box or a pair of positive heights from low to high, stops the deck, and the driver exits 2. The driver also stops with exit code 2 when ``[slices] height_steps`` is missing, is not a whole number of at least 0, or reaches below zero height.

The deck took 3.7 s wall on ls_bank8 (``python -m gatespacing.qa slice_qa build/gds/ls_bank8.gds``), 4.1 s on the whole case file and 34 s on the eight drawn cells, one KLayout run each. Almost all of it is KLayout's start-up, which a script that only prints a line takes as well (3 to 5 s).

Cost on large layouts
~~~~~~~~~~~~~~~~~~~~~

The deck looks up the labels inside a pin and the legal pSD edge nearest to a stray one in square bins one site height wide, so each lookup searches only the labels and edges near it. Before, each pin searched every label of its slice and each stray pSD edge every legal edge, so a slice drawn flat from many slices took a time that grew with the square of its findings. The arrays walk only the subtrees that hold a slice, so a memory's bitcell arrays are not expanded once for each cell above them.

The following wall times are from one KLayout run of each deck, before and after, with the command line that the driver builds, on the shared 8-core machine while other runs were going. A row is gr_inv_x1 drawn flat N times, each with pin A 5 nm off its track or its PMOS pSD raised 5 nm (``flat_row`` in the slice QA cases). The search count is the one the summary prints, divided by the findings.

============================================  =========  ===========  ==============================
layout                                        before     after        searched per finding, after
============================================  =========  ===========  ==============================
row of 1,000, pin off track                   6.5 s      3.5 s        18.84
row of 10,000, pin off track                  503 s      14.1 s       18.86
row of 1,000, pSD raised                      61 s       4.5 s        27.29
row of 10,000, pSD raised                     not run    13.6 s       27.30
RM_IHPSG13_1P_64x64_c2_bm_bist.gds            10.4 s     4.6 s        no finding
RM_IHPSG13_1P_1024x32_c2_bm_bist.gds          39.1 s     4.3 s        no finding
RM_IHPSG13_1P_8192x32_c4.gds                  199 s      4.0 s        no finding
sg13g2_io.gds                                 5.2 s      4.9 s        no finding
============================================  =========  ===========  ==============================

With the searches of the earlier deck counted the same way, a pin searched 405 labels at 100 findings and 4,005 at 1,000, and a stray pSD edge 1,217 legal edges at 100 and 12,017 at 1,000. ``tests/test_slice_qa.py`` runs rows of 1,000 and 10,000 of each kind, and the search per finding at 10,000 may exceed that at 1,000 by at most 1 %, which the partly filled bins at the ends of a row take. It also places gr_inv_x1 beside a 100 by 100 array of a cell without a slice, of which the deck must walk only the one placement of the slice.

What the deck does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither ``make block`` nor ``make qa`` runs this deck on the routed block shift_block, whose top cell holds OpenROAD's own routing, Metal3 included, and keeps no slice template. Its prBoundary is the die, 41.16 um tall, so a run by hand (``python -m gatespacing.qa slice_qa build/block/shift_block.gds --report-only``) lists the top as not a slice and judges the 12 slice cells and their 75 placements, with no finding. The deck does not judge shapes that an array cell draws itself, the places of the rings (the guard-ring deck judges their width and contacts), which net a rail or track carries beyond its label, or whether slices in a row abut.

Cases
~~~~~

The deck's cases are Python definitions in ``tests/cases/slice_qa.py``. Each takes a cell from the generator and changes one thing. pytest writes them all as top cells of ``build/cases/slice_qa.gds`` and runs the deck on that file once (``tests/test_slice_qa.py``). There are 39 cases, of which 8 give no finding and 31 must be flagged with the rules and kinds given. Four of them must also be listed as not slices, and no other cell may be. Three more layouts, a missing one, a garbled one and gr_inv_x1 without its prBoundary, must exit 2.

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
slices              the prBoundary of gr_inv_x1 one height step taller and one shorter
                    (``SQ.height``), and 5 nm beyond each (listed, no finding); a block with
                    a prBoundary 60 um tall over a row of slices, with an unlabelled Metal2
                    pin off its track and a pSD box of its own (listed, no finding), and
                    the same with the row's gr_tap 5 nm off the pitch (listed, ``SQ.place``)
==================  ======================================================================

``test_not_a_slice_names_its_height`` checks the height that each listed case gives, and ``test_block_is_judged_as_an_array`` judges the 60 um block alone, which must place three slices and give only its ``SQ.place`` finding. The driver's reading of ``[slices]``, the ``slice_heights`` that it passes, the deck's refusal of a missing or garbled one, and the exit code and table of a run that lists a cell are tested in ``tests/test_slice_qa.py`` as well. ``test_measured_offsets_match_the_drawing`` compares the measured offsets of the moved slice, both moved pins, the moved band edge and both band ends with the drawn 5 nm. ``test_nearest_and_worst_offsets_in_both_orders`` checks that the deck reports the nearest stated pSD edge whichever side it lies on, and the larger of two unequal steps of the island, whichever edge carries it. A case that the deck gets wrong stays in the suite as a strict expected failure, with a row ``miss:slice_qa:CASE`` in ``signoff/pending``. None is listed at present.

``tests/test_generator.py`` runs the deck on every cell that the generator builds, and each must give no finding.

Domain and spacing deck
-----------------------

``rules/domain_spacing.lvs`` is written in KLayout's LVS language, so that it knows nets. It traces each NWell to the labels that its net reaches and checks the spacing between NWells of different supplies, and it checks the gate regions (GatPoly over Activ) of each cell for their spacing, their direction and their shape. The stated values are ``domain_nwell_spacing`` and ``gate_spacing`` of ``[limits]`` and the list of supply labels in ``[supplies]``.

A well's net is traced through these layers, each connected to the next.

=================  ==================================================================
layer              drawn as
=================  ==================================================================
NWell              31/0
ntap1              Activ inside NWell, without pSD
Cont, Metal1       6/0, 8/0
Via1 to Via4       19/0, 29/0, 49/0, 66/0, each between the metals it joins
Metal2 to Metal5   10/0, 30/0, 50/0, 67/0
labels             text on the text purpose of Metal1 to Metal5 (8/25, 10/25, 30/25,
                   50/25, 67/25)
=================  ==================================================================

A supply is named by its label, not by its net. Two wells whose nets reach labels of the same supply are one supply, whether they are joined in the layout or not, because two rows of ls_bm_x1 mirrored across VSS hold two VDDL islands that are joined only by the block's power grid, if at all. A well that is joined to its label only through Metal4 and Metal5 is traced there.

Only a label listed in ``[supplies]`` of ``rules/library.toml`` names a supply. Each supply is listed with every label that names it, and the list holds the specification's own supplies (VDD, VDDL and VSS) and the names that the kit's IO library and SRAM macros give their supplies:

==========  ==============================  ==================================================================
supply      labels                          why
==========  ==============================  ==================================================================
VDD         ``VDD``, ``VDD!``, ``vdd``      the kit's memories add ``!`` to a global supply, and its IO cells
                                            name their supplies in lower case
VDDL        ``VDDL``                        the second supply of the level shifters
VSS         ``VSS``, ``VSS!``, ``vss``      as for VDD
IOVDD       ``iovdd``                       the IO library's pad supply
IOVSS       ``iovss``                       the IO library's pad ground
VDDARRAY    ``VDDARRAY``, ``VDDARRAY!``     the memory array supply, a pin of its own in the pin table of the
                                            kit's SRAM datasheets
==========  ==============================  ==================================================================

Any other label names a terminal or a signal. The kit's DCPDiode labels its terminal ``cathode`` on the Metal1 of its NWell, and each IO pad that places it labels the same net ``iovdd``, so that well is on IOVDD. A well whose net reaches no listed label is reported as having no label, whatever other labels it reaches. The texts on one net are names of one supply, so a net labelled ``VDD`` and ``VDD!`` is on VDD. A net whose labels name two supplies, such as ``VDD!`` and ``VDDL``, is reported under ``DS.well_supply``. To judge a layout whose supplies carry other names, add them to ``[supplies]``. A label listed under two supplies, an empty list or a label that holds a blank, comma, semicolon or ``=`` stops the driver with exit code 2.

==================  ==================================================================================
rule                a finding is
==================  ==================================================================================
DS.well_space       two NWells on different supplies closer than the stated well spacing. It is
                    reported as ``x``, ``y`` or ``corner``, with the distance
DS.well_supply      an NWell whose net reaches no supply label (``no label``) or labels of more than
                    one supply (``several labels``, such as a VDD well that abuts a VDDL well). The
                    spacing of such a well is not judged
DS.gate_space       two gate regions closer than the stated gate spacing in any direction, reported as
                    ``x``, ``y`` or ``corner``, with the distance
DS.gate_direction   a gate region that runs in the less common direction of its slice (``horizontal``
                    or ``vertical``), with the number of such gates. On a tie, every gate region of
                    the slice is reported
DS.gate_shape       a gate region that is not a rectangle, such as GatPoly bent over Activ or a gate
                    over a step in the Activ edge, with its number of corners
==================  ==================================================================================

Distances are Euclidean, and two shapes at exactly the stated value pass. A gate's direction is that of the edges it shares with its source and drain, so a gate region whose GatPoly bends only outside Activ is a legal rectangle. A gate region that is not a rectangle has no direction and is reported under ``DS.gate_shape`` alone.

Gate spacing
~~~~~~~~~~~~

The stated gate spacing holds in every direction, between gates side by side and between gates in line on one poly finger alike. The Architecture (Guard rings and spacing) states it as at least 0.48 um between any two gate regions, and the Statement of work (use case 2) asks for gate-to-gate spacing in wide-spaced cells. Neither names a direction, and a library designer reads "any two gate regions" as every pair, in line as well as side by side. The deck therefore measures the Euclidean distance between every two gate regions of a cell. Two gate regions 0.44 um apart end to end, on one finger that crosses two Activ stripes, are reported under ``DS.gate_space`` as ``y``, and two gates 0.44 um apart side by side as ``x``. The kit's clamp sg13g2_Clamp_N43N43D4R draws such fingers, and its gates in line are reported. The library's own cells keep the stated spacing in every direction.

Hierarchy
~~~~~~~~~

Cells are judged as in the guard-ring deck: every cell below the top alone, with its own subtree, and then each top cell flat. The cells are taken from the bottom up, so that every cell is judged before the cells that place it.

A cell below the top leaves a well whose net reaches no supply label in the cell to the cells above it, because its supply is named or tied where the cell is placed. This holds for every well of a cell that carries no supply label at all, for a well that no ntap1 of the cell ties (the bitcells of the kit's SRAM are tied by the tap cells of their parent), and for a well tied to a terminal (the kit's RC clamp labels its well's net ``supply``, which each pad that places it labels with the pad's own supply, ``vdd`` or ``iovdd``). Such a well is judged at the lowest level whose labels name its supply. A top cell judges every well, so a well that no level names is reported there, once. The cell's gates are judged all the same.

Each finding of ``DS.well_space``, ``DS.well_supply``, ``DS.gate_space`` and ``DS.gate_shape`` is reported once, in the lowest cell where it appears. A cell above it reports only what its own context adds, such as a spacing between the shapes of two placed cells or between a placed cell's shape and one of its own. A finding of a parent is left out when a cell placed in it found the same rule, kind and text, on the same marker moved to its placement. A well that merges with a neighbour's well, or whose net reaches another label in the parent, has another marker or text and is reported there as well.

One direction of the gates is a rule of the slice template, so ``DS.gate_direction`` is judged only in slices, as the slice QA deck finds them from ``[slices]`` (see Slice QA deck above), and in a top cell with no prBoundary anywhere in it, such as a layout of bare devices, which has no outline to tell its slices apart. A block that places slices or other cells with a prBoundary, or that has a prBoundary of another height, is not judged for direction. Its own gates belong to other templates, as in a memory whose top draws its periphery beside the bitcell array, and the slices it places are each judged alone. Spacing and shape are judged in every cell as before. The report's summary gives the number of cells in which direction was judged. A cell of slice height that places slices, such as ls_bank8, is judged for direction over all its gates, and it leaves out a direction finding that repeats one of a placed slice with the same text, as for the other rules.

Running the deck
~~~~~~~~~~~~~~~~

The driver takes the same options, prints the same progress and gives the same exit codes as for the guard-ring deck::

    python -m gatespacing.qa domain_spacing build/gds/ls_rsc_x1.gds

On ls_rsc_x1 as drawn by ``python -m gatespacing build ls_rsc_x1``, this prints no finding and the counts::

    DS.well_space: 0
    DS.well_supply: 0
    DS.gate_space: 0
    DS.gate_direction: 0
    DS.gate_shape: 0

A spacing is marked by the two edges that are too close, and its distance is also stored as a number. The report databases are written to ``build/qa/domain_spacing/LAYOUT.lyrdb`` and open in KLayout's marker browser as described above. KLayout is called in batch as follows::

    klayout -b -r rules/domain_spacing.lvs -rd input=GDS -rd report=LYRDB \
        -rd well_spacing=S -rd gate_spacing=G -rd supplies=LIST [-rd topcell=CELL]

``LIST`` gives each supply with its labels, the supplies joined by semicolons, as ``VDD=VDD,VDD!,vdd;VDDL=VDDL``. A missing or garbled list stops the deck.

``make qa`` runs the deck on every drawn cell and on the routed block, ``build/block/shift_block.gds``. Run ``make block`` first, because without the block's GDS the driver stops with exit code 2. One KLayout run judges each layout. ``time python -m gatespacing.qa domain_spacing ...`` gave 3.3 s on gr_inv_x1, 4.7 s on shift_block and 37 s for all nine layouts of ``make qa`` on an 8-core machine, most of it KLayout's start.

On a memory most of the time goes into tracing nets and checking gate spacing, both flat, first in each cell alone and then in the top. A cell below the top that carries no supply label is not traced, because it leaves every well to the cells above it, and the channel direction is worked out only in a cell where it is judged. The summary gives the number of cells whose nets were traced. On ``RM_IHPSG13_1P_1024x32_c2_bm_bist.gds`` these two changes cut one run of the deck, with the driver's command line on the shared 8-core machine while other runs were going, from 305 s to 226 s wall, with the same 513 findings. The nets of 22 of its 141 cells are traced. Of the 214 s that a run with a timer at each step measured, tracing the nets took 112 s (81 s of it in the top), the gate spacing 60 s and building the layers for tracing 27 s. The time stays above the quarter of the kit's DRC time (602 s, so 150 s) that the memories are to meet.

The library
~~~~~~~~~~~

The deck finds nothing in the library. The island of ls_bm_x1 lies below the lower edge of the band, so the two meet corner to corner, 3.00 um apart in x and 3.025 um in all. The reservoir MR of ls_rsc_x1 and ls_rsc_x4 is drawn 1.44 um long, so its two fingers keep the stated gate spacing across their shared n1 column. ``tests/test_domain_spacing.py`` holds each drawn cell to the deck.

What the deck does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Labels on pin purposes, on NWell text or on TopMetal1 and TopMetal2 are not read, and a well tied only above Metal5 is flagged as having no label. A supply is trusted to be what its label says, and a supply whose label is not listed in ``[supplies]`` is not seen. The gate rules do not tell NMOS from PMOS or a capacitor from a transistor, and a gate region at 45 degrees is flagged under ``DS.gate_shape``.

Cases
~~~~~

The deck's cases are Python definitions in ``tests/cases/domain_spacing.py``. pytest writes them all as top cells of ``build/cases/domain_spacing.gds`` and runs the deck on that file once (``tests/test_domain_spacing.py``). There are 49 cases, of which 19 are legal and 30 must be flagged with the rule and detail given.

=========================  ==============================================================================
family                     cases
=========================  ==============================================================================
well spacing               a VDD and a VDDL well at the stated spacing and 5 nm closer, apart in x and in
                           y, with each supply first, and corner to corner at 3.005 and 2.998 um. The
                           island of ls_bm_x1 moved 25 and 30 nm towards the band (3.0004 and 2.9955 um)
one supply                 two VDD wells 1.0 um apart (legal), and ``bm_rows_mirrored``, two rows of
                           ls_bm_x1 mirrored across VSS whose VDDL tracks are not strapped (legal)
traced supplies            ``islands_joined_metal45``, two VDDL islands 0.62 um apart, the upper one joined
                           to the label only through Metal4 and Metal5 (legal), and
                           ``islands_metal5_cut``, the same with the Metal5 strap cut (flagged). A well
                           labelled only on Metal5, beside a well of its own supply (legal) and 5 nm closer
                           than the stated spacing to another supply (flagged)
labels                     a slice's unlabelled well labelled by its parent, at the stated spacing and 5 nm
                           closer, a well with no label, a well with no ntap1, and a VDD and a VDDL well
                           that abut
terminal labels            a well labelled ``cathode`` in its own cell and ``iovdd`` by its parent (legal),
                           a well labelled ``cathode`` alone, a well labelled ``cathode`` and ``iovdd`` 5 nm
                           closer than the stated spacing to a ``vdd`` well, and a cell that labels a VSS
                           rail and its well's net ``supply``, which its parent labels ``VDD`` (legal)
names of one supply        one tie with the texts ``VDD`` and ``VDD!`` (legal) and with ``VDD!`` and
                           ``VDDL``, a ``VDD!`` well 1.0 um from a ``VDD`` well (legal) and 5 nm closer than
                           the stated spacing to a ``VDDL`` well
tied by the parent         a cell whose NWell has no ntap1 and which labels a VSS rail of its own, placed
                           beside a tap cell whose NWell abuts it (legal) and placed alone
repeated findings          a cell with two gates 5 nm too close placed twice, 0.45 um between the two
                           placements' gates, and a cell with a VDD and a VDDL well 5 nm too close in x
                           below a VDDL well of its parent 5 nm too close in y
gate spacing               gate regions at the stated spacing and 5 nm closer, in a strip of vertical
                           gates and in a strip of horizontal gates, two gate regions in line on one poly
                           finger 0.44 um apart end to end, and two side by side 0.44 um apart
gate direction and shape   one horizontal gate among three vertical, one vertical among three horizontal,
                           two of each, a gate bent over Activ, a gate over a step in the Activ edge, and
                           GatPoly bent outside Activ (legal)
one rule alone             wells of two supplies 5 nm too close beside legal gates, and gates 5 nm too
                           close in wells at the stated spacing, each of which must flag that rule alone
=========================  ==============================================================================

The gate direction cases of slices and blocks are in ``tests/cases/domain_spacing_direction.py``, which pytest writes as top cells of ``build/cases/domain_spacing_direction.gds`` and judges with one more run. There are 7 cases, of which 4 are legal and 3 must be flagged.

======================================  ==================================================================
case                                    drawn as, and the verdict
======================================  ==================================================================
``direction_block_of_slices``           a block without a prBoundary that places a slice of two vertical
                                        gates and draws three horizontal gates of its own (legal)
``direction_block_of_slices_turned``    the same with one horizontal gate among three vertical ones in the
                                        slice and five of its own (the slice's horizontal gate flagged)
``direction_outlined_block_of_slices``  the first block under a prBoundary 60 um tall (legal)
``direction_outlined_block``            one horizontal gate among three vertical ones under a prBoundary
                                        60 um tall (legal)
``direction_slices_drawn_flat``         the same under two slice outlines drawn into one cell (flagged)
``direction_slice_step_taller``         the same under a prBoundary of 8.40 um (flagged)
``direction_slice_past_step_taller``    the same under a prBoundary of 8.405 um (legal)
======================================  ==================================================================

The measured distances of ``well_x_past_vdd_first``, ``well_y_past_vddl_first``, ``gates_vertical_past``, ``gates_in_line_finger``, ``gates_side_by_side`` and ``bm_island_moved_past`` are compared with the drawn ones. ``test_each_finding_is_reported_once_at_its_lowest_level`` holds the repeated findings, the cell placed alone and the lone ``cathode`` well to the cells that report them: the cell's own finding in the cell, what the placements add in the parent, and an untied or unlabelled well in the top cell only. A case that the deck gets wrong stays in the suite as a strict expected failure, with a row ``miss:domain_spacing:CASE`` in ``signoff/pending``. None is listed at present.

The kit's cells
~~~~~~~~~~~~~~~

``make qa-stdcell`` also runs this deck on the kit's ``sg13g2_stdcell.gds`` and writes ``doc/reports/stdcell_domain_spacing.txt``, which signoff's ``rebuilt`` check compares with the one that ``make test`` rebuilds. Each of the 84 NWells in the 84 cells reaches one label, so no well is flagged. Its gates stand closer than the stated gate spacing, and 728 pairs in 76 cells are reported under ``DS.gate_space``, all across x. The cells are 3.78 um tall and so are not slices, and the direction of their gates is not judged. No gate is bent. These findings are reported, not required to be zero.

Antenna-aware guard-ring deck
-----------------------------

``rules/guard_ring_antenna.drc`` judges everything that the guard-ring deck judges and, in addition, the antenna ratios of every gate net against the kit's antenna rules. A gate whose net collects more metal than the kit allows is damaged during processing unless a diode on the net drains the charge. The kit's antenna deck counts any diffusion on the net as that diode. In a guard-ringed library a diode must sit in its own closed ring like any other diffusion, so this deck counts only a ringed one.

The deck loads ``rules/ring_judge.rb``, the ring judge that the guard-ring deck loads as well, so ``GR.closed``, ``GR.width`` and ``GR.pitch`` are judged by the same code in both decks and give the same findings on the same layout. Keep ``deck_common.rb`` and ``ring_judge.rb`` beside the deck when you copy it. Without either file KLayout stops with an error, and the driver exits 2.

Rings
~~~~~

The deck adds the kit's antenna diodes to the devices that need a ring.

==========  ======  ==============================================================================
device      ring    drawn as
==========  ======  ==============================================================================
NMOS        ptap1   Activ without pSD, outside NWell, that holds a gate
PMOS        ntap1   Activ with pSD, inside NWell, that holds a gate
dantenna    ptap1   N+ Activ (Activ not under GatPoly, pSD or nSD.block 7/21) under Recog.diode
                    (99/31), outside NWell
dpantenna   ntap1   P+ Activ (Activ with pSD, not under GatPoly) under Recog.diode, inside NWell
==========  ======  ==============================================================================

``GR.closed`` is split by these four names, and a diode's ring is judged for width and pitch as any ring. Cells are judged as in the guard-ring deck, every cell below the top alone and each top cell flat, and each ring finding is reported once, in the lowest cell that gives it.

Antenna ratios
~~~~~~~~~~~~~~

The ratios are those of the kit's antenna deck. A gate is GatPoly over Activ, and the gate area of a net is the summed area of every gate on it. The deck joins the conductors to the gates one at a time, in the order Metal1, Via1, Metal2, Via2 and so on up to TopMetal2. At each step it divides the area of the conductor just added by the gate area of the net that the conductors up to that one form. A metal's cumulative ratio is the sum of these ratios from Metal1 up to that metal, and a via's cumulative ratio the sum from Via1 up to that via. A gate therefore carries its own Metal1 alone until Metal2 joins it to the other gates of its input. GatPoly over field (Ant.a) and Cont (Ant.c) are taken on the nets that poly, contacts and diffusion form before any metal joins.

A net is protected when the diffusion that this deck counts on it adds up to more than Ant.g. The kit's deck counts every diffusion on the net.

=====================================================  ===================================================
diffusion on the net                                   counted
=====================================================  ===================================================
N+ outside NWell (dantenna, NMOS source and drain)     when it lies inside the hole of a closed ptap1 ring
P+ inside NWell (dpantenna, PMOS source and drain)     when it lies inside the hole of a closed ntap1 ring
N+ inside NWell and P+ outside NWell (well and         always, as in the kit's deck, because a tie needs no
substrate ties)                                        ring
=====================================================  ===================================================

The limits are read at run time from the kit's rule file (``sg13g2_tech_default.json`` under ``$PDK_ROOT``) by the driver, which passes them to the deck. A missing rule file, or one without one of the values, stops the driver with exit code 2.

=====  ==========  ==================================================================================
rule   limit       a finding is
=====  ==========  ==================================================================================
Ant.a  ``Ant_a``   a net whose GatPoly over field is more than the limit times its gate area
Ant.b  ``Ant_b``   an unprotected net whose cumulative metal ratio at a metal is at or above the limit
Ant.c  ``Ant_c``   a net whose Cont area is more than the limit times its gate area
Ant.d  ``Ant_d``   an unprotected net whose cumulative via ratio at a via is at or above the limit
Ant.e  ``Ant_e``   a protected net whose cumulative metal ratio at a metal is at or above the limit
Ant.f  ``Ant_f``   a protected net whose cumulative via ratio at a via is at or above the limit
Ant.g  ``Ant_g``   a dantenna or dpantenna on the net of a gate, smaller than the limit
Ant.h  none        N+ Activ under Recog.diode inside NWell, outside Recog.esd (99/30) and outside an
                   isolation box, that is a dantenna in the wrong well
Ant.i  none        P+ Activ under Recog.diode outside NWell and PWell.block (46/21), outside Recog.esd,
                   that is a dpantenna in the wrong well
=====  ==========  ==================================================================================

Ant.a and Ant.c, as the kit's ``antenna_check``, flag a ratio only when it exceeds the limit by more than 1e-10, and the cumulative rules flag a ratio at the limit itself. A diode of exactly Ant.g is therefore neither counted nor flagged. A cumulative ratio never falls from one layer to the next, so a net past Ant.b at Metal3 is reported at Metal3 and at every metal above it, as the kit's deck reports it.

Each finding of Ant.a to Ant.f is one net, rule and layer. Its marker is the gate of the net with the largest ratio, and its text names the net by its label, or by the place of that gate when the net has no label, with the number of gates, the layer, the ratio and the limit. The ratio is also stored as a number. The category ``Ant.b`` > ``Metal3`` is the kit's ``Ant.b_Metal3``. On a protected net the text also gives the area of counted diffusion::

    Ant.e      Metal2           guard_ring_antenna_cases polygon (290.345,121.225;290.345,121.965;290.475,121.965;290.475,121.225)  net A with 2 gates: cumulative Metal1 to Metal2 is 20000.55 times the gate area, at or above Ant.e 20000.0 with 0.165 um2 of counted diode

The ratios of each layer are taken on the top cell's hierarchy, as the kit's deck takes them. A metal and the via above it are taken from one extraction when every via lies on the metal, because such a via cannot join two of the metal's nets. When a via reaches beyond the metal under it, each of the two layers is taken from an extraction of its own. The ratios of every gate are joined in KLayout, and only the gates that come within one part in a million of a limit are read into the deck one by one. Of Ant.b and Ant.e, and of Ant.d and Ant.f, the smaller limit is taken, because the counted diode that chooses between them is known only after the flat pass.

The whole nets of these gates, their labels and their counted diffusion are then taken flat, so that a net is one net however many cells it crosses. Ant.g to Ant.i are judged in the same flat pass. A layout without such a gate and without Recog.diode is not taken flat, because none of its gates can be flagged. Its nets with a gate are then counted on the hierarchical netlist, where a net is counted once for each placement of the lowest cell that holds all of it. When the flat pass runs, the deck compares its counts of gates and nets with those of the hierarchy and stops if they differ. A layout with several top cells is judged flat throughout, because KLayout extracts nets from one hierarchy at a time.

Running the deck
~~~~~~~~~~~~~~~~

The driver takes the same options, prints the same progress and gives the same exit codes as for the guard-ring deck::

    python -m gatespacing.qa guard_ring_antenna build/gds/gr_inv_x1.gds build/gds/ls_bank8.gds

The report databases are written to ``build/qa/guard_ring_antenna/LAYOUT.lyrdb`` and open in KLayout's marker browser as described for the guard-ring deck. The summary line counts the cells, the diffusions that need a ring, the rings and the nets with a gate, and it gives the number of gates that the deck read one by one out of all gates. ``--threads N`` shares the work among N KLayout runs. The first of them judges the antennas, and the others share the rings, so the driver's own choice (see `Large layouts`_) gives this deck one run more than the guard-ring deck when the layout holds a ring. You can call KLayout in batch by hand with the stated values and the kit's antenna values::

    klayout -b -r rules/guard_ring_antenna.drc -rd input=GDS -rd report=LYRDB \
        -rd ring_width=W -rd contact_pitch=P -rd contact_size=C \
        -rd ant_a=A -rd ant_b=B -rd ant_c=C -rd ant_d=D -rd ant_e=E -rd ant_f=F -rd ant_g=G [-rd topcell=CELL]

To compare with the kit's own antenna deck, run the kit's runner on the same layout. It needs one top cell, writes ``DIR/LAYOUT_TOP_antenna.lyrdb`` and exits 1 when it finds a violation::

    python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=GDS --topcell=TOP \
        --run_dir=DIR --antenna_only

==========================================  ================================================  =============================
layout                                      this deck                                         the kit's antenna deck
==========================================  ================================================  =============================
a diode with no closed ring of its type,    ``GR.closed`` on the diode, and the net judged    the net judged with the diode
open or of the other kind                   without it (Ant.b and Ant.d)                      (Ant.e and Ant.f)
an NMOS or PMOS without a closed ring       ``GR.closed``, and its drain not counted          nothing, its drain counted
a ring narrower or sparser than stated      ``GR.width`` or ``GR.pitch``                      nothing
==========================================  ================================================  =============================

On every case without such a layout the two decks report the same rules on the same layers (see Cases below).

What the deck does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cell below the top is judged alone for its rings only, never for its antennas, because its nets are not whole there. Labels are read on the text purpose of Metal1 to Metal5, TopMetal1 and TopMetal2 only. Of the kit's rules, the deck applies Ant.a to Ant.i only.

Cases
~~~~~

The deck's cases are Python definitions in ``tests/cases/guard_ring_antenna.py``. pytest writes them as cells of ``build/cases/guard_ring_antenna.gds``, each placed once under the one top cell ``guard_ring_antenna_cases``, and runs this deck and the kit's antenna deck on that file once each (``tests/test_guard_ring_antenna.py``). The cases are drawn from gr_inv_x1 as the generator draws it, with a Metal2 strap from input A to plates beside the slice. Each plate is sized from the kit's limits by a count of the nets by hand, which joins the drawn boxes without KLayout, so that the ratio lies one grid step past the limit or just under it. There are 50 cases, of which 21 are clean and 29 must be flagged with the rule and layer given.

=====================  ==================================================================================
family                 cases
=====================  ==================================================================================
metal                  a plate on each metal from Metal2 to TopMetal2, through a via column from the strap,
                       just under and just past Ant.b, cumulative from Metal1. A Metal1 plate on the contact
                       of an NMOS of its own, so that Metal1 alone lies just under and just past Ant.b
via                    a via plate on each via from Via2 to TopVia2, on a plate of the metal under it, just
                       under and just past Ant.d. A Via1 plate on a Metal1 pad over the contact of an NMOS of
                       its own, so that Via1 alone lies just under and just past Ant.d
poly and contact       an NMOS of its own in a wide ptap1 ring, with a GatPoly plate just under and just past
                       Ant.a, and with the fewest contacts past Ant.c and one contact fewer
ringed diodes          a dantenna of 0.165 um2 (counted, so the net is held to Ant.e), 0.160 um2 (neither
                       counted nor flagged) and 0.155 um2 (flagged by Ant.g) in a closed ptap1 ring, and a
                       dpantenna of 0.165 and 0.155 um2 in a closed ntap1 ring, each on a net past Ant.b. A
                       counted dantenna on a net just under and just past Ant.e, and one with Via2 just under
                       and just past Ant.f
uncounted diodes       a dantenna of 0.165 um2 with no ring, in a ptap1 ring cut across one side, and in a
                       closed ntap1 ring, each on a net past Ant.b
other diodes           a ringed dantenna on a net of its own beside a gate past Ant.b, an N+ diode in NWell
                       (Ant.h) and a P+ diode outside NWell (Ant.i)
shared net             the inputs of two slices on one Metal2 net, just under and just past Ant.b with the
                       area of all four gates
worst gate             the NMOS or the PMOS gate's own Metal1 pad grown, so that the worse gate of the net
                       lies below or above the other
inverter               gr_inv_x1 as drawn
=====================  ==================================================================================

The three uncounted diodes are the only cases on which the kit's deck differs. ``test_kit_deck_agrees`` holds them to the stated difference, in which this deck reports ``GR.closed`` on the diode and Ant.b on the net and the kit's deck reports nothing. On the other 47 cases the two report the same rules on the same layers. ``test_measured_ratios_match_the_hand_count`` compares the measured ratio of every case past a limit with the count by hand, and ``test_worst_gate_of_a_net_in_both_orders`` checks that the finding carries the larger ratio and marks its gate, whichever of the two gates it is. ``test_ring_rules_match_the_guard_ring_deck`` runs both decks on the guard-ring deck's cases, which must give the same findings, in the same cells. ``test_ring_findings_sit_in_their_case_cells`` checks that the ring findings of each case are reported in the case's own cell and never again in the top cell that places it. A case that the deck gets wrong stays in the suite as a strict expected failure, with a row ``miss:guard_ring_antenna:CASE`` in ``signoff/pending``. None is listed at present.

Four further tests hold the shortcuts that keep the deck fast. ``test_via_that_joins_two_metal1_nets`` draws a Via1 across the gap between a Metal1 plate past Ant.b and the Metal1 of another gate, so that Metal1 is flagged only when it is taken before Via1 joins the two nets. ``test_hierarchical_net_count_matches_the_flat_one`` places gr_inv_x1 in a row and in a cell placed twice, and compares the count of nets on the hierarchy with the flat count on the same layout with a box of Recog.diode added. ``test_limits_in_either_order`` runs the cases with the limit without a diode raised above the one with a diode, for metal and for vias, and ``test_clean_cell_reads_no_gate_one_by_one`` checks that the deck reads no gate of gr_inv_x1 one by one.

The library
~~~~~~~~~~~

The deck finds nothing on any cell that ``python -m gatespacing build`` draws, and neither does the kit's antenna deck. ``make scale`` does not time this deck, so no committed report gives its run time.

Large layouts
-------------

The decks are meant for whole blocks of slices, so each of them grows in step with the layout. Every step that touches the whole cell is a bulk region or edge operation of KLayout, and a Ruby loop visits only what lies near one ring or one finding.

In the domain and spacing deck, a gate's direction is found for every gate at once. A strip one database unit wide beside each side of a rectangular gate region is cut with the diffusion, grown back into the gate and tested for overlap, which gives exactly the gates whose source and drain edges run across x or across y. The deck used to intersect the edges of each gate with every diffusion edge of the cell, which grew with the square of the gates and took 439 s on 2,500 slices.

In the guard-ring deck, the taps of a row merge into a few polygons that hold thousands of holes, and a test of one contact or one ring against such a polygon costs as much as the whole row. The deck therefore cuts every tap polygon into trapezoids and files them on a grid of about 1.4 um, so that the tap near a ring and the tap under a stretched contact are found by looking up their grid squares. The holes that hold a whole device are found for every hole at once, before any contact is looked at, and only the tap polygons with such a hole have their contacts sorted to holes. A contact goes to the ringed polygon that holds its centre, and then to the hole that owns it. Both are found in bulk, with one AND of the tagged polygons, and of the tagged bands around the holes, with a box of 2 by 2 database units around every contact centre. A box that lies wholly inside one tagged shape settles the contact. The band of a hole for this purpose reaches out to two thirds of the ring width, less the overlap of any two hole bands, so a contact in it lies nearer to that hole by far than to any other. Only the other contacts (in the corners between holes, in a wall between two holes or far from every hole) are measured one by one against the holes near them, as before.

The IO cells of the kit show why this matters. Their ESD devices sit in large tap polygons with up to 70,000 contacts in one cell, and the top cell of ``sg13g2_io.gds`` judges all of them again flat. Before, one run of the deck (``-rd parts=1``) on ``sg13g2_io.gds`` spent 72 % of its 295 s in finding each contact's owning hole and 25 % in finding each contact's ringed polygon, and it visited 2.17 million shapes one by one. Most of that work went to holes that hold no device at all. The same run now takes 43 s, of which 70 % goes to cutting the contacts with the tap in the flat top cell, and it visits 0.21 million shapes. The reports of both runs hold the same 53 findings. Shared among eight runs, as the driver does by default, each of the eight took 27 to 42 s when run alone, one after another, against 93 s for the first of them before. These figures come from runs of the deck with ``-rd verbose=1`` on the 8-core machine with other work running, not from ``make scale``, and no run of eight at once was timed. The kit's DRC took 558 s on this layout in the runs of issue 31, so one run of the deck now takes about 0.08 of it. On the SRAM macros, which hold no ring, the time goes to deriving the layers of the flat top cell. The deck derives Activ by pSD once for both tap kinds and skips the devices of a cell below the top that has no tap of a kind. One run on ``RM_IHPSG13_1P_1024x32_c2_bm_bist.gds`` took 124 s before and 71 s after, 90 % of it in deriving the layers, which is about 0.12 of the kit's 602 s.

To see where a run spends its time, add ``-rd verbose=1`` to the KLayout command line. The deck then prints on standard error the time and share of each step of the ring judge, the shapes visited and the five slowest cells. Any value other than 0 or 1 stops the deck.

KLayout's own threads do not speed the guard-ring deck up, because its time is spent in Ruby loops over rings and contacts, one ring at a time. ``--threads N`` therefore starts N KLayout runs of the deck on the same layout. Each run builds the same tap, holes and contacts and takes the ringed polygons that a fixed, balanced split by hole count gives it. In a top cell it judges only the rings in those. A cell below the top is judged whole by every run, because the cells above it are compared with all that it finds, and each run reports only its own share of it. One run of each cell and kind, chosen by the same split, also reports the closure of every device. The driver then joins the N report databases into one, with the counts added up, and the findings are the same as those of one run. The bulk steps and the cells below the top are repeated in every run, so the gain is less than N, and there is none on a layout whose work lies below its top cell.

The driver chooses the number of runs before it starts any. It reads the layout with the klayout Python module, forms the ptap1 and ntap1 taps of every top cell in KLayout's deep mode and counts the tap polygons with holes, which are what the runs share. It also counts the flat shapes on Activ, GatPoly, Cont, pSD and NWell from the placements of each cell. This survey took 0.9 s on ``sg13g2_io.gds``, 0.3 s on the 64x64 SRAM and 0.6 s on the 8192x32 macro, where one run of the deck took 320 s, 25 s and 906 s. Without ``--threads``, the driver starts one run for each core, but no more runs than the layout has ringed tap polygons and no more than fit in the memory that ``/proc/meminfo`` gives as ``MemAvailable``. A layout without a ring, such as the kit's SRAM macros, gets one run, because further runs would only repeat the bulk steps. ``--threads N`` starts N runs, or one for each ringed polygon when there are fewer. When the chosen or requested runs would need more memory than is available, even if that is one run, the driver stops with exit code 2 before any run starts and gives the estimate. The antenna-aware deck gets one run more when the layout holds a ring, for the antennas.

The memory of one run is estimated as 376 MiB, plus 263 bytes for each flat shape on the deck's layers, plus 6 bytes for each byte of the layout file, which KLayout reads whole with all its layers. The factors come from the peak resident memory of KLayout runs of the guard-ring deck as the driver calls them, measured with ``/usr/bin/time -v`` on an 8-core machine shared with other work, which also gave the wall times below. Each run was alone (``--threads 1``) except the IO library's shares (``--threads 2``), whose figure is the larger of the two runs:

================================  ============  ===========  ===========  ===========  ========
layout                            flat shapes   file         peak         estimate     run time
================================  ============  ===========  ===========  ===========  ========
gr_inv_x1                         80            7.9 kB       375.2 MiB    376.1 MiB    3.1 s
RM_IHPSG13_1P_64x64_c2_bm_bist    302,680       495 kB       451.1 MiB    454.8 MiB    25 s
RM_IHPSG13_1P_1024x32_c2_bm_bist  1,683,105     512 kB       781.4 MiB    801.1 MiB    158 s
sg13g2_io                         1,231,212     71.4 MB      875.1 MiB    1,093 MiB    320 s
sg13g2_io, two shares             1,231,212     71.4 MB      1,048 MiB    1,093 MiB    251 s
RM_IHPSG13_1P_8192x32_c4          12,855,732    596 kB       3,259 MiB    3,604 MiB    906 s
================================  ============  ===========  ===========  ===========  ========

KLayout with the deck loaded takes 375 MiB on gr_inv_x1. Above that, the two smaller SRAMs need 263 and 253 bytes for each flat shape, and the rest of the IO library's larger peak is 5.3 bytes for each byte of its file. On the IO library, a run that judged a share of the rings needed more memory than the run that judged them all, so the factor is taken from the shares. Each factor is rounded up, so the estimate lies above every peak in the table. The 8192x32 macro was measured after the factors were set and was not used for them, and its estimate lies 10.6 % above its peak. Eight runs, the former default on an 8-core machine, would need about 25 GiB on this macro, more than the machine's 23.5 GiB. The driver now starts one run there, because the macro holds no ring. The antenna-aware deck's estimate counts its own layers, the metal stack and the diode and well marks among them, at the same rates, which were not measured on that deck.

Each run of the decks reports, in its summary, how many shapes its Ruby loops visited. ``tests/test_arrays.py`` holds that count to the growth of the layout on arrays of 144 and 625 slices of gr_inv_x1 for the guard-ring, antenna-aware guard-ring and domain and spacing decks. It also judges an array of 625 slices with every deck, with one slice carrying a planted fault for each rule of the deck, which must give exactly one finding of that rule in that slice and none elsewhere. For the antenna-aware deck, a fault on Ant.b, Ant.d, Ant.e or Ant.f gives one finding on each layer from the plate's layer up, as a cumulative ratio does. A gate of its own (Ant.a and Ant.c), a diode (Ant.e, Ant.f and Ant.g) and a plate do not fit in a slice, so these faults draw them beside the first slice of an upright row, outside the array, and a finding there counts to that slice. The Ant.h and Ant.i faults put Recog.diode over a piece of a slice's own ntap1 or ptap1 ring.

``make scale`` builds arrays of 625, 2,500 and 10,000 slices of gr_inv_x1 and one of every row cell (2,548 slices), in rows of both flips with every other slice mirrored, and runs the guard-ring, domain and spacing and slice QA decks and the kit's DRC (``run_drc.py --no_density``) on each. It then runs all four decks and the kit's DRC on the kit's ``sg13g2_io.gds``, ``RM_IHPSG13_1P_64x64_c2_bm_bist.gds`` and ``RM_IHPSG13_1P_1024x32_c2_bm_bist.gds``, which are read in place under ``$PDK_ROOT`` and never copied. Each deck runs as the driver runs it without ``--threads``, and the kit's DRC runs in one process. The kit's DRC exits with code 1 when it finds violations, and such a run counts as finished. The target writes ``doc/reports/deck_scale.txt``. It is a benchmark and not a test.

For each kit layout the report gives its flat shapes, counted with the klayout module on every layer and for every placement of each cell. For each deck and the kit's DRC it gives the wall time, CPU time, peak memory, time per flat shape, the deck's time over the kit's DRC time and the findings by rule. Each deck is judged against at most 0.25 of the kit's DRC time on each layout. A run is stopped after 1,800 s (``--timeout``). A run that is stopped, fails or cannot read its layout is shown as such in place of its figures, never as a time or as zero findings. A stopped run counts as a missed target when 1,800 s is already at least 0.25 of the kit's DRC time, and otherwise it is not judged. The report is still written and copied in these cases, and ``make scale`` exits with code 1.

You can run a part of the benchmark on its own, for example the slice QA deck and the kit's DRC on the 64x64 SRAM::

    python3 -m gatespacing.scale --sizes "" --mixed 0 --decks slice_qa --table build/scale/part.txt \
        --layouts $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/gds/RM_IHPSG13_1P_64x64_c2_bm_bist.gds

The committed report was made before the kit's layouts were added, so it holds the arrays only. Its runs add up to about ten minutes, most of them in the kit's DRC. That report, made on an 8-core machine, gives these wall times:

==============  ============  ============  ============  ===============
tool            625 slices    2,500         10,000        every row cell
==============  ============  ============  ============  ===============
guard ring      4.7 s         8.6 s         24.9 s        13.8 s
domain          2.7 s         4.6 s         13.9 s        11.1 s
slice QA        2.8 s         3.0 s         3.4 s         3.5 s
kit's DRC       32.9 s        70.6 s        241.5 s       127.3 s
==============  ============  ============  ============  ===============

On the 10,000-slice array the guard-ring deck took 0.103 of the kit's DRC time, the domain and spacing deck 0.057 and the slice QA deck 0.014, against a target of at most 0.25. From 2,500 to 10,000 slices the time per slice of each deck fell (0.72, 0.75 and 0.29 times), against a target of at most 1.5 times growth, because KLayout's start of about 3 s weighs less on a larger array. Both targets are met. The report's guard-ring figures are those of the default run, which shares the deck among as many KLayout runs as the machine has cores. Its time with fewer runs, as on a machine of two cores, is in no committed report. The peak memory of one KLayout run was at most 794 MB, the kit's DRC included.

The kit's IO library and SRAM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make qa-kit`` runs all four decks on the kit's ``sg13g2_io.gds`` and ``RM_IHPSG13_1P_64x64_c2_bm_bist.gds``, read in place under ``$PDK_ROOT``, and writes ``doc/reports/kit_qa.txt``. Each deck is run twice on each layout, once as it stands in your working tree (after) and once as it stood at a base revision (before). The target extracts ``rules/`` and ``gatespacing/`` of that revision with ``git archive`` into ``build/qa-kit/base/`` and runs the driver from there. ``BASE`` names the revision and defaults to ``6ad6ade``, the decks before the repairs of the IO cells and memories. To compare with another revision, for example::

    make qa-kit BASE=HEAD~1

The report gives the findings of each layout and deck by rule, before and after, with their difference. A rule that only one side knows is shown as 0 on the other. These findings are reported, not required to be zero. The report also gives the wall time of each run. Four runs go at a time, each with one thread, and ``JOBS=N`` runs N at a time.

If a run exits with an error, writes no report database, writes one that cannot be read or takes more than an hour, the target stops with exit code 2 and writes no report. The report databases and the output of each run are kept in ``build/qa-kit/before/`` and ``build/qa-kit/after/``, so you can open a finding in KLayout's marker browser as described for each deck.
