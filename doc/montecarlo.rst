Monte Carlo study
=================

The study runs the shifter bench, ``benches/shifter.sp``, many times on the netlists that ``signoff extract`` writes, each time with the kit's mismatch or statistical device models drawn from its own seed. It tells you how wide the spread of each shifter's figures is, how many samples fail to switch, and which derate covers the spread when you time a block. The specification's own mismatch rows, 30 samples at typ_1p20V_27C and slow_1p08V_m40C, are judged by ``signoff run`` (doc/shifters.rst, Under mismatch). The study goes further and is not part of CI.

Running it
----------

::

    make montecarlo               # every set with its stated samples
    make montecarlo SAMPLES=20    # every set with 20 samples
    make montecarlo JOBS=3        # three ngspice runs at a time

``make montecarlo`` extracts the drawn cells, runs ``python -m gatespacing.montecarlo`` and copies its report to ``doc/reports/montecarlo.txt``. It also writes the histograms into ``doc/images/`` and the block's derates into ``block/derates.tcl``. Commit all three. Each ngspice run uses one thread and has its own folder under ``build/montecarlo/SET/``, the runs of a set share a pool of one worker for each core (or JOBS workers), and the samples of a set are also written to ``build/montecarlo/SET.csv``. The study prints each run with its CPU time and the CPU time of all its own runs at the end. That figure leaves out the extraction and the signoff sim of the second check. The last full ``make montecarlo``, whose report is the committed ``doc/reports/montecarlo.txt``, took 97.5 CPU-minutes by that count. Its wall time was not recorded.

Each set first runs its nominal point, with the corner's own models and no draw. A set in which no shifter switches at the nominal point stops there, with a message, and its samples are not run. The command exits 1 when the second check below disagrees. It exits 2 when a run fails (an ngspice error, a log without the bench's figures, or a shifter that switched but lacks one of its figures), when a setting in ``[montecarlo]`` is missing or garbled, and when the second check cannot be made (a failed signoff sim, a sample run without its log or its figure, or a spread whose mean or sigma is not above 0).

Sets
----

The sets are stated in ``[montecarlo]`` of ``rules/library.toml``. Sample N of every set uses the seed N (``.option seed=N``).

=========  ==================================  ==============================================  =======
set        models                              condition                                       samples
=========  ==================================  ==============================================  =======
typical    mismatch (``mos_tt_mismatch``)      the bench at 27 C, VDD 1.2 V, VDDL 0.8 V,       100
                                               100 MHz, 20 fF (80 fF on ls_rsc_x4)
cold       mismatch (``mos_ss_mismatch``,      the bench at -40 C, VDD 1.08 V, VDDL 0.72 V     200
           res and cap wcs)
global     statistical (``mos_tt_stat``)       the bench at 27 C, as the typical set           100
paper      mismatch (``mos_tt_mismatch``)      27 C, VDD 1.2 V, input 0.7 V at 500 MHz, 20 fF  500
=========  ==================================  ==============================================  =======

The paper set departs from the paper. "Single supply CMOS up level shifter", Section IV, converts 0.7 V to 1.0 V at 500 MHz, but at VDD 1.0 V the extracted rsc cells do not switch at all, because n1 recovers to only 0.58 to 0.61 V in the 1 ns half period. The set therefore runs at the VDD of the paper's Section III, 1.2 V. It runs only the input level of 0.7 V and reports the delay, the energy and their product.

A shifter counts as switching in a sample when the bench measures its delay at the set's input level, which needs both output edges within their half periods. A sample in which it does not switch is a failure, and it never enters the statistics as a value. For each figure the report gives the nominal value, the mean, the sample standard deviation and the least and greatest value over the samples that switch, and for each shifter the count of failures with a one-sided 95% upper bound on the failure rate. With no failure the bound is 3/n. With failures it is the Clopper-Pearson bound.

Results
-------

From the last ``make montecarlo`` (``doc/reports/montecarlo.txt``):

==========  ========  ===============  ===============  ===============  ============
cell        set       delay mean (ps)  delay sigma      vin_min mean     failures
                                       (ps)             and sigma (V)
==========  ========  ===============  ===============  ===============  ============
ls_rsc_x1   typical   399.3            10.42            0.535, 0.0085    0 of 100
ls_rsc_x1   cold      1026             59.45            0.606, 0.0090    0 of 200
ls_rsc_x1   global    404.6            35.91            0.534, 0.035     0 of 100
ls_rsc_x4   typical   360.5            6.553            0.532, 0.0090    0 of 100
ls_rsc_x4   cold      1114             58.84            0.605, 0.0089    0 of 200
ls_rsc_x4   global    364.7            39.26            0.532, 0.035     0 of 100
ls_bm_x1    typical   615.6            31.14            0.524, 0.0064    0 of 100
ls_bm_x1    cold      1748             150.1            0.634, 0.0085    0 of 200
ls_bm_x1    global    626.5            91.36            0.528, 0.025     0 of 100
==========  ========  ===============  ===============  ===============  ============

No sample of the typical, cold or global set failed to switch, so the one-sided 95% upper bound on each failure rate is 3/n, 0.03 for 100 samples and 0.015 for 200. The greatest cold delay of ls_bm_x1 was 2359 ps and that of ls_rsc_x1 1232 ps, against the cold rows' 4000 and 2000 ps. The global set spreads the delay about three times as widely as the mismatch alone, and the lowest input level four times, with ls_rsc_x1 switching only at 0.67 V in its worst sample.

.. figure:: images/mc_cold_delay_ps.png

   Delay of the three shifters in the cold set. The histograms of every set and figure are ``doc/images/mc_SET_FIGURE.png``.

.. figure:: images/mc_global_vin_min_v.png

   Lowest input level in the global set.

The paper's comparison
~~~~~~~~~~~~~~~~~~~~~~

The paper reports a 500-point Monte Carlo of rsc-ls with a delay-energy product of 184.2e-24 J s mean and 64.3e-24 J s sigma in its text, and 174.56e-24 J s and 1.64e-24 J s in its Fig. 7. The two do not agree with each other, so both are given.

=========================  ===================  ===================  ============
source                     mean (J s)           sigma (J s)          failures
=========================  ===================  ===================  ============
paper, text                184.2e-24            64.3e-24
paper, Fig. 7              174.56e-24           1.64e-24
ls_rsc_x1, paper set       34.90e-24            1.008e-24            0 of 500
ls_rsc_x4, paper set       95.27e-24            4.148e-24            0 of 500
ls_bm_x1, paper set        57.04e-24            0.463e-24            482 of 500
=========================  ===================  ===================  ============

ls_rsc_x1 has about a fifth of the paper's mean product, with a delay of 434 ps and an energy of 80.4 fJ at 20 fF. Its sigma is below both of the paper's figures. ls_bm_x1 does not switch at its nominal point in the 1 ns half period, and only 18 of its 500 samples do. Its statistics are over those 18 and describe only the fastest of its samples.

Derates for the block
---------------------

A library delay that holds only at the nominal point cannot time a block, and signoff's 5% on-chip variation is below the shifters' own spread in the cold. From the typical and cold sets the study therefore gives each shifter the late derate that covers mean plus three sigma of its delay, divided by its nominal delay, and writes it to ``block/derates.tcl``:

==========  ===============  ===============
cell        typ_1p20V_27C    slow_1p08V_m40C
==========  ===============  ===============
ls_rsc_x1   1.0747           1.1603
ls_rsc_x4   1.0557           1.1547
ls_bm_x1    1.1576           1.3027
==========  ===============  ===============

``block/timing.tcl`` applies each derate with ``set_timing_derate -late -cell_delay`` to the shifter's instances at its corner (doc/block.rst, Timing). The slow 125 C and fast corners get no derate, because the study has no set there. A derate is never below 1. The derate is the ratio at the bench's load, 20 fF on the x1 cells and 80 fF on ls_rsc_x4, and it is applied to the delay at the load the block gives.

Second check
------------

``make montecarlo`` compares the typical set with ``signoff sim signoff/gatespacing.toml shifter --samples 30 --corner typ_1p20V_27C`` on the same netlists. The sim is given ``--out build/montecarlo/signoff_sim``, which signoff empties first, and the study reads ls_rsc_x1's delay from the run log of each of its 30 samples in ``build/montecarlo/signoff_sim/spec/shifter/``. The mean of the typical set must lie within 5% of signoff's and its sigma within 40%, as stated in ``[montecarlo]``, which a factor of two or a swapped edge would break. This check runs in ``make montecarlo`` only, not in CI, because the typical set alone took 14.5 CPU-minutes in the last full ``make montecarlo`` (``doc/reports/montecarlo.txt``). The global set is not compared with signoff, because its sigma is about three times the mismatch sigma.

The second check in the committed ``doc/reports/montecarlo.txt`` was not made against the sim that its run started. The study then read its samples from ``build/signoff/gatespacing/spec/shifter/``, the folder of an earlier ``signoff run``, while the sim writes its own under ``build/signoff/gatespacing.sim.shifter/`` unless given ``--out``. The report's signoff figures, a mean of 398.9 ps and a sigma of 11.63 ps, are therefore those of that ``signoff run``'s 30 mismatch samples at typ_1p20V_27C, and the report does not record which netlists that run used. Against them the typical set gave a mean of 399.3 ps (0.1%) and a sigma of 10.42 ps (10.4%). On a tree without an earlier ``signoff run`` that code found no sample runs there, so ``make montecarlo`` stopped with exit 2.

The corrected check has been run once, in ``make montecarlo SAMPLES=8 JOBS=3`` on a build tree without ``build/signoff/``, and its report was not committed. Its own signoff sim gave 398.9 ps and 11.63 ps over the 30 samples, the same figures to the digits printed as in the committed report. The committed report was therefore not regenerated, and the full study was not run again. The eight samples of that run's typical set gave a mean of 401.9 ps (0.8%) and a sigma of 11.95 ps (2.8%), and the command exited 0.

Tests
-----

``tests/test_montecarlo.py`` runs in CI. It holds the statistics to hand-computed samples of three unequal values in all six orders, the failure bound to 3/n and to a bound computed by hand with one failure, and the derate of one delay and the derates of the typical and cold sets, given in both orders, to hand calculations. A sample that does not switch must count as a failure and not a zero, a sample whose ngspice log holds an error or lacks a figure must fail the study, and a set whose nominal point does not switch (stand-in shifters that never trip) must stop before its samples. It holds the second check's comparison to its limits at and just past each, and to a factor of two. The second check must read the runs of its own sim in a tree that also holds those of an earlier ``signoff run``, and it must fail on a sample run without its log or its figure, on a count of runs one short or one over, on a spread with a sigma of 0 and on garbled settings, such as a paper product that is not a mean and a sigma above 0. The command's exit codes 0, 1 and 2 are held at the limits of the second check, with stand-ins for the runs and the sim. One test judges committed files and not a fresh run. It recomputes ls_rsc_x1's cold derate from the committed report and compares it with the committed ``block/derates.tcl``.
