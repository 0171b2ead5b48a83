# ======================================================================
# Makefile               Build and test of the bdrv library
# ======================================================================

PDK_ROOT ?= /opt/pdk
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    ?= magic
BUILD    ?= build
JOBS     ?= $(shell nproc)
PYTHON   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

STYLES   := plain island typea typeb
CELLS    := $(addprefix bdrv_slice_,$(STYLES))
BALLASTED := $(addprefix bdrv_slice_,island typea typeb)
BLOCKS   := bdrv_bias bdrv_term bdrv_row_pairs

# Drive rows: the committed ones, with LEF, schematic, Liberty and
# Verilog, and the x1 rows of the other styles, built for sign-off only
COMMITTED_ROWS := bdrv_tx_typeb_x1 bdrv_tx_typeb_x2
ROWS           := $(COMMITTED_ROWS) $(addprefix bdrv_tx_,$(addsuffix _x1,plain island typea))

# ----------------------------------------------------------------------
# Default slice parameters (um)
# ----------------------------------------------------------------------

STYLE ?= plain
WP    ?= 100
WN    ?= 60
WF    ?= 10
L     ?= 0.6
S     ?= 1.75
NAME  ?=
N     ?= 2

# A row holds the library slices, whose schematics are the committed
# ones, so it is always built at the library sizes
ROW_SIZES := BDRV_WP=100 BDRV_WN=60 BDRV_WF=10 BDRV_L=0.6 BDRV_S=1.75

GEN_SOURCES := $(wildcard gen/*.tcl)

.PHONY: all views slice row lef schematics lib characterise range current ballast-check ballast-report rail latchup extract datasheet test clean

all: lef schematics lib

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

slice:
	BDRV_STYLE='$(STYLE)' BDRV_WP='$(WP)' BDRV_WN='$(WN)' BDRV_WF='$(WF)' \
	BDRV_L='$(L)' BDRV_S='$(S)' BDRV_NAME='$(NAME)' BDRV_BUILD='$(BUILD)' \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) gen/build.tcl </dev/null

$(BUILD)/gds/bdrv_slice_%.gds: $(GEN_SOURCES) cells/bdrv_slice_%.spice
	$(MAKE) --no-print-directory slice STYLE=$* BUILD=$(BUILD) > $(BUILD)/log/bdrv_slice_$*.log 2>&1 \
	    || { tail -20 $(BUILD)/log/bdrv_slice_$*.log; exit 1; }

# Bias cell, termination and style test row on the tracks of the default
# typeb slice; the test row also writes its schematic to build/spice.
# Magic writes no EXTBlock for rppd, so it is added to the GDS after.
$(BUILD)/gds/bdrv_%.gds: $(GEN_SOURCES) gen/extblock.py cells/bdrv_bias.spice cells/bdrv_term.spice \
        $(wildcard cells/bdrv_slice_*.spice) | $(BUILD)/log
	BDRV_CELL='$*' BDRV_STYLE=typeb BDRV_WP='$(WP)' BDRV_WN='$(WN)' BDRV_WF='$(WF)' \
	BDRV_L='$(L)' BDRV_S='$(S)' BDRV_BUILD='$(BUILD)' \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) gen/build.tcl </dev/null > $(BUILD)/log/bdrv_$*.log 2>&1 \
	    || { tail -20 $(BUILD)/log/bdrv_$*.log; exit 1; }
	$(PYTHON) gen/extblock.py $@

# One drive row of N slices of STYLE, with its schematic in build/spice.
# A refused STYLE or N stops Magic before anything is written.
row:
	BDRV_CELL=row BDRV_STYLE='$(STYLE)' BDRV_COUNT='$(N)' $(ROW_SIZES) BDRV_BUILD='$(BUILD)' \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) gen/build.tcl </dev/null
	$(PYTHON) gen/extblock.py $(BUILD)/gds/bdrv_tx_$(STYLE)_x$(N).gds

row_style = $(word 1,$(subst _x, ,$(1)))
row_count = $(word 2,$(subst _x, ,$(1)))

$(BUILD)/gds/bdrv_tx_%.gds: $(GEN_SOURCES) gen/extblock.py cells/bdrv_bias.spice \
        $(wildcard cells/bdrv_slice_*.spice) | $(BUILD)/log
	$(MAKE) --no-print-directory row STYLE=$(call row_style,$*) N=$(call row_count,$*) BUILD=$(BUILD) \
	    > $(BUILD)/log/bdrv_tx_$*.log 2>&1 \
	    || { tail -20 $(BUILD)/log/bdrv_tx_$*.log; exit 1; }

$(BUILD)/log:
	mkdir -p $@

# The build and the checks read build/; only lef and lib copy the views
# into the repository, so that signoff's rebuilt check compares the
# committed ones with a fresh build.
views: | $(BUILD)/log
	$(MAKE) $(foreach cell,$(CELLS) $(BLOCKS) $(ROWS),$(BUILD)/gds/$(cell).gds)

lef: views
	cp $(foreach cell,$(CELLS) $(BLOCKS) $(COMMITTED_ROWS),$(BUILD)/lef/$(cell).lef) lef/

schematics: views
	cp $(foreach cell,$(COMMITTED_ROWS),$(BUILD)/spice/$(cell).spice) cells/

# ----------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------

TCLSH     ?= tclsh
LIB_TT    := bdrv_tt_1p2V_3p3V_27C.lib
# bdrv_tx_typeb_x1 has no Liberty, to keep CI within its budget; it is a
# drc, lvs, pex and lef cell of bdrv_row.toml.
LIB_CELLS := $(CELLS) bdrv_tx_typeb_x2

# Characterised on the netlists that signoff simulates, extracted into a
# folder of our own so that a sign-off run's folder is never emptied
characterise: views
	signoff extract signoff/bdrv.toml $(LIB_CELLS) bdrv_bias bdrv_term --out $(BUILD)/char/extract --to $(BUILD)/extracted
	$(TCLSH) char/characterise.tcl -netlists $(BUILD)/extracted -lef $(BUILD)/lef \
	    -work $(BUILD)/char/runs -out $(BUILD)/lib -jobs $(JOBS) -cells '$(LIB_CELLS)'
	$(TCLSH) char/verilog.tcl $(BUILD)/lib/$(LIB_TT) $(BUILD)/verilog $(LIB_CELLS)

lib: characterise
	cp $(BUILD)/lib/*.lib lib/
	cp $(foreach cell,$(LIB_CELLS),$(BUILD)/verilog/$(cell).v) cells/

# ----------------------------------------------------------------------
# Range variants
# ----------------------------------------------------------------------

RANGE_LIST := cells/range_variants.txt
RANGE      := $(shell awk '!/^\#/ && NF { print $$1 }' $(RANGE_LIST))

# A variant's parameters as make arguments, from its line of the list
range_args = $(shell awk -v name=$(1) '$$1 == name { printf "STYLE=%s WP=%s WN=%s WF=%s L=%s S=%s", $$2, $$3, $$4, $$5, $$6, $$7 }' $(RANGE_LIST))

range: | $(BUILD)/log
	$(MAKE) $(foreach cell,$(RANGE),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/bdrv_range_%.gds: $(GEN_SOURCES) $(RANGE_LIST) $(wildcard cells/bdrv_slice_*.spice)
	$(MAKE) --no-print-directory slice NAME=bdrv_range_$* $(call range_args,bdrv_range_$*) BUILD=$(BUILD) \
	    > $(BUILD)/log/bdrv_range_$*.log 2>&1 \
	    || { tail -20 $(BUILD)/log/bdrv_range_$*.log; exit 1; }

# ----------------------------------------------------------------------
# Extraction and tests
# ----------------------------------------------------------------------

extract: views
	signoff extract signoff/bdrv.toml

# DC current check of every slice at its 18 mA rating, of the termination
# arms, and of the straps along the test row and the committed drive
# rows at the row's 42.35 mA
current: views
	status=0; \
	for cell in $(CELLS); do \
	    echo "current check: $$cell"; \
	    $(PYTHON) checks/current.py $(BUILD)/gds/$$cell.gds --current 18 || status=1; \
	done; \
	echo "current check: bdrv_term"; \
	$(PYTHON) checks/current.py $(BUILD)/gds/bdrv_term.gds --path PADP:PADN --current 42.35 || status=1; \
	for cell in bdrv_row_pairs $(COMMITTED_ROWS); do \
	    echo "current check: $$cell"; \
	    $(PYTHON) checks/current.py $(BUILD)/gds/$$cell.gds --through PADP,PADN,IOVDD,IOVSS \
	        --current 42.35 || status=1; \
	done; \
	test $$status -eq 0

# Ballast check of every ballasted slice, on the GDS alone
ballast-check: views
	status=0; \
	for cell in $(BALLASTED); do \
	    $(PYTHON) checks/ballast.py check $(BUILD)/gds/$$cell.gds || status=1; \
	done; \
	test $$status -eq 0

# Ballast report of every ballasted slice and range variant against the
# unreduced network of its RC extraction, written to doc/ballast.rst. A
# device outside the 15 percent agreement fails the report unless
# signoff/pending holds its unmet:ballast_agreement row.
BALLASTED_RANGE := $(shell awk '!/^\#/ && NF && $$2 != "plain" { print $$1 }' $(RANGE_LIST))
BALLAST_PENDING ?= signoff/pending

ballast-report: views range
	signoff extract signoff/bdrv.toml $(BALLASTED) --out $(BUILD)/ballast/extract --to $(BUILD)/extracted -j 2
	signoff extract signoff/bdrv_range.toml $(BALLASTED_RANGE) --out $(BUILD)/ballast/extract_range \
	    --to $(BUILD)/extracted -j 2
	$(PYTHON) checks/ballast.py report \
	    $(foreach cell,$(BALLASTED),$(BUILD)/gds/$(cell).gds $(BUILD)/ballast/extract/cells/$(cell)/rc/flat.res.ext) \
	    $(foreach cell,$(BALLASTED_RANGE),$(BUILD)/gds/$(cell).gds \
	        $(BUILD)/ballast/extract_range/cells/$(cell)/rc/flat.res.ext) \
	    --doc doc/ballast.rst --pending $(BALLAST_PENDING) \
	    --date $$(date +%F) --commit $$(git rev-parse --short HEAD); \
	status=$$?; \
	if [ $$status -eq 1 ] && grep -q '^unmet:ballast_agreement ' $(BALLAST_PENDING); then \
	    echo "ballast report: the miss stands in signoff/pending"; status=0; \
	fi; \
	test $$status -eq 0

# Rail check: every cell on the slices' VBIAS track and height, the
# slices on one pitch, the rows' height, and each drive row as wide as
# bdrv_bias and its slices
rail: views
	$(PYTHON) checks/rail.py $(foreach cell,$(CELLS) bdrv_bias bdrv_term,$(BUILD)/lef/$(cell).lef)
	$(PYTHON) checks/rail.py $(foreach cell,$(ROWS) bdrv_row_pairs $(CELLS) bdrv_bias bdrv_term,$(BUILD)/lef/$(cell).lef) --row

# Latch-up check of every cell, block, row and range variant: every
# part of N+ Activ in PWell within 20 um of a substrate tie (LU.b). It
# stands in for the kit deck's LU.b, which passes a diffusion that
# touches its grown ties anywhere.
latchup: views range
	$(PYTHON) checks/latchup.py $(foreach cell,$(CELLS) $(BLOCKS) $(ROWS) $(RANGE),$(BUILD)/gds/$(cell).gds)

test: views
	$(MAKE) -j$(JOBS) range
	$(MAKE) --no-print-directory characterise
	tests/run
	$(MAKE) --no-print-directory current ballast-check ballast-report rail latchup
	signoff run signoff/bdrv.toml; status=$$?; \
	signoff run signoff/bdrv_row.toml; status_row=$$?; \
	signoff run signoff/bdrv_range.toml; status_range=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$status -eq 0 -a $$status_row -eq 0 -a $$status_range -eq 0

# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

# Written from the sign-off run of signoff/bdrv.toml that make test
# leaves in build/signoff/bdrv; the waveform reruns its tx_typeb deck.
DATASHEET_RUN ?= $(BUILD)/signoff/bdrv

datasheet: views
	$(PYTHON) gen/pictures.py $(DATASHEET_RUN) --gds $(BUILD)/gds --out doc/img
	$(PYTHON) gen/datasheet.py $(DATASHEET_RUN) --commit $$(git describe --always --dirty --abbrev=7) \
	    --out doc/datasheet.rst

clean:
	rm -rf $(BUILD)
