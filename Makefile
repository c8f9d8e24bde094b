# gatespacing library

PYTHON ?= python3
SIGNOFF ?= signoff
NPROC := $(shell nproc)
CELLS := gr_inv_x1 gr_inv_x4 gr_buf_x2 gr_nand2_x1 gr_nor2_x1 gr_tap gr_fill gr_end gr_antenna ls_rsc_x1 \
	ls_rsc_x4 ls_bm_x1 ls_bank8
STAGE := scripts/stage
QA := $(PYTHON) -m gatespacing.qa
PYTEST := $(PYTHON) -m pytest -q -n $(NPROC) --dist loadgroup -p no:cacheprovider
CORNERS := typ_1p20V_27C,slow_1p08V_125C,slow_1p08V_m40C,fast_1p32V_m40C
TYPICAL_LIB := build/lib/gatespacing_typ_1p20V_27C.lib
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
KIT_IO := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds
KIT_SRAM := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_sram/gds/RM_IHPSG13_1P_64x64_c2_bm_bist.gds
BASE ?= 6ad6ade
BLOCK := build/block
BLOCK_TAP := gr_tap
BLOCK_END := gr_end
BLOCK_FILL := gr_fill
BLOCK_GDS := build/gds
# The block gains nothing from more than four threads, and global placement spins on the others
THREADS ?= $(shell echo $$(( $(NPROC) < 4 ? $(NPROC) : 4 )))
export PDK := ihp-sg13g2

.PHONY: all deps cells views extract liberty qa qa-stdcell scale bench corners kit-shifter study montecarlo compare-kit block \
	test pytest signoff pending pictures sequencing clean

all: cells

# Python packages of the generator and the tests
deps: build/.deps

build/.deps: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk numpy networkx klayout matplotlib pytest \
	    pytest-xdist
	@touch $@

cells: build/.deps
	$(PYTHON) -m gatespacing build $(CELLS)

# Copy rebuilt views over the committed ones, to commit after a change
views: cells liberty
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/; done

# Guard-ring, antenna, slice QA and domain decks on every drawn cell, and the domain deck on the routed block of make block
qa: cells block
	$(QA) guard_ring $(CELLS:%=build/gds/%.gds)
	$(QA) guard_ring_antenna $(CELLS:%=build/gds/%.gds)
	$(QA) slice_qa $(CELLS:%=build/gds/%.gds)
	$(QA) domain_spacing $(CELLS:%=build/gds/%.gds) $(BLOCK)/shift_block.gds

# Guard-ring findings on the kit's cells, which are reported and need not be zero
build/qa/stdcell_guard_ring.txt: build/.deps rules/guard_ring.drc rules/ring_judge.rb rules/deck_common.rb \
	    gatespacing/qa.py rules/library.toml
	$(STAGE) kit-report 300 $(QA) guard_ring $(KIT_STDCELL) --threads 1 --report-only --quiet --table $@ \
	    --title 'Guard-ring deck on the kit'"'"'s sg13g2_stdcell.gds, read in place under $$PDK_ROOT.'

# Domain and spacing findings on the kit's cells, whose dense gates are reported and need not pass
build/qa/stdcell_domain_spacing.txt: build/.deps rules/domain_spacing.lvs rules/deck_common.rb gatespacing/qa.py \
	    rules/library.toml
	$(STAGE) kit-domain-report 300 $(QA) domain_spacing $(KIT_STDCELL) --report-only --quiet --table $@ \
	    --title 'Domain and spacing deck on the kit'"'"'s sg13g2_stdcell.gds, read in place under $$PDK_ROOT.'

# Copy the rebuilt kit reports over the committed ones, to commit after a change
qa-stdcell: build/qa/stdcell_guard_ring.txt build/qa/stdcell_domain_spacing.txt
	cp build/qa/stdcell_guard_ring.txt doc/reports/stdcell_guard_ring.txt
	cp build/qa/stdcell_domain_spacing.txt doc/reports/stdcell_domain_spacing.txt

# Findings by rule of every deck on the kit's IO library and 64x64 SRAM, with the decks at BASE and with those of the
# working tree, copied into doc/reports/ to commit. It runs four decks at a time (JOBS=N for N), and the report gives
# the time of each run.
.PHONY: qa-kit
qa-kit: build/.deps
	rm -rf build/qa-kit/base build/qa-kit/base.tar
	mkdir -p build/qa-kit/base
	git archive -o build/qa-kit/base.tar $(BASE) rules gatespacing
	tar -xf build/qa-kit/base.tar -C build/qa-kit/base
	$(PYTHON) -m gatespacing.kitqa $(KIT_IO) $(KIT_SRAM) --base build/qa-kit/base --base-name $(BASE) \
	    --folder build/qa-kit --jobs $(or $(JOBS),4) --report build/qa-kit/kit_qa.txt
	cp build/qa-kit/kit_qa.txt doc/reports/kit_qa.txt

# Decks and the kit's DRC on arrays of up to 10,000 slices and on the kit's IO library and two SRAM macros, read in
# place under $PDK_ROOT, a benchmark and not a test; copied into doc/reports/ to commit. It takes about an hour and
# wants the machine to itself. Exit 1 means that a run timed out, failed or could not read its layout, which the
# report states, so the report is copied and make still fails.
scale: cells
	status=0; $(PYTHON) -m gatespacing.scale --folder build/scale --table build/scale/deck_scale.txt || status=$$?; \
	if [ $$status -le 1 ]; then cp build/scale/deck_scale.txt doc/reports/deck_scale.txt; fi; exit $$status

# Shifter bench on the schematics at both corners of the specification, and at -40 C for its cold rows
bench:
	$(SIGNOFF) sim signoff/gatespacing.toml shifter --schematic

# Netlists with parasitics of every drawn cell, for the shifter corners
extract: cells
	$(SIGNOFF) extract signoff/gatespacing.toml $(CELLS)

# Liberty of every drawn cell at the four corners, on the extracted netlists, and Verilog from the typical one
liberty: extract
	$(STAGE) characterise 600 $(PYTHON) -m gatespacing.characterise $(CORNERS) $(CELLS)
	$(PYTHON) -m gatespacing.verilog $(TYPICAL_LIB) --out build/verilog

# Shifter bench at the conditions of rules/library.toml (both corners, slow and fast -40 C, slow 150 C and
# the paper's own conditions), on the schematics and on the extracted netlists, and the kit's level shifter there
corners: build/.deps extract kit-shifter
	$(PYTHON) -m gatespacing.bench --set corners --netlist schematic --folder build/corners/schematic \
	    --csv build/corners/shifter.csv --table build/corners/shifter.txt
	$(PYTHON) -m gatespacing.bench --set corners --netlist extracted \
	    --folder build/corners/extracted --csv build/corners/shifter_extracted.csv \
	    --table build/corners/shifter_extracted.txt
	cp build/corners/shifter.txt doc/reports/shifter_corners.txt
	cp build/corners/shifter_extracted.txt doc/reports/shifter_corners_extracted.txt

# The kit's sg13g2_LevelUpInv at the same conditions, with ls_rsc_x1's area beside it. A condition where it does
# not switch is a reported result, so this step has no cold-failure exit.
kit-shifter: cells
	$(PYTHON) -m gatespacing.kitshifter --set corners --folder build/corners/kit --jobs 3 \
	    --table build/corners/kit_levelshifter.txt
	cp build/corners/kit_levelshifter.txt doc/reports/kit_levelshifter.txt

# Sizing study of the rsc shifters, on the schematics and on drawn and extracted variants, copied into
# doc/reports/ to commit after a change. JOBS=3 runs fewer ngspice processes at a time.
study: build/.deps
	$(PYTHON) -m gatespacing.study --folder build/study --jobs $(or $(JOBS),$(NPROC))
	cp build/study/shifter_study.txt doc/reports/shifter_study.txt

# Monte Carlo study of the shifters on the extracted netlists, with its report, histograms and the block's derates
# to commit. The last full make montecarlo took 97.5 CPU-minutes (doc/reports/montecarlo.txt). SAMPLES=N runs N
# samples in every set, and JOBS=N runs N ngspice processes at a time, in the study and in the signoff sim of its
# second check.
montecarlo: build/.deps extract
	$(PYTHON) -m gatespacing.montecarlo --folder build/montecarlo $(if $(SAMPLES),--samples $(SAMPLES)) \
	    $(if $(JOBS),--jobs $(JOBS)) \
	    --report build/montecarlo/montecarlo.txt --images doc/images --derates block/derates.tcl
	cp build/montecarlo/montecarlo.txt doc/reports/montecarlo.txt

# Power sequencing of the shifters at the four corners on the extracted netlists, with its report, table and waveform
# pictures, to commit. JOBS=3 runs fewer ngspice processes at a time.
sequencing: build/.deps extract
	$(PYTHON) -m gatespacing.sequencing --folder build/sequencing --jobs $(or $(JOBS),6) \
	    --report build/sequencing/sequencing.txt --csv build/sequencing/sequencing.csv --images doc/images
	cp build/sequencing/sequencing.txt doc/reports/sequencing.txt
	cp build/sequencing/sequencing.csv doc/reports/sequencing.csv

# Our gr_ cells against their counterparts in the kit's sg13g2_stdcell Liberty, copied into doc/reports/ to commit
build/compare/kit_comparison.txt: build/.deps gatespacing/compare.py gatespacing/liberty.py rules/library.toml lib/*.lib
	$(PYTHON) -m gatespacing.compare --table $@

compare-kit: build/compare/kit_comparison.txt
	cp $< doc/reports/kit_comparison.txt

# Placed and routed block of every row cell: the flow, its GDS, the guard-ring and antenna decks and its timing at four
# corners
block: cells
	$(PYTHON) block/precheck.py block/shift_block.v $(BLOCK_TAP) $(BLOCK_END) $(BLOCK_FILL) --gds $(BLOCK_GDS)
	@mkdir -p $(BLOCK)
	rm -rf $(BLOCK)/shift_block.* $(BLOCK)/route_drc.rpt $(BLOCK)/block_timing.txt $(BLOCK)/antenna.rpt $(BLOCK)/kit_antenna
	THREADS=$(THREADS) TAP_CELL=$(BLOCK_TAP) END_CELL=$(BLOCK_END) FILL_CELL=$(BLOCK_FILL) BLOCK_OUT=$(BLOCK) \
	    openroad -no_init -exit block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -n 30 $(BLOCK)/flow.log; exit 1; }
	@grep '^flow:' $(BLOCK)/flow.log
	$(PYTHON) block/def2gds.py $(BLOCK)/shift_block.def $(BLOCK)/shift_block.gds --cells $(BLOCK_GDS)
	$(QA) guard_ring $(BLOCK)/shift_block.gds
	$(QA) guard_ring_antenna $(BLOCK)/shift_block.gds --reports $(BLOCK)/qa --report-only --quiet
	$(PYTHON) $(KIT_DRC) --path=$(BLOCK)/shift_block.gds --topcell=shift_block --run_dir=$(BLOCK)/kit_antenna \
	    --antenna_only > $(BLOCK)/kit_antenna.log 2>&1 || [ $$? -eq 1 ] || { tail -n 20 $(BLOCK)/kit_antenna.log; exit 1; }
	$(PYTHON) block/antenna.py --openroad $(BLOCK)/antenna.rpt --log $(BLOCK)/flow.log \
	    --variant $(BLOCK)/qa/guard_ring_antenna/shift_block.lyrdb \
	    --kit $(BLOCK)/kit_antenna/shift_block_shift_block_antenna.lyrdb --out $(BLOCK)/block_antenna.txt
	cp $(BLOCK)/block_antenna.txt doc/reports/block_antenna.txt
	BLOCK_OUT=$(BLOCK) sta -no_init -exit block/timing.tcl > $(BLOCK)/timing.log 2>&1 || { tail -n 30 $(BLOCK)/timing.log; exit 1; }
	@grep '^timing:' $(BLOCK)/timing.log
	cp $(BLOCK)/block_timing.txt doc/reports/block_timing.txt

test: cells liberty build/qa/stdcell_guard_ring.txt build/qa/stdcell_domain_spacing.txt build/compare/kit_comparison.txt
	$(STAGE) pytest 600 $(PYTEST)
	@status=0; \
	$(STAGE) block 300 /usr/bin/time -f 'stage block: CPU %U s user, %S s system' $(MAKE) --no-print-directory block || status=$$?; \
	$(STAGE) signoff 1200 $(SIGNOFF) run signoff/gatespacing.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: cells liberty
	$(PYTEST)

signoff: cells liberty
	$(SIGNOFF) run signoff/gatespacing.toml

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# Pictures for the documents, rendered by KLayout in batch
pictures: cells block
	klayout -zz -r doc/images/render.py -rd gds=build/gds/gr_inv_x1.gds -rd png=doc/images/gr_inv_x1.png
	klayout -zz -r doc/images/render.py -rd gds=build/gds/ls_rsc_x1.gds -rd png=doc/images/ls_rsc_x1.png
	klayout -zz -r doc/images/render.py -rd gds=build/gds/ls_bm_x1.gds -rd png=doc/images/ls_bm_x1.png
	klayout -zz -r doc/images/render.py -rd gds=$(BLOCK)/shift_block.gds -rd png=doc/images/shift_block.png \
	    -rd picture=block -rd scale=20

clean:
	rm -rf build
