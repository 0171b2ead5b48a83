# ======================================================================
# Makefile               Build and test of the bdrv library
# ======================================================================

PDK_ROOT ?= /opt/pdk
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    ?= magic
BUILD    ?= build

STYLES   := plain island
CELLS    := $(addprefix bdrv_slice_,$(STYLES))

# ----------------------------------------------------------------------
# Default slice parameters (um)
# ----------------------------------------------------------------------

STYLE ?= plain
WP    ?= 100
WN    ?= 60
WF    ?= 10
L     ?= 0.6
S     ?= 1.75

GEN_SOURCES := $(wildcard gen/*.tcl)

.PHONY: all slice lef extract test clean

all: lef

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

slice:
	BDRV_STYLE='$(STYLE)' BDRV_WP='$(WP)' BDRV_WN='$(WN)' BDRV_WF='$(WF)' \
	BDRV_L='$(L)' BDRV_S='$(S)' BDRV_BUILD='$(BUILD)' \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) gen/build.tcl </dev/null

$(BUILD)/gds/bdrv_slice_%.gds: $(GEN_SOURCES)
	$(MAKE) --no-print-directory slice STYLE=$* BUILD=$(BUILD) > $(BUILD)/log/bdrv_slice_$*.log 2>&1 \
	    || { tail -20 $(BUILD)/log/bdrv_slice_$*.log; exit 1; }

$(BUILD)/log:
	mkdir -p $@

lef: | $(BUILD)/log
	$(MAKE) $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

# ----------------------------------------------------------------------
# Extraction and tests
# ----------------------------------------------------------------------

extract: lef
	signoff extract signoff/bdrv.toml

test: lef
	tests/run
	signoff run signoff/bdrv.toml; status=$$?; \
	signoff run signoff/bdrv_row.toml; status_row=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$status -eq 0 -a $$status_row -eq 0

clean:
	rm -rf $(BUILD)
