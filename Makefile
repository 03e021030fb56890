# arnica-slew build
CELLS := bias amplifier detector boost
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all install netlists sim test signoff crossings clean

all: netlists

install:
	bash tools/install.sh

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, which a clean home lacks
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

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
