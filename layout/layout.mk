# sopwise_cell layout rules

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_MAGIC ?= magic
LAYOUT_KIT = $(or $(PDK_ROOT),$(error PDK_ROOT is not set))/$(or $(PDK),sky130A)
LAYOUT_SIZES ?= sizes/column16.yaml
LAYOUT_WORK = build/layout/sopwise_cell

.PHONY: gds lef update-lef check-abut

gds: build/gds/sopwise_cell.gds build/gds/sopwise_cell_tile2x2.gds

lef: build/lef/sopwise_cell.lef

# Device list
$(LAYOUT_WORK)/devices.txt: $(LAYOUT_SIZES) layout/sopwise_cell.py
	$(LAYOUT_PYTHON) layout/sopwise_cell.py devices $(LAYOUT_SIZES) $@

# Devices from the kit's generators
$(LAYOUT_WORK)/devices.done: $(LAYOUT_WORK)/devices.txt layout/sopwise_cell_devices.tcl
	rm -f $@
	LAYOUT_DEVICE_LIST=$< LAYOUT_DEVICE_DIR=$(LAYOUT_WORK) $(LAYOUT_MAGIC) -dnull -noconsole \
		-rcfile $(LAYOUT_KIT)/libs.tech/magic/$(or $(PDK),sky130A).magicrc layout/sopwise_cell_devices.tcl \
		</dev/null >$(LAYOUT_WORK)/magic.log 2>&1 || { cat $(LAYOUT_WORK)/magic.log; exit 1; }
	grep '^wrote ' $(LAYOUT_WORK)/magic.log
	touch $@

# Cell layout
build/gds/sopwise_cell.gds: $(LAYOUT_WORK)/devices.done layout/sopwise_cell.py $(LAYOUT_SIZES)
	$(LAYOUT_PYTHON) layout/sopwise_cell.py draw $(LAYOUT_SIZES) $(LAYOUT_WORK) $@

# Mirrored 2 x 2 tile
build/gds/sopwise_cell_tile2x2.gds: build/gds/sopwise_cell.gds layout/sopwise_cell_tile.py
	$(LAYOUT_PYTHON) layout/sopwise_cell_tile.py $< $@ --rows 2 --columns 2

# Abstract
build/lef/sopwise_cell.lef: build/gds/sopwise_cell.gds layout/sopwise_cell_lef.py
	$(LAYOUT_PYTHON) layout/sopwise_cell_lef.py $< sopwise_cell $@

# Committed abstract
update-lef: build/lef/sopwise_cell.lef
	cp $< lef/sopwise_cell.lef

# Tile DRC, KLayout deck and Magic
check-abut: build/gds/sopwise_cell_tile2x2.gds layout/check_drc.py
	$(LAYOUT_PYTHON) layout/check_drc.py $< sopwise_cell_tile2x2 build/layout/check-abut
