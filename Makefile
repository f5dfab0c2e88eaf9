# Inslew build

CELLS := clkgen bootswitch ota bias tgate cappair
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set netlist_dir build/netlist'
PYTHON ?= python3
export TMPDIR ?= /tmp

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists symbols test signoff clean

all: netlists

netlists: $(NETLISTS)

# netlist each leaf cell
# xschem exits 1 with no netlist where HOME has no .xschem, so the folder is made first.
build/netlist/%.spice: design/xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s $<
	@test -s $@

# regenerate a committed symbol from its schematic's pins
symbols: $(CELLS:%=design/xschem/%.sym)

design/xschem/%.sym: design/xschem/%.sch
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) --command "xschem load $<; xschem make_symbol; xschem exit closewindow force"
	echo "T {Generated from $*.sch by make symbols} -130 50 0 0 0.15 0.15 {layer=13}" >> $@

test: netlists
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlists
	signoff run signoff/inslew.toml

clean:
	rm -rf build
