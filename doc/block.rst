Routed block
============

shift_block takes a byte that swings from 0 to VDDL and drives the same byte from 0 to VDD. Each bit passes through a level shifter, which inverts it, and then through a gate that restores its polarity and drives the output pin: gr_inv_x4 for bit 0, gr_inv_x1 and gr_buf_x2 for bit 1, and gr_inv_x1 for the others. Bits 0 to 5 use ls_rsc_x1, bit 6 uses ls_rsc_x4 and bit 7 uses ls_bm_x1. gr_nand2_x1 and gr_nor2_x1 combine the shifted bits 2 and 3 and bits 4 and 5 into two more outputs, so the block holds every row cell of the library as it is drawn. The netlist is written by hand in ``block/shift_block.v``. The flow adds gr_end at both ends of every row, gr_tap inside the rows and gr_fill in every gap.

=======  =========  ==============================================================
port     direction  function
=======  =========  ==============================================================
a[7:0]   input      low-voltage byte, from 0 to VDDL
y[7:0]   output     y = a, from 0 to VDD
any23    output     a[2] | a[3], from 0 to VDD
all45    output     a[4] & a[5], from 0 to VDD
VDD      supply     core supply, on Metal5 at both sides of the block
VDDL     supply     low supply, on Metal5 at both sides, used by ls_bm_x1 only
VSS      supply     ground, on Metal5 at both sides
=======  =========  ==============================================================

.. figure:: images/shift_block.png

   shift_block as routed by ``make block`` and rendered by ``make pictures``, with the devices hidden. The signal wires are on Metal2 and Metal3, the thin Metal3 stripes along the middle of the rows carry VDDL, and the Metal4 straps and Metal5 stripes join the supplies to the pins at the left and right edges.

Running the flow
----------------

Draw the cells and run the whole flow with one command::

    make block

``make block`` first checks that every cell of the block has its LEF in ``lef/``, its GDS in ``build/gds/`` and an entry in the Liberty file of each of the four corners in ``lib/``, and exits 2 with the name of the first missing file. It then runs the steps below and writes its results into ``build/block/``.

===========================  ==============================================================
file                         written by
===========================  ==============================================================
shift_block.odb, .def        ``block/flow.tcl`` (OpenROAD), the placed and routed block
shift_block.v, .spef         ``block/flow.tcl``, the netlist without physical cells and the
                             parasitics for timing
flow.log                     ``make block``, the whole OpenROAD log
route_drc.rpt                the detailed router's violations, which must be empty
shift_block.gds              ``block/def2gds.py`` (KLayout), the block's layout
block_timing.txt             ``block/timing.tcl`` (OpenSTA), copied to
                             ``doc/reports/block_timing.txt``
===========================  ==============================================================

To judge the result as sign-off does, run::

    signoff run signoff/gatespacing.toml --only routed

The ``routed`` check reads the DEF and the GDS named in ``[routed]`` of ``signoff/gatespacing.toml``. It passes when the GDS holds every row cell exactly as the generator now draws it, the kit's KLayout DRC finds nothing and the flattened layout matches the netlist of the DEF device by device. ``make test`` runs ``make block`` as a stage of its own before ``signoff run``, and prints its wall time and its CPU time. In ``.ci/run`` on a clean clone of this landing (8 cores) that stage took 10 s of wall time and 16.4 s of CPU time (15.2 s user, 1.2 s system).

You can run the flow by hand from the project's root. It reads these environment variables, which ``make block`` sets.

============  ===========  ======================================================
variable      default      meaning
============  ===========  ======================================================
BLOCK_OUT     build/block  folder of the results
THREADS       nproc        OpenROAD threads (``make block`` passes at most 4)
TAP_CELL      gr_tap       tap cell
END_CELL      gr_end       end cap
FILL_CELL     gr_fill      filler, or none when empty, which leaves the gaps open
============  ===========  ======================================================

::

    THREADS=3 openroad -no_init -exit block/flow.tcl

Note that a block with open gaps fails the kit's DRC. Without filler, two cells one or two sites apart leave an NWell notch narrower than NW.b, and a ring corner of one row can meet a ring corner of the flipped row across the shared rail.

What each step does
-------------------

=====================  ========================================================================
step                   what it does
=====================  ========================================================================
read                   reads the kit's technology LEF, ``lef/gatespacing_site.lef``, the cells'
                       LEF, the typical Liberty and the netlist
floorplan              four rows of 110 gsSite sites (52.80 um) in a die of 62.40 by 41.16 um.
                       The core starts at x = 4.80 um, a whole number of sites, and at
                       y = 7.56 um, because OpenROAD places rows on whole row heights from the
                       die's origin
tracks                 every metal from Metal1 to Metal5 gets tracks at a pitch of 0.48 um in x
                       from 0.24 um, over the cells' Metal2 pins, and at a pitch of 0.42 um in y,
                       which puts a Metal3 track on each row's VDDL track
end caps and taps      ``tapcell`` places gr_end at both ends of each row and gr_tap in its
                       checkerboard at a distance of 40 um, which puts one gr_tap into three of
                       the four rows. Every slice ties its own wells inside its rings, so the
                       taps are not needed against latch-up
power grid             Metal1 follow-pins on the cells' VDD and VSS rails, a VDDL stripe on
                       Metal3 (0.40 um) along the middle of every row over its whole width,
                       Metal4 straps of 1.20 um for VDD, VSS and VDDL every 24 um, and Metal5
                       stripes of 1.20 um for all three, which run to both edges of the die
                       and become the supply pins
pins                   a[7:0] on Metal3 at the left edge and y[7:0] on Metal3 at the right edge
placement              global placement at a target density of 0.75, detailed placement,
                       mirroring for wire length, and gr_fill in every gap
routing                global and detailed routing of the signals on Metal2 to Metal4. The
                       flow stops if the detailed router leaves a violation
results                the size and the utilisation are printed on lines that begin with
                       ``flow:``, then the database, DEF, netlist and parasitics are written
=====================  ========================================================================

The VDDL stripes lie on the Metal3 track that every slice keeps free for VDDL. ls_bm_x1 draws its own VDDL pin on that track, and the other cells draw no Metal3 at all, so the stripes join every ls_bm_x1 of a row and cover nothing else. The router treats the stripes as fixed metal of another net and keeps its Metal3 wires clear of them.

``block/def2gds.py`` reads the DEF with KLayout's LEF/DEF reader over the kit's layer map (``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map``). Every cell is taken from ``build/gds/CELL.gds`` and never from its LEF abstract, and the script checks that each cell in the block has the extent of its GDS. Each pin of the block gets a label with its name on the text layer of its metal (datatype 25). The script exits 2 when a cell of the DEF has no GDS or no LEF, when a pin gets no label, or when the DEF is cut off or cannot be read::

    python block/def2gds.py build/block/shift_block.def build/block/shift_block.gds

Size and cells
--------------

The figures below are those of ``make block`` on this commit, as printed on its ``flow:`` lines.

======================================  ==========================
item                                    value
======================================  ==========================
die                                     62.40 x 41.16 um (2568 um2)
core                                    52.80 x 30.24 um (1597 um2)
logic cells                             19 (1266.5 um2)
utilisation of the core, logic cells    79.3%
======================================  ==========================

===========  =====  =======================
cell         count  placed by
===========  =====  =======================
ls_rsc_x1    6      netlist
ls_rsc_x4    1      netlist
ls_bm_x1     1      netlist
gr_inv_x1    7      netlist
gr_inv_x4    1      netlist
gr_buf_x2    1      netlist
gr_nand2_x1  1      netlist
gr_nor2_x1   1      netlist
gr_end       8      ``tapcell``
gr_tap       3      ``tapcell``
gr_fill      61     ``filler_placement``
===========  =====  =======================

The flow is deterministic. Runs with 1, 3, 4 and 8 threads wrote the same DEF.

Timing
------

``block/timing.tcl`` reads the routed netlist and its parasitics with OpenSTA at the four corners of the library's specification, each corner from its own Liberty file in ``lib/``.

================  =======  ======  ===========  =======================================  =====
corner            process  VDD     temperature  Liberty file                             check
================  =======  ======  ===========  =======================================  =====
typ_1p20V_27C     tt       1.20 V  27 C         ``lib/gatespacing_typ_1p20V_27C.lib``    setup
slow_1p08V_125C   ss       1.08 V  125 C        ``lib/gatespacing_slow_1p08V_125C.lib``  setup
slow_1p08V_m40C   ss       1.08 V  -40 C        ``lib/gatespacing_slow_1p08V_m40C.lib``  setup
fast_1p32V_m40C   ff       1.32 V  -40 C        ``lib/gatespacing_fast_1p32V_m40C.lib``  hold
================  =======  ======  ===========  =======================================  =====

The script writes its report into ``build/block/block_timing.txt``, and ``make block`` copies it to ``doc/reports/block_timing.txt``. The report holds the worst setup path at the typical and both slow corners and the worst hold path at the fast corner. Above the paths, a table gives the worst slack of each class of path at each corner and names the corner that limits the class, which is the corner with the least slack. Every path from a[7:0] passes through one shifter, so the classes are the paths through ls_rsc_x1 or ls_rsc_x4, the path through ls_bm_x1, and all paths for hold.

The parasitics are those of the global route, and every corner uses the same ones.

Each shifter instance gets a late cell derate at the typical and slow -40 C corners, which ``make montecarlo`` writes into ``block/derates.tcl``. It covers mean plus three sigma of the shifter's delay under mismatch (doc/montecarlo.rst, Derates for the block), so a path through a shifter is timed at its spread and not at its nominal delay. The script applies each corner's derates with ``set_timing_derate -late -cell_delay`` before it times that corner, lists them above that corner's path, and stops if the derates file is missing. The other cells and corners get no derate.

The script stops with an error that names the file when a corner's Liberty file is missing, is not a Liberty library, cannot be read by OpenSTA or lacks a cell of the netlist. It also stops if any driver other than the supply ports lacks parasitics. You can point it at other folders with these environment variables.

============  ===========  ===================================================================
variable      default      meaning
============  ===========  ===================================================================
BLOCK_OUT     build/block  folder of the netlist and parasitics, and of the report
LIB_DIR       lib          folder of the four Liberty files, each named gatespacing_CORNER.lib
DERATES       block/       the shifters' derates, written by ``make montecarlo``
              derates.tcl
============  ===========  ===================================================================

::

    BLOCK_OUT=build/block LIB_DIR=build/lib sta -no_init -exit block/timing.tcl

The budget in ``block/shift_block.sdc`` is the project's own and comes from no specification. A virtual clock of 5 ns launches the inputs 1 ns after its edge and captures the outputs 1 ns before the next edge. The inputs have a slew of 0.18 ns and the outputs a load of 12 fF, the middle of the Liberty grid.

The figures below are those of the timing step of ``make block``, as written in ``doc/reports/block_timing.txt``, with the derates of the last ``make montecarlo`` and a gr_antenna on each input.

=================  =====  ======================================  ============  ==========
corner             check  worst path                              a to y delay  slack
=================  =====  ======================================  ============  ==========
typ_1p20V_27C      setup  a[7], shift7 (ls_bm_x1), drive7, y[7]   0.812 ns      2.188 ns
slow_1p08V_125C    setup  a[7], shift7 (ls_bm_x1), drive7, y[7]   1.217 ns      1.783 ns
slow_1p08V_m40C    setup  a[7], shift7 (ls_bm_x1), drive7, y[7]   2.313 ns      0.687 ns
fast_1p32V_m40C    hold   a[6], shift6 (ls_rsc_x4), drive6, y[6]  0.257 ns      2.257 ns
=================  =====  ======================================  ============  ==========

====================  =====  =============  ===============  ===============  ===============  ===============
class of path         check  typ_1p20V_27C  slow_1p08V_125C  slow_1p08V_m40C  fast_1p32V_m40C  limiting corner
====================  =====  =============  ===============  ===============  ===============  ===============
ls_rsc_x1, ls_rsc_x4  setup  2.372 ns       2.082 ns         1.546 ns                          slow_1p08V_m40C
ls_bm_x1              setup  2.188 ns       1.783 ns         0.687 ns                          slow_1p08V_m40C
all paths             hold                                                    2.257 ns         fast_1p32V_m40C
====================  =====  =============  ===============  ===============  ===============  ===============

The paths through the rsc shifters are limited at slow_1p08V_m40C, because those shifters are slowest in the cold. The path through ls_bm_x1 is limited at slow_1p08V_m40C too. Its shifter takes 2.168 ns there with its derate of 1.3027 (1.673 ns without it) against 1.071 ns at slow_1p08V_125C, and it is the slowest bit at every setup corner. Without the derates the worst setup slack at slow_1p08V_m40C was 1.190 ns, so the spread under mismatch costs the block half a nanosecond in the cold. Hold is judged at fast_1p32V_m40C alone, where the shortest path runs through the ls_rsc_x4 of bit 6. A late derate does not change a hold path.

Antennas
--------

The inputs a[7:0] come from the low-voltage core, often over long routes, so each of them carries a gr_antenna beside its shifter in ``block/shift_block.v``. gr_antenna holds one N+ diode (the kit's dantenna, 0.72 um2) in its own closed ptap1 ring, and its LEF gives A that diode as ``ANTENNADIFFAREA``. Every other pin of the library carries the ``ANTENNAGATEAREA`` or ``ANTENNADIFFAREA`` that the LEF writer measures on the drawn layout.

The flow runs ``repair_antennas`` with gr_antenna after the global route and ``check_antennas`` after the detailed route, into ``build/block/antenna.rpt``. OpenROAD judges by the antenna rules of the kit's technology LEF, which differ from the kit's KLayout values, so ``make block`` then runs two KLayout judges on the block's GDS: the antenna-aware guard-ring deck (doc/decks.rst) and the kit's own antenna deck (``run_drc.py --antenna_only``, read in place under ``$PDK_ROOT``). ``block/antenna.py`` reads all three and writes ``doc/reports/block_antenna.txt``, which lists every finding and names each net that OpenROAD flags and the KLayout deck does not, or the other way round. It exits 1 when either KLayout deck finds anything, and 2 when a report is missing or cannot be read.

In the last ``make block`` OpenROAD checked 27 nets and found no violation, so ``repair_antennas`` added no diode and the block holds the eight that the netlist places. Neither KLayout deck found anything, and the three judges agree on every net.

Checks
------

================================  ===================================================================
check                             what it holds
================================  ===================================================================
``signoff run --only routed``     every row cell as now drawn, zero errors in the kit's KLayout DRC,
                                  and LVS of the whole block (140 devices)
guard-ring deck                   ``python -m gatespacing.qa guard_ring build/block/shift_block.gds``
                                  finds nothing, which ``make block`` requires
``tests/test_block.py``           the pre-check with each kind of missing or garbled view, ``make
                                  block`` stopping on a missing GDS, one run of the flow (rows filled
                                  between end caps, VDDL along every row, figures against the DEF),
                                  the netlist under Icarus for all 256 bytes, def2gds on a small DEF
                                  and on a cell without GDS or LEF, a pin without shape and a garbled DEF,
                                  the timing script on whole, partial and garbled parasitics and on
                                  missing and garbled Liberty files, a shifter's delay at
                                  slow_1p08V_m40C against its Liberty table and with its derate, and
                                  the choice of the limiting corner
================================  ===================================================================

Limits of the flow
------------------

The parasitics come from OpenROAD's estimate on the global route with the per-layer resistance and capacitance of the kit's technology LEF, because OpenROAD's extractor needs a rules file that the kit does not ship. The same parasitics serve every corner. The wires are short, and the cells' own delays make up nearly all of each path, but the figures are not a sign-off extraction.

The VDDL stripes run over ls_rsc_x1, ls_rsc_x4 and gr_inv_x1, whose Liberty tables were characterised without metal above them. The coupling of their inner nets to the stripe is in neither the tables nor the block's parasitics.

OpenSTA does not check that a[7:0] come from a VDDL domain, and nothing in the flow checks the voltage across devices. The detailed router skips the kit's via enclosure rules that it cannot read (``LEF58_ENCLOSURE`` without a cut class, warning DRT-0349). The block passes the kit's DRC anyway, and that deck is the judge.

The signals use Metal2 and Metal3 only, and Metal4 carries no signal wire although the router may use it. The margin under the core is a whole row (7.56 um), because the rows start on whole row heights. Metal density is not checked, signoff's ``routed`` check does not judge antennas (the project's decks do, see Antennas), and the flow does not size, buffer or place for timing.
