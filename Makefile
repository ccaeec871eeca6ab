# ----------------------------------------------------------------------
# Makefile    Build, views and sign-off of the Axstil library
# ----------------------------------------------------------------------

PYTHON  ?= python3
AXSTIL   = $(PYTHON) -m axstil.cli
CELLS   := $(basename $(notdir $(wildcard cells/*.cdl)))
SOURCES := $(wildcard axstil/*.py axstil/pcells/*.py axstil/cells/*.py)

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all gds lef verilog views extract levels unit signoff test stage-unit stage-views stage-signoff clean

all: views

# ----------------------------------------------------------------------
# Layout and views
# ----------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: cells/%.cdl $(SOURCES)
	$(AXSTIL) gds $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/%.cdl axstil/lef.py
	$(AXSTIL) lef $*

verilog: $(VERILOG)

build/verilog/%.v: cells/%.cdl axstil/verilog.py axstil/library.py
	$(AXSTIL) verilog $*

views: lef verilog
	mkdir -p lef verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

extract: gds
	signoff extract signoff/axstil.toml

levels: extract
	$(AXSTIL) levels

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: gds lef verilog
	signoff run signoff/axstil.toml

STAGE = t=$$(date +%s); trap 'printf "stage %-20s %5d s\n" "$@" $$(( $$(date +%s) - t ))' EXIT;

test:
	@$(MAKE) --no-print-directory stage-unit
	@$(MAKE) --no-print-directory stage-views
	@$(MAKE) --no-print-directory stage-signoff

stage-unit:
	@$(STAGE) $(MAKE) --no-print-directory unit

stage-views:
	@$(STAGE) $(MAKE) --no-print-directory gds lef verilog levels

stage-signoff:
	@$(STAGE) $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
