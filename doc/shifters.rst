Level shifters
==============

The library holds two up shifters from "Single supply CMOS up level shifter". Both take an input that swings from 0 to VDDL and drive an output that swings from 0 to VDD, inverted. rsc-ls (ls_rsc_x1 and its drive-4 sibling ls_rsc_x4) needs no second supply: it never touches VDDL. bm-ls (ls_bm_x1) is the paper's reference design, a cross-coupled half latch whose input inverter runs on VDDL.

The schematics are written by hand in ``cells/CELL/CELL.spice`` from the device tables below. All three are drawn by the generator (Layout, below). Each figure on this page names the netlist it was taken on.

=========  ============  ==================  ========================================
cell       function      ports               note
=========  ============  ==================  ========================================
ls_rsc_x1  Y = !A        A Y VDD VSS         A swings to VDDL, which the cell never sees
ls_rsc_x4  Y = !A        A Y VDD VSS         output inverter of four times the width
ls_bm_x1   Y = !A        A Y VDD VDDL VSS    input inverter on VDDL
=========  ============  ==================  ========================================

rsc-ls
------

The topology is the paper's (Section II and Fig. 2) with one device added. When A falls, MP1 pulls n2 up towards n1, which the diode D0 holds one NMOS threshold below VDD, so an input at VDDL turns MP1 nearly off. n2 flips the inverter MP2/MN2, n3 falls, the keeper MP0 pulls n2 to VDD and the output inverter MP3/MN3 drives Y high. When A rises, MN1 and the fast path MN0 pull n2 down; once n4 falls, MN0 turns off and only the string MN5 to MN8 holds n5 low, which limits the static current.

The added device is the reservoir MR, a PMOS whose channel on n1 and gate on VSS store the charge that n2 takes from n1 when A falls. It is a departure from the paper, which the drawn cells need to rise in time at -40 C (Sizing after layout, below).

Every device has L = 0.13 um unless given. Widths are in um.

======  ======  ===========  ===========  ===========  ===========  ===========
device  type    drain        gate         source       ls_rsc_x1    ls_rsc_x4
======  ======  ===========  ===========  ===========  ===========  ===========
D0      nmos    VDD          VDD          n1           12           12
MR      pmos    n1           VSS          n1           3.0, L 1.5   3.0, L 1.5
MP1     pmos    n2           A            n1           1.0          1.0
MN1     nmos    n2           A            n5           2.0          2.0
MN0     nmos    n5           n4           VSS          2.0          2.0
MN5-8   nmos    n5           n3           VSS          0.15 each    0.15 each
MP0     pmos    n2           n3           VDD          0.15, L 0.3  0.15, L 0.3
MP2     pmos    n3           n2           VDD          0.30         0.60
MN2     nmos    n3           n2           VSS          1.0          1.5
MP4     pmos    n4           n3           VDD          0.30         0.30
MN4     nmos    n4           n3           VSS          0.15         0.15
MP3     pmos    Y            n3           VDD          1.12         4 x 1.12
MN3     nmos    Y            n3           VSS          0.74         4 x 0.74
======  ======  ===========  ===========  ===========  ===========  ===========

MN5 to MN8 stand in series from n5 to VSS. The body of every NMOS (D0 too) is VSS and that of every PMOS (MR too) is VDD.

bm-ls
-----

ls_bm_x1 is the reference of the paper's Fig. 1, with the diodes D0 and D1 in place of its off-biased PMOS devices. Its widths are the architecture's and were not studied.

======  ======  =====  =====  ======  ======
device  type    drain  gate   source  W (um)
======  ======  =====  =====  ======  ======
MP2     pmos    ab     A      VDDL    0.5
MN2     nmos    ab     A      VSS     0.3
MP0     pmos    n1     r      VDD     0.5
D0      nmos    VDD    VDD    n1      0.15
MP1     pmos    l      A      n1      0.3
MN0     nmos    l      A      VSS     1.0
MP4     pmos    n4     l      VDD     0.5
D1      nmos    VDD    VDD    n4      0.15
MP5     pmos    r      ab     n4      0.3
MN1     nmos    r      ab     VSS     1.0
MP3     pmos    Y      r      VDD     1.12
MN3     nmos    Y      r      VSS     0.74
======  ======  =====  =====  ======  ======

MP2 has its body on VDDL.

Shifter bench
-------------

``benches/shifter.sp`` is a plain ngspice deck that places ls_rsc_x1 and ls_bm_x1 with 20 fF each and ls_rsc_x4 with 80 fF side by side, each on its own VDD source, on one input. signoff supplies the models, the temperature, ``vdd`` and ``vddl``, and the cells. The deck prints these figures for each shifter, with the prefix ``rsc_``, ``rsc4_`` or ``bm_``.

=============  ==============================================================================
figure         definition
=============  ==============================================================================
vin_min_v      the lowest input high level at which the output reaches within 10% of both
               rails, on the falling input edge from the DC state with A high and in the
               100 MHz cycle
delay_ps       the largest of the rising output from the DC state, the rising output in the
               cycle and the falling output in the cycle, from 50% of the input swing to 50%
               of VDD, at the corner's VDDL
energy_fj      energy drawn from VDD (and from VDDL for ls_bm_x1) over the last full input
               cycle, at the corner's VDDL
static_na      the larger supply current of the two input states, each read over the last
               10 ns of a 2 us hold that follows a real input edge, at the corner's VDDL
=============  ==============================================================================

It also prints ``delay_ratio`` (rsc over bm), ``energy_ratio`` (rsc over bm) and ``static_ratio`` (bm over rsc), but only where both figures exist, and the three edges behind each delay (``rise_dc_ps``, ``rise_cycle_ps``, ``fall_cycle_ps``).

Each run starts with A high at its DC operating point, falls 1 ns later and then runs three cycles of 100 MHz with 100 ps ramps. A high input held for a long time lets n1 of rsc-ls sag below its level in the cycle, and a transient cannot wait the 200 us or so that this takes at -40 C, so the operating point stands in for the long hold. ``.nodeset`` sets n2, n3, n4 and Y of each rsc cell, and l, r and Y of ls_bm_x1, to the state that A high gives, because a bare operating point can land on a false state of the n2, n3, MP0 loop or of the latch. A shifter whose output does not start within 10% of VSS is rejected and prints no delay. A shifter switches when its output is within 10% of VDD somewhere in the half period after the first edge and in the last low half period, within 10% of VSS in the last high half period, and past half of VDD at the start of each last half period. Every judgement is taken from a windowed maximum, minimum or point value, so no measure can fail, and a delay is measured only on a shifter that switched.

The first run is at the corner's VDDL and gives delay and energy. The input sweep then rises from 0.45 V in 50 mV steps. A shifter that first switches at a step is refined in 10 mV steps inside that step, and the sweep stops once all three have switched, or after 1.20 V. In the sweep, VDDL of ls_bm_x1 equals the input high level at every step, as a real low-voltage domain would. The static run holds A low and then high for 2 us each, and a shifter whose output is not within 10% of the expected rail at the end of a hold prints no static figure. The deck integrates with Gear's method, because trapezoidal ringing in the supply currents is larger than the nanoampere static figures.

You run the bench in three ways:

``make bench``
    ``signoff sim signoff/gatespacing.toml shifter --schematic``: both corners of the specification and -40 C at each, with each row judged on the schematics.

``make corners``
    ``python -m gatespacing.bench``: the conditions of the ``[bench]`` table of ``rules/library.toml`` (both corners of the specification, slow -40 C, fast -40 C, slow 150 C, the stated upper temperature, and the paper's own conditions), one ngspice run per condition in ``build/corners/``, written to ``build/corners/shifter.csv`` and ``doc/reports/shifter_corners.txt``. It exits 1 when a shifter does not switch within the half period at -40 C, and 2 when a run fails.

``make study``
    ``python -m gatespacing.study``: the sizing study below, on the schematics and on drawn and extracted variants, written to ``doc/reports/shifter_study.txt``. ``make study JOBS=3`` runs at most three ngspice processes at a time.

``make corners`` runs every condition twice: on the schematics, and on the netlists that ``signoff extract`` writes for the drawn cells (``make extract``). The second table is ``doc/reports/shifter_corners_extracted.txt``. Every run uses one ngspice thread, and the runner refuses a log with any ngspice error or an unreadable figure.

Sizing study
------------

The architecture's first sizing never switches at slow, 1.08 V, -40 C, because n2 stops near VDD less D0's threshold, below the trip point of the n2 to n3 inverter. The study therefore starts there. This first part of it was made on the schematics, before the cells were drawn, and keeps the paper's topology: each of its variants of ``benches/shifter_study.toml`` replaces device values in the committed schematics and leaves the reservoir MR out. The whole bench runs on each variant at slow -40 C, typical 27 C, slow 125 C and slow 150 C. Before the study, a wider exploration with a shorter bench on rsc-ls alone, which the project does not keep, swept D0 from 4 to 32 um, MP1 from 0.5 to 4 um, MN1 from 1 to 4 um, MN0 from 1 to 2 um, MP0 from 0.15 to 1.0 um wide and 0.13 or 0.3 um long, and the n2 to n3 inverter from 0.15 to 1.0 um (MP2) and 0.5 to 4 um (MN2). The study keeps the steps that decided the choice.

The table gives ls_rsc_x1's figures on the schematics from ``make study`` (``doc/reports/shifter_study.txt``), with ls_rsc_x4's delay beside them. A dash is a shifter that did not switch within the half period.

===================  ==========  ========  ========  ========  ========  ========
variant              condition   vin_min   delay     energy    static    x4 delay
                                 (V)       (ps)      (fJ)      (nA)      (ps)
===================  ==========  ========  ========  ========  ========  ========
first                slow -40 C  -         -         -         0.041     -
first                typ 27 C    0.63      466       64.6      1.95      592
first                slow 125 C  0.57      857       51.8      5.98      1083
D0 8 um              slow -40 C  0.67      3503      54.0      0.069     4244
D0 20 um             slow -40 C  0.67      1041      53.6      0.155     962
D0 20 um, MP1 1 um   slow -40 C  0.67      891       51.0      0.152     877
schematic choice     slow -40 C  0.60      904       48.5      0.152     889
schematic choice     typ 27 C    0.53      285       62.9      5.11      323
schematic choice     slow 125 C  0.48      445       49.3      13.0      494
schematic choice     slow 150 C  0.46      413       49.9      29.4      462
same, D0 16 um       slow -40 C  0.60      1411      48.9      0.124     1140
same, D0 24 um       slow -40 C  0.60      678       48.1      0.180     746
===================  ==========  ========  ========  ========  ========  ========

D0 sets the cold rise, because it alone charges n1 and n2 when A falls. From 4 to 20 um it takes the cold delay from no switching to about 1 ns. MP1 at 1 um instead of 2 um takes another 150 ps off (1041 to 891 ps). At a low input it is the falling output that fails, because MN1 must pull n2 down against MP1 and the keeper MP0: with D0 at 20 um and MN0 at 1 um the cold input level is 0.67 V, just under the 0.70 V limit. MN0 at 2 um and MP0 at 0.3 um length bring it to 0.60 V cold and 0.53 V at 27 C, at no cost in delay. D0 at 20 um left the cold delay at 904 ps against the 2000 ps limit as margin for the parasitics of the layout, while 24 um would have cost area for 226 ps. ls_rsc_x4 loads n3 four times as much, so its n2 to n3 inverter is wider (MP2 0.6 um, MN2 1.5 um). With the x1 inverter it is 150 ps slower at 125 C (644 against 494 ps). Its D0 was 28 um.

With this choice every binding row of the specification and the project's rows for ls_rsc_x4 were met on the schematics at both corners and at -40 C. The margin proved too small for the layout (After extraction, below), and D0 and the reservoir MR were sized again on the extracted netlists (Sizing after layout). The other widths of the schematic choice were kept.

Layout
------

.. figure:: images/ls_rsc_x1.png

   ls_rsc_x1 as ``python -m gatespacing build ls_rsc_x1`` draws it (``gatespacing/cells/rsc.py``), rendered by ``make pictures``. NMOS in the ptap ring below, PMOS in the ntap ring above, D0 on the left.

Both cells are drawn from the widths above on the slice template, with every NMOS in the ptap ring and every PMOS in the ntap ring. D0 is a comb at the left end: 7 fingers of 1.715 um in both cells, 0.61 um apart, which is the stated gate spacing of 0.48 um plus the gate length. Its drains and its gate contacts share a VDD bar above the fingers, and its sources an n1 bar below. The other devices stand in strips of shared diffusion, with each contact column and each gate pad on a Metal2 track (0.24 um + k x 0.48 um), so gates in a strip are 0.96 um apart. The string MN5 to MN8 is one narrow strip whose inner nodes have no contact. Its gates are 0.61 um apart, it shares its VSS contact with MN3, and its gates share MN3's poly bar and pad. Devices narrower than a contact (MN4, MP0 and the string) narrow between contact squares, as the kit's own devices do.

The reservoir MR stands above D0 in the PMOS row, which is otherwise empty there. It is two fingers 1.5 um wide and 1.44 um long on shared n1 diffusion, 0.48 um apart across their shared column, which is the stated gate spacing, with their gates joined to one pad whose Metal2 branch runs down to the VSS side of the ptap ring. Its fingers end two columns before MP4, so D0 must leave at least ten columns for it, which D0 does from 12 um (11.5 um is refused).

The pads of both rows face each other. Metal2 branches climb from each contact column and pad, cross the two rings and meet Metal1 trunks between the rows. The router (``gatespacing/router.py``) assigns the trunks to the Metal1 tracks (0.42 um apart) that the devices leave free: inside each ring next to the devices, and the one track between the two rings. The ring sides between the rows are themselves the VSS and VDD tracks, so D0's drains reach VDD through Metal2 taps on the ntap ring. The taps stand at least four columns apart, in columns that carry no pin of the PMOS row, because such a pin's branch comes down the same column. Each trunk takes the track nearest its pins that keeps it clear of the devices and of the other trunks, and a net's trunk lies above any net whose pin stands below one of its own pins. When no assignment is found, the router splits each net at its inner pins into separate trunks (doglegs) and tries again. A net that still does not fit stops the build with exit code 2 and its name.

Only D0 and MP1 pull n2 up, so its wiring is kept short and away from n3. MN1, MP1, MP0, MN2 and MP2 stand together, a free diffusion column parts the n2 gate of MN2 and MP2 from their n3 drains, and MP0's gate stands two columns from n2. The pads of each gate sit just beyond the widest diffusion under their poly bar, which leaves more tracks free over the narrow devices.

=========  ================  ===========  =========================================
cell       size (um)         area (um2)   for comparison
=========  ================  ===========  =========================================
ls_rsc_x1  16.32 x 7.56      123.38       paper's rsc-ls in 65 nm: 54.9 um2
ls_rsc_x4  19.20 x 7.56      145.15       four kit sg13g2_inv_1: 4 x 5.44 = 21.8 um2
=========  ================  ===========  =========================================

ls_rsc_x1 is 34 sites wide and ls_rsc_x4 40 sites. The areas are the figures ``ls_rsc_x1.area_um2`` and ``ls_rsc_x4.area_um2`` of the lvs check of ``signoff run``, which take the slice outline. signoff's spec check measures the bounding box of every layer instead, with the rails and NWell that reach past the slice edge: 16.80 x 8.16 um = 137.09 um2 for ls_rsc_x1, within the 150 um2 of ``rsc_area``. D0 covers under a third of ls_rsc_x1's width, and the two rings and the slice height of the template cost the rest of the difference to the paper. Both cells pass the drc, lvs, pex, abutment (with gr_inv_x1 and gr_tap in every flip), lef and original checks of ``signoff run`` and the guard-ring deck. Liberty and Verilog views of this sizing were not characterised, so the rebuilt, logic, liberty and arcs checks were not run on it.

ls_bm_x1
~~~~~~~~

.. figure:: images/ls_bm_x1.png

   ls_bm_x1 as ``python -m gatespacing build ls_bm_x1`` draws it (``gatespacing/cells/bm.py``), rendered by ``make pictures``. The latch and the output inverter on the left, MN1 and MN2 under the gap, MP2 in its island on VDDL.

ls_bm_x1 is drawn at the widths of its schematic. MP2 is the only device on VDDL, so it stands alone in an NWell island with its own ntap1 ring, which is tied to the VDDL track on Metal3 through a Via1 and a Via2 on its top side. The NWell band with the other PMOS ends 3.00 um before the island, and the slice ends far enough after it that the band of the next slice keeps the same spacing (``[island]`` of ``rules/library.toml``, described in doc/template.rst). The ptap1 ring of the NMOS runs on under the gap up to the island, so MN2 sits beside MP2 and shares its VSS column with MN1, and a second ptap1 ring closes the slice after the island.

The strips are placed so that n1, n4, r and Y meet their PMOS terminals in one column, which keeps the router's vertical constraints short. The router spans the whole slice. Its trunks reach the island over the band's gap, above the island's ring, and n1, n4 and Y need no trunk at all.

=========  ================  ===========
cell       size (um)         area (um2)
=========  ================  ===========
ls_bm_x1   17.28 x 7.56      130.64
=========  ================  ===========

The area is the figure ``ls_bm_x1.area_um2`` of ``make signoff``. The cell passes the kit's DRC and LVS, abutment in every flip (with its mirror across the shared VSS rail too), the LEF, original and rebuilt checks of ``signoff run``, and the guard-ring deck.

After extraction
~~~~~~~~~~~~~~~~

The cells were first drawn with the schematic choice, D0 at 20 um (28 um in ls_rsc_x4) and no reservoir. The table compares them on their schematics and on their extracted netlists, from the variants ``schematic_choice`` and ``drawn_first`` of ``make study`` (``doc/reports/shifter_study.txt``).

==========  ==========  ==================  ==================  ==================
cell        condition   vin_min (V)         delay (ps)          energy (fJ)
                        schematic, layout   schematic, layout   schematic, layout
==========  ==========  ==================  ==================  ==================
ls_rsc_x1   typ 27 C    0.53, 0.53          285, 522            62.9, 87.7
ls_rsc_x1   slow 125 C  0.48, 0.49          445, 913            49.3, 69.6
ls_rsc_x1   slow -40 C  0.60, 0.67          904, 3759           48.5, 68.9
ls_rsc_x4   typ 27 C    0.53, 0.53          323, 481            180, 199
ls_rsc_x4   slow 125 C  0.48, 0.49          494, 811            145, 159
ls_rsc_x4   slow -40 C  0.60, 0.61          889, 2301           144, 157
==========  ==========  ==================  ==================  ==================

The wiring of the layout adds about 2.5 fF to n2, part of it coupled to n3 and to A, and n2 is charged only through D0 and MP1. The slowest edge is the rising output after the DC state with A high, and at slow -40 C it missed the 2000 ps limit of ``rsc_delay_cold`` (3759 ps) and of the project's ``rsc4_delay_cold`` (2301 ps). Every other row of the two rsc cells was met on the extracted netlists. That drawing was 40 sites wide (19.20 um), and the bounding box of every layer that signoff's spec check measures was 160.59 um2, over the 150 um2 of ``rsc_area``.

Sizing after layout
-------------------

The second part of the study runs on extracted netlists, so every figure that chose a size in it counts the wiring. A variant with ``netlist = "extracted"`` in ``benches/shifter_study.toml`` is drawn by the generator with the variant's device values (``python -m gatespacing build --sizes``), and its schematics get the same values. ``signoff extract`` then extracts each drawing against those schematics, and refuses one that does not match them. The whole bench runs on the extracted ls_rsc_x1 and ls_rsc_x4 beside the schematic of ls_bm_x1. Each drawn variant has its own folder under ``build/study/`` with its layouts, schematics, extraction configuration and netlists, and the study refuses a folder that would lie in ``build/gds``, ``build/extracted`` or the committed views. The report marks every row as schematic or extracted and gives the width of each drawn cell.

When A falls, MP1 shares the charge on n1 with n2, and D0 adds little to it at -40 C, because n1 then stands only about a threshold below VDD. The level that n2 reaches is set by the charge on n1 against the capacitance of n2, so the wiring on n2 leaves it near the trip point of MN2/MP2, and n3 falls slowly.

The table gives the drawn variants from ``make study`` (``doc/reports/shifter_study.txt``), every figure on the extracted netlists, with widths in sites of 0.48 um. The delays are at slow -40 C and slow 125 C, and the lowest input level at slow -40 C. A dash is a shifter that did not switch within the half period.

=========================  =====  =======  =======  =======  =====  =======  =======
variant                    x1     x1       x1       x1       x4     x4       x4
                           sites  -40 C    125 C    vin_min  sites  -40 C    125 C
                                  (ps)     (ps)     (V)             (ps)     (ps)
=========================  =====  =======  =======  =======  =====  =======  =======
drawn_first                40     3759     913      0.67     51     2301     811
drawn_d0_30                46     1611     726      0.61     60     1143     633
drawn_low_trip             40     3653     862      0.66     51     2210     876
drawn_reservoir_2          40     1032     638      0.61     51     955      558
drawn_d0_16_reservoir_3    37     1056     639      0.61     43     1147     560
drawn_d0_12_reservoir_2    34     1314     638      0.61     40     1475     627
chosen_no_reservoir        34     -        1144     -        40     -        1212
chosen                     34     1038     638      0.61     40     1117     559
=========================  =====  =======  =======  =======  =====  =======  =======

The variants are those of the first drawing with D0 at 30 um (42 um in ls_rsc_x4), with a lower trip point of the n2 to n3 inverter (MN2 1.5 um and MP2 0.15 um, in ls_rsc_x4 2 um and 0.3 um), and with a reservoir of 2 um by 1 um, then D0 and the reservoir together in both cells: 16 um with 3 um by 1 um, 12 um with 2 um by 1 um, and 12 um with 3 um by 1.44 um (chosen), which is also run without its reservoir. Less capacitance on n2 by placement was not tried as a drawn variant.

A wider D0 or a lower trip point is not enough. D0 at 30 um brings the cold rise of ls_rsc_x1 to 1611 ps at 46 sites, and the lower trip point leaves it at 3653 ps with a slower falling output. Charge stored on n1 is what n2 needs. A reservoir of 2 um by 1 um takes ls_rsc_x1 from 3759 to 1032 ps at the first drawing's D0. D0 then has only to refill n1 between edges, so it can shrink. The chosen sizing keeps D0 at 12 um in both cells, the least that leaves room for the reservoir's two fingers, with a reservoir of 3 um by 1.44 um. The reservoir was first chosen 1.5 um long, which set its two fingers 0.42 um apart, under the stated gate spacing. The domain and spacing deck flagged it, and 1.44 um keeps the fingers 0.48 um apart for 4% less capacitance and 9 ps more cold delay. Without its reservoir it does not switch at -40 C, and it takes 1144 ps at slow 125 C, over the 1000 ps of ``rsc_delay``. ls_rsc_x4 takes the same D0 and reservoir, because its n2 carries nearly the same load.

The reservoir MR is the departure from the paper's topology. It is a PMOS in the ntap ring with its source, drain and channel on n1 and its gate on VSS, so its channel is inverted at the level where n1 stands. A PMOS with its gate on n1 and its diffusion on VDD would hold far less charge there, because its gate is only about a threshold below its body. MR is drawn by the generator and written into both hand schematics, and LVS matches it as any other device.

The chosen sizing on the extracted netlists, from the variant ``chosen`` of ``make study``:

==========  ==========  ========  ========  ========  ========
cell        condition   vin_min   delay     energy    static
                        (V)       (ps)      (fJ)      (nA)
==========  ==========  ========  ========  ========  ========
ls_rsc_x1   slow -40 C  0.61      1038      69.5      0.271
ls_rsc_x1   typ 27 C    0.53      399       86.9      1.88
ls_rsc_x1   slow 125 C  0.49      638       69.1      5.66
ls_rsc_x1   slow 150 C  0.47      627       69.6      13.8
ls_rsc_x4   slow -40 C  0.60      1117      159       0.276
ls_rsc_x4   typ 27 C    0.53      358       197       2.11
ls_rsc_x4   slow 125 C  0.49      559       159       7.10
ls_rsc_x4   slow 150 C  0.47      549       160       18.4
==========  ==========  ========  ========  ========  ========

Every row of the two rsc cells is met at these four conditions, ``rsc_delay_cold`` and ``rsc4_delay_cold`` among them, and ls_rsc_x1 is 34 sites wide. On its schematics the same sizing rises in 477 ps (ls_rsc_x1) and 637 ps (ls_rsc_x4) at slow -40 C (variant ``chosen_schematic``).

Figures at each condition
-------------------------

From ``make corners`` (``doc/reports/shifter_corners.txt``), on the schematics, 20 fF on the x1 cells and 80 fF on ls_rsc_x4.

==========  ==========  ==========  ========  ========  ========
cell        condition   vin_min     delay     energy    static
                        (V)         (ps)      (fJ)      (nA)
==========  ==========  ==========  ========  ========  ========
ls_rsc_x1   typ 27 C    0.53        264       64.0      3.44
ls_rsc_x1   slow 125 C  0.49        404       49.1      9.05
ls_rsc_x1   slow -40 C  0.60        477       48.1      0.197
ls_rsc_x1   slow 150 C  0.47        399       49.8      21.0
ls_rsc_x1   fast -40 C  0.53        214       66.4      1.88
ls_rsc_x4   typ 27 C    0.53        305       181       3.68
ls_rsc_x4   slow 125 C  0.49        463       144       10.5
ls_rsc_x4   slow -40 C  0.60        637       143       0.203
ls_rsc_x4   slow 150 C  0.47        456       145       25.6
ls_rsc_x4   fast -40 C  0.53        249       184       2.11
ls_bm_x1    typ 27 C    0.48        329       47.1      0.222
ls_bm_x1    slow 125 C  0.47        540       38.6      1.04
ls_bm_x1    slow -40 C  0.58        731       37.6      0.0148
ls_bm_x1    slow 150 C  0.45        525       38.9      3.10
ls_bm_x1    fast -40 C  0.45        259       46.9      0.188
==========  ==========  ==========  ========  ========  ========

The slow conditions use 1.08 V and a VDDL of 0.72 V, the typical and fast ones 1.20 V and 0.80 V. Every shifter switches within the half period at -40 C, from the DC state with A high as well. The figures on the extracted netlists follow.

On the extracted netlists
~~~~~~~~~~~~~~~~~~~~~~~~~

From ``make corners`` (``doc/reports/shifter_corners_extracted.txt``), with every shifter on the netlist that ``signoff extract`` writes. These are the figures that signoff's spec check holds to the rows.

==========  ==========  ==========  ========  ========  ========
cell        condition   vin_min     delay     energy    static
                        (V)         (ps)      (fJ)      (nA)
==========  ==========  ==========  ========  ========  ========
ls_rsc_x1   typ 27 C    0.53        401       86.7      1.88
ls_rsc_x1   slow 125 C  0.49        638       69.1      5.66
ls_rsc_x1   slow -40 C  0.61        1038      69.5      0.271
ls_rsc_x1   slow 150 C  0.47        627       69.6      13.8
ls_rsc_x1   fast -40 C  0.53        316       88.9      0.971
ls_rsc_x4   typ 27 C    0.53        360       197       2.11
ls_rsc_x4   slow 125 C  0.49        559       160       7.10
ls_rsc_x4   slow -40 C  0.60        1117      159       0.276
ls_rsc_x4   slow 150 C  0.47        549       160       18.4
ls_rsc_x4   fast -40 C  0.53        290       199       1.19
ls_bm_x1    typ 27 C    0.52        612       68.8      0.220
ls_bm_x1    slow 125 C  0.53        1095      55.9      1.04
ls_bm_x1    slow -40 C  0.63        1687      54.4      0.0330
ls_bm_x1    slow 150 C  0.51        1050      56.3      3.10
ls_bm_x1    fast -40 C  0.50        464       68.7      0.183
==========  ==========  ==========  ========  ========  ========

Every binding row and the project's rsc4 rows are met. The layout slows ls_bm_x1 more than the rsc cells (612 against 329 ps on its schematic at typ 27 C), and raises its lowest input level by up to 0.06 V. Which of its nets costs the most was not studied. Its bm_delay_cold row (at most 4000 ps) keeps more than half of its margin.

At the four corners of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification holds the shifters at four corners: typ_1p20V_27C, slow_1p08V_125C, slow_1p08V_m40C and fast_1p32V_m40C (ff, 1.32 V, VDDL 0.88 V, -40 C). From ``make signoff`` (``build/signoff/gatespacing/spec/values.csv``), on the extracted netlists:

==========  ================  ==========  ========  ========  ========
cell        corner            vin_min     delay     energy    static
                              (V)         (ps)      (fJ)      (nA)
==========  ================  ==========  ========  ========  ========
ls_rsc_x1   typ_1p20V_27C     0.53        401       86.7      1.88
ls_rsc_x1   slow_1p08V_125C   0.49        638       69.1      5.66
ls_rsc_x1   slow_1p08V_m40C   0.61        1038      69.5      0.271
ls_rsc_x1   fast_1p32V_m40C   0.55        260       not run   1.80
ls_rsc_x4   typ_1p20V_27C     0.53        360
ls_rsc_x4   slow_1p08V_125C   0.49        559
ls_rsc_x4   slow_1p08V_m40C   0.60        1117
ls_rsc_x4   fast_1p32V_m40C   0.55        238
ls_bm_x1    typ_1p20V_27C     0.52        612       68.8      0.220
ls_bm_x1    slow_1p08V_125C   0.53        1095      55.9      1.04
ls_bm_x1    slow_1p08V_m40C   0.63        1687      54.4      0.0330
ls_bm_x1    fast_1p32V_m40C   0.50        365       not run   0.288
==========  ================  ==========  ========  ========  ========

The delay at slow_1p08V_m40C is that of the cold rows, which bound it there (2000 ps for the rsc cells, 4000 ps for ls_bm_x1). The energy rows are bounded at the nominal and slow supplies only, so signoff does not evaluate them at the fast corner, and the project has no energy or static row for ls_rsc_x4. Every binding row holds at the four corners. The rsc shifters are slowest at slow -40 C, ls_rsc_x1 by 400 ps more than at slow 125 C.

Under mismatch
~~~~~~~~~~~~~~

The mismatch rows run the shifter bench 30 times at typ_1p20V_27C and at slow_1p08V_m40C, with the kit's mismatch models and a fixed seed for each sample. The delay rows hold at mean plus three sigma, and the input-level rows in every sample. The mean and sigma below were computed from the 30 sample logs of the same ``make signoff`` run (``build/signoff/gatespacing/spec/shifter/CORNER_sample_N/run.log``); mean plus three sigma agrees with what signoff reports for each row.

==========  ================  ==========  ========  ================  ========  =============
cell        corner            mean        sigma     mean + 3 sigma    bound     vin_min, worst
                              (ps)        (ps)      (ps)              (ps)      sample (V)
==========  ================  ==========  ========  ================  ========  =============
ls_rsc_x1   typ_1p20V_27C     398.9       11.6      433.8             1000      0.55
ls_rsc_x1   slow_1p08V_m40C   1017.2      49.7      1166.4            2000      0.63
ls_rsc_x4   typ_1p20V_27C     358.3       6.3       377.1             1000      0.55
ls_rsc_x4   slow_1p08V_m40C   1123.5      76.4      1352.6            2000      0.62
ls_bm_x1    typ_1p20V_27C     619.8       32.6      717.4             2000      0.53
ls_bm_x1    slow_1p08V_m40C   1776.7      159.4     2254.9            4000      0.65
==========  ================  ==========  ========  ================  ========  =============

The static current of ls_rsc_x1 is 2.44 nA at mean plus three sigma at typ_1p20V_27C, against 1000 nA. Every binding row holds. The stretch row ``rsc_delay_mc_goal``, the library's goal of 1000 ps at slow -40 C at three sigma, is missed at 1166.4 ps, because the mean alone is 1017 ps. Sizing toward it is left to the Monte Carlo study.

After a long high input
~~~~~~~~~~~~~~~~~~~~~~~

The rising output after the DC state with A high is the slow edge of rsc-ls when cold. At slow -40 C ls_rsc_x1 rises in 477 ps from the DC state and in 230 ps in the 100 MHz cycle on its schematic, and in 1038 and 337 ps on its extracted netlist. ls_rsc_x4 rises in 637 and 277 ps, and in 1117 and 345 ps (``make corners``, edges tables of ``doc/reports/shifter_corners.txt`` and ``doc/reports/shifter_corners_extracted.txt``). A bench that took only the cycle would report a third to a half of the true delay. bm-ls has no such node, and its two rising edges agree within 1 ps on both netlists.

bm-ls with VDDL following the input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the input sweep VDDL of ls_bm_x1 equals the input high level, so its lowest input level is that of a low-voltage domain at that level: 0.48 V at typ 27 C, 0.47 V at slow 125 C, 0.58 V at slow -40 C and 0.45 V at fast -40 C and slow 150 C on its schematic, and 0.50 to 0.63 V on its extracted netlist (``make corners``).

Comparison with the paper
-------------------------

The paper reports, in Section III, rsc-ls 69% faster than bm-ls at 800 fF, with 63% less energy, 110 times less static current over 80 to 800 fF at a 0.7 V input, and conversion from 0.45 V. The specification holds these as stretch rows (``paper_delay_ratio`` at most 0.31, ``paper_energy_ratio`` at most 0.37, ``paper_static_ratio`` at least 110, ``paper_vin_min`` at most 0.45 V), which gate nothing. The paper's own conditions are typical models, VDD 1.2 V and an input of 0.7 V at 500 MHz. Here every shifter also runs on a VDDL of 0.7 V there.

=============================  ==========  ============  ============  =============
claim                          paper       typ 27 C,     paper's       paper's
                                           20 fF         conditions,   conditions,
                                                         80 fF         800 fF
=============================  ==========  ============  ============  =============
delay, rsc over bm             0.31        0.65          no figure     no figure
energy, rsc over bm            0.37        1.26          no figure     no figure
static current, bm over rsc    110         0.117         0.066         0.066
lowest input of rsc-ls         0.45 V      0.53 V        0.62 V        no figure
=============================  ==========  ============  ============  =============

The figures are those of ``make corners`` on the extracted netlists (``typ_27C``, ``paper_80fF`` and ``paper_800fF`` in ``doc/reports/shifter_corners_extracted.txt``). None of the paper's claims holds in SG13G2 with these sizings. rsc-ls is 35% faster than bm-ls at 20 fF, not 69%. It draws 26% more energy, against the 63% less that the paper reports, and its static current is 8.5 times larger than that of bm-ls (1.88 against 0.220 nA at 27 C), not 110 times smaller. At 80 fF and a 0.7 V input ls_bm_x1 does not switch within the 1 ns half period (its lowest input there is 0.85 V), so the delay and energy ratios have no figure, while ls_rsc_x1 switches from 0.62 V. At 800 fF no cell of drive 1 or 4 reaches the rails within the half period, so only the static figure exists there. The paper drives that load with a 10 um output stage and a buffer.

On the schematics (``doc/reports/shifter_corners.txt``) the same ratios at typ 27 C and 20 fF are 0.80 for delay, 1.36 for energy and 0.065 for static current, and at 80 fF 0.72 and 1.09. The layout widens the delay advantage of rsc-ls, because it slows ls_bm_x1 more than the rsc cells with their reservoir.

Shifters side by side
~~~~~~~~~~~~~~~~~~~~~

The table sets the three shifters beside the kit's sg13g2_LevelUpInv (next section), at typ 27 C with 20 fF (80 fF on ls_rsc_x4) and at slow 125 C. The library's cells are on their extracted netlists (``make corners``, ``doc/reports/shifter_corners_extracted.txt``), the kit cell on the kit's own netlist (``doc/reports/kit_levelshifter.txt``). Areas are bounding boxes of every layer, because the kit cell has no prBoundary: 95.19 um2 is the kit cell's, and the library's include the NWell and rails that reach past the slice outline.

===================  ===========  ==========  ==========  ========  ========  ========
cell                 area (um2)   condition   vin_min     delay     energy    static
                                              (V)         (ps)      (fJ)      (nA)
===================  ===========  ==========  ==========  ========  ========  ========
ls_rsc_x1            137.09       typ 27 C    0.53        401       86.7      1.88
ls_rsc_x4            160.59       typ 27 C    0.53        360       197       2.11
ls_bm_x1             143.21       typ 27 C    0.52        612       68.8      0.220
sg13g2_LevelUpInv    95.19        typ 27 C    0.79        3206      98.0      0.116
ls_rsc_x1                         slow 125 C  0.49        638       69.1      5.66
ls_rsc_x4                         slow 125 C  0.49        559       159       7.10
ls_bm_x1                          slow 125 C  0.53        1095      55.9      1.04
sg13g2_LevelUpInv                 slow 125 C  -           -         -         -
===================  ===========  ==========  ==========  ========  ========  ========

A dash is a figure that does not exist: at the slow corner's VDDL of 0.72 V the kit cell does not switch at all, because it is made for a 3.3 V pad supply. At 1.2 V the thin-oxide shifters are five to nine times faster than the kit's thick-oxide cell, and the x1 cells take less energy, for 1.4 to 1.7 times its area. The kit cell leaks least.

The kit's level shifter
-----------------------

The kit has no level shifter among its standard cells. Its IO library sg13g2_io contains sg13g2_LevelUpInv, a cross-coupled up shifter made for a 3.3 V pad supply, and the library uses it as a reference for rsc-ls and bm-ls. Its input inverter is thin oxide on the core supply ``vdd``. The cross-coupled pair and the output inverter are thick oxide (sg13_hv_nmos and sg13_hv_pmos, L = 0.45 um) on ``iovdd``. A high input gives a low output, as in the library's shifters.

=====  ================================================================
port   use
=====  ================================================================
i      input, swings from 0 to the core supply
o      output, swings from 0 to iovdd, inverted
vdd    core supply of the input inverter, VDDL here
iovdd  supply of the pair and the output inverter, VDD here
vss    ground
=====  ================================================================

============  ============  ======  ================  ===========
device        model         gate    channel           W / L (um)
============  ============  ======  ================  ===========
n_i_inv       sg13_lv_nmos  i       i_n to vss        2.75 / 0.13
p_i_inv       sg13_lv_pmos  i       i_n to vdd        4.75 / 0.13
n_lvld        sg13_hv_nmos  i       lvld to vss       1.9 / 0.45
n_lvld_n      sg13_hv_nmos  i_n     lvld_n to vss     1.9 / 0.45
p_lvld        sg13_hv_pmos  lvld_n  lvld to iovdd     0.3 / 0.45
p_lvld_n      sg13_hv_pmos  lvld    lvld_n to iovdd   0.3 / 0.45
n_lvld_n_inv  sg13_hv_nmos  lvld_n  o to vss          1.9 / 0.45
p_lvld_n_inv  sg13_hv_pmos  lvld_n  o to iovdd        3.9 / 0.45
============  ============  ======  ================  ===========

The body of every NMOS is vss, and each PMOS has its body on its own supply.

Running it
~~~~~~~~~~

You run the cell with ``make kit-shifter``, and ``make corners`` runs the same step before the shifter bench. Both call ``python -m gatespacing.kitshifter``, which places the cell in ``benches/kit_levelshifter.sp`` at every condition of the ``corners`` list in ``rules/library.toml`` and writes ``doc/reports/kit_levelshifter.txt``. The netlist is included from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi`` at run time and is not copied into the project. The thick-oxide devices need ``cornerMOShv.lib`` in addition to ``cornerMOSlv.lib``, both in the section of the condition's process (``mos_tt``, ``mos_ss`` or ``mos_ff``). The runner stops with exit code 2 when either model library or the netlist is missing, when a run fails or when a figure in the log is garbled or printed twice.

The condition's VDDL is placed on ``vdd`` and its VDD on ``iovdd``, and the input swings from 0 to VDDL. The output carries the bench's 20 fF, and the paper's conditions carry their own load. The deck measures the four figures of the shifter bench, with the same input cycle, windows and judgement of switching, and draws the energy and the static current from both supplies. In the input sweep the core supply equals the input level at every step, as for ls_bm_x1.

Where the cell does not switch within the half period at the condition's VDDL, the report says "no switching" for that condition. The runner then repeats the condition at the lowest input level that switched in the sweep, with VDDL at that level, in a row named lowest. Where no level of the sweep switches, it runs the top of the sweep (1.20 V) instead and reports only the output levels there. A condition where the cell does not switch is a result, not a failure, and this step has no part in the cold-failure exit of ``make corners``.

Figures
~~~~~~~

From the kit step of ``make corners`` (``make kit-shifter``, ``doc/reports/kit_levelshifter.txt``), with 20 fF unless the condition states its own load.

============  ======  ======  ============  ============  ============  ============
condition     VDD     VDDL    vin_min       delay         energy        static
              (V)     (V)     (V)           (ps)          (fJ)          (nA)
============  ======  ======  ============  ============  ============  ============
typ 27 C      1.20    0.80    0.79          3206          98.0          0.116
slow 125 C    1.08    0.72    no switching  no switching  no switching  no switching
slow -40 C    1.08    0.72    no switching  no switching  no switching  no switching
fast -40 C    1.20    0.80    0.74          2111          85.1          0.0583
slow 150 C    1.08    0.72    no switching  no switching  no switching  no switching
paper 80 fF   1.20    0.70    no switching  no switching  no switching  no switching
paper 800 fF  1.20    0.70    no switching  no switching  no switching  no switching
============  ======  ======  ============  ============  ============  ============

No condition has a row named lowest, because at every condition where the cell fails at its VDDL no level of the sweep up to 1.20 V switches either. At the slow corner the output rises at the top of the sweep but falls only to 0.87 V at 125 C, 0.83 V at 150 C and 1.06 V at -40 C within the 5 ns half period, where 0.108 V is needed. At the paper's 500 MHz the first rising output reaches only 0.40 V (80 fF) and 0.04 V (800 fF) in the 1 ns half period at 1.20 V.

The falling output is the slow edge wherever the cell switches (3206 ps against 3024 ps for the rising output at typ 27 C, 2111 against 1149 ps at fast -40 C). lvld_n is pulled up only by the 0.3 um wide p_lvld_n, which must charge the gate of the output inverter. A higher VDDL only strengthens n_lvld, which pulls lvld down, and at the slow corner the edge stays outside the half period even at the top of the sweep.

At typ 27 C the kit cell is about ten times slower than ls_rsc_x1 (285 ps) and ls_bm_x1 (329 ps), draws more energy (98.0 against 62.9 and 47.1 fJ) and needs a higher input (0.79 against 0.53 and 0.48 V), while its static current is the lowest of the three (0.116 against 5.11 and 0.222 nA), from ``make corners`` (``doc/reports/shifter_corners.txt``). Note that the cell is sized for a 3.3 V ``iovdd`` and its thick-oxide devices work far below their design point at 1.2 V. It is a reference for the topology and the oxide, not a candidate for the library's rows. The energy at typ 27 C is checked against C VDD^2 of the load with an unloaded run, and the static current against operating points set to each state, in ``tests/test_kitshifter.py``.

Area
~~~~

sg13g2_LevelUpInv has no prBoundary, and both cells are compared by the bounding box of every layer, the kit cell's read from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds`` and ls_rsc_x1's from ``build/gds/ls_rsc_x1.gds`` (``doc/reports/kit_levelshifter.txt``).

=================  ================  ===========
cell               size (um)         area (um2)
=================  ================  ===========
sg13g2_LevelUpInv  4.75 x 20.04      95.19
ls_rsc_x1          19.68 x 8.16      160.59
=================  ================  ===========

The kit cell covers 59% of ls_rsc_x1's bounding box. It is drawn 20.04 um tall for the IO ring and does not fit the 7.56 um slice of the library's rows.

Power sequencing
----------------

The shifters sit between a core domain that may be off and the 1.2 V domain, so they must behave while either supply comes up or goes down. rsc-ls has no VDDL, and while the core is off its input sits at 0 V or floats behind the core's unpowered driver. In ls_bm_x1 the input inverter runs on VDDL, so with VDDL off the latch is left to settle by itself. You run the shifters through five sequences with ``make sequencing``. The run is ``python -m gatespacing.sequencing``, which places the three extracted shifters side by side in a small deck for each sequence (``benches/sequence_*.sp``), each on its own VDD source and with the loads of the shifter bench. It runs every deck at the four corners of the specification, one ngspice run with one thread in its own folder under ``build/sequencing/``, six at a time. It writes ``doc/reports/sequencing.txt``, the table beside it in ``doc/reports/sequencing.csv``, and the pictures below, all taken at typ_1p20V_27C. A run that stops on an ngspice error or a failed convergence, or whose waveforms or figures are missing or garbled, stops the step with exit code 2. An output that never settles within its window is a result and is reported as "never".

=====================  ==============================================================  ==========================================
sequence               what the deck does                                              what is measured
=====================  ==============================================================  ==========================================
power_up               VDD ramps from 0 V in 1 us, VDDL of ls_bm_x1 is held at 0 V,    settling of Y at a rail after VDD reaches
                       A is tied to VSS by 1 ohm                                       90%, peak and settled supply current
power_up_floating      the same, with A tied to VSS by 1 Gohm and nothing else         the same, and where A and Y end
vddl_ramp              after the power-up, VDDL and A ramp up together in 1 us, hold   when Y follows A and returns, and the
                       for 1 us and ramp down in 1 us                                  peak supply current
static                 VDD and VDDL on, A climbs from 0 V to VDDL in 10 mV steps and   static current at each level, and the
                       back, each level held for 1 us. Each branch is then run again   peak and flip of each branch
                       in 1 mV steps through the 30 mV before its flip
power_down             A rises to VDDL, and 0.4 us later VDD ramps down in 1 us        current back into VDD, its charge, and
                                                                                       how long n1 stays above VDD
=====================  ==============================================================  ==========================================

For ls_bm_x1 VDDL is its own supply. For the rsc cells it is only the input's high level. A floating input is modelled as a 1 Gohm resistor to VSS, so that A moves only by the coupling of the cell's own extracted capacitance. The supply current is the current drawn from VDD, and for ls_bm_x1 from VDD and VDDL together. Y is at a rail within 10% of VDD of either rail. The static current of a level is the mean over the last quarter of its hold, so every level is reached by a real edge from a settled state rather than by a bare operating point. The report marks a level whose current still moved between the third and the last quarter of its hold.

The peak static current sits in the last few millivolts before the output flips, because the keeper or the latch holds the old state until the flip, and the current differs between the way up and the way down. The static sweep therefore judges two branches. The rising branch climbs from the DC state with A low to VDDL, and the falling branch comes back down from there. A branch flips at the first level after whose hold Y has left the rail that it started on. Each branch is then run again from its own DC state (``benches/sequence_static_fine.sp``), each shifter at its own levels, in 1 mV steps through the 30 mV before the flip that the 10 mV staircase found. The input ramps to the first of these levels at the rate of a 1 mV step's edge, because a fast edge over several hundred millivolts couples into n2 and flips a cold rsc cell early. Where the fine steps flip at their first level, or never flip where the staircase did, they are run again with the window moved by 30 mV, up to three runs, and a flip that they still do not hold is reported as undecided, which fails the limit. A branch's peak is the largest level of its staircase and its fine steps. The report also marks a peak at a level where Y ended the hold between the rails, on its way to the other state. The power-down run lasts 200 us, and n1 counts as above VDD while it stands more than 10 mV above it.

Each peak is compared with the switching peak of the same shifter at the same corner. That is the largest supply current in a run of the shifter bench's own cycle (``benches/sequence_switching.sp``). A starts high from its DC state, falls at 1 ns and then switches at 100 MHz with 100 ps edges for three cycles at the corner's VDDL, with the bench's loads and a time step of at most 5 ps.

The decks integrate with Gear's method and a relative tolerance of 1e-4. At the default of 1e-3 the n2, n3 loop of the rsc cells stopped the run with a timestep too small where a slow input flips it (the VDDL ramp at slow 125 C and the static steps at fast -40 C).

The limits are stated in the ``[sequencing]`` table of ``rules/library.toml`` with their reasons. ``settle_us`` bounds the later settling of the two power-ups, ``peak_over_switching`` the largest peak of any sequence over the switching peak, ``static_ua`` the largest static current at any input level, and ``back_ua`` the peak current back into VDD at power-down. ``tests/test_sequencing.py`` holds the committed table to them for every shifter and corner.

Results
~~~~~~~

From ``make sequencing`` (``doc/reports/sequencing.txt``), on the extracted netlists. Each figure is the worst of the four corners, with the corner where it occurs.

==========  ========================  ========================  ========================  =========================
cell        latest settling after     largest peak over the     largest static current    peak current back into
            VDD at 90% (us)           switching peak            (uA)                      VDD at power-down (nA)
==========  ========================  ========================  ========================  =========================
ls_rsc_x1   0.00007, slow 125 C       0.59, static,             34.1 at 0.536 V,          66.9, slow 125 C
                                      fast -40 C                fast -40 C (missed)
ls_rsc_x4   0.00006, slow 125 C       0.51, vddl_ramp,          44.2 at 0.535 V,          72.2, slow 125 C
                                      fast -40 C                fast -40 C (missed)
ls_bm_x1    5.10, slow -40 C          0.23, static,             13.5 at 0.447 V falling,  18.4, fast -40 C
            (missed)                  fast -40 C                fast -40 C (missed)
==========  ========================  ========================  ========================  =========================

The largest peak of each sequence and the corner where it occurs are these, in uA. The switching peak of the bench is the last column.

==========  ==================  ==================  ==================  ==================  ===================  ==================
cell        power_up            power_up_floating   vddl_ramp           static              power_down           switching
==========  ==================  ==================  ==================  ==================  ===================  ==================
ls_rsc_x1   10.2, slow -40 C    23.6, fast -40 C    253, fast -40 C     254, fast -40 C     0.067, slow 125 C    430, fast -40 C
ls_rsc_x4   34.2, slow -40 C    36.8, slow -40 C    704, fast -40 C     701, fast -40 C     0.072, slow 125 C    1385, fast -40 C
ls_bm_x1    2.62, fast -40 C    1.69, typ 27 C      1.24, slow -40 C    80.1, fast -40 C    0.018, fast -40 C    351, fast -40 C
==========  ==================  ==================  ==================  ==================  ===================  ==================

Ten results are over their limits, and the tests hold them as expected failures.

==========  ================  ================  ==============================================
cell        corner            limit             result
==========  ================  ================  ==============================================
ls_rsc_x1   typ_1p20V_27C     static_ua         18.63 uA at A = 0.518 V, rising branch
ls_rsc_x1   slow_1p08V_m40C   static_ua         11.70 uA at A = 0.597 V, rising branch
ls_rsc_x1   fast_1p32V_m40C   static_ua         34.06 uA at A = 0.536 V, rising branch
ls_rsc_x4   typ_1p20V_27C     static_ua         21.48 uA at A = 0.516 V, rising branch
ls_rsc_x4   slow_1p08V_125C   static_ua         10.41 uA at A = 0.469 V, rising branch
ls_rsc_x4   slow_1p08V_m40C   static_ua         11.75 uA at A = 0.596 V, rising branch
ls_rsc_x4   fast_1p32V_m40C   static_ua         44.23 uA at A = 0.535 V, rising branch
ls_bm_x1    typ_1p20V_27C     static_ua         10.19 uA at A = 0.418 V, rising branch
ls_bm_x1    fast_1p32V_m40C   static_ua         13.54 uA at A = 0.447 V, falling branch
ls_bm_x1    slow_1p08V_m40C   settle_us         Y settles at VSS 5.10 us after VDD reaches 90%
==========  ================  ================  ==============================================

.. figure:: images/seq_power_up.png

   power_up at typ_1p20V_27C from ``make sequencing``. The rsc cells follow VDD up with Y high. ls_bm_x1 settles with Y low.

The rsc cells come up with Y at VDD, the right value for a low input, and follow VDD within 0.1 ns of its 90% point at every corner. ls_bm_x1 comes up with Y at VSS at every corner, the value of a high input. With VDDL at 0 V both halves of its latch are pulled up, l through MP1 and r through MP5, and the output inverter is left with r about a threshold below VDD. At slow -40 C Y creeps down from 0.48 V and reaches 10% of VDD only 5.10 us after VDD reaches 90%, while the shifter draws about 1 uA. Its settled current at the end of the 11 us window is 101 nA there and 45 to 80 nA at the other corners, and still falling, against under 2 nA for the rsc cells.

.. figure:: images/seq_power_up_floating.png

   power_up_floating at typ_1p20V_27C. A floating input of each shifter is lifted by the cell's own coupling while VDD rises and then decays through its 1 Gohm.

A floating input is lifted to 0.45 to 0.53 V in the rsc cells and 0.34 to 0.44 V in ls_bm_x1 by the end of the VDD ramp, and decays to 0.07 to 0.16 V by the end of the window. Every shifter still settles at the same rail as with A at 0 V, ls_bm_x1 at slow -40 C within 1.02 us. With A at its highest the rsc cells draw up to 25 uA, at fast -40 C. ls_rsc_x4 draws 37 uA at slow -40 C while VDD is still ramping, as it does with A at 0 V.

.. figure:: images/seq_vddl_ramp.png

   vddl_ramp at typ_1p20V_27C. VDDL and A ramp up and down together after VDD is up.

As VDDL and A ramp up, the rsc cells follow A once it passes 0.47 to 0.60 V (the slowest, 0.83 us after the ramp starts, at slow -40 C) and return high once it falls below 0.31 to 0.40 V. ls_bm_x1 keeps the Y low that it settled to with VDDL off, which is right for the high input, but it never returns high as VDDL and A fall, because its input inverter loses its supply with them. Y of ls_bm_x1 is therefore undefined whenever VDDL is off. The largest peak, 0.59 times the switching peak of ls_rsc_x1 at fast -40 C, comes where the rsc cells switch on the slowly falling input.

None of the four corners of the specification puts the fast process at a high temperature, which can occur in use. At the fast process and 125 C, ls_rsc_x1, ls_rsc_x4 and each bit of ls_bank8 oscillate while A rests near their switching level, because MN1 then conducts and n2, n3, n4 and MN0 form a loop of three inversions. In vddl_ramp there, Y toggles many times on the way up and on the way down, so logic in the 1.2 V domain must not act on Y while the core's supply ramps.

.. figure:: images/seq_static.png

   Static current against the input level at typ_1p20V_27C. The circles are the 10 mV staircase, the larger of the two visits of each level, and the triangles the 1 mV steps of the rising and falling branches.

The static current of the rsc cells peaks on the rising branch just below their flip, where MN1 pulls n2 down against MP1 and the keeper. The peak is narrow. At typ 27 C ls_rsc_x1 draws 15.9 uA at 0.51 V on the staircase and 18.6 uA at 0.518 V, 1 mV before its flip, and the 50 mV sweep that came before this one reported 14.0 uA at 0.50 V. ls_rsc_x1 peaks at 34.1 uA and ls_rsc_x4 at 44.2 uA at fast -40 C. Both rsc cells are also over the limit at slow -40 C (11.7 uA at 0.597 and 0.596 V), and ls_rsc_x4 at slow 125 C (10.41 uA). Only ls_rsc_x1 at slow 125 C stays under it, at 9.20 uA. The falling branch of the rsc cells peaks at 0.47 to 19.1 uA, 0.13 to 0.30 V below the rising peak, because the n2, n3 loop holds the state with A high until A has fallen that far. ls_bm_x1 draws its peak from VDD, not from VDDL, by the latch just before it flips, 10.19 uA at 0.418 V at typ 27 C on the rising branch and 13.5 uA at 0.447 V at fast -40 C on the falling one.

Two tests check these figures by a second method, both at typ_1p20V_27C only. ``test_static_currents_against_operating_points`` runs a 50 mV staircase and compares the largest level of ls_rsc_x1 and of ls_bm_x1 with an operating point set to the same state at the same level, within 10%. ``test_fine_peak_of_the_rising_branch_against_a_dc_sweep`` sweeps A of ls_rsc_x1 in 1 mV steps in a DC sweep that follows the branch of the state with A low, and holds the fine steps to its flip and its peak (18.62 uA at 0.518 V in both) within 5% and 2 mV. The other cells and corners are not checked by a second method. At slow -40 C the shifters flip slowly near their trip points, and some levels there still moved in the second half of their 1 us hold. The report marks these levels and counts them for each shifter and corner. The peaks of ls_bm_x1 at both slow corners are marked, 7.16 uA at slow 125 C with Y between the rails at the end of its hold and 0.948 uA at slow -40 C, still moving as well, and both lie under the limit.

.. figure:: images/seq_power_down.png

   power_down at typ_1p20V_27C, the first 10 us of the window. n1 of the rsc cells is left above VDD, and the current back into VDD flows mostly during the ramp.

At power-down the current back into VDD is at most 72 nA (ls_rsc_x4 at slow 125 C). It flows mostly during the ramp, and after VDD reaches 0 V it falls to a few nA within a microsecond. Over the 200 us window 48 to 73 fC flow back from the rsc cells and 14 to 18 fC from ls_bm_x1. n1 of the rsc cells stands up to 0.69 V above VDD at slow -40 C (0.40 V at slow 125 C). It stays above VDD for 9.3 us at slow 125 C and 170 us at typ 27 C, and at slow -40 C and fast -40 C it is still 0.56 and 0.46 V above VDD at the end of the window.
