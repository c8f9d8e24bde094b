# gatespacing

gatespacing is a library of guard-ringed, wide-spaced slices for IHP SG13G2, delivered with KLayout decks that check what such slices rely on: closed guard rings, wide spacing between supply domains and straight gates. The guard-ring deck, the domain and spacing deck and the slice QA deck are described in doc/decks.rst. A Python generator draws every slice from its own device primitives on a fixed template (rules/library.toml), and the machine's sign-off command judges the result against the kit's DRC and LVS.

Every NMOS sits in a closed ptap1 ring tied to VSS and every PMOS in a closed ntap1 ring tied to VDD. Signals cross the rings on Metal2. The template is described in doc/template.rst.

## Setting up

You need the tools of the chip machine on your PATH: KLayout, Magic, Netgen, ngspice, OpenROAD, OpenSTA (`sta`), Icarus Verilog, Yosys and `signoff`, with the IHP kit under `$PDK_ROOT`. The project's builds set `PDK=ihp-sg13g2` themselves.

`signoff` is a tool that the project needs. It is the project's sign-off, and only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, two commands are enough:

```
make        # installs the Python packages and draws every cell into build/
make test   # characterisation, pytest, the routed block, then signoff run, then prints signoff/pending
```

`make` installs gdstk, numpy, networkx, klayout, matplotlib, pytest and pytest-xdist with pip. Every package that the statement of work names is served. The klayout Python module is used in addition: the LEF writer traces each signal pin's net through the drawn layers with it to give the pin its antenna gate and diffusion areas, and the tests measure drawn geometry with it. matplotlib draws the Monte Carlo study's histograms.

## Using the generator

```
python -m gatespacing build                 # every cell
python -m gatespacing build gr_inv_x1       # one cell
```

Each cell is written to build/gds/CELL.gds and build/lef/CELL.lef, with the site in build/lef/gatespacing_site.lef. The output is the same, byte for byte, on every run. An unknown cell, a missing or garbled template file, or a net that the router cannot fit stops the build with exit code 2. After a change to a cell, run `make views` to copy the rebuilt LEF over the committed one, because signoff's `rebuilt` check compares them.

## Checking guard rings

```
python -m gatespacing.qa guard_ring build/gds/gr_inv_x1.gds    # one line per finding, a count per rule
python -m gatespacing.qa domain_spacing build/gds/ls_bm_x1.gds  # well supplies and gates, the same way
python -m gatespacing.qa guard_ring_antenna build/gds/gr_antenna.gds  # rings, ringed diodes and the kit's antenna ratios
make qa                                                       # every drawn cell, and the block for domain_spacing
klayout build/gds/gr_inv_x1.gds -m build/qa/guard_ring/gr_inv_x1.lyrdb
```

The driver exits 0 when the deck finds nothing, 1 on findings and 2 when the deck cannot run. The guard-ring deck shares its work among several KLayout runs at once, which matters on a block of thousands of slices. By default the driver starts one for each core, but no more than the layout has rings or the available memory holds, and `--threads N` asks for N (doc/decks.rst, Large layouts). The last command opens the findings in KLayout's marker browser. doc/decks.rst describes the rules, how rings of abutted slices are judged, and the deck's cases. doc/reports/stdcell_guard_ring.txt holds the deck's findings on the kit's cells (`make qa-stdcell`).

## Checking the slice template

```
python -m gatespacing.qa slice_qa build/gds/ls_bm_x1.gds       # a slice, an array of slices or a flattened block
```

The slice QA deck checks the template of rules/library.toml on every cell that carries a prBoundary, and the placement of slices in every cell that holds them. It takes the same options and gives the same exit codes as the guard-ring deck, and `make qa` runs it on every drawn cell. The routed block is not judged by it. doc/decks.rst describes its rules, the island exception of ls_bm_x1 and its cases.

## Liberty and Verilog

Every drawn cell is characterised on the netlist that `signoff extract` writes, at the four corners of the specification (typ_1p20V_27C, slow_1p08V_125C, slow_1p08V_m40C and fast_1p32V_m40C). The committed views are lib/gatespacing_CORNER.lib for each corner and a Verilog model cells/CELL/CELL.v for each cell, whose supply ports are declared under `USE_POWER_PINS` and whose path delays are entries of the typical tables.

```
make liberty                                                  # extract, characterise, write build/lib and build/verilog
python -m gatespacing.characterise typ_1p20V_27C gr_inv_x1 --lib build/scratch    # one cell at one corner
make compare-kit                                              # doc/reports/kit_comparison.txt
```

After a change to a cell, run `make views` and commit what it copies into lef/, lib/ and cells/. doc/characterisation.rst describes the tables, the level-shifter attributes, the Verilog models and how to read the comparison with the kit's cells.

## Level shifters

The level shifters ls_rsc_x1, ls_rsc_x4 and ls_bm_x1 have hand-written schematics in cells/CELL/CELL.spice, sized by a study on the kit's models, first on the schematics and then on drawn and extracted variants. rsc-ls carries one device beyond the paper's topology, a reservoir capacitor MR on n1 (doc/shifters.rst, Sizing after layout). All three are drawn by the generator, whose channel router joins their rows on Metal1 and Metal2. ls_bm_x1 holds its input inverter's PMOS in an NWell island on VDDL, the one exception to the template's NWell band (doc/template.rst). The shifter bench, benches/shifter.sp, measures each shifter's lowest input level, delay, energy and static current, and doc/shifters.rst describes the circuits, the layouts, the bench, the sizing study and the comparison with the paper.

```
make bench      # signoff sim of the bench on the schematics, at the four corners and at -40 C
make extract    # netlists with parasitics of the drawn cells, by signoff extract
make corners    # the bench at slow and fast -40 C, slow 150 C and the paper's conditions,
                # on the schematics and on the extracted netlists
make study      # the sizing study, on schematics and on drawn and extracted variants (JOBS=3 for fewer runs at a time)
make kit-shifter  # the kit's sg13g2_LevelUpInv at the same conditions, also part of make corners
make montecarlo   # the shifters under mismatch and global variation, doc/montecarlo.rst
make sequencing   # the shifters through power-up, power-down and input ramps at the four corners
```

## Cells

| cell | function | ports | size (um) | area (um2) |
|---|---|---|---|---|
| gr_inv_x1 | Y = !A | A Y VDD VSS | 2.40 x 7.56 | 18.14 |
| gr_inv_x4 | Y = !A | A Y VDD VSS | 5.28 x 7.56 | 39.92 |
| gr_buf_x2 | Y = A | A Y VDD VSS | 4.32 x 7.56 | 32.66 |
| gr_nand2_x1 | Y = !(A & B) | A B Y VDD VSS | 3.36 x 7.56 | 25.40 |
| gr_nor2_x1 | Y = !(A \| B) | A B Y VDD VSS | 3.36 x 7.56 | 25.40 |
| gr_tap | well and substrate ties | VDD VSS | 0.96 x 7.56 | 7.26 |
| gr_fill | filler, ties along both rails | VDD VSS | 0.48 x 7.56 | 3.63 |
| gr_end | row end, two empty closed rings | VDD VSS | 1.44 x 7.56 | 10.89 |
| gr_antenna | antenna diode, N+ from A to VSS in its own ptap1 ring | A VDD VSS | 1.44 x 7.56 | 10.89 |
| ls_rsc_x1 | Y = !A, A at VDDL | A Y VDD VSS | 16.32 x 7.56 | 123.38 |
| ls_rsc_x4 | Y = !A, A at VDDL | A Y VDD VSS | 19.20 x 7.56 | 145.15 |
| ls_bm_x1 | Y = !A, A at VDDL | A Y VDD VDDL VSS | 17.28 x 7.56 | 130.64 |
| ls_bank8 | Y[i] = !A[i], A at VDDL, a block | A[7:0] Y[7:0] VDD VSS | 134.40 x 7.56 | 1100.60 |

The areas are the figures `CELL.area_um2` of `make signoff` (build/signoff/gatespacing/report.json). For ls_bank8, a block, that figure is its bounding box, with the NWell and rails that reach past its outline (1016.06 um2). The kit's sg13g2_inv_1 covers 5.44 um2. The difference is the cost of the two rings and the double slice height. The paper's rsc-ls covers 54.9 um2 in 65 nm, and four sg13g2_inv_1 cover 21.8 um2.

## Routed block

shift_block is a placed and routed block that uses every row cell. A byte at VDDL enters through a gr_antenna on each input, passes through six ls_rsc_x1, one ls_rsc_x4 and one ls_bm_x1 and then through gr_inv_x1 to full-swing outputs. `make block` runs the project's OpenROAD flow (block/flow.tcl) with its antenna check and repair, streams the GDS with KLayout, runs the guard-ring deck, the antenna-aware guard-ring deck and the kit's antenna deck on it (doc/reports/block_antenna.txt) and writes the worst setup path at each slow corner and the worst hold path at the fast corner to doc/reports/block_timing.txt. signoff's `routed` check judges the result with the kit's DRC and LVS. doc/block.rst describes the flow and its results.

```
make block
signoff run signoff/gatespacing.toml --only routed
```

## Sign-off

signoff/gatespacing.toml configures `signoff run` for the library. It includes signoff/gatespacing.limits.toml, the specification's part, which must stay equal to the locked copy (`signoff lock`). Items that are not met yet stand in signoff/pending with their reasons, and `make test` prints that list on every run.

| target | what it does |
|---|---|
| `make cells` | draws every cell |
| `make views` | copies the rebuilt LEF, Liberty and Verilog into lef/, lib/ and cells/ |
| `make liberty` | characterises every drawn cell at the four corners and writes its Liberty and Verilog views |
| `make compare-kit` | compares the gr_ cells with their counterparts in the kit's sg13g2_stdcell Liberty |
| `make qa` | runs the guard-ring, antenna-aware guard-ring, slice QA and domain and spacing decks on every drawn cell, and the domain deck on the routed block |
| `make qa-stdcell` | runs the guard-ring and domain decks on the kit's cells and copies their reports into doc/reports/ |
| `make qa-kit` | runs every deck on the kit's IO library and 64x64 SRAM, with the decks of a base revision (`BASE`) and with those of the working tree, and copies the counts by rule into doc/reports/kit_qa.txt |
| `make scale` | times every deck and the kit's DRC on arrays of up to 10,000 slices and copies the table into doc/reports/deck_scale.txt, a benchmark that is not part of `make test` |
| `make pytest` | runs the unit tests |
| `make signoff` | runs `signoff run signoff/gatespacing.toml` |
| `make bench` | runs the shifter bench on the schematics with `signoff sim` |
| `make extract` | writes build/extracted/CELL.spice for every drawn cell with `signoff extract` |
| `make corners` | runs the shifter bench at the conditions of rules/library.toml, on the schematics and on the extracted netlists, and copies both tables into doc/reports/ |
| `make study` | runs the sizing study of the rsc shifters and copies its table into doc/reports/ |
| `make montecarlo` | runs the Monte Carlo study of the shifters (the last full `make montecarlo` took 97.5 CPU-minutes by doc/reports/montecarlo.txt, `SAMPLES=N` runs fewer samples and `JOBS=N` fewer ngspice runs at a time), writes doc/reports/montecarlo.txt, the histograms in doc/images/ and the block's derates in block/derates.tcl |
| `make sequencing` | runs the shifters through power-up, power-down, a VDDL ramp and static input levels at the four corners, writes doc/reports/sequencing.txt and .csv and the waveforms in doc/images/ |
| `make kit-shifter` | runs the kit's sg13g2_LevelUpInv at the bench conditions and copies its table into doc/reports/ |
| `make block` | places and routes shift_block, writes its GDS into build/block/ and its timing into doc/reports/ |
| `make pictures` | renders doc/images/gr_inv_x1.png, ls_rsc_x1.png, ls_bm_x1.png and shift_block.png with KLayout in batch |
| `make test` | the characterisation, the kit report, pytest, the block, `signoff run` and the pending list, as CI does |

CI runs .ci/run, which installs the Python packages, prints `nproc` and runs `make -j$(nproc) test` with a time-out on each stage.
