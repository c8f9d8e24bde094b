Releases
========

Release 0.1.0
-------------

Release 0.1.0 is commit ``421f936``. It holds use cases 1 to 4 of the statement of work, signed off at the two corners of the first specification.

===============  ==============================================================================================
part             held in 0.1.0
===============  ==============================================================================================
cells            gr_inv_x1, gr_inv_x4, gr_buf_x2, gr_nand2_x1, gr_nor2_x1, gr_tap, gr_fill, gr_end, ls_rsc_x1,
                 ls_rsc_x4, ls_bm_x1, and the bank ls_bank8
block            shift_block, placed and routed by OpenROAD with every row cell
decks            the guard-ring deck, the domain and spacing deck and the slice QA deck, with their cases
views            LEF, Liberty and Verilog of every cell, committed in ``lef/``, ``lib/`` and ``cells/``
corners          typ_1p20V_27C (tt, 1.20 V, 27 C) and slow_1p08V_125C (ss, 1.08 V, 125 C), with the
                 shifters also held at -40 C by the cold rows
faults           ``ring_gap``, ``string_cut`` and ``port_swap``
===============  ==============================================================================================

The release verdict was reproduced in a scratch folder outside the project: a clean clone of ``421f936`` beside a ``shared/lock/signoff/`` made of that commit's own ``signoff/gatespacing.limits.toml`` and ``signoff/pending``, which were the lock then. The views and the block were built with ``make cells liberty`` and the kit reports, the kit comparison and ``make block``, and the release run was::

    signoff run signoff/gatespacing.toml --release

Its last line was::

    SIGNOFF PASS gatespacing: 14 passed; not applicable: goals

The run took 458 s on 8 cores, of which ``logic`` took 348 s.

Known limits
~~~~~~~~~~~~

The paper's claims are stretch rows, compared and never required, and 0.1.0 misses all of them at typ_1p20V_27C:

=====================  ===================  ==============
row                    0.1.0                paper
=====================  ===================  ==============
paper_delay_ratio      0.654                at most 0.31
paper_energy_ratio     1.260                at most 0.37
paper_static_ratio     0.117                at least 110
paper_vin_min          0.53 V               at most 0.45 V
paper_area             137.088 um2          at most 54.9
=====================  ===================  ==============

The Liberty of 0.1.0 stops at slow 125 C, although the rsc shifters are slowest at -40 C (ls_rsc_x1 rises in 1038 ps at ss, 1.08 V, -40 C against 638 ps at 125 C), so a block timed with it is optimistic on every shifter path. The routed block's parasitics are estimated on the global route and are the same at both corners, the coupling of the VDDL stripes is in neither the Liberty nor the parasitics, the placement is not driven by timing, no antenna or density check runs on the block, nothing checks that the a[] inputs come from a VDDL domain, and ``tapcell`` leaves one row without a gr_tap (every slice ties its own wells, and the kit's DRC passes).
