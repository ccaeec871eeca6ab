# ----------------------------------------------------------------------
# Makefile    Build, views and sign-off of the Axstil library
# ----------------------------------------------------------------------

PYTHON  ?= python3
AXSTIL   = $(PYTHON) -m axstil.cli
CELLS   := $(basename $(notdir $(wildcard cells/*.cdl)))
CORNERS := typ_1p20V_25C slow_1p08V_125C
LAYOUT  := $(wildcard axstil/*.py axstil/pcells/*.py axstil/cells/*.py)

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef) build/lef/axstil_sites.lef
VERILOG   := $(CELLS:%=build/verilog/%.v)
LIB       := $(CORNERS:%=build/lib/axstil_%.lib)
DATASHEET := $(CELLS:%=build/doc/datasheets/%.rst)
EXTRACTED := build/extracted/.done
TYPICAL   := build/lib/axstil_typ_1p20V_25C.lib

.PHONY: all gds lef extract lib verilog datasheet views levels unit signoff test \
        stage-layout stage-characterisation stage-unit stage-signoff clean

all: views

# ----------------------------------------------------------------------
# Layout and abstracts
# ----------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: cells/%.cdl $(LAYOUT)
	$(AXSTIL) gds $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/%.cdl axstil/lef.py
	$(AXSTIL) lef $*

build/lef/axstil_sites.lef: axstil/lef.py axstil/template.py
	$(AXSTIL) lef $(firstword $(CELLS))

extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) cells/*.cdl
	signoff extract signoff/axstil.toml
	touch $@

# ----------------------------------------------------------------------
# Characterisation and behaviour
# ----------------------------------------------------------------------

lib: $(LIB)

$(LIB) &: $(EXTRACTED) $(LEF) $(wildcard axstil/characterise/*.py) axstil/library.py signoff/axstil.limits.toml
	$(AXSTIL) characterise

verilog: $(VERILOG)

build/verilog/%.v: cells/%.cdl $(TYPICAL) axstil/verilog.py axstil/library.py
	$(AXSTIL) verilog $* --liberty $(TYPICAL)

datasheet: $(DATASHEET)

$(DATASHEET) &: $(LIB) $(LEF) axstil/datasheet.py
	$(AXSTIL) datasheet --lef build/lef

levels: $(EXTRACTED)
	$(AXSTIL) levels

views: lef lib verilog datasheet
	mkdir -p lef lib verilog doc/datasheets
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEET) doc/datasheets/

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

unit: $(EXTRACTED)
	$(PYTHON) -m pytest -q tests

signoff: lef lib verilog datasheet
	signoff run signoff/axstil.toml

STAGE = t=$$(date +%s); trap 'printf "stage %-20s %5d s\n" "$@" $$(( $$(date +%s) - t ))' EXIT;

test:
	@$(MAKE) --no-print-directory stage-layout
	@$(MAKE) --no-print-directory stage-characterisation
	@$(MAKE) --no-print-directory stage-unit
	@$(MAKE) --no-print-directory stage-signoff

stage-layout:
	@$(STAGE) $(MAKE) --no-print-directory lef extract levels

stage-characterisation:
	@$(STAGE) $(MAKE) --no-print-directory lib verilog datasheet

stage-unit:
	@$(STAGE) $(MAKE) --no-print-directory unit

stage-signoff:
	@$(STAGE) $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
