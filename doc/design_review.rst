Design review
=============

The plan was reviewed before design work by reviewers who had only the statement of work and the plan, and who reported only faults they could show with a concrete case. The table keeps each finding, the fix taken and the test or run that covers it. Findings found later, while building, are kept in a table of their own at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - rsc-ls as first sized, at ss, 1.08 V, VDDL 0.72 V and 20 fF: the output rises in 1.72 ns at 125 C against a 1000 ps limit, and never rises at -40 C, because n2 stops near VDD less D0's threshold, below the trip point of the n2 to n3 inverter. The CI corners alone would hide the cold failure.
     - high
     - NMOS-heavy n2 to n3 inverter and a sizing study that starts at ss, 1.08 V, -40 C. The study widened D0 to 20 um, narrowed MP1 to 1 um, doubled MN0 and lengthened the keeper MP0 to 0.3 um. The locked specification holds both shifters at -40 C.
     - ``make study`` (``doc/reports/shifter_study.txt``): the first sizing does not switch at slow -40 C, and the chosen one (D0 20 um, MP1 1 um, MN0 2 um, MP0 0.3 um long) rises in 904 ps there. The rows rsc_delay, rsc_delay_cold and rsc_vin_min_cold were met on the schematics, and ``make corners`` runs slow -40 C. The first drawing missed rsc_delay_cold on its extracted netlist (3759 ps after the DC state with A high, against 904 ps on the schematic). The sizing after layout (doc/shifters.rst), with D0 at 12 um and the reservoir MR on n1, rises in 1038 ps there, and ``signoff run`` meets rsc_delay, rsc_delay_cold and rsc_vin_min_cold on the extracted netlists
   * - 2
     - A contact-pitch check that grows each contact by half the pitch passes every 0.505 um case; one that grows contacts only along the ring flags every legal ring.
     - high
     - Grow each contact by half the pitch less half the contact size along its side and test coverage of the ring's centre line. Cases at 0.500 and 0.505 um on every side, at 0.60 um and with a contact next to each corner.
     - guard-ring deck cases in ``tests/test_guard_ring.py``: 0.500 and 0.505 um on every side of a ptap1 and an ntap1 ring, one side at 0.60 um, and each corner without its contact, with its neighbours 0.250 and 0.255 um from it
   * - 3
     - ls_bm_x1 cannot keep a VDDL island 3.00 um from a full-width VDD band in a 7.56 um slice, and the island's pSD would break the fixed pSD edges.
     - high
     - The band may be cut around an island on another supply. The island, its spacing, its highest top and lowest bottom are the one exception written into ``rules/library.toml``; otherwise the height grows to 9.24 um.
     - ``tests/test_template.py`` refuses an island top that comes within the spacing of the flipped band. Slice QA deck cases in ``tests/test_slice_qa.py``: ``island_as_stated`` passes ls_bm_x1 as drawn, ``island_below``, ``island_above``, ``island_gap_wide`` and ``island_gap_narrow`` flag an island or gap 5 nm off the stated exception, and ``psd_edge_moved`` and ``psd_row_moved`` flag a pSD edge 5 nm off the ring it follows
   * - 4
     - Every level shifter was to get a VDDL pg_pin, but ls_rsc_x1 and ls_rsc_x4 have no VDDL port, so ``liberty`` fails on both.
     - medium
     - Only ls_bm_x1 has a VDDL pg_pin. The rsc cells give their input level with ``input_signal_level`` against a VDDL entry of the ``voltage_map``.
     - ``make liberty`` writes no VDDL pg_pin for ls_rsc_x1 and ls_rsc_x4, and gives their input A ``input_signal_level : VDDL``. The characteriser reads each Liberty file back and holds every cell's pins and pg_pins to its ``.subckt`` line (``test_liberty_pins_equal_subckt_ports`` and ``test_cell_whose_pins_differ_fails`` in ``tests/test_characterise.py``), and ``signoff run`` passes ``liberty`` on both rsc cells at both corners. ls_bm_x1 gets its VDDL pg_pin when it is drawn and characterised
   * - 5
     - ls_bank8 was a sign-off cell with no LEF, Liberty or Verilog, and without ``levels`` its logic check would drive A at full VDD.
     - medium
     - ``make bank`` writes a CLASS BLOCK LEF, the bank is characterised with bus pins and one arc per bit, and carries ``levels`` on A[7:0].
     - ``signoff run`` passes ``drc``, ``lvs``, ``lef``, ``logic``, ``liberty``, ``arcs`` and ``rebuilt`` on ls_bank8. ``test_bank_whose_pins_differ_fails`` and ``test_bank_bit_against_its_own_simulation`` in ``tests/test_characterise.py`` hold its Liberty pins to its ``.subckt`` line and one bit's table to a run of that bit alone
   * - 6
     - A bare ``op`` lands on a false state: at ss, 150 C, A high, rsc-ls gave 15,909 nA against 7.5 nA after a settled transient.
     - medium
     - Static current is read after a transient settled for 2 us following a real edge, and a run whose output is off its rail is rejected. The second check is an ``op`` with ``.nodeset`` to the expected state.
     - ``test_static_against_operating_points`` in ``tests/test_shifter_checks.py`` holds each static figure within 10% of an ``op`` set by ``.nodeset`` to each input state. ``test_high_level_just_past_the_limit`` in ``tests/test_shifter_bench.py`` shows a shifter whose output misses its rail printing no static figure
   * - 7
     - The locked bench entry could take neither ``may_fail`` nor ``post``, and at tt every sweep step below about 0.62 V has a failing measure, which voids the corner.
     - medium
     - The bench entry is the project's own. Switching is judged from windowed maximum, minimum and average values, and ratios are printed only from finite figures.
     - The ``[[bench]]`` entry is in ``signoff/gatespacing.toml``, and ``signoff run`` judges every binding row on the schematics at both corners and at -40 C with no voided run. The stand-in tests in ``tests/test_shifter_bench.py`` sweep shifters that never switch, and the runner refuses any log with an ngspice error
   * - 8
     - CI does not fit on a 2-core machine: characterisation, one KLayout run per case, a 76-step sweep and ``signoff run`` together pass 60 minutes.
     - high
     - Budget in CPU-minutes, ``make -j$(nproc) test`` with a time-out on each stage, a coarse then fine sweep that stops once all three shifters switch (finding 19), and one deck run over one GDS of all cases.
     - stage times printed by .ci/run. The first landing's ``signoff run`` on gr_inv_x1 and gr_tap took 16 s wall on 8 cores. With the shifter bench on the schematics its ``spec`` check took 17 s wall (four bench runs of 9 to 16 CPU-seconds each), and a whole CI run took 86 s on 8 cores
   * - 9
     - Growing the height by one Metal1 track moves VDDL off its track or breaks flip symmetry (7.98 um puts it half a track off).
     - medium
     - The height grows only in steps of two Metal1 tracks, with VDDL at half the height.
     - ``tests/test_template.py`` refuses a 7.98 um height and a one-track step and accepts 8.40 um. Slice QA deck cases in ``tests/test_slice_qa.py``: ``slice_taller`` flags a slice 5 nm taller, ``vddl_off_track`` a VDDL track 5 nm off its place, and ``rows_flipped`` and ``rows_flipped_off_row`` pass rows in every flip and flag a flipped row 5 nm off its row
   * - 10
     - The string-cut and ring-gap faults patch the generator, but signoff copies the existing build, so with no ``build`` key nothing changes, and a full build for each fault costs about 9 minutes.
     - medium
     - string_cut redraws ls_rsc_x1 alone in its ``build``; ring_gap's ``command`` redraws one cell and runs the guard-ring deck on it.
     - the ``[[fault]]`` entries ring_gap and string_cut, run by signoff ``faults`` on every run. string_cut's ``build`` redraws ls_rsc_x1 alone, and its patch cuts the diffusion between MN6 and MN7, which ``lvs`` catches. The three faults of a whole ``signoff run`` took 13 s wall on 8 cores

Second review
-------------

These cases were found later by reading the plan and the specification. Each row names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - ls_rsc_x4 has its own sizing but is simulated only at 27 C and 125 C. A trip point of 0.60 V at -40 C would leave Y low after A falls, and no row would notice.
     - high
     - ls_rsc_x4 joins the shifter bench and ``make corners`` and is held to the input-level and delay limits of ls_rsc_x1, at -40 C too.
     - ls_rsc_x4 runs in the shifter bench, ``make corners`` and ``make study``. The project's rows rsc4_vin_min, rsc4_delay, rsc4_vin_min_cold and rsc4_delay_cold in ``signoff/gatespacing.toml`` hold it to the bounds of ls_rsc_x1 and are met on the schematics. After the sizing after layout, ``signoff run`` meets all four on its extracted netlist (rsc4_delay_cold 1117 ps, against 2301 ps for the first drawing). The study's variant x4_small_inverter shows the x1 inverter 150 ps slower at 125 C
   * - 12
     - The 100 MHz input keeps n1 charged. After a long high input n1 sags, charge sharing with n2 falls short of the trip point, and Y sticks low while the cold vin_min row passes.
     - high
     - vin_min_v and delay_ps also take the falling edge after A has stayed high until n1 settles, and report the worse result.
     - Every bench run starts from the DC state with A high, and the delay is the worst of that edge and the cycle's. ``test_worse_of_dc_edge_and_cycle_in_both_orders`` in ``tests/test_shifter_bench.py``. At slow -40 C, ``make corners`` gives ls_rsc_x1 477 ps from the DC state against 230 ps in the cycle on its schematic, and 1038 against 337 ps on its extracted netlist
   * - 13
     - Rings of abutted slices merge into one wall whose centre line lies on the slice edge. A legal wall is flagged, and a thinned or missing side is hidden by the neighbour.
     - high
     - The guard-ring deck judges each cell below the top alone before it judges the top flat, and measures width and pitch from each hole, so a wall of two abutted rings is judged as the two rings it is.
     - guard-ring deck cases in ``tests/test_guard_ring.py``: abutted pairs of slices (legal, a side thinned to 0.20 um, a side left out) for ptap1 and ntap1, with the findings in the faulty slice's own cell
   * - 14
     - Two ls_bm_x1 islands facing across a shared VSS rail are 0.62 um apart and on one VDDL net, joined only on Metal4 and Metal5. A deck that traces only to Metal3 sees two nets and flags a legal layout.
     - medium
     - The domain deck traces well supplies through Metal4, Metal5 and their vias, with a legal case of two facing islands joined only there.
     - domain and spacing deck cases in ``tests/test_domain_spacing.py``: ``islands_joined_metal45``, two VDDL islands 0.62 um apart whose upper one reaches the label only through Metal4 and Metal5, legal, and ``islands_metal5_cut``, the same with the strap cut, flagged
   * - 15
     - The vin_min_v sweep lowers A but leaves the VDDL of ls_bm_x1 at the corner value, so MP2 drives ab harder than a real low-voltage domain would, and bm-ls appears to switch where it does not.
     - medium
     - In the sweep, VDDL of ls_bm_x1 equals the input high level at every step. The other figures keep the corner's VDDL.
     - ``test_bm_vddl_follows_the_input_level`` in ``tests/test_shifter_bench.py``: a stand-in that works only once its VDDL passes 0.595 V reports 0.60 V, where a VDDL held at the corner would give 0.45 V

Review of the changes
---------------------

The fixes of the second review were reviewed once more against the requirements and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - signoff's abutment rows stack ls_bm_x1 with its mirror across the shared VSS rail. An island 0.31 um above the VSS edge sits 0.62 um from its mirror, two nets to the kit's DRC, so NW.b1 fails, and a domain deck keyed on nets would flag the pair against its own spacing.
     - high
     - The island's bottom lies at least half of NW.b1 above the VSS edge, and the domain deck names a supply by its label, so unstrapped VDDL islands are one supply.
     - The island of ls_bm_x1 lies from 0.90 to 3.39 um (``[island] well``). ``signoff run`` passes ``abutment`` and ``drc`` on ls_bm_x1, whose rows stack the cell with its mirror across the shared VSS rail, and ``test_island_keeps_its_stated_place`` in ``tests/test_generator.py`` holds the island to the template. The domain and spacing deck's case ``bm_rows_mirrored`` in ``tests/test_domain_spacing.py``, two rows of ls_bm_x1 mirrored across VSS with their VDDL tracks not strapped, passes
   * - 17
     - A 2 us high input does not settle n1 at ss, 1.08 V, -40 C, so a delay taken after it is 1 ns short of the one after a long high input.
     - high
     - The long-high edge starts from the DC state with A high, with ``.nodeset`` on the inner nodes, and a run whose output does not start on its rail is rejected.
     - ``test_n1_at_the_cold_edge_is_the_operating_point`` in ``tests/test_shifter_checks.py`` holds n1 at the edge within 10 mV of the operating point at slow -40 C. ``test_low_level_just_past_the_limit`` in ``tests/test_shifter_bench.py`` shows an output that starts 10.5% of VDD above VSS rejected
   * - 18
     - A legal ring 0.60 um wide with its contacts on its own centre line is flagged, because its contacts never reach the centre line of the band of the stated width.
     - medium
     - Each contact is stretched across its side to the band's centre line, clipped to the ring's tap, before it is grown along the side.
     - guard-ring deck cases ``ptap_wide_legal``, ``ptap_wide_past``, ``ntap_wide_legal`` and ``ntap_wide_past`` in ``tests/test_guard_ring.py``
   * - 19
     - The sweep stopped once two shifters had switched, so the third's lowest input level was never found and its row failed for want of a value.
     - medium
     - The sweep stops only when all three shifters have switched, each refined inside its own bracket.
     - ``test_three_shifters_switch_in_different_steps`` in ``tests/test_shifter_bench.py``, in both orders. The bench prints every ``rsc4_`` figure, and the project's rows hold them

Review of the next builds
-------------------------

After the guard-ring deck, the shifter study and the rsc layouts had landed, the plan for ls_bm_x1, the re-sizing of the rsc cells, the kit's level shifter, ls_bank8 and the routed block was reviewed with the landed project. Short ngspice runs on the extracted ls_rsc_x1 and on the kit's sg13g2_LevelUpInv backed findings 20 and 22.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - ls_bank8 characterised arc by arc on its flat extracted netlist costs about 230 CPU-minutes at both corners, more than the whole CI budget.
     - high
     - The bank runs all eight bits in one transient, each at its own slew and load, with leakage for the all-low and all-high states.
     - The bank's bits all switch in one transient for each grid point and edge, 50 transients a corner. They switch at one slew and load rather than each at its own, because the bits share VDD, so only a shared point lets each bit's energy be read as its share of the whole. The characterise stage of ``.ci/run`` prints the wall and CPU time, and doc/characterisation.rst states it
   * - 21
     - The slice QA deck accepts exactly the stated exception, and the template held only the island's supply, spacing and vertical limits, so the deck would flag the gap's edges, the cut rings and the moved pSD of a legal ls_bm_x1.
     - high
     - The whole exception is written into ``[island]`` of ``rules/library.toml`` as boxes relative to the island's left edge (``well``, ``ring``, ``implant``, ``band_end``, ``ptap_end``, ``ptap_start``, ``slice_end``), and the generator draws ls_bm_x1 from them.
     - slice QA deck cases in ``tests/test_slice_qa.py``: ``island_as_stated`` (legal), ``island_below`` and ``island_above`` (the island 5 nm past its stated bottom and top), ``island_gap_wide`` and ``island_gap_narrow`` (the band ending 5 nm before and after its stated end), and ``nwell_gap`` (a gap in a slice without an island). ``test_cell_passes_the_slice_qa_deck`` in ``tests/test_generator.py`` runs the deck on the built ls_bm_x1
   * - 22
     - The kit's sg13g2_LevelUpInv needs the thick-oxide models, which the shifter bench does not load, and at the slow corner's VDDL it does not switch within the half period, so it would trip the cold-failure exit of ``make corners``.
     - high
     - The kit cell runs in its own deck (``benches/kit_levelshifter.sp``) with cornerMOShv.lib, outside the sweep's stop rule and the cold-failure exit, and its table says "no switching" where that is the result.
     - ``make corners`` (``doc/reports/kit_levelshifter.txt``) and ``tests/test_kitshifter.py``: a missing thick-oxide library, a garbled and a doubled figure each exit 2, and a run that does not switch is reported as "no switching"
   * - 23
     - signoff's rsc_area reads the bounding box of every layer, which holds the slice to at most 37 sites, while the re-sizing aimed at up to 41.
     - low
     - The re-sizing aims for 37 sites. If it cannot, the row keeps its 'tool:' reason with both values.
     - The sizing after layout brings ls_rsc_x1 to 34 sites (16.32 um), whose bounding box of 137.09 um2 meets rsc_area in ``signoff run``. ``test_rsc_area_row_on_the_slice_outline`` in ``tests/test_generator.py`` holds the outline to the row as well
   * - 24
     - signoff looks ``levels`` up by exact pin name, so a key "A" or "A[7:0]" on ls_bank8 fails ``logic`` as "no port".
     - low
     - One key for each bit, A[0] to A[7].
     - ``levels`` of ls_bank8 in ``signoff/gatespacing.toml`` has one key for each bit, and signoff ``logic`` passes on the bank
   * - 25
     - The kit cell's 95.19 um2 is a bounding box and was set against ls_rsc_x1's outline of 145.15 um2.
     - low
     - Both are compared bounding box to bounding box (95.19 against 160.59 um2).
     - ``doc/reports/kit_levelshifter.txt`` (``make corners``) and the comparison table of ``doc/shifters.rst``

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - The plan's gr_fill holds rails, NWell and pSD only, and ls_bm_x1 had no Activ along its VSS edge under the island. In rows that share a rail with a flipped row, signoff's abutment check found the ring corners of the two rows meeting exactly on the site grid (Act.a, Act.b and pSD.a in the kit's DRC).
     - medium
     - gr_fill carries a strip of tap along each rail, flush with the neighbours' ring sides, and a tie of ptap1 along the VSS edge of ls_bm_x1 joins its two ptap1 rings under the island.
     - signoff ``abutment`` on every row cell in every flip
   * - 27
     - The reservoir MR that the sizing after layout added to the rsc cells had two fingers 1.5 um long on either side of one n1 contact column, 0.42 um apart, under the stated gate spacing of 0.48 um. The strip primitive checked gate spacing only within a segment, so the generator drew it, and the domain and spacing deck flagged it in ls_rsc_x1, ls_rsc_x4, ls_bank8 and the block.
     - high
     - MR is 1.44 um long, which sets its fingers exactly 0.48 um apart (4% less capacitance, 9 ps more cold delay), and the strip primitive now refuses gates of neighbouring segments closer than the stated spacing.
     - ``test_gates_across_a_shared_column_keep_the_spacing`` in ``tests/test_strip.py`` (1.44 um drawn, 1.445 um refused), and ``test_drawn_cell_passes`` in ``tests/test_domain_spacing.py`` on every drawn cell

   * - 41
     - The static sweep of ``make sequencing`` stepped A in 50 mV, but the peak static current of a shifter sits in the last 10 to 20 mV before its output flips, on the rising branch. A second simulation on the extracted netlists found 18.6 uA at 0.518 V for ls_rsc_x1 at typ_1p20V_27C in a 1 mV DC sweep, where the sweep reported 13.97 uA at 0.50 V, and three more cell-corner pairs over the limit.
     - high
     - The sweep steps A in 10 mV up from the state with A low and back down, finds each branch's flip, and then steps each branch again in 1 mV through the 30 mV before its flip, from its own DC state. The report gives each branch's peak, its level and both flips.
     - ``test_fine_peak_of_the_rising_branch_against_a_dc_sweep`` (the fine steps against a 1 mV DC sweep of ls_rsc_x1 at typ_1p20V_27C) and the peak-finder tests in ``tests/test_sequencing.py``, and ``make sequencing`` (``doc/reports/sequencing.txt``)

Review of the second release
----------------------------

After release 0.1.0, the plan for the second release (two corners at -40 C, the mismatch rows and the Monte Carlo study, the antenna-aware guard-ring deck with gr_antenna, and the power sequencing of the shifters) was reviewed in the same way, with ngspice decks built from the project's bench on the extracted netlists and the kit's antenna deck on three diode sizes. A finding whose part is not built yet is covered by the row of ``signoff/pending`` that names that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - Every delay row held at slow -40 C, and the mismatch delay rows held at mean plus three sigma within the typical bounds there. In 30 samples at slow -40 C on the landed extraction, ls_rsc_x1 gives 1033 ± 50 ps (1184 ps at three sigma), ls_rsc_x4 1131 ± 54 ps (1295 ps) and ls_bm_x1 1766 ± 162 ps (2253 ps, and 3 samples over 2000 ps on their own), against 1000, 1000 and 2000 ps. No drawn variant of 37 sites or fewer got under 1038 ps nominal.
     - high
     - At -40 C the cold rows bound the delay (2000 and 4000 ps), also under mismatch (``rsc_delay_mc_cold``, ``bm_delay_mc_cold``), and the nominal delay rows are bounded at the other three corners. The 1000 ps goal at three sigma is the stretch row ``rsc_delay_mc_goal``.
     - signoff ``spec`` rows at the four corners and with ``samples = 30``
   * - 29
     - The study's paper set ran at VDD 1.0 V and 500 MHz, where the extracted rsc cells never switch, even at the nominal point, because n1 recovers to only 0.58 to 0.61 V in the 1 ns half period.
     - medium
     - The paper set runs at the VDD of the paper's Section III (1.2 V), named as a departure, and each set runs its nominal point first and stops before its samples if that does not switch.
     - ``test_a_set_whose_nominal_point_does_not_switch_stops_before_its_samples`` in ``tests/test_montecarlo.py``, and ``make montecarlo`` (``doc/reports/montecarlo.txt``), in which the rsc cells switch in all 500 samples of the paper set
   * - 30
     - No set of the study used mismatch at the typical corner's conditions, so it could not be compared with ``signoff sim --samples 30`` at typ. The global set's sigma is 2.9 times the mismatch sigma (34.6 against 11.8 ps), far outside the 40% tolerance.
     - medium
     - A typical set (mismatch, the bench's own typical conditions) is added and compared with signoff. The global set is reported on its own.
     - the second check of ``make montecarlo`` (mean 399.3 against 398.9 ps, sigma 10.42 against 11.63 ps) and ``test_second_check_limits`` in ``tests/test_montecarlo.py``
   * - 31
     - gr_antenna was to hold a P+ diode in VDD's NWell on its input. With A at 0.8 V from a powered core and VDD at 0 V, the kit's dpantenna conducts 23 nA at -40 C, 316 nA at 27 C and 1.2 uA at 125 C for each input.
     - medium
     - gr_antenna holds only an N+ diode (dantenna) in its own ptap1 ring.
     - ``test_no_p_diode_and_no_nwell_over_the_diode`` and ``test_schematic_holds_one_dantenna_of_the_drawn_size`` in ``tests/test_antenna_cell.py``, and signoff ``lvs`` on gr_antenna (one dantenna, no dpantenna)
   * - 32
     - The variant deck used the kit's Ant.g only as a counting threshold, so it said nothing on a ringed 0.155 um2 diode where the kit's antenna deck reports Ant.g, nor on a diode of the wrong type for its well (Ant.h, Ant.i).
     - medium
     - The variant applies Ant.g, Ant.h and Ant.i as the kit does, and its cases add a ringed diode of exactly 0.160 um2.
     - the cases of ``tests/cases/guard_ring_antenna.py`` (diodes of 0.165, 0.160 and 0.155 um2, and one of each wrong type for its well), judged by ``test_case`` and held to the kit's antenna deck by ``test_kit_deck_agrees`` in ``tests/test_guard_ring_antenna.py``
   * - 33
     - Power-down was held to "no node driven past its supply", but the reservoir MR leaves n1 of ls_rsc_x1 0.58 V above VDD at tt 27 C after a 1 us ramp in the review's own run, so every shifter fails that criterion by design. ``make sequencing`` gives 0.603 V there (``doc/reports/sequencing.txt``, power_down).
     - low
     - The power-down sequence bounds the current and charge that flow back into VDD and reports how long n1 stays above it.
     - ``make sequencing`` (``doc/reports/sequencing.txt``: at most 72 nA back into VDD against 1 uA) and ``test_committed_result_within_its_limit`` in ``tests/test_sequencing.py``
   * - 34
     - ``make montecarlo`` was costed at 90 CPU-minutes, but its runs take 6 to 24 CPU-seconds each, about 190 to 250 CPU-minutes in all.
     - low
     - The cost was stated as about 200 CPU-minutes, and ``SAMPLES=N`` runs fewer samples. The last full run of ``make montecarlo`` took 97.5 CPU-minutes (``doc/reports/montecarlo.txt``), because a sample took 8 to 17 CPU-seconds there rather than 18 to 24.
     - ``make montecarlo``, which prints its CPU time (``doc/reports/montecarlo.txt``)
   * - 35
     - OpenROAD's ``check_antennas`` and ``repair_antennas`` read the tech LEF's antenna rules, which differ from the kit's KLayout values, so the flow and the decks can disagree on a net.
     - low
     - The KLayout decks are the judge, and the block's report names any net on which the two disagree.
     - ``make block`` (``doc/reports/block_antenna.txt``: OpenROAD, the variant and the kit's deck find nothing on the block and agree on every net), and ``test_disagreeing_nets_in_both_directions`` in ``tests/test_block.py``


Review of the third release
---------------------------

After the second release landed, the plan for the third release (the static sweep, the decks on the kit's own layouts, the package split, the shifters through sequencing, gr_dfrbpq_x1 with the registered block, and ls_rsc_en_x1) was reviewed in the same way. The reviewer read how signoff compares rebuilt files and judges constraints, timed setup transients of the kit's sg13g2_dfrbpq_1 schematic, ran OpenROAD's clock-tree synthesis on eight kit flip-flops, read a Liberty of the enable shifter into OpenSTA and Yosys, and counted the shapes of the kit's SRAM macros with KLayout. The enable shifter was worked through by reading only. A row whose part is not built yet says so, and the build of that part names its test or run here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 36
     - The package split gave every report one header naming the command and the commit. signoff's ``rebuilt`` check compares ``doc/reports/kit_comparison.txt`` and the two stdcell reports word for word with their rebuilt copies, and a committed file cannot hold the hash of the commit that contains it, so ``rebuilt`` would fail on every landing.
     - high
     - The header names the command only, and the commit of a run goes to its log.
     - not built yet: the package split
   * - 37
     - Every constraint of gr_dfrbpq_x1 was the least value with a CLK-to-Q delay at most 10% over its long-setup value. Removal has no CLK-to-Q delay, because a late release must leave Q at 0 through the clock edge, and the RESET_B pulse width has no clock edge, so two of the nine constraints had no definition, and a bisection on Q's final value could settle where Q glitches past half the swing and recovers.
     - medium
     - Where Q must stand still, the bisection runs on its peak glitch (at most 10% of the swing). The RESET_B pulse is measured from RESET_B to Q. A characteriser test holds a removal case.
     - not built yet: gr_dfrbpq_x1
   * - 38
     - With 5 by 5 constraint tables the four corners need about 6,600 transients of about 1.2 CPU-seconds on the schematic, about 130 CPU-minutes, more than the whole CI budget, which would break the characterise stage's time-out.
     - medium
     - 3 by 3 constraint tables, each bisection started from its neighbour's result within 16 ps, and the stage's time-out and the CI budget set again from the measured stage.
     - not built yet: gr_dfrbpq_x1
   * - 39
     - The clock tree was to be built with gr_buf_x2 and gr_inv_x4. TritonCTS characterises a listed inverter as a non-inverting buffer (CTS-0049 with sg13g2_inv_4), so an inverter placed as a wire buffer would invert the clock below it. The eight-sink test tree used only buffers, so no inverted clock was shown.
     - low
     - Only gr_buf_x2 goes into the buffer list, and ``block/timing.tcl`` checks that no inverter lies on a clock path.
     - not built yet: the registered block
   * - 40
     - The decks on the kit's layouts were to keep their time per shape within 1.5 times from the smallest macro to the largest, without saying how shapes are counted. Flat shapes grow 45 times from the 64x64 macro to the 8192x32 one and the hierarchy's own shapes 1.18 times, so the target either cannot be met or cannot fail.
     - low
     - The ratio to the kit's DRC is the binding target on each layout, and the time per flat shape is reported beside it.
     - not built yet: the decks on the kit's own layouts in ``make scale``
