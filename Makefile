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

.PHONY: all netlists layout cosim layout-png plots model-records model-convergence crossings symbols clkgen-schematic tmc flow tm-timing test signoff check clean

all: netlists layout cosim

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

# tmctl for the tm bench's d_cosim, compiled by Icarus; the deck reads it as $ROOT/build/cosim/tmctl_cosim.vvp
COSIM := build/cosim/tmctl_cosim.vvp

cosim: $(COSIM)

$(COSIM): benches/tmctl_cosim.sv rtl/tmctl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/tmctl_cosim.sv rtl/tmctl.sv

# render the committed pictures of the drawn blocks (doc/layout_CELL.png) from the built GDS
layout-png: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

# the datasheet's main curves (doc/plot_*.png) at tt: the decks in plots/ and the stage's sfdr and bootlin benches,
# run through plots/plots.toml, then drawn by tools/plots.py; matplotlib is installed where it is missing
PLOT_BENCHES := plot_step sfdr plot_ota plot_loop plot_clk bootlin

plots: netlists layout
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install matplotlib
	for bench in $(PLOT_BENCHES); do signoff sim plots/plots.toml $$bench --corner tt --samples 0 || exit 1; done
	$(PYTHON) tools/plots.py build/signoff doc

# long records on the model (outside CI): the model against the transistors on sines kept out of its fit, at every
# corner (the model bench with MODEL_RECORDS=1), and a 4096-point spectrum and a slow ramp on the model alone; the
# table goes to doc/model-records.md
# signoff sim exits 1 here, since the records print no row's figure; records.py fails for any corner whose records
# the run did not write (the run empties its folder first)
model-records: netlists layout
	-MODEL_RECORDS=1 signoff sim signoff/inslew.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0
	$(PYTHON) model/records.py build/signoff/inslew.sim.model/spec/model doc/model-records.md

# the model bench's convergence run (design review DR15): its transistor stage at ten times tighter tolerances
model-convergence: netlists layout
	MODEL_TIGHTEN=10 signoff sim signoff/inslew.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0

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

# the controller's bench and reset test, as signoff runs them (bench tmc); work in build/tmc
tmc:
	sh tb/tmc.sh

# the controller through the stock OpenROAD flow, as signoff runs it (bench flow); work in build/flow
flow:
	flow/run.sh build/flow

# the routed controller's clk-to-output delays and edges at the stage's corners, which the tm bench takes (after make
# flow); the SDC's falling clk edge is at 50 ns
tm-timing:
	RESULTS=build/flow/orfs/results/sky130hd/tmctl/base LIB=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib \
	  openroad -exit -no_init flow/output_timing.tcl | awk '/^== /{corner = $$2; port = $$3} / \(out\)$$/{print corner, port, "delay_ns", $$3 - 50, "slew_ns", $$1}'

test: netlists
	$(PYTHON) tests/run.py

# sign off every configuration; only SIGNOFF PASS is signed off, SIGNOFF OPEN lists what is pending
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout cosim
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
