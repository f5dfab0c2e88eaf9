# Inslew

Inslew is a switched-capacitor sample-and-amplify stage with a gain of 2, built on SKY130 (sky130A, 1.8 V devices).
It is the front end of the monitor converter in an optical-link transceiver: it samples photodiode and laser-bias
voltages from 0.75 to 1.05 V at 10 MS/s and hands vcm + 2 (vin - vcm), 0.6 to 1.2 V, to the next stage's 1 pF. The
input switch is bootstrapped, so that its resistance does not follow the signal. The other blocks are plain: a
cross-coupled NOR clock generator with current-starved delay chains, a single-ended folded-cascode OTA, a bias
network fed by a 19 uA bench current, and lvt transmission gates. Cs is 2 pF and Cf 1 pF of cap_mim_m3_1, with
vcm at 0.9 V. The stage runs from 1.62 to 1.98 V over -40 to 85 C.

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

RESULTS_TABLE

## Getting started

You need the tools of this machine: ngspice 45, xschem, Python 3 with NumPy, GNU make, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is not part of this repository; the project
needs it installed. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

Build the netlists and run the stage at the typical corner (the gain-of-2 step response from power-up):

```
make && signoff sim signoff/inslew.toml step --corner tt --samples 0
```

Run the tests (the spectrum script's own tests, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs what is missing, builds from source and runs `make check`.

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

## Layout of the repository

| folder | contents |
|---|---|
| `design/xschem` | leaf cells as xschem schematics and symbols |
| `design/inslew.spice` | the hand-written top level (`scnet` switch network, `inslew` stage) |
| `benches` | ngspice decks, one a bench |
| `tools` | `spectrum.py`, SFDR and harmonics of coherent samples |
| `tests` | tests of the project's own measurement code; `tests/cases` holds their inputs |
| `signoff` | sign-off configuration, the locked limits and the pending list |
| `docs` | design review and design notes |
