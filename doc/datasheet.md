# Inslew: gain-of-2 sample-and-amplify stage with a bootstrapped input switch

Inslew is the front end of the monitor converter of an optical-link transceiver, on SKY130 (sky130A, 1.8 V
devices). It samples photodiode and laser-bias voltages from 0.75 to 1.05 V at 10 MS/s and hands
vcm + 2 (vin - vcm), 0.6 to 1.2 V, to the next stage's 1 pF. The input switch is bootstrapped, so that its
on-resistance does not follow the signal; every other block is plain. A test mode, run by its own controller,
lets a production tester measure the stage's untrimmed gain and offset through one analog test pin.

Every figure in this datasheet names the run that made it and says whether it comes from the transistors with
the drawn blocks extracted (**ext**: the OTA, the bootstrapped switch and the capacitor pair from their layouts,
capacitance only; the clock generator, the bias cell, the transmission gates and the top from their schematics),
from a block simulated alone, or from the real-number model (**model**). The runs are listed at the end.

## Design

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
 clk rst_n tm ─[tmctl]─ tsel hold aten aten_b tstep[1:0]      (test-mode controller, standard cells)
```

| phase | switches on | what happens |
|---|---|---|
| p1a (advanced sampling) | x to out | the OTA in unity gain: x = out = vcm + Vos; the fall of p1a freezes the charge on x, the sampling instant |
| p1 (sampling) | bootswitch (p1s) or test input (p1t); f to vcm | Cs tracks the input on its bottom plate; Cf holds Vos |
| p2 (amplify) | bs to vcm; f to out | the charge moves to Cf: out = vcm + (Cs/Cf)(vin - vcm); the OTA's offset cancels |

clk high gives the p1 group and clk low gives p2. The sample is taken just after clk falls (p1a falls about 1.2
to 2.3 ns after it), and the output is valid at the rising clk edge that ends p2. The clock generator is a
cross-coupled NOR pair whose delay chains are current-starved from the bench current, so its non-overlap gaps
follow C V / I rather than transistor speed. The OTA is a single-ended folded cascode with an lvt NMOS input pair;
Cs (8 units) and Cf (4 units) are kit MIM capacitors of 0.25 pF each in a common-centroid array with dummies.

| block | what it is | drawn |
|---|---|---|
| `bootswitch` | bootstrapped NMOS switch, gate at vin + k vdd while on, k <= 0.9; each NMOS that meets a boosted node in its own p-well over deep n-well | Magic, 33.0 x 36.2 um |
| `ota` | folded-cascode OTA, 19 uA reference mirrored up; no common-mode feedback (single-ended) | Magic, 56.6 x 45.0 um |
| `cappair` | Cs = 2 pF and Cf = 1 pF, 6 x 5 array of 11.03 um units, inner 4 x 3 in common centroid | Magic, 90.5 x 64.8 um |
| `clkgen` | non-overlapping phases, p1a advance, hold and tsel handling | schematic |
| `bias` | mirrors and high-swing cascode references from the 19 uA bench current | schematic |
| `tgate` | lvt transmission gate, sized per use | schematic |
| `tmctl` | test-mode controller, SystemVerilog, through the kit's stock OpenROAD flow (sky130hd) | standard cells |

![OTA layout](layout_ota.png)
![bootstrapped switch layout](layout_bootswitch.png)
![capacitor pair layout](layout_cappair.png)

## Pins

| pin | direction | function |
|---|---|---|
| vin | in | signal input, 0.75 to 1.05 V |
| vcm | in | common-mode reference, 0.9 V |
| ibias | in | 19 uA bias current from the bench, flowing into the pin |
| clk | in | 10 MHz in normal use, 0.5 MHz or less in test mode; high gives p1 (sampling), low gives p2 (amplify) |
| hold | in | high holds the stage in its sampling phase, as clk held high; from tmctl |
| tsel | in | selects atest_in in place of vin; latched while p2 is on; from tmctl |
| aten, aten_b | in | connect out to atest_out (aten high, aten_b low); from tmctl |
| atest_in | in | tester input, sampled in place of vin when tsel is latched high |
| atest_out | out | analog test output: out through a transmission gate, to a tester pin of up to 50 pF |
| out | out | vcm + 2 (vin - vcm), valid at the rising clk edge; 0.6 to 1.2 V into 1 pF |
| vdd, vss | supply | 1.62 to 1.98 V |
| rst_n, tm | in | tmctl: reset (active low, asynchronous assert, synchronous release) and test-mode request |
| tstep[1:0] | out | tmctl: the test step now in force, for the tester to read |

In normal use hold = tsel = aten = 0 and aten_b = vdd (tmctl gives these after reset with tm low). After power-up,
after the bias current returns, or after test mode, the first sample is not valid: the generator keeps the
bootstrapped switch off until one amplify phase has parked Cs's bottom plate at vcm.

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process | SKY130 tt, ss (with high resistors and capacitors), ff (with low ones) |
| vcm | 0.9 V |
| input | 0.75 to 1.05 V, through a source of 50 ohm |
| clock | 10 MS/s, 1 ns edges, through 50 ohm |
| bias | 19 uA into ibias, source resistance 10 Mohm or more |
| load | 1 pF (the next stage) on out; in test mode up to 50 pF on atest_out |

The five corners of every figure below: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold
(1.98 V, -40 C), ff_hot (1.98 V, 85 C). Crossings of the ranges outside these corners are recorded in the document
"Crossings of the operating ranges" (doc/crossings.md).

## Electrical characteristics

FIGURES

## Main curves

Each picture is generated by `make plots` (tools/plots.py) at tt from the decks in plots/ and the stage's own sfdr
and bootlin benches, and names its commit in its bottom line.

![output step](plot_step.png)

![output spectrum](plot_spectrum.png)

![OTA and amplify-loop gain and phase](plot_loop.png)

![phase timing](plot_phases.png)

![bootstrapped switch against a plain gate](plot_switch.png)

## Real-number model

`model/inslew_model.sv` is a real-number SystemVerilog model with the stage's ports, for the transceiver's own
simulations. Like the transistors, clk high is p1 and out is valid at the rising clk edge; hold acts as clk held
high, tsel is latched in p2, and atest_out follows out while aten is high. Its equations are in its header: the
sample lags and bends with the input slope (the sampling network's tracking, and the OTA holding x against the
current into Cs); in p2 the settled output solves the charge equation through the OTA's measured DC transfer
(eighth-order fit over 0.57 to 1.23 V); amplify starts where the open-loop OTA left the output in the gap, which
depends on the input slope at sampling, then slews and settles, and a fall leaves a slow tail whose size sets the
residual at the read. Its parameters come from block simulations at the corner, made by the `model` bench each time
it runs: the clock generator's edge times, the OTA's DC transfer, the amplify network's steps (static terms, slew,
settling, tail time constant) and the sampling network in its clocked operation (tracking, gap start, tail law).

MODEL

## Test mode and the production tester

TESTMODE

## What is not met yet

PENDING

## Runs

RUNS
