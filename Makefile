MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH := tclsh
PYTHON ?= python3

# every goal but these runs a tool on the kit
KITLESS_GOALS := clean datasheets
ifneq ($(filter-out $(KITLESS_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds the sky130A kit)
else ifeq ($(wildcard $(PDK_ROOT)/sky130A/.),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no folder sky130A)
endif
endif

CELLS := tap fill inv_x1 modesel4 buf_x4 aobuf_x4 tie iso_x1 foot_x2 foot_x4 foot_x8 foot_x16
FOOTERS := $(filter foot_x%,$(CELLS))
GEN := $(filter-out gen/sweep.tcl,$(wildcard gen/*.tcl gen/cells/*.tcl))

CORNERS := tt_085C_1v80 ss_115C_1v60
CHAR := char/cells.tcl char/deck.tcl char/measure.tcl char/liberty.tcl char/run.tcl

LEF := $(CELLS:%=build/lef/%.lef) build/lef/dfcore.lef
GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(FOOTERS:%=build/cdl/%.cdl)
LIB := $(CORNERS:%=build/lib/deepfooter_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all cells views char block picture update foot sweep study study-split-sizing study-kit datasheets test check clean
.DELETE_ON_ERROR:

all: cells views char block

cells: $(GDS)

views: $(LEF) $(CDL)

# layout, .mag and LEF of one cell
build/gds/%.gds build/lef/%.lef &: $(GEN)
	@mkdir -p build/log
	@rm -f build/gds/$*.gds build/lef/$*.lef
	CELL=$* $(MAGIC) gen/build.tcl </dev/null >build/log/$*.log 2>&1 \
		|| { grep -h 'build.tcl' build/log/$*.log; exit 1; }
	@test -f build/gds/$*.gds -a -f build/lef/$*.lef \
		|| { grep -h 'Error' build/log/$*.log; echo "magic wrote no layout of $*"; exit 1; }

build/lef/dfcore.lef: gen/site.tcl gen/template.tcl
	@mkdir -p $(@D)
	$(TCLSH) gen/site.tcl >$@

# footer schematics: foot_xN is N fingers of 1.50 um at L 0.15 um
build/cdl/foot_x%.cdl: cells/schematic.tcl gen/foot_limits.tcl
	@mkdir -p $(@D)
	$(TCLSH) cells/schematic.tcl foot_x$* $* 1.50 0.15 >$@

# netlists with parasitics, as the sign-off command extracts and simulates them
build/extracted/stamp: $(GDS) $(CELLS:%=cells/%.cdl) signoff/deepfooter.toml
	signoff extract signoff/deepfooter.toml $(CELLS) >build/log/extract.log 2>&1 \
		|| { cat build/log/extract.log; exit 1; }
	touch $@

# one ngspice run for each cell and corner
define characterise
build/char/$(1)/%.data: build/extracted/stamp $(CHAR)
	$(TCLSH) char/run.tcl sim $$* $(1)

build/lib/deepfooter_$(1).lib: $(CELLS:%=build/char/$(1)/%.data) $(CELLS:%=build/lef/%.lef)
	$(TCLSH) char/run.tcl lib $(1) $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call characterise,$(corner))))

# Verilog delays from the typical corner
$(VERILOG) &: build/lib/deepfooter_tt_085C_1v80.lib char/verilog.tcl char/cells.tcl
	$(TCLSH) char/verilog.tcl build/lib/deepfooter_tt_085C_1v80.lib build/verilog

char: $(LIB) $(VERILOG)

# the routed block chain32 on the cells just built
block: build/chain32/chain32.gds

build/chain32/chain32.odb build/chain32/chain32.def &: blocks/chain32/flow.tcl blocks/chain32/rules.tcl \
		blocks/chain32/settings.tcl blocks/chain32/chain32.v $(LEF) build/lib/deepfooter_tt_085C_1v80.lib
	@mkdir -p build/chain32
	openroad -no_init -threads 1 -exit blocks/chain32/flow.tcl >build/chain32/flow.log 2>&1 \
		|| { grep -h 'chain32\|ERROR' build/chain32/flow.log; exit 1; }

build/chain32/chain32.gds: build/chain32/chain32.def blocks/chain32/merge.py $(GDS)
	$(PYTHON) blocks/chain32/merge.py build/chain32/chain32.def $@

# the layout drawing of doc/chain32.rst
picture: build/chain32/chain32.gds
	$(PYTHON) blocks/chain32/picture.py build/chain32/chain32.gds doc/chain32.png

# a footer at any drive, built whole in build/foot/NAME.work and then moved to build/foot/NAME
# in place of any earlier build of the name:
#   make foot FINGERS=24 W=1.20 L=0.25 NAME=foot_n24_w120_l25
FOOT := build/foot/$(NAME)
FOOT_WORK := $(FOOT).work
FOOT_BY := make foot NAME=$(NAME) FINGERS=$(FINGERS) W=$(W) L=$(L)
foot:
	@$(TCLSH) gen/sweep.tcl start signoff/sweep.list build/foot "$(NAME)" "$(FINGERS)" "$(W)" "$(L)"
	@$(MAKE) -s FINGERS= W= L= NAME= build/lef/dfcore.lef build/gds/tap.gds build/lef/tap.lef
	BUILD=$(FOOT_WORK) CELL=$(NAME) FINGERS=$(FINGERS) W=$(W) L=$(L) $(MAGIC) gen/build.tcl </dev/null \
		>$(FOOT_WORK)/log/magic.log 2>&1 || { grep -h 'build.tcl' $(FOOT_WORK)/log/magic.log; exit 1; }
	@test -f $(FOOT_WORK)/gds/$(NAME).gds -a -f $(FOOT_WORK)/lef/$(NAME).lef \
		|| { grep -h 'Error' $(FOOT_WORK)/log/magic.log; echo "magic wrote no layout of $(NAME)"; exit 1; }
	@rmdir $(FOOT_WORK)/work
	@mkdir -p $(FOOT_WORK)/cdl
	$(TCLSH) cells/schematic.tcl -by "$(FOOT_BY)" $(NAME) $(FINGERS) $(W) $(L) >$(FOOT_WORK)/cdl/$(NAME).cdl
	$(TCLSH) gen/sweep.tcl footer $(NAME) $(FOOT_WORK) >$(FOOT_WORK)/footer.toml
	signoff extract --to $(FOOT_WORK)/extracted --out $(FOOT_WORK)/log/signoff $(FOOT_WORK)/footer.toml $(NAME) \
		>$(FOOT_WORK)/log/extract.log 2>&1 || { cat $(FOOT_WORK)/log/extract.log; exit 1; }
	$(foreach corner,$(CORNERS),$(TCLSH) char/run.tcl sim -netlist $(FOOT_WORK)/extracted -data $(FOOT_WORK)/char \
		$(NAME) $(corner) && $(TCLSH) char/run.tcl lib -o $(FOOT_WORK)/lib/$(NAME)_$(corner).lib -lef $(FOOT_WORK)/lef \
		-data $(FOOT_WORK)/char -by "$(FOOT_BY)" $(corner) $(NAME) &&) true
	$(TCLSH) char/verilog.tcl -by "$(FOOT_BY)" $(FOOT_WORK)/lib/$(NAME)_tt_085C_1v80.lib $(FOOT_WORK)/verilog
	@$(TCLSH) gen/sweep.tcl publish build/foot $(NAME)
	@echo "make foot: $(NAME)'s views are in $(FOOT)"

# the footer sweep of signoff/sweep.list; make sweep and make check use the configuration, bench
# and block netlist generated here, and make update copies them over the committed ones
build/sweep/rules.mk: signoff/sweep.list gen/sweep.tcl
	@mkdir -p $(@D)
	$(TCLSH) gen/sweep.tcl rules signoff/sweep.list >$@
-include build/sweep/rules.mk

build/sweep/sweep.toml: signoff/sweep.list gen/sweep.tcl
	@mkdir -p $(@D)
	$(TCLSH) gen/sweep.tcl toml signoff/sweep.list >$@

build/sweep/sweep_footer.sp: signoff/sweep.list gen/sweep.tcl
	@mkdir -p $(@D)
	$(TCLSH) gen/sweep.tcl deck signoff/sweep.list >$@

build/sweep/sweep.v: signoff/sweep.list gen/sweep.tcl
	@mkdir -p $(@D)
	$(TCLSH) gen/sweep.tcl block signoff/sweep.list >$@

build/sweep/extracted.stamp: $(SWEEP:%=build/sweep/gds/%.gds) $(SWEEP:%=build/sweep/cdl/%.cdl) build/sweep/sweep.toml
	signoff extract build/sweep/sweep.toml $(SWEEP) >build/log/sweep.extract.log 2>&1 \
		|| { cat build/log/sweep.extract.log; exit 1; }
	touch $@

# the sweep's Liberty holds the tap and the fill too
define sweep_characterise
$(SWEEP:%=build/char/$(1)/%.data): build/char/$(1)/%.data: build/sweep/extracted.stamp $(CHAR)
	$(TCLSH) char/run.tcl sim $$* $(1)

build/sweep/lib/sweep_$(1).lib: build/char/$(1)/tap.data build/char/$(1)/fill.data \
		$(SWEEP:%=build/char/$(1)/%.data) build/lef/tap.lef build/lef/fill.lef $(SWEEP:%=build/sweep/lef/%.lef)
	@mkdir -p $$(@D)
	$(TCLSH) char/run.tcl lib -o $$@ -lef build/sweep/lef $(1) tap fill $(SWEEP)
endef
$(foreach corner,$(CORNERS),$(eval $(call sweep_characterise,$(corner))))

build/sweep/verilog.stamp: build/sweep/lib/sweep_tt_085C_1v80.lib char/verilog.tcl char/cells.tcl
	$(TCLSH) char/verilog.tcl build/sweep/lib/sweep_tt_085C_1v80.lib build/sweep/verilog
	touch $@

# the sweep's routed block: every footer of the list with taps and fill, by chain32's flow
build/sweep/block/sweep.odb build/sweep/block/sweep.def &: blocks/chain32/flow.tcl blocks/chain32/rules.tcl \
		blocks/sweep/settings.tcl build/sweep/sweep.v signoff/sweep.list gen/sweep.tcl \
		$(SWEEP:%=build/sweep/lef/%.lef) build/lef/tap.lef build/lef/fill.lef build/lef/dfcore.lef
	@mkdir -p build/sweep/block
	SETTINGS=blocks/sweep/settings.tcl openroad -no_init -threads 1 -exit blocks/chain32/flow.tcl \
		>build/sweep/block/flow.log 2>&1 || { grep -h 'sweep:\|ERROR' build/sweep/block/flow.log; exit 1; }

build/sweep/block/sweep.gds: build/sweep/block/sweep.def blocks/chain32/merge.py \
		$(SWEEP:%=build/sweep/gds/%.gds) build/gds/tap.gds build/gds/fill.gds
	$(PYTHON) blocks/chain32/merge.py build/sweep/block/sweep.def $@ build/sweep build

sweep: $(SWEEP:%=build/sweep/gds/%.gds) $(SWEEP:%=build/sweep/lef/%.lef) $(SWEEP:%=build/sweep/cdl/%.cdl) \
		build/gds/tap.gds build/gds/fill.gds build/lef/dfcore.lef build/sweep/sweep.toml \
		build/sweep/sweep_footer.sp build/sweep/sweep.v build/sweep/block/sweep.gds \
		$(CORNERS:%=build/sweep/lib/sweep_%.lib) build/sweep/verilog.stamp

# the study's device constants and closed forms beside the extracted benches, whose tables
# doc/study.rst includes
STUDY := build/study/study_constants.rst build/study/study_closed_forms.rst
STUDY_RUNS := study/forms/runs.tcl tests/lib/spice.tcl build/extracted/stamp benches/load.sp
STUDY_TABLES := study/tables.tcl study/forms/forms.tcl study/forms/runs.tcl tests/lib/spice.tcl

build/study/constants_%.txt: study/constants/constants.tcl study/constants/nfet.sp tests/lib/spice.tcl
	@mkdir -p $(@D)
	$(TCLSH) study/constants/constants.tcl $* >$@

build/study/vgnd_%.txt: $(STUDY_RUNS) benches/vgnd.sp
	@mkdir -p $(@D)
	$(TCLSH) study/forms/runs.tcl vgnd $* >$@

build/study/modes_%.txt: $(STUDY_RUNS) benches/modes.sp benches/levels.sp
	@mkdir -p $(@D)
	$(TCLSH) study/forms/runs.tcl modes $* >$@

build/study/study_constants.rst: $(CORNERS:%=build/study/constants_%.txt) $(STUDY_TABLES)
	$(TCLSH) study/tables.tcl constants build/study >$@

build/study/study_closed_forms.rst: $(foreach run,constants vgnd modes,$(CORNERS:%=build/study/$(run)_%.txt)) \
		$(STUDY_TABLES)
	$(TCLSH) study/tables.tcl closed_forms build/study >$@

# the study's leakage split and footer sizing tables, one folder of runs for each corner; the
# committed copies are doc/study_split.rst, doc/study_sizing.rst and study/sizing/eq4_constants.tcl
STUDY_SIZING := study/sizing/guide.tcl study/sizing/sizing.sp study/sizing/device.sp study/probes/junction_split.tcl \
	study/probes/junction_split.sp benches/load.sp benches/levels.sp benches/footer.sp \
	benches/hand/modes_footer_on.sp tests/lib/spice.tcl

build/study/%/stamp: build/extracted/stamp $(STUDY_SIZING)
	$(TCLSH) study/sizing/guide.tcl run $* build/study

build/study/eq4_constants.tcl: $(CORNERS:%=build/study/constants_%.txt) study/sizing/guide.tcl
	$(TCLSH) study/sizing/guide.tcl constants build/study >$@

build/study/study_split.rst build/study/study_sizing.rst &: $(CORNERS:%=build/study/%/stamp) \
		build/study/eq4_constants.tcl study/sizing/vvss_metal.py \
		$(FOOTERS:%=build/gds/%.gds) $(FOOTERS:%=lef/%.lef) $(FOOTERS:%=cells/%.cdl) cells/inv_x1.cdl
	$(TCLSH) study/sizing/guide.tcl write build/study build/study -constants build/study/eq4_constants.tcl

study-split-sizing: build/study/study_split.rst build/study/study_sizing.rst build/study/eq4_constants.tcl

study: $(STUDY) study-split-sizing study-kit
# the study's comparison with the kit's cells; doc/study_kit.rst is the committed copy
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_4

# after the library's own extraction, because both write into build/extracted
build/extracted/kit.stamp: build/extracted/stamp signoff/deepfooter.toml
	signoff extract signoff/deepfooter.toml $(KIT_CELLS) >build/log/kit.extract.log 2>&1 \
		|| { cat build/log/kit.extract.log; exit 1; }
	touch $@

build/study/study_kit.rst: build/extracted/stamp build/extracted/kit.stamp study/kit/compare.tcl \
		study/kit/kit.sp study/kit/section.rst tests/lib/spice.tcl \
		build/lef/inv_x1.lef build/lef/buf_x4.lef build/lef/aobuf_x4.lef
	$(TCLSH) study/kit/compare.tcl -o $@

study-kit: build/study/study_kit.rst

# a datasheet of every cell from the committed Liberty, LEF and results tables, the open rows of
# the specification and the hand-written notes in doc/cells/notes; make update copies them into doc/cells
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)

$(DATASHEETS) &: char/datasheet.tcl char/cells.tcl $(CORNERS:%=lib/deepfooter_%.lib) $(CELLS:%=lef/%.lef) \
		lef/dfcore.lef doc/study_sizing.rst doc/latch_table.rst signoff/pending signoff/deepfooter.limits.toml \
		$(wildcard doc/cells/notes/*.rst)
	$(TCLSH) char/datasheet.tcl -o build/datasheets $(CELLS)

datasheets: $(DATASHEETS)

# copy the views just built over the committed ones; characterisation reads the committed
# schematics, so those are copied first
update:
	$(MAKE) views build/sweep/sweep.toml build/sweep/sweep_footer.sp build/sweep/sweep.v
	cp $(CELLS:%=build/lef/%.lef) build/lef/dfcore.lef lef/
	cp $(CDL) cells/
	$(MAKE) char
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp build/sweep/sweep.toml signoff/
	cp build/sweep/sweep_footer.sp benches/
	cp build/sweep/sweep.v blocks/sweep/
	$(MAKE) study
	cp $(STUDY) build/study/study_split.rst build/study/study_sizing.rst doc/
	cp build/study/eq4_constants.tcl study/sizing/
	$(MAKE) study-kit
	cp build/study/study_kit.rst doc/
	$(MAKE) datasheets
	cp $(DATASHEETS) doc/cells/

# the unit test files side by side, as many at a time as make's -j
test: all
	$(TCLSH) tests/run.tcl

check: all sweep study datasheets
	$(MAKE) test
	signoff run signoff/deepfooter.toml
	signoff run build/sweep/sweep.toml

clean:
	rm -rf build
