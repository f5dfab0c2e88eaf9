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

clk high gives the p1 group and clk low gives p2. The sample is taken just after clk falls (p1a falls about 1.1
to 1.5 ns before the rest of the p1 group), and the output is valid at the rising clk edge that ends p2. The clock generator is a
cross-coupled NOR pair whose delay chains are current-starved from the bench current, so its non-overlap gaps
follow C V / I rather than transistor speed. The OTA is a single-ended folded cascode with an lvt NMOS input pair;
Cs (8 units) and Cf (4 units) are kit MIM capacitors of 0.25 pF each in a common-centroid array with dummies.

| block | what it is | drawn |
|---|---|---|
| `bootswitch` | bootstrapped NMOS switch, gate at vin + k vdd while on, k <= 0.9; each NMOS that meets a boosted node in its own p-well over deep n-well; a small MIM holds its clamp node x at vdd against the clock's edge | Magic, 33.0 x 36.2 um |
| `ota` | folded-cascode OTA, 38 uA reference mirrored up from the bench's 4/1 unit; no common-mode feedback (single-ended); every matched array with same-diffusion dummies and shared ends | Magic, 64.3 x 45.5 um |
| `cappair` | Cs = 2 pF and Cf = 1 pF, 6 x 5 array of 11.03 um units, inner 4 x 3 in common centroid, a vss metal5 shield, every pin on the edge | Magic, 104.1 x 69.0 um |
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
bootstrapped switch off until one amplify phase has parked Cs's bottom plate at vcm. Stop clk low before you remove
vdd. If clk is high when vdd falls, or vdd collapses within a sampling phase, the bootstrapped gate keeps its boost
and the switch's devices see more than the specification's 2.05 V.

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

Over the five corners, from run Z (`.ci/run` on a clean clone of commit 4869261: every row of the specification
and the project's own). The source column says what was simulated: **ext** is the stage with the OTA, the
bootstrapped switch and the capacitor pair extracted from their layouts (capacitance only) and the other blocks from
their schematics; **alone** is a drawn block alone, extracted, in its own configuration; **model** is the
real-number model; **RTL**, **netlist** and **routed cells** are the controller. Where a row is judged at one corner
only, the other columns show a dash; the mismatch rows are ten fixed-seed samples at tt, given as their range. Each
figure is the worst at its corner where a bench prints several (every gap, every output level), unless its row names
one level.

| characteristic (row) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| gain-of-2 step response from power-up (`function_typical`) | 1.98 to 2.02 V/V | 1.9982 | - | - | - | - | ext |
| closed-loop gain (`gain`) | 1.98 to 2.02 V/V | 1.9982 | 1.9980 | 1.9975 | 1.9983 | 1.9981 | ext |
| closed-loop gain, mismatch (10 samples at tt) (`gain_mismatch`) | 1.98 to 2.02 V/V | 1.9977 to 1.9994 |  |  |  |  | ext |
| worst output sample error, offset included (`function`) | ≤ 10 mV | 1.2915 | 2.7657 | 1.257 | 3.8378 | 0.94 | ext |
| worst output sample error, mismatch (10 samples at tt) (`function_mismatch`) | ≤ 10 mV | 1.1474 to 1.5434 |  |  |  |  | ext |
| settling error, 0.6 V step, both directions (`settling`) | ≤ 0.1 % | 0.00044414 | 0.0078529 | 0.0046564 | 0.00097431 | 0.00060534 | ext |
| SFDR, 0.6 Vpp output, 4.84 MHz (`sfdr`) | ≥ 60 dBc | 87.093 | 80.596 | 76.408 | 95.838 | 93.957 | ext |
| input-referred noise (estimate; stretch) (`noise`) | ≤ 150 uV | 179.70 | 150.05 | 187.76 | 166.15 | 212.99 | ext |
| non-overlap, smallest gap (`nonoverlap`) | 2 to 6 ns | 3.0268 | 3.5618 | 3.3771 | 2.7360 | 2.7176 | ext |
| non-overlap, largest gap (`nonoverlap`) | 2 to 6 ns | 3.252 | 3.785 | 3.6312 | 2.9529 | 2.9411 | ext |
| amplify-loop phase margin at out = 1.2 V (`phase_margin`) | ≥ 60 deg | 76.588 | 90.455 | 83.12 | 75.236 | 76.974 | ext |
| reset-loop phase margin (`phase_margin_reset`) | ≥ 45 deg | 78.867 | 61.648 | 81.165 | 73.915 | 75.526 | ext |
| amplify-loop phase margin at out = 1.2 V, aten on, 50 pF pin (`phase_margin_aten`) | ≥ 60 deg | 117.41 | 124.72 | 119.79 | 106.03 | 101.94 | ext |
| OTA open-loop gain, out 0.6 to 1.2 V (`ota_gain`) | ≥ 60 dB | 69.902 | 68.505 | 63.704 | 71.064 | 70.035 | ext; the same alone |
| bootswitch device terminal difference, in the stage (`bootstrap_stress`) | ≤ 2.05 V | 1.8896 | 1.8935 | 1.8503 | 2.0284 | 2.0214 | ext |
| bootswitch device terminal difference, alone (`bootstrap_stress`) | ≤ 2.05 V | 1.8896 | 1.8935 | 1.8502 | 2.0066 | 2.0064 | alone |
| the same at 1.98 V, -40 and 85 C, tt, ss and ff, 10 samples each (`bootstrap_stress_high_supply`) | ≤ 2.05 V | 2.0056 to 2.0075 |  |  |  |  | alone |
| bootswitch terminal difference over a test-mode run (`tm_stress`) | ≤ 2.05 V | 1.8788 | 1.8879 | 1.8466 | 2.0303 | 2.0219 | ext |
| Cs over Cf of the drawn pair (`cap_ratio`) | 1.98 to 2.02 | 2.0003 | 2.0002 | 2.0002 | 2.0003 | 2.0003 | alone |
| Cs over Cf, mismatch (10 samples at tt) (`cap_ratio_mismatch`) | 1.98 to 2.02 | 1.9994 to 2.0012 |  |  |  |  | alone |
| Cs over Cf under a linear gradient, along x and y (`cap_ratio_gradient`, own) | 1.996 to 2.004 | 2.0003 | 2.0002 | 2.0002 | 2.0003 | 2.0003 | alone |
| first sample after a 20 us hold (`hold_release`) | ≤ 10 mV | - | - | - | - | 0.93281 | ext |
| power at 10 MS/s, bias included (`power`) | ≤ 2 mW | 0.77737 | - | - | - | - | ext |
| untrimmed gain in test mode (`tm_gain`) | 1.98 to 2.02 V/V | 1.9971 | 1.9949 | 1.9936 | 1.9984 | 1.9976 | ext |
| untrimmed offset in test mode, magnitude (`tm_offset`) | ≤ 10 mV | 1.0244 | 2.3511 | 1.2413 | 4.0168 | 0.16445 | ext |
| bootswitch HD2, 100 kHz (recorded) (`bootstrap_hd2`) | none | -71.585 | -76.652 | -70.804 | -74.131 | -72.474 | ext |
| bootswitch HD3, 100 kHz (recorded, not resolved) (`bootstrap_hd3`) | none | -112.52 | -85.278 | -103.11 | -94.649 | -90.657 | ext |
| SFDR of the model (stretch) (`sfdr_model`) | ≥ 66 dBc | 86.528 | 79.912 | 76.58 | 94.616 | 93.039 | model |
| SFDR, model against transistors (`model_agreement`) | ≤ 3 dB | 0.193 | 0.334 | 0.082 | 0.011 | 0.203 | ext + model |
| SFDR, model against transistors on a sine kept out of the fit (`model_agreement_heldout`, own) | ≤ 3 dB | 2.122 | - | - | - | - | ext + model |
| controller bench, failed checks (`logic_bench`) | ≤ 0  | 0 | - | - | - | - | RTL + model |
| controller, unknown outputs or state after reset (`logic_reset`) | ≤ 0  | 0 | - | - | - | - | RTL |
| controller outputs that no flop drives (`logic_registered`, own) | ≤ 0  | 0 | - | - | - | - | netlist |
| controller setup slack at 10 MHz, routed (`logic_setup`) | ≥ 0 ns | 6.8575 | - | - | - | - | routed cells |
| controller hold slack, routed (`logic_hold`) | ≥ 0 ns | 0.1709 | - | - | - | - | routed cells |
| controller routing violations (`logic_route`) | ≤ 0  | 0 | - | - | - | - | routed cells |

Corners: tt 1.8 V, 27 C; ss 1.62 V with high resistors and capacitors; ff 1.98 V with low ones; cold -40 C, hot 85
C. The noise figure is an estimate, since ngspice has no periodic noise analysis: the `noise` bench adds, in power,
the noise of the charge frozen on x at the fall of p1a (read as kx vx - vbs - vf / 2, with kx = 1.64 to 1.67 from
an AC probe of the sampling network) and the amplify-phase noise at the output, each from `.noise` with the
switches held and the OTA's noise weighted for the auto-zero. The `sfdr` row's bench runs at the tolerances of the other stage benches, which resolve its
60 dBc limit; the model bench runs the same stimulus at tolerances that resolve microvolt spurs, and gives 76.7 to
94.6 dBc (the table under "Real-number model"). The bootstrapped switch's HD2 and HD3 are those of the switch alone
at 100 kHz, read from its held value; a plain transmission gate of the same on-resistance gives HD2 of -23 to -52
dBc. Its HD3 (1 to 6 uV) is not resolved by the simulation.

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
it runs, and each term is fitted where it can be told apart from the others: the clock generator's edge times; the
OTA's DC transfer; the amplify network's DC levels (static terms), slew and settling; and the sampling network in
its clocked operation, driven by the generator's own phase waveforms, on three sines in turn: 4.69 MHz and 2.19 MHz
(two frequencies, so that the slope terms separate from a static bend of the input), 0.15 and 0.10 V (two
amplitudes), and a slow sine that holds the static part. No stimulus of the agreement rows is in any fit.

| corner | transistors, SFDR (dBc) | model, SFDR (dBc) | difference (dB) |
|---|---|---|---|
| tt | 86.34 | 86.53 | 0.19 |
| ss_cold | 80.25 | 79.91 | 0.33 |
| ss_hot | 76.66 | 76.58 | 0.08 |
| ff_cold | 94.63 | 94.62 | 0.01 |
| ff_hot | 93.24 | 93.04 | 0.20 |

The table is run Z (the `model` bench at each corner, commit 4869261): the stage (**ext**) and the model
(**model**) on the sfdr bench's 64 samples of a 0.3 Vpp sine at 4.84 MHz, both read at the clk rise; the limit on
the difference is 3 dB. At tt the same run also holds the stage and the model on a sine kept out of every fit,
9 cycles of 0.15 Vpp in 32 samples (2.81 MHz): 95.04 dBc for the transistors and 97.16 dBc for the model, 2.12 dB
apart. The largest spur is HD2 at every corner. Within the model it is the sum of terms of either sign: the sample's
static bend and its bend with the slope, the OTA's curve, and the tail after a fall. The convergence run of the model
bench (ten times tighter tolerances on its transistor stage, run I at commit 3cca089) was not repeated after the
blocks were redrawn.

The model has no noise, no mismatch and no supply or bias dependence beyond the corner whose parameters it reads;
its settled output follows the OTA's curve only over 0.57 to 1.23 V. `make model-records` runs it on records too
long for the transistors at every corner: a 4096-point spectrum and a slow ramp through the input range (gain and
integral nonlinearity), listed in "Long records on the model" (doc/model-records.md).

`make model-records` also runs the stage and the model on five more sines at every corner, each kept out of the
fit (0.94 to 3.44 MHz, 0.15 and 0.075 V): every point at 0.15 V agrees within 3 dB, but at 0.075 V the model is
optimistic by more than 3 dB at some corners, since the stage's HD2 falls more slowly than the square of the
amplitude. "Long records on the model" gives each point and the commit of its run.

## Test mode and the production tester

The production tester measures the untrimmed gain and offset through atest_in and atest_out, with the controller
tmctl doing the switching. Its pin on atest_out may carry up to 50 pF; through the aten gate the amplify loop drives
that pin as well as the 1 pF load, so the tester clock is 0.5 MHz or less (one amplify phase of 1 us settles the
pin; at 10 MS/s it would not).

**Sequence.** The tester drives clk, rst_n, tm and atest_in (through 50 ohm), and reads tstep[1:0] and atest_out at
the end of each p2, just before clk rises. Every tmctl output changes on a falling clk edge. tm passes a two-flop
synchroniser, so entry and exit take effect at the third falling clk edge after tm changes; the tester therefore
sets atest_in and takes its readings by the tstep that it reads, never by its own tm edge.

| tstep | step | clocks | tsel | hold | aten | tester drives atest_in | tester reads at atest_out |
|---|---|---|---|---|---|---|---|
| 0 | normal (tm low, or after reset) | - | 0 | 0 | 0 | - | - |
| 0 | select | 1 | 1 | 0 | 0 | vcm (0.9 V) | - (a p2 latches tsel in the generator) |
| 1 | reset-hold | 4 | 1 | 1 | 1 | vcm | vcm + the OTA's offset, which normal use cancels |
| 2 | level A | 4 | 1 | 0 | 1 | 0.75 V | out_A, at the end of the step's last p2 |
| 3 | level B | while tm is high | 1 | 0 | 1 | 1.05 V | out_B, at the end of the last p2 before exit |

tsel rises one clock ahead of hold, because the generator latches tsel only while p2 is on and hold blocks every
p2: reset-hold then samples atest_in through the test-input gate, and the bootstrapped switch stays off. The first
p2 of each step still holds the previous step's sample, so the tester reads each level at the end of the step's
last p2 (the fourth). After tm falls, tsel, hold and aten return low at the third falling edge; the first sample
after test mode is not valid, since the bootstrapped switch waits for one p2 to park Cs's bottom plate at vcm.
rst_n low forces the normal step at once; its release passes two flops on the falling clk edge, so the controller
leaves reset at the second falling edge after rst_n rises.

**Timing at 0.5 MHz.** Each clock is 2 us: p1 while clk is high (1 us), p2 while it is low (1 us). With tm raised
in a p1, select runs from the third falling edge, reset-hold 2 us later, level A 8 us after that and level B
8 us after that. The tester reads 1 ns or more before each clk rise.

**Test conditions.** Test at vdd = 1.80 V (within 1 %) and 25 to 30 C, with 19.0 uA (within 1 %) into ibias from a
source of 10 Mohm or more, vcm at 0.900 V, and vin held at vcm (the stage does not sample it in test mode). Measure
vcm and the two levels that you drive on atest_in with the same meter that reads atest_out, and use those measured
values below. The controller's inputs (clk, rst_n, tm) are CMOS levels at vdd: low at most 0.2 vdd, high at least
0.8 vdd, with edges of 10 ns or less. tstep[1:0] comes from the controller's flops (sky130_fd_sc_hd cells): read it
as low under 0.2 vdd and high over 0.8 vdd. Its timing was closed with 0.05 pF on each output; a pad and a tester
pin slow its edges, which the strobe, about 1 us after each falling edge, leaves ample time for.

**Power-up and reset.** Ramp vdd, turn on ibias, start clk at 0.5 MHz with tm low, and hold rst_n low for at least
two clock periods. Release rst_n in a p1 half (clk high); the controller leaves reset at the second falling edge
after that, with tstep = 0. Raise tm one clock or more later.

**Reading.** At 0.5 MHz every p2 lasts 1 us. Strobe tstep and atest_out in the last 100 ns of p2, at least 1 ns
before clk rises; the 50 pF pin has settled by then at every corner (`tm` reads 1 ns before the rise). Expect
tstep = 1 at the fourth falling edge after tm rises (the third brings select, with tstep = 0), tstep = 2 four clocks
later and tstep = 3 four clocks after that. Take out_A at the end of the fourth p2 with tstep = 2 and out_B at the
end of the fourth p2 with tstep = 3 (or later, while tm stays high). Drive atest_in to the level of the tstep you
last read, changing it in p1 halves only.

**The tester's pin.** atest_out reaches out through two transmission gates of about 1 kohm together. Keep the pin
at 50 pF or less and its DC load at 0.1 uA or less (10 Mohm or more to any level from 0.6 to 1.2 V): 0.1 uA drops
0.1 mV across the gates.

**Untrimmed results.** With V_A and V_B the levels measured on atest_in, and vcm as measured:

    gain   = (out_B - out_A) / (V_B - V_A)
    offset = (out_A + out_B) / 2 - vcm - gain ((V_A + V_B) / 2 - vcm)

With the nominal levels (0.75 and 1.05 V) these reduce to (out_B - out_A) / 0.3 V and (out_A + out_B) / 2 - vcm; use
the measured values, since 1 mV of level error moves the gain by 0.33 %. The reset-hold reading is recorded, not
judged: it is vcm plus the OTA's own offset, which the stage cancels in normal use.

**Limits and guard bands.** The specification's limits are gain 1.98 to 2.02 V/V and an offset of at most 10 mV in
magnitude (the `function` limit). Through the 50 pF pin the test-mode gain reads up to 0.20 % below the stage's
own, and at most 0.005 % above it (`tm_gain` against `gain` in the characteristics, run Z: every p1 pulls the pin
back toward vcm), so the test limits are tightened to 1.9801 to 2.0160 V/V before your meter's own uncertainty is
taken off both ends. The offset
needs no guard band for the pin, since the pin's pull acts alike on both levels; take the meter's uncertainty off
10 mV. As a check on the path, out_A must read 0.600 V and out_B 1.200 V, each within 20 mV.

**On a fail.** If a reading is outside its limit, reset (rst_n low for two clocks, tm low) and run the sequence once
more; a second fail rejects the part. If tstep does not reach the next step within one clock of when it is due, or
does not return to 0 within three falling edges after tm falls, stop: reset and retry once; a second time rejects
the part as a controller or clock fail. A reading of atest_out stuck at vcm through every step means that aten is
not on: reject as a test-path fail.

The test mode through the transistors (`tm`, run Z), each corner with the tester clock at 0.5 MHz, 50 pF on
atest_out, the tester's levels through 50 ohm and the controller's logic acting in the run (d_cosim, with the routed
controller's output delays and edges at the corner's supply); every reading at the end of the step's last p2, 1 ns before clk rises:

| corner | reset-hold reading (V) | out_A (V) | out_B (V) | gain (V/V) | offset (mV) | p1s in reset-hold, highest | bootswitch, largest difference (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.89995 | 0.60146 | 1.20059 | 1.99711 | +1.02 | 3.2 mV | 1.8788 |
| ss_cold | 0.89996 | 0.60311 | 1.20159 | 1.99491 | +2.35 | 2.9 mV | 1.8879 |
| ss_hot | 0.89994 | 0.59971 | 1.19781 | 1.99365 | -1.24 | 3.2 mV | 1.8466 |
| ff_cold | 0.89996 | 0.60425 | 1.20378 | 1.99844 | +4.02 | 2.6 mV | 2.0303 |
| ff_hot | 0.89993 | 0.60020 | 1.19948 | 1.99760 | -0.16 | 2.9 mV | 2.0219 |

The reset-hold reading is vcm plus the OTA's own offset (under 0.1 mV at every corner). In reset-hold p1s, the
bootstrapped switch's phase, stays within 3.2 mV of ground and the test-input gate's p1t is on from the first clk
rise, so reset-hold samples atest_in through that gate. The bootstrapped switch's largest terminal difference over
the whole run, entry and exit included, stays within the 2.05 V limit. With aten on and the 50 pF pin, the amplify
loop keeps 102 to 125 degrees of phase margin at out = 1.2 V (`loop`, run Z).

## What is not met yet

Every binding row of the specification is met at every corner. What is not met stands in `signoff/pending`, which
CI prints, each with its best figure:

- noise (stretch row): the corrected estimate misses 150 uV at four corners (see above). Three attempts, each
  recorded in the design notes with its figures, reached 116 to 172 uV at best but cost the settling row; the row
  stays unmet.
- The model at half the sfdr bench's amplitude: `make model-records` finds 3 of its 25 points more than 3 dB
  optimistic (3.5 to 5.1 dB, all at 0.075 V). The held-out row at tt and every full-amplitude point are met.
- Design targets of the review that are not met: the reset loop's 65 to 70 degrees (61.6 at ss_cold, 58.6 at the
  slow, cold crossing; its row's bar is 45); 2.02 V on the bootstrapped switch at every 1.98 V point, which the
  switch alone meets and the stage misses by 8 mV at ff_cold, where the clock generator's p1s_b driver overshoots
  vdd; the generator's gates take about 30 % of each gap against a target of 20 %; during the supply ramp one
  junction of the switch's capacitor charger goes 0.40 to 0.72 V forward against 0.3 V (after the ramp every
  junction stays within 0.28 V).
- The bootstrapped switch's HD3 alone is not resolved (see above).
- The clock generator, the bias cell and the transmission gate are not drawn yet, and the stage is not yet assembled
  as one macro; their configurations and locked rows wait for that work.

The long records on the model (a 4096-point spectrum and a ramp) are the model's, not the transistors'.

## Runs

- run Z: `.ci/run` on a clean clone of commit 4869261, with an empty HOME: `make all`, the tests, and `signoff run`
  of `signoff/inslew.toml`, `signoff/ota.toml`, `signoff/bootswitch.toml` and `signoff/cappair.toml`; every figure
  of the characteristics, the model table and the test mode.
- run I: `signoff sim signoff/inslew.toml model` at each corner at commit 3cca089 with `MODEL_TIGHTEN=10` (the model
  bench's convergence run, before the blocks were redrawn).
- `make model-records`: "Long records on the model" (doc/model-records.md), which names its commit.
- `make plots` at the commit that each picture names in its bottom line.

The design review (doc/design_review.rst) lists these and the earlier runs, and the design notes
(doc/design-notes.md) the diagnosis of the model and the attempts at the noise row.
