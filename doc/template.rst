Slice template
==============

Every slice of the library sits on one site and keeps the same rails, rings, wells and implants, so that any two slices abut in every flip. The numbers live in ``rules/library.toml``, which the generator and the decks read. This page names each item by its key in that file and does not repeat the values.

.. figure:: images/gr_inv_x1.png

   gr_inv_x1 as drawn by ``python -m gatespacing build gr_inv_x1``, rendered by ``make pictures``. The ptap1 ring around the NMOS is at the bottom and the ntap1 ring around the PMOS, inside the NWell band, at the top.

Outline and supplies
--------------------

===================  =========================================================================
item                 rule
===================  =========================================================================
site                 ``[site] name``, ``width`` by ``height``; the height is a whole number of
                     Metal1 tracks (``metal1_track``)
slice width          a multiple of the site width, origin at (0, 0), prBoundary (189/4) on the
                     outline
VSS rail             Metal1, ``[rails] width`` wide, centred on y = 0, over the whole width
VDD rail             Metal1, the same width, centred on the slice height
VDDL                 Metal3 only, ``[vddl] width`` wide, centred at ``y_fraction`` of the
                     height. No other Metal3 is drawn in a slice
signal pins          Metal2, ``[pins] width`` wide and at least ``min_length`` long, centred on
                     x = ``offset`` + k * ``pitch``, labelled on Metal2 text (10/25)
gates                GatPoly vertical, straight rectangles over Activ
===================  =========================================================================

If a slice does not route, the height may grow only in steps of ``[site] height_step`` (two Metal1 tracks). VDDL then stays on a Metal3 track in both flips. A height of one Metal1 track more would put VDDL half a track off, or off its track in a flipped row, and the template loader refuses it. The decks take a cell as a slice when its prBoundary lies within ``[slices] height_steps`` of these steps of the height, so a slice drawn one step taller or shorter is still judged, and reported under ``SQ.height`` (see QA decks, Slice QA deck).

Rings, wells and implants
-------------------------

The ptap1 ring runs from y = 0 to ``[rings] ptap_top`` over the whole width, and the ntap1 ring from ``ntap_bottom`` to the slice height. Both rings are ``[limits] ring_width`` wide on every side, lie wholly inside the slice and carry contacts on their centre lines at ``[rings] contact_pitch``, with one contact at each corner. Two abutted slices therefore form a wall of twice the ring width. The ring's Metal1 is as wide as a contact along the slice edges, so that abutted rings keep the kit's Metal1 spacing, and carries the end cap on the outer edge of the other two sides.

The NWell band runs from ``[wells] nwell_lower`` to the top edge and overhangs the slice by ``nwell_overhang`` on the top and both sides, so that it merges with the band of a neighbour and of a flipped row above. The gap between the rings holds the kit's NWell space to the ptap ring and its NWell enclosure of the ntap ring.

pSD follows the rings by the kit's rules named in ``[implant]``. The ptap ring has a pSD frame grown by the pSD enclosure of P+Activ in PWell. The PMOS region is the hole of the ntap ring, shrunk by the pSD space to N+Activ in NWell. The NMOS region inside the ptap ring has no pSD.

Filler and row end
------------------

gr_fill and gr_end carry no device. gr_fill is one site wide and holds the rails, the NWell band, the pSD row under the ptap rings and a strip of tap along each rail, flush with the ring sides of its neighbours. The strips matter in a row that shares a rail with a flipped row: a slice with no Activ along a rail would let a ring of its neighbour meet a ring of the flipped row corner to corner, which the kit's DRC flags. gr_end is three sites wide and holds a closed ptap1 ring and a closed ntap1 ring with nothing inside, so that a row ends on tied substrate and a tied band, which overhangs past the row's end.

Domain island
-------------

A slice with a second supply (VDDL in ls_bm_x1) may end the NWell band before an island on that supply. This is the one exception to the band, and ``[island]`` states it as boxes whose x is counted from the island's left edge and whose y is counted from the VSS edge.

.. figure:: images/ls_bm_x1.png

   ls_bm_x1 as drawn by ``python -m gatespacing build ls_bm_x1``, rendered by ``make pictures``. The band and its ntap1 ring end on the left of the gap. The island with MP2 in its own ntap1 ring on VDDL stands in the gap, the ptap1 ring of the NMOS runs on under the gap up to the island, and a second ptap1 ring closes the slice on the right.

================  =======================================================================
key               what it places
================  =======================================================================
``well``          the island's NWell, on VDDL
``ring``          the island's ntap1 ring, tied to the VDDL track on Metal3
``implant``       the pSD of the island's PMOS
``band_end``      the right edge of the NWell band; its ntap1 ring and PMOS pSD end one
                  overhang before it
``ptap_end``      the right edge of the ptap1 ring that holds the NMOS, cut before the island
``ptap_start``    the left edge of the second ptap1 ring, which runs to the slice edge
``slice_end``     the least distance of the slice's right edge from the island's left edge
================  =======================================================================

The island keeps ``spacing`` to every other NWell. The band of its own slice ends ``spacing`` before it, and the slice ends at least ``spacing`` plus the band's overhang after it, so that the band of the next slice keeps the spacing too. Because the gap runs to the slice's right edge, the next slice closes the band, and a row of ls_bm_x1 in either orientation keeps the spacing. The island's top lies at or below ``max_top``, so it keeps the spacing to the band of a flipped row above, and its bottom lies at least ``min_bottom`` above the VSS edge, so that it clears its own mirror image in a row that shares the VSS rail. Two such islands are different nets to the kit's DRC until a block straps their VDDL tracks. The NMOS partner of the island's PMOS sits beside the island, in the part of the ptap1 ring that runs on under the gap.

A tie of ptap1 along the VSS edge runs under the island and joins the two ptap1 rings, 0.54 um below the island's NWell. Without it the slice would have no Activ along its VSS edge between ``ptap_end`` and ``ptap_start``, and where a row shares that rail with a flipped row, a ring corner of one row could meet a ring corner of the other exactly on the site grid, which the kit's DRC flags (Act.a, Act.b, pSD.a).

The loader refuses an ``[island]`` table whose boxes contradict each other or the stated spacing, and the generator refuses to draw an island whose ring is enclosed by less than the kit's NW.e. The slice QA deck holds the drawn island to these boxes, and the domain and spacing deck judges its spacing to every NWell of another supply (``decks.rst``). ``test_island_keeps_its_stated_place`` in ``tests/test_generator.py`` measures the drawn island against these numbers as well.

Stated limits
-------------

The ``[limits]`` table holds the library's own limits: ring width, ring contact pitch, NWell spacing between supply domains and gate-to-gate spacing in a wide-spaced slice. The guard-ring deck checks the first two and the domain and spacing deck the others (see ``decks.rst``). The drawn contact pitch must lie inside the stated one, and the loader refuses a template where it does not.

How the template is tested
--------------------------

The slice QA deck checks this template on a slice or an array of slices, and ``decks.rst`` describes its rules and cases. ``tests/test_generator.py`` runs it and the guard-ring deck on every drawn slice, and neither may find anything. Rings are judged only by the guard-ring deck, so the project keeps one ring check. ``tests/test_template.py`` refuses a template whose numbers contradict each other, such as a height step of one track.
