# sopwise build
PYTHON ?= python3
DESIGN ?= column16
ROWS ?= $(patsubst column%,%,$(DESIGN))
BIAS ?= default
SPEC ?= specs/$(DESIGN).yaml
SIZES ?= sizes/$(DESIGN).yaml
BLOCKS = sopwise_cell sopwise_cell_tile3x3 sopwise_precharge sopwise_write sopwise_sense
# blocks with a schematic and no layout yet
SCHEMATIC_ONLY = sopwise_clamp
LEF_BLOCKS = sopwise_cell sopwise_precharge sopwise_write sopwise_sense
TOOL = sopwise/kit.py sopwise/sizes.py sopwise/schematic.py

# look up a kit file in the kit module
kit_file = $(or $(shell $(PYTHON) -m sopwise.kit $(1)),$(error the kit has no $(1) file))

.PHONY: all size schematics test signoff clean
all: schematics gds lef

# size the column for its spec table and confirm it on the schematic
size:
	$(PYTHON) -m sopwise.cli size $(SPEC) --rows $(ROWS) --bias $(BIAS)

# type out the schematics and netlist them
schematics: $(BLOCKS:%=build/netlists/%.spice) $(SCHEMATIC_ONLY:%=build/netlists/%.spice)

# keep typed-out schematics, which are committed views, when make made them on the way
.PRECIOUS: xschem/%.sch xschem/%.sym
xschem/%.sch xschem/%.sym: $(SIZES) $(TOOL)
	$(PYTHON) -m sopwise.schematic --sizes $(SIZES) --out xschem --block $*

build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(call kit_file,xschemrc) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlists -N $*.spice $*.sch
	grep -q '^\.subckt $* ' $@

# netlist the subcells with their parents
build/netlists/sopwise_cell_tile3x3.spice: xschem/sopwise_cell.sch xschem/sopwise_cell.sym

test:
	$(PYTHON) -m pytest

signoff:
	signoff run signoff/sopwise.toml

clean:
	rm -rf build

include layout/layout.mk
