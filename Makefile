PYTHON ?= python3
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GALLERY := cells/gallery.toml
CELLS := $(shell $(PYTHON) -m myskyclassdcells.gallery $(GALLERY) --list)
TOP := primitives_gallery
SOURCES := $(wildcard myskyclassdcells/*.py myskyclassdcells/*/*.py myskyclassdcells/data/*)

# driver blocks: primitive instances, placement scripts, schematics and testbenches
XSCHEM ?= xschem
XSCHEMRC := xschem/xschemrc
DRIVER := $(wildcard cells/driver.toml)
DRIVER_CELLS := $(if $(DRIVER),$(shell $(PYTHON) -m myskyclassdcells.gallery $(DRIVER) --list))
BLOCKS := $(basename $(notdir $(wildcard layout/*.py)))
TESTBENCHES := $(basename $(notdir $(wildcard xschem/tb_*.sch)))
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym xschem/driver/*.sym xschem/primitives/*.sym)

.PHONY: all primitives symbols driver driver-symbols signoff test check clean
.SECONDARY:

all: primitives driver signoff

primitives: $(CELLS:%=build/gds/%.gds) build/gds/$(TOP).gds

build/.views: $(GALLERY) $(SOURCES)
	$(PYTHON) -m myskyclassdcells.gallery $(GALLERY) --build build
	touch $@

build/tcl/%.tcl build/spice/%.spice build/sym/%.sym: build/.views
	@test -f $@

build/gds/%.gds: build/tcl/%.tcl
	@mkdir -p build/mag build/gds build/log
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.magic.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/log/$*.magic.log; exit 1; }

# every gallery cell placed in one top cell, which the geometry bench measures
build/gds/$(TOP).gds: $(CELLS:%=build/gds/%.gds)
	$(PYTHON) -m myskyclassdcells.top $(GALLERY) --name $(TOP) --build build

symbols: $(CELLS:%=build/sym/%.sym)
	cp $^ xschem/primitives/

driver: $(DRIVER_CELLS:%=build/driver/gds/%.gds) $(BLOCKS:%=build/driver/gds/%.gds) \
        $(BLOCKS:%=build/lvs/%.spice) $(BLOCKS:%=build/blocksym/%.sym) $(TESTBENCHES:%=build/benches/%.spice)

build/driver/.views: $(DRIVER) $(SOURCES)
	$(PYTHON) -m myskyclassdcells.gallery $(DRIVER) --build build/driver
	touch $@

build/driver/tcl/%.tcl build/driver/spice/%.spice build/driver/sym/%.sym: build/driver/.views
	@test -f $@

$(DRIVER_CELLS:%=build/driver/gds/%.gds): build/driver/gds/%.gds: build/driver/tcl/%.tcl
	@mkdir -p build/driver/mag build/driver/gds build/log
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/driver_$*.magic.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/log/driver_$*.magic.log; exit 1; }

# a block's placement script reads the built instances' pins, so it runs after them
build/driver/blocks/%.tcl: layout/%.py $(DRIVER_CELLS:%=build/driver/gds/%.gds) $(SOURCES)
	PYTHONPATH=. $(PYTHON) $< --build build/driver

$(BLOCKS:%=build/driver/gds/%.gds): build/driver/gds/%.gds: build/driver/blocks/%.tcl
	@mkdir -p build/driver/mag build/driver/gds build/log
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/block_$*.magic.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/log/block_$*.magic.log; exit 1; }

# the schematic's netlist as xschem writes it, with the library's subcircuit of every instance appended
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem build/log
	$(XSCHEM) -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1' -o build/xschem -N $*.spice $< \
	  > build/log/xschem_$*.log 2>&1 </dev/null
	@test -s $@ || { cat build/log/xschem_$*.log; exit 1; }
	@! grep "IS MISSING" $@ || { rm $@; exit 1; }

build/lvs/%.spice: build/xschem/%.spice $(DRIVER_CELLS:%=build/driver/spice/%.spice)
	$(PYTHON) -m myskyclassdcells.netlist $< --spice build/driver/spice --spice build/spice --out $@

build/benches/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/benches build/log
	$(XSCHEM) -q -x -n -s --rcfile $(XSCHEMRC) -o build/benches -N $*.spice $< > build/log/xschem_$*.log 2>&1 </dev/null
	@test -s $@ || { cat build/log/xschem_$*.log; exit 1; }
	@! grep "IS MISSING" $@ || { rm $@; exit 1; }

# a block's symbol follows the port order of its schematic's netlist
build/blocksym/%.sym: build/xschem/%.spice
	$(PYTHON) -m myskyclassdcells.blocksym $< --out $@

driver-symbols: $(DRIVER_CELLS:%=build/driver/sym/%.sym) $(BLOCKS:%=build/blocksym/%.sym)
	@mkdir -p xschem/driver
	$(if $(DRIVER_CELLS),cp $(DRIVER_CELLS:%=build/driver/sym/%.sym) xschem/driver/)
	$(if $(BLOCKS),cp $(BLOCKS:%=build/blocksym/%.sym) xschem/)

# both configurations run, and either failing fails the target
signoff: primitives driver
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/classd.toml || status=1; \
	exit $$status

test: primitives driver
	$(PYTHON) -m pytest -q -rx tests

check: primitives driver
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
