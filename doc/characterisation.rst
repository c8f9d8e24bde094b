Characterisation
================

Every drawn cell gets a Liberty view at each of the four corners of the specification and a Verilog model. The characteriser simulates the netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``), with the kit's ngspice models for the corner, so the tables describe the cell with its wiring. signoff's ``arcs`` check simulates the same netlist again and holds the tables to it.

========================  =========  ============  ========  ======
corner                    process    res and cap   VDD       VDDL
========================  =========  ============  ========  ======
typ_1p20V_27C             tt         typ           1.20 V    0.80 V
slow_1p08V_125C           ss         wcs           1.08 V    0.72 V
slow_1p08V_m40C           ss         wcs           1.08 V    0.72 V
fast_1p32V_m40C           ff         bcs           1.32 V    0.88 V
========================  =========  ============  ========  ======

Running it
----------

``make liberty`` extracts every drawn cell and characterises all of them at the four corners::

    make liberty

It writes one Liberty file for each corner, ``build/lib/gatespacing_CORNER.lib``, and ``build/verilog/CELL.v``, whose delays are those of the typical file. After a change to a cell, run ``make views`` and commit what it copies into ``lib/`` and ``cells/CELL/``, because signoff's ``rebuilt`` check compares the committed views with the rebuilt ones.

To characterise one cell at one corner while you work on it::

    make extract
    python -m gatespacing.characterise typ_1p20V_27C gr_inv_x1 --lib build/scratch

The first argument is a corner of the specification, or several joined by commas. The Liberty file holds exactly the cells that you name, in that order, so a file written for one cell must never be copied into ``lib/``. Each ngspice run has its own folder under ``build/char/CORNER/CELL/`` with its deck, its log and its waveforms, which you can open when a figure looks wrong. Progress and the CPU time of every run go to stderr. The command exits 2 when a corner, cell, netlist or model file is missing, when ngspice reports an error, when a waveform file is missing or garbled, or when a cell does not settle.

Runs are spread over a pool of workers. Under make, the pool takes the job count that ``make -j`` grants, and otherwise every core (``--jobs`` overrides both). Every ngspice run uses one thread. One run holds one arc at one corner and loops over the whole grid inside its ``.control`` block, and one more run per cell and corner holds the leakage states.

What the tables hold
--------------------

The grid is stated once, in the ``[characterise]`` table of ``rules/library.toml``. Every arc has 5 input slews by 5 output loads. The loads of a cell of drive N are N times those of drive 1, so the tables of ls_rsc_x4 reach 0.3 pF.

=====================  ================================================================
entry                  how it is measured
=====================  ================================================================
cell_rise, cell_fall   from 50% of the input's own swing to 50% of VDD at the output
rise_transition,       20% to 80% of the output swing, written as is
fall_transition        (``slew_derate_from_library : 1``)
rise_power             energy from the supplies over the edge, less the standing current
                       and less C V\ :sup:`2` of the load
fall_power             energy from the supplies over the edge, less the standing current
capacitance            charge delivered by the input source over a whole input edge,
                       over the input swing, at the first slew and load
leakage_power          supply power at the DC operating point of each input state,
                       started from the node voltages at the end of a hold of 2 us
                       after a real edge into the state
=====================  ================================================================

The input is a straight ramp, which is also signoff's default driver. Its 20% to 80% time is the table's slew, so the ramp lasts the slew divided by 0.6. An input of a level shifter swings from 0 to the corner's VDDL, every other input from 0 to VDD. Behind a real driver on VDDL the shifters are slower than their tables at the same slew, most at slow_1p08V_m40C, because they switch only near the top of the input swing, where a real edge slows down. Leave margin for this on a path through a shifter.

Each edge starts from the DC operating point of the state before it, and the run is rejected unless the output starts within 10% of its rail and ends within 2% of the other. The DC start matters for the rsc shifters. After a long high input, D0 has let n1 settle lower, so the rising output is slower than after a short high pulse (on the shifter bench at slow 125 C and 20 fF, ls_rsc_x1 rises in 512 ps from the DC state and in 352 ps within the 100 MHz cycle, as ``make corners`` reports in ``doc/reports/shifter_corners_extracted.txt``). The tables give the slower figure, which is safe for setup checks. It is optimistic for hold checks, because after a short high input the rsc cells rise faster (at fast -40 C, ls_rsc_x1 in 171 ps within the cycle against 251 ps from the DC state).

A cell with several inputs is simulated at every level of its other inputs for which the output follows the input, and each table entry takes the slowest of these side states. The internal energy is split between the edges so that their sum is the energy that a whole cycle draws beyond the load's C V\ :sup:`2`. For ls_rsc_x1 and ls_rsc_x4 the sum fits toggling at the shifter bench's 100 MHz. A toggle after a longer rest draws more, because D0 refills n1 for tens of nanoseconds after A falls, and the 6 ns window after each input ramp (``settle_ns``) counts that refill as standing current. Coupling from the output to VDD can make the fall entry slightly negative, which is left as measured. Leakage counts the supplies only; the input source's gate current is not included. The leakage of a state is the operating point that starts from the end of a transient into that state, as signoff's own check does. A bare operating point can land on a false state of the n2, n3 and MP0 loop of rsc-ls, and the end of the hold alone is not yet DC where a node floats between two off devices: the node between the series NMOS of gr_nand2_x1 with both inputs low takes far longer than 2 us to settle at 125 C, and the hold alone gave a third of its leakage. A cell without an output, such as gr_antenna, takes its leakage from the bare operating point of each input state, counting the power that its input sources deliver, and its input capacitance from the small-signal capacitance integrated over the swing, the same for both edges, because the kit's dantenna model stalls in an ngspice transient near zero bias.

The characteriser reads every file it writes back and holds each cell's pins and pg_pins to the ports of its ``.subckt`` line, so a Liberty pin that the schematic lacks stops the run.

Level shifters
--------------

ls_rsc_x1 and ls_rsc_x4 carry ``is_level_shifter : true`` and ``level_shifter_type : LH``. They have no VDDL port, so their pg_pins are VDD and VSS only. Their input A is marked ``level_shifter_data_pin`` with ``input_signal_level : VDDL``, which names the VDDL entry of the library's ``voltage_map``. ls_bm_x1 has a VDDL port, which is a pg_pin of its own (``primary_power``, with ``std_cell_main_rail`` on VDD), and its input A is related to VDDL. Its leakage and energy count the current of both supplies. The output Y of every shifter, and each bit of ls_bank8, states when it is undefined, so that a power-aware flow knows it: ``power_down_function : "!VDD + VSS"`` for the rsc cells and the bank, which have no VDDL port, and ``"!VDD + !VDDL + VSS"`` for ls_bm_x1, whose input inverter runs on VDDL.

The bank
--------

ls_bank8 holds eight independent bits, each an ls_rsc_x1, in one flat extracted netlist of about eight times the size of one shifter. It is characterised bit by bit in parallel: in each transient every input switches alike, at one slew of the grid and with one load on every output, and each bit's delay and slew are read from its own input and output. Every bit therefore gets every grid point, in 25 transients for each edge and corner. The bits share VDD, so a bit's energy is the whole supply energy divided by eight. That is why every bit switches at the same grid point in a transient, and not each at a point of its own. Leakage is given for the states with every input low and every input high. The Liberty file writes A and Y as buses (``type bus_7_0``) with one arc for each bit, and the Verilog model declares ``input [7:0] A`` and ``output [7:0] Y``. signoff's ``levels`` names each bit of A on its own.

Verilog models
--------------

``python -m gatespacing.verilog`` writes one model per cell of the typical Liberty file. Each model is the cell's function as an ``assign`` and a ``specify`` path whose rise and fall delays are the typical table entries at the third slew (0.18 ns) and the third load (12 fF for drive 1), as ``verilog_slew_index`` and ``verilog_load_index`` state. The supply ports are declared only under ```ifdef USE_POWER_PINS``, as in other open cell libraries, so that you can run LVS on a netlist that mixes these cells with others.

Checks
------

signoff checks the Liberty and Verilog views in ``logic``, ``liberty``, ``arcs`` and ``rebuilt``. The project's own tests in ``tests/test_characterise.py`` cover what signoff does not judge:

* the measurement of delay, slew, energy and charge on waveforms whose figures are known by hand, and the start and settling limits just inside and just past
* the slowest side state and the greatest input charge, with unequal values in both orders
* missing or garbled waveform files, an ngspice error, a missing netlist, an unknown corner or cell, and the kit name ``nokit``, each of which must fail
* the Liberty pins of every cell against its ``.subckt`` line, and a cell whose pins differ
* the Verilog delay of gr_inv_x1 against its table entry, and the models compiled by Icarus with and without the supply ports
* the leakage of gr_inv_x1 against an ngspice operating point, and its rise plus fall energy plus C V\ :sup:`2` against the energy of a whole input cycle, each within 5%

CPU time
--------

``make liberty`` prints the ngspice CPU time of every cell and corner. One ``make liberty`` of the four corners on an 8-core machine took 159 s of wall time in its characterise stage and 865 s of ngspice CPU time, while another build shared the machine. By corner, in seconds of CPU:

===========  ==============  ================  ================  ================
cell         typ_1p20V_27C   slow_1p08V_125C   slow_1p08V_m40C   fast_1p32V_m40C
===========  ==============  ================  ================  ================
gr_inv_x1    3.7             2.9               1.9               2.3
gr_inv_x4    7.2             6.7               4.6               4.6
gr_buf_x2    6.4             5.5               3.7               4.1
gr_nand2_x1  9.8             6.3               5.3               7.5
gr_nor2_x1   10.0            6.4               5.8               7.1
gr_tap       0.4             0.2               0.2               0.2
gr_fill      0.4             0.2               0.2               0.2
gr_end       0.4             0.3               0.2               0.3
ls_rsc_x1    20.6            15.3              14.6              17.3
ls_rsc_x4    23.2            18.5              18.1              24.4
ls_bm_x1     10.1            8.1               8.3               11.9
ls_bank8     151.0           115.1             143.6             149.9
total        243.2           185.5             206.5             229.8
===========  ==============  ================  ================  ================

The bank takes about two thirds of the CPU time. Its run at the quickest slew, which needs the finest time step, is the longest single run and sets the wall time.

Comparison with the kit
-----------------------

``make compare-kit`` reads the project's Liberty files and the kit's sg13g2_stdcell Liberty files under ``$PDK_ROOT`` and writes ``doc/reports/kit_comparison.txt``. For each gr\_ cell that has a counterpart in the kit (gr_inv_x1 against sg13g2_inv_1), it lists the area, the delay and output slew (the larger of rise and fall), the switching energy (rise plus fall) and the leakage at the input slew and load stated in ``rules/library.toml``, each beside the kit's figure and their ratio. Note that the typical corners differ by 2 C: the project's is 27 C, the kit's typical Liberty is for 25 C. The slow corners are the same (ss, 1.08 V, 125 C).

Read the ratios with the layout in mind. A gr\_ cell sits in two closed guard rings on a slice twice the kit's height, so its area is several times the kit's and its wiring adds capacitance to every node. The kit's cells tie their wells and substrate under the rails and carry no rings. gr_tap, the only other gr\_ cell drawn so far, has no logic and no counterpart in the kit. The level shifters have none in sg13g2_stdcell either, and doc/shifters.rst compares them with the kit's IO cell sg13g2_LevelUpInv.
