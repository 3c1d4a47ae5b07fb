# sopwise build
PYTHON ?= python3
DESIGN ?= column16
SIZES ?= sizes/$(DESIGN).yaml
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = sopwise_cell

.PHONY: all size schematics netlists test signoff clean
all: schematics gds lef

# size the cell and confirm it on the schematic
size:
	$(PYTHON) -m sopwise.cellsize --design $(DESIGN)

# type out the schematics from the sizes, then netlist them with xschem
schematics: $(CELLS:%=build/netlists/%.spice)

xschem/sopwise_cell.sch xschem/sopwise_cell.sym &: $(SIZES) sopwise/schematic.py sopwise/sizes.py
	$(PYTHON) -m sopwise.schematic --sizes $(SIZES) --out xschem

build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlists -N $*.spice $*.sch
	grep -q '^\.subckt $* ' $@

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/sopwise.toml

clean:
	rm -rf build

include layout/layout.mk
