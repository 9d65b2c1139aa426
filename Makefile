PYTHON ?= python3
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GALLERY := cells/gallery.toml
CELLS := $(shell $(PYTHON) -m myskyclassdcells.gallery $(GALLERY) --list)
TOP := primitives_gallery
SOURCES := $(wildcard myskyclassdcells/*.py myskyclassdcells/*/*.py myskyclassdcells/data/*)

.PHONY: all primitives symbols signoff test check clean
.SECONDARY:

all: primitives signoff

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

signoff: primitives
	signoff run signoff/primitives.toml

test: primitives
	$(PYTHON) -m pytest -q -rx tests

check: primitives
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
