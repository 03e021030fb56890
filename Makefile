# arnica-slew build
CELLS := bias amplifier detector boost
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
DRAWN := bias amplifier detector boost
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install netlists layout picture wire-loads sim test signoff crossings plots clean

all: netlists layout

install:
	bash tools/install.sh

netlists: $(NETLISTS) build/netlist/arnica_slew.spice

# xschem wants a ~/.xschem folder, which a clean home lacks
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

layout: $(LAYOUTS) build/gds/arnica_slew.gds

build/gds/arnica_slew.gds: $(LAYOUTS)

# The drawn top is compared with its leaves and the top-level subcircuit, less the wire
# estimates that stand in for its routing in the schematic view.
build/netlist/arnica_slew.spice: $(NETLISTS) spice/arnica_slew.spice
	cat $(NETLISTS) > $@
	grep -v '^cwire' spice/arnica_slew.spice >> $@

# Magic keeps a failed script's cells and writes no GDS, so a missing file is the failure.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/gds/$*.log"; exit 1; }

# Magic plots only through a display, so it runs on a virtual one; ImageMagick makes the PNG.
picture: build/gds/arnica_slew.gds
	cd build/gds && xvfb-run -a $(subst -dnull,-d XR,$(MAGIC)) $(CURDIR)/layout/picture.tcl < /dev/null > picture.log 2>&1
	/usr/bin/convert build/gds/arnica_slew.pnm -resize 800x800 -strip doc/layout.png

# wiring between the cells, for the estimates in spice/arnica_slew.spice
wire-loads: netlists layout
	for config in bias amplifier detector boost arnica_slew_drawn; do \
	  signoff extract signoff/$$config.toml || exit 1; \
	done
	tclsh tools/wire_loads.tcl

sim: install netlists layout
	signoff sim signoff/arnica_slew.toml settle track --corner tt

signoff: netlists layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# corner crossings that CI does not run, recorded in doc/crossings.md
crossings: install netlists layout
	signoff sim signoff/crossings/arnica_slew_crossings.toml settle loop charge track track_pin startup deadzone rest --out build/signoff/crossings

# the datasheet's curves and the leaf schematics in doc/plots; at most three ngspice run at once
PLOTS := signoff/plots/arnica_slew_plots.toml
SCHEMATIC_SVG := xschem -q -x --rcfile xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0'

# xschem's full zoom leaves out the ends of the long size notes beside the devices, so the view
# is zoomed out twice and the margin trimmed off.
plots: install netlists layout
	@mkdir -p build/plots doc/plots $(HOME)/.xschem
	for cell in $(CELLS); do \
	  rm -f build/plots/$$cell.svg; \
	  $(SCHEMATIC_SVG) --command "xschem zoom_full; xschem zoom_out; xschem zoom_out; xschem print svg $(CURDIR)/build/plots/$$cell.svg; exit" cells/$$cell.sch; \
	  test -s build/plots/$$cell.svg || { echo "xschem wrote no build/plots/$$cell.svg"; exit 1; }; \
	  /usr/bin/convert -density 300 -background white -flatten build/plots/$$cell.svg -trim +repage \
	    -bordercolor white -border 20 -resize 800x800 -strip -colors 64 PNG8:doc/plots/$$cell.png || exit 1; \
	done
	signoff sim $(PLOTS) settle_wave --corner tt,ss_cold,ss_hot,ff_cold -j 3 --out build/signoff/plots-settle
	signoff sim $(PLOTS) loop_wave --corner tt,ff_cold -j 2 --out build/signoff/plots-loop
	signoff sim $(PLOTS) dead_zone_wave --corner tt --out build/signoff/plots-dead-zone
	tclsh tools/plots.tcl

test: install
	tclsh tests/run.tcl

clean:
	rm -rf build spec
