# Inslew

Inslew is a switched-capacitor sample-and-amplify stage with a gain of 2, built on SKY130 (sky130A, 1.8 V devices).
It is the front end of the monitor converter in an optical-link transceiver: it samples photodiode and laser-bias
voltages from 0.75 to 1.05 V at 10 MS/s and hands vcm + 2 (vin - vcm), 0.6 to 1.2 V, to the next stage's 1 pF. The
input switch is bootstrapped, so that its resistance does not follow the signal. The other blocks are plain: a
cross-coupled NOR clock generator with current-starved delay chains, a single-ended folded-cascode OTA, a bias
network fed by a 19 uA bench current, and lvt transmission gates. Cs is 2 pF and Cf 1 pF of cap_mim_m3_1, with
vcm at 0.9 V. The stage runs from 1.62 to 1.98 V over -40 to 85 C. The OTA, the bootstrapped switch and the
capacitor pair (common-centroid units with dummies) are drawn in Magic, and the stage is simulated with their
extracted layouts.

```
                 p1s
 vin ───────[bootswitch]──┐
 atest_in ──[tgate p1t]───┤ bs         x
 vcm ───────[tgate p2]────┴──||Cs 2p||──┬──────────(-)\
                                        │              OTA >──┬──────────┬── out ── 1 pF next stage
                         vcm ───────────┼──────────(+)/       │          └─[tgate aten]── atest_out
                                        ├──[tgate p1a]────────┤
                                        └──||Cf 1p||── f ─[tgate p2]─┘
                                                      └─[tgate p1]── vcm

 clk hold tsel ─[clkgen]─ p1a p1 p1s p1t p2 (and complements)    ibias 19 uA ─[bias]─ vbn vbcn vbcp vbp
```

## Results

Every figure below was made by `.ci/run` on a clean clone of commit 4869261 with an empty HOME (run Z), which runs
`signoff run` on the four configurations in `signoff/`; each ends SIGNOFF PASS. The OTA, the bootswitch and the
capacitor pair are drawn in Magic and simulated from their layouts' extraction (capacitance only) in every row; the
clock generator, the bias cell, the transmission gates and the top level are simulated from their schematics, which
is why signoff calls the whole-stage rows "on the schematic". The worst value over the five corners (tt; ss at
1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C) is given, with its corner, and the mismatch rows are ten
fixed-seed samples at tt. The limits are the specification's; the rows marked "own" are the project's. The
datasheet (doc/datasheet.md) gives every corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| gain-of-2 step response from power-up (`function_typical`) | 1.98 to 2.02 V/V | 1.9982 V/V | tt | met |
| closed-loop gain (`gain`) | 1.98 to 2.02 V/V | 1.9975 V/V | ss_hot | met |
| closed-loop gain, mismatch (`gain_mismatch`) | 1.98 to 2.02 V/V | 1.9977 V/V | tt, ten samples | met |
| worst output sample error, offset included (`function`) | at most 10 mV | 3.8378 mV | ff_cold | met |
| worst output sample error, mismatch (`function_mismatch`) | at most 10 mV | 1.5434 mV | tt, ten samples | met |
| settling error of a 0.6 V step, both directions (`settling`) | at most 0.1 % | 0.0078529 % | ss_cold | met |
| SFDR, 0.6 Vpp output, 31 cycles in 64 samples (`sfdr`) | at least 60 dBc | 76.408 dBc | ss_hot | met |
| non-overlap, every gap (`nonoverlap`) | 2 to 6 ns | 2.7176 ns (largest 3.785) | ff_hot | met |
| amplify-loop phase margin at out = 1.2 V (`phase_margin`) | at least 60 deg | 75.236 deg | ff_cold | met |
| reset-loop phase margin (`phase_margin_reset`) | at least 45 deg | 61.648 deg | ss_cold | met |
| amplify-loop phase margin at out = 1.2 V, aten on and the 50 pF pin (`phase_margin_aten`, own) | at least 60 deg | 101.94 deg | ff_hot | met |
| bootstrap device terminal difference, in the stage (`bootstrap_stress`) | at most 2.05 V | 2.0284 V | ff_cold | met |
| bootswitch terminal difference over a test-mode run (`tm_stress`, own) | at most 2.05 V | 2.0303 V | ff_cold | met |
| OTA open-loop gain, 0.6 to 1.2 V (`ota_gain`) | at least 60 dB | 63.704 dB | ss_hot | met |
| power at 10 MS/s, bench bias included (`power`) | at most 2 mW | 0.77737 mW | tt | met |
| first sample after a 20 us hold (`hold_release`, own) | at most 10 mV | 0.93281 mV | ff_hot | met |
| untrimmed gain in test mode, 50 pF pin, 0.5 MHz (`tm_gain`, own) | 1.98 to 2.02 V/V | 1.9936 V/V | ss_hot | met |
| untrimmed offset in test mode, magnitude (`tm_offset`, own) | at most 10 mV | 4.0168 mV | ff_cold | met |
| SFDR of the model against the transistors (`model_agreement`) | at most 3 dB | 0.334 dB | ss_cold | met |
| the same on a sine kept out of the fit, 2.81 MHz, half amplitude (`model_agreement_heldout`, own) | at most 3 dB | 2.122 dB | tt | met |
| SFDR of the real-number model (`sfdr_model`) | at least 66 dBc | 76.58 dBc | ss_hot | met (stretch) |
| controller's self-checking bench, failed checks (`logic_bench`) | at most 0 | 0  | no corner | met |
| controller, unknown outputs or state after reset (`logic_reset`) | at most 0 | 0  | no corner | met |
| synthesised controller, outputs that no flop drives (`logic_registered`, own) | at most 0 | 0  | no corner | met |
| controller setup slack at 10 MHz, routed, slow and fast, 5 % derate (`logic_setup`) | at least 0 ns | 6.8575 ns | no corner | met |
| controller hold slack, routed (`logic_hold`) | at least 0 ns | 0.1709 ns | no corner | met |
| controller routing violations (`logic_route`) | at most 0 | 0  | no corner | met |
| input-referred noise, an estimate from .noise (`noise`) | at most 150 uV | 212.99 uV | ff_hot | missed (stretch) |
| HD2 of the bootswitch alone, 100 kHz (`bootstrap_hd2`) | none | -70.804 dBc | ss_hot | recorded |
| HD3 of the bootswitch alone, 100 kHz (`bootstrap_hd3`) | none | -85.278 dBc | ss_cold | recorded |

Each drawn block also passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in its own configuration,
where its rows are judged on the block alone, extracted (run Z):

| block | area | row | limit | worst | where |
|---|---|---|---|---|---|
| OTA (`signoff/ota.toml`) | 64.3 x 45.5 um, 2928 um2 | `ota_gain` | at least 60 dB | 63.70 dB | ss_hot |
| bootswitch (`signoff/bootswitch.toml`) | 33.0 x 36.2 um, 1195 um2 | `bootstrap_stress` | at most 2.05 V | 2.0066 V | ff_cold |
| | | `bootstrap_stress_high_supply` | at most 2.05 V | 2.0056 to 2.0075 V | 1.98 V, -40 and 85 C, tt, ss, ff, ten samples each |
| capacitor pair (`signoff/cappair.toml`) | 104.1 x 69.0 um, 7187 um2 | `cap_ratio` | 1.98 to 2.02 | 2.0003 | ff_cold |
| | | `cap_ratio_mismatch` | 1.98 to 2.02 | 1.9994 to 2.0012 | tt, ten samples |
| | | `cap_ratio_gradient` (own) | 1.996 to 2.004 | 2.0002 to 2.0003 | every corner, gradient along x and along y |

![OTA layout](doc/layout_ota.png)
![bootswitch layout](doc/layout_bootswitch.png)
![capacitor pair layout](doc/layout_cappair.png)

The three pictures are generated from the built GDS by `make layout-png` (`tools/layout_png.py`).

The noise figure is an estimate: ngspice has no periodic noise analysis, so the `noise` bench adds, in power, the
noise of the charge frozen on x at the fall of p1a and the amplify-phase noise at the output, each from `.noise`
with the switches held, the OTA's own noise weighted for the auto-zero between the two. It misses 150 uV at every
corner (150.05 uV at ss_cold), and three recorded attempts did not meet it without costing another row (the design
note "Noise attempts"). The stage's stress figure, 2.0284 V at ff_cold, is set by the clock generator's p1s_b driver,
which overshoots vdd; the switch alone reads 2.0066 V there. The bootswitch's HD2 and HD3 come from its held value
alone, read 20 ns after it opens, so they include its turn-off charge; in the stage the sample is taken earlier, on
x, and the stage's SFDR is the figure that counts. HD3 lies at about 1 to 6 uV and is not resolved by the simulation
(see `signoff/pending`). A plain transmission gate of the same on-resistance, sampled in the same bench, gives HD2 of
-23 to -52 dBc. The crossings of the ranges outside the five corners are recorded in `doc/crossings.md`. What is not
met or not built yet is listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys,
Python 3 with NumPy, GNU make, the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (for
the controller's flow), and `signoff`, the project's sign-off tool. `signoff` is not part of this repository; the
project needs it installed. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

Build the netlists and the layouts, and run the stage at the typical corner (the gain-of-2 step response from
power-up):

```
make && signoff sim signoff/inslew.toml step --corner tt --samples 0
```

Run the tests (the own tests of the spectrum script, the model's fitting and its long records, and the
registered-output check, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs what is missing, builds from source and runs `make check`. On a clean clone of commit 4869261
with an empty HOME it took 21 min 12 s on 8 cores and 119.4 core-minutes of CPU time (run Z); a second clean-clone
run at commit db50ef9, whose design and benches are those of run Z, took 23 min 0 s and 132.7 core-minutes (run Z2).
Both are inside the 30-minute aim and the design review's 180 core-minutes (DR37).

Outside CI: `make crossings` runs each block's shortest bench at the crossings of the ranges (some 10 minutes);
`make model-records` runs the stage and the model on five sines kept out of the fit at every corner, then the
model alone on a 4096-point spectrum and a slow ramp (doc/model-records.md); `make model-convergence` is the model
bench at ten times tighter tolerances; `make plots` draws the datasheet's curves and `make layout-png` the layout
pictures; `make tmc` and `make flow` run the controller's benches and its OpenROAD flow alone, and `make tm-timing`
prints the routed controller's output delays and edges that the `tm` bench takes.

## Using the stage

The clock sets the phases. While clk is high the p1 group is on (sampling: Cs tracks vin on its bottom plate and
the OTA is in unity gain); while clk is low p2 is on (amplify). The sampling instant is the fall of p1a, just after
clk falls, and the output is valid at the end of p2, which is the rising edge of clk. Between the phases the
generator keeps a non-overlap gap of 2 to 6 ns. In normal use hold, tsel and aten are low and aten_b is at vdd.

| port | direction | function |
|---|---|---|
| vin | in | signal input, 0.75 to 1.05 V |
| vcm | in | common-mode reference, 0.9 V |
| ibias | in | 19 uA bias current from the bench, flowing into the pin |
| clk | in | 10 MHz clock; high gives p1 (sampling), low gives p2 (amplify) |
| hold | in | high holds the stage in its sampling phase, as clk held high |
| tsel | in | selects atest_in in place of vin; latched while p2 is on |
| aten, aten_b | in | connect out to atest_out (aten high, aten_b low) |
| atest_in | in | tester input, sampled in place of vin when tsel is latched high |
| atest_out | out | analog test output, out through a transmission gate |
| out | out | vcm + 2 (vin - vcm), valid at the rising clk edge; 0.6 to 1.2 V into 1 pF |
| vdd, vss | supply | 1.62 to 1.98 V |

After power-up, or after the bias current returns, the generator keeps the bootstrapped switch off until one
amplify phase has parked Cs's bottom plate at vcm. The first output after power-up is therefore not valid.
Stop clk low before you remove vdd. If clk is high when vdd falls, or vdd collapses within a sampling phase, the
bootstrapped gate keeps its boost and the switch's devices see more than the specification's 2.05 V.

hold, tsel, aten and aten_b come from tmctl (`rtl/tmctl.sv`), the test-mode controller, which a production tester
drives through clk (0.5 MHz or less), rst_n and tm; it reads tstep[1:0] and atest_out at the end of each p2 and
takes the untrimmed gain and offset from two DC levels. The datasheet (doc/datasheet.md) gives the sequence, the
timing, the formulas and the limits. For the transceiver's own simulations, `model/inslew_model.sv` is a
real-number model with the stage's ports, whose parameters the `model` bench fits at each corner (written to
`params.txt` in its run folder and read with `+inslew_params=FILE`).

## Layout of the repository

| folder | contents |
|---|---|
| `design/xschem` | leaf cells as xschem schematics, with symbols made from them by `make symbols`; `clkgen.sch` is typed out by `clkgen_sch.py` (`make clkgen-schematic`) |
| `design/inslew.spice` | the hand-written top level (`scnet` switch network, `inslew` stage) |
| `layout` | one Magic Tcl script a drawn block (`ota`, `bootswitch`, `cappair`), built by `make layout` into `build/layout` |
| `benches` | ngspice decks, one a bench, and `stage.inc`, the fixture that the stage's benches share |
| `tools` | `spectrum.py`, SFDR and harmonics of coherent samples; `flop_outputs.py`, the synthesised controller's outputs that no flop drives; `layout_png.py`, the layout pictures; `plots.py`, the datasheet's curves |
| `model` | the real-number model (`inslew_model.sv`), its bench (`bench.py`) with the block decks it fits from (`fit.py`), and its long records (`records.py`) |
| `rtl` | the test-mode controller, `tmctl.sv` |
| `tb` | the controller's self-checking bench around the model, its reset test, and `tmc.sh`, which runs both and checks the synthesised controller's outputs |
| `flow` | the controller through the stock OpenROAD flow (sky130hd): `run.sh`, its configuration and constraints, and `output_timing.tcl`, the routed outputs' delays and edges at each corner (`make tm-timing`) |
| `plots` | the decks and configuration that `make plots` runs for the datasheet's curves |
| `tests` | tests of the project's own measurement and fitting code; `tests/cases` holds their inputs, `tests/faults` the planted faults |
| `signoff` | sign-off configurations (the stage, and each drawn block alone), the locked limits and the pending list |
| `crossings` | configurations that add the crossings of the ranges to the corners, for `make crossings` |
| `doc` | the datasheet, the design review table (`design_review.rst`), the design notes, the crossings, the model's long records, the curves and the layout pictures |
