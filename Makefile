# Inslew build

CELLS := clkgen bootswitch ota bias tgate cappair
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set netlist_dir build/netlist'
PYTHON ?= python3
export TMPDIR ?= /tmp

NETLISTS := $(CELLS:%=build/netlist/%.spice)

# drawn blocks, each typed out by its own Magic Tcl script
DRAWN := ota bootswitch cappair
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layout layout-png crossings symbols clkgen-schematic test signoff check clean

all: netlists layout

netlists: $(NETLISTS)

# netlist each leaf cell
# xschem exits 1 with no netlist where HOME has no .xschem, so the folder is made first.
build/netlist/%.spice: design/xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s $<
	@test -s $@

# draw each block; the script saves CELL.mag and writes CELL.gds in the folder it runs in
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no GDS from layout/$*.tcl"; exit 1; }

# render the committed pictures of the drawn blocks (doc/layout_CELL.png) from the built GDS
layout-png: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

# each block's shortest bench once at the crossings of the ranges, outside CI; logs in build/crossings
CROSSINGS := x_ss_cold,x_ff_hot_low,x_ss_hot_high,x_ss_rc_low,x_ff_rc_high

crossings: netlists layout
	@mkdir -p build/crossings
	for bench in clk stress ota gain loop; do \
	  signoff sim crossings/inslew.toml $$bench --corner $(CROSSINGS) --samples 0 2>&1 | tee build/crossings/$$bench.log; \
	done
	signoff sim crossings/cappair.toml ratio --corner $(CROSSINGS) --samples 0 2>&1 | tee build/crossings/ratio.log

# regenerate a committed symbol from its schematic's pins
symbols: $(CELLS:%=design/xschem/%.sym)

# make_symbol keeps the text of a symbol that exists, so the old one is removed first.
design/xschem/%.sym: design/xschem/%.sch
	@mkdir -p $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) --command "xschem load $<; xschem make_symbol; xschem exit closewindow force"
	echo "T {Generated from $*.sch by make symbols} -130 50 0 0 0.15 0.15 {layer=13}" >> $@

# type out the clock generator's schematic from its device list
clkgen-schematic:
	$(PYTHON) design/xschem/clkgen_sch.py design/xschem/clkgen.sch

test: netlists
	$(PYTHON) tests/run.py

# sign off every configuration; only SIGNOFF PASS is signed off, SIGNOFF OPEN lists what is pending
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
