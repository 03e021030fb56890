# arnica-slew build
CELLS := bias amplifier detector boost
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
DRAWN := boost detector
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install netlists layout sim test signoff crossings clean

all: netlists layout

install:
	bash tools/install.sh

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, which a clean home lacks
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Magic keeps a failed script's cells and writes no GDS, so a missing file is the failure.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/gds/$*.log"; exit 1; }

sim: install netlists
	signoff sim signoff/arnica_slew.toml settle track --corner tt

signoff: netlists
	signoff run signoff/arnica_slew.toml

# corner crossings that CI does not run, recorded in doc/crossings.md
crossings: install netlists
	signoff sim signoff/crossings/arnica_slew_crossings.toml settle loop charge track track_pin startup deadzone rest --out build/signoff/crossings

test: install
	tclsh tests/run.tcl

clean:
	rm -rf build spec
