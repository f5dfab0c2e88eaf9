# Design notes

Each note is a design failure met while building the stage, with its cause and its fix. Figures come from
`signoff sim signoff/inslew.toml BENCH --corner ...` on the schematic unless a note says otherwise; a note on a
drawn block names the configuration whose run gave it.

## Switches

**Transmission gates barely conduct at ss_cold.** Passing 0.9 V from a 1.62 V drive at -40 C, a 10/0.15
nfet_01v8_lvt with its body at vss measured 13.9 kohm, and a 10/0.35 pfet_01v8_lvt 2.5 kohm. The NMOS is nearly off
there, so the PMOS carries mid-rail. The switches are repeated units (eight for bs to vcm, four each for x to out
and f to out) instead of wider devices.

**Output offset from the x-to-out gate.** Only the gate that opens at the fall of p1a puts charge on the frozen
node x, and the output moves by that charge over Cf (1 mV a fC). With a 5/0.15 NMOS in each unit, the electrons of
the NMOS outweighed the holes of the PMOS, and the offset reached 10.8 mV at ff_cold, over the 10 mV of the
`function` row. A 3/0.15 NMOS balances the two channel charges better; the offset was then 4.5 mV at most over the
five corners. (Both measured with four plain gates standing in for the bootswitch, with the `gain` bench.)

## Bootstrapped switch

**The kit's well diodes stop every transient.** The parasitic diode models pw2dn, pd2nw and ps2dn take their area
in um2, but their series resistance of 900e-12 ohm is divided by that area, which leaves a few 1e-11 ohm. On any
node with little DC conductance (a well at power-up, the cascode node) ngspice stopped with "timestep too small",
and a floating anode rose 0.1 to 0.35 V above its cathode. A copy of the model without the series resistance runs.
The isolated wells were therefore modelled by labelled, estimated junction capacitors until the switch was drawn;
its extraction now gives the wells' capacitance (see "Extraction against the estimates"), and the `stress` benches
read forward bias from the node voltages.

**Bottom plate dipped at turn-on.** While the top plate of Cb shared its charge with the gate, the bottom plate
floated and dipped about 0.13 V below vss, and the devices around it saw 2.13 V at ff, over the 2.05 V bar. The
bottom-plate pull-down is now held on by a delayed ck_b made inside the cell, so the dip is 35 to 57 mV.

**Short from in to vss at turn-off.** The NMOS from in to the bottom plate and the bottom-plate pull-down were on
together while the gate fell, which pulled the held value down by 74 mV and kicked vin. Delaying the pull-down
reduced the error on the held value only in part (to -60 to -97 mV in the switch's own test deck), because most of
the charge leaves through the gate path. In the stage this does not reach the output, since the sample is taken
on x at the earlier fall of p1a, but it shows in the `bootlin` figures.

**Edge kicks at the full supply.** With the stress row at 2.040 V at ff_hot, the worst devices were not the main
switch (1.77 V) but those across the whole 1.98 V supply, pushed over it by edges. Three causes were found and
mended: a pull-up of x whose channel let the rising ck kick x 0.13 V above vdd (its gate is on g, and it is
shorter and lvt); a fast fall of the main switch's body that coupled g 28 mV below vss through the gate-to-body
capacitance (a slower delayed ck_b, a smaller body pull-down and 35 fF on the body node); and a late bottom-plate
clamp during the supply ramp that either let the bottom plate ride up with the top plate or yanked the top plate
down (standard clamp, lvt delay inverter at L = 0.5 um, lvt gate pull-down so that g is held low early). The
worst in the stage is 2.028 V (ff_cold, run U), set by the clock generator's p1s_b driver, which overshoots vdd
by 40 to 50 mV just before it falls; the switch alone reads 2.007 V there. Forward bias fell from 0.45 V to 0.25 V at most.

**Boosted gate droops over a long sampling phase.** At ff_hot the gate fell from 2.61 V to 1.98 V in a 20 us hold
with tsel low (`hold`), and by 0.58 V in the 1 us phases of the `settle` reference. The leak was MCH, the Cb charger:
while the switch is on, its gate and its source are both at the boosted node, and as an lvt device it carried 0.45 uA
there with 0.7 V across it. A standard pfet_01v8 of the same size carries 62 fA, and the gate now loses 2.4 mV in the
20 us hold. The first sample after the hold was within 0.01 mV of the ones before it either way, because an lvt main
switch still conducts with its gate at vdd, but a moving input would have seen its resistance rise. The `settle`
figure at ff_hot fell from 0.046 % to 0.0007 %: it had been the long-phase reference's own droop. The cost is at
power-up: a standard MCH conducts later in the supply ramp, and its source junction goes 0.52 to 0.73 V forward
there (0.25 V with the lvt device); after the ramp every junction stays within 0.28 V (`stress_alone` on the
extraction, `vfwd_run_v`).

**Boost ratio over 0.9.** The lighter gate node after these changes raised k to 0.902 at ss_cold with in = 0.75 V.
Cb went from 14 to 13.4 um a side, which gives 0.895.

**Delay inverter overshoot.** A weak, unloaded inverter for the delayed ck_b let the 100 ps clock edges kick its
output to 2.2 V. It is now a minimum-length inverter loaded by a small MIM capacitor.

**Floating cascode node and power-up forward bias.** The node between the gate cascode and its pull-down floated
while the switch was on; a small PMOS now holds it at vdd. During the supply ramp the p+ to n-well junction of the
Cb charging PMOS went 0.43 V forward; an lvt device, which conducts earlier in the ramp, brought it to about 0.3 V.

**ck kicked x over vdd at 1.98 V.** The drawn switch alone reached 2.0552 V at ss, 1.98 V, -40 C in mismatch (the
design review, DR25). ck's rising edge coupled into x through MXD's upper gate contact and a ck wire beside it
(0.48 fF), with only the weak MXU holding x, and x went 64 mV over vdd. MXD is now contacted from below only, x
leaves its drain upward, ck runs on metal4 along the deep n-well's lower edge, and MXU lost its lower gate contact
(ck to x 0.09 fF, ck to g 0.06 fF). CX, a 2 by 2 um MIM from x to vdd, holds what MXD's own overlap leaves to 12 mV
over vdd (26 mV without it). A capacitor was chosen over a stronger clamp because a divider acts within the 100 ps
edge at every corner, while a stronger MXU would fight MXD at turn-on. CX alone slowed x's fall, which let MCH refill
ct for longer at turn-on: k rose from 0.893 to 0.902 at ss_cold, and cb ran 0.31 V ahead of x. MXD at 0.84 um
restores x's fall (k 0.891, the junction within 0.22 V). The switch alone now reads 2.0056 to 2.0075 V at 1.98 V
over tt, ss and ff at both temperatures in ten mismatch samples each, and at most 2.0104 V at sf and fs (run U). k
was read as (g - in) / vdd 40 ns into each sampling phase of a waveform copy of that run; no bench prints it.

**The kit's well junctions (DR29).** With the kit's junction models on bm, cb, m and ct in place of Magic's quarter
(areas and perimeters measured on the GDS, the models without their series resistance, which stops transients),
`sfdr` at ss_hot read 77.359 dBc against 77.434 and `settle` at ss_cold 0.0067908 % against 0.0072487 % (run U, a
copy of each run's netlist, not committed). The main switch's gate drive at ff_cold falls from 1.707 to 1.691 V and
the stress is unchanged, so no row loses margin and nothing was changed.

## OTA and bias

**PMOS sources on the common vbp.** A pfet_01v8 8/1 diode at 19 uA has a saturation voltage of 0.26 V at ss_hot,
over the 0.17 V that lets the output reach 1.2 V at 1.62 V. The OTA makes its own source gate from a wide diode at
a fifth of the current density, and does not use the vbp port; the clock generator still does.

**Cascode references at long length.** Diodes at 1 to 4 um set vbcn to 1.42 V, which put the NMOS cascode in the
triode region at out = 0.6 V (37 to 52 dB of gain). The reference diodes now have the cascodes' own length.

**Gain at out = 1.2 V.** With the PMOS source at its knee the gain was 61.1 to 61.7 dB at ss_hot and at ff_hot with
1.62 V. A cascode of twice the width and a slightly wider vbcp diode gave 64.2 and 63.8 dB, at the cost of about
2.5 degrees of reset-loop margin at ss_cold.

**Fixtures for x in the amplify loop.** A 1 GH inductor from out to x gives x its DC level without loading the
loop, but a transient through it stopped with "timestep too small" at ff_cold, and a 1 Tohm resistor let the
leakage at x pull the output level off by tenths of a volt. A 1 Gohm resistor serves both the AC margins (its
corner with Cf is 160 Hz) and the step that cross-checks them; the margins did not move.

**Fixtures that loaded the circuit.** In `ota`, a 1 MH feedback inductor was 6 Mohm at 1 Hz against an output
resistance of about 3 Mohm; it is 1 GH read at 10 Hz. In `loop`, the two networks shared their 50 ohm sources and
coupled by about 1.3 degrees; each now has its own.

## Clock generator

**No-bias detector failed during the ramp.** A standard 0.42/8 pull-up could not lift its node during a 200 ns
supply ramp, so "bias present" read true up to about 1.1 V of supply. An lvt 0.42/4 pull-up, a MIM capacitor from
the node to vdd and an 8/1 pull-down at vbn fixed it.

**Gap spread too large.** The first chains gave 2.53 to 4.72 ns over the corners. At ss_cold the threshold sum of
standard devices is close to the supply, so the inverters after the slow ramps were very slow. lvt inverters
there, twice the current and capacitance, and one stage fewer gave 2.73 to 3.80 ns.

**PMOS drain and source swapped.** The first schematic placed every pfet with the nfet's pin offsets. It made no
electrical difference and was corrected.

## Benches

**Bias current above the supply at power-up.** An ideal 19 uA source pushed the ibias node to 0.78 V while the
supply was still at 0 V. In `step` the bench current ramps with the supply.

**CI's CPU time with the drawn blocks.** The extracted OTA had 95 devices where its schematic has 13 (every finger
and dummy is a device), and the whole-stage transients took 45 % longer; the four configurations came to 117
core-minutes against a cap of 100. Most of it was fixed step bounds over quiet stretches: `clk` ran at 50 ps, `step`
and `gain` at 0.2 ns, and the `settle` reference ran two warm-up microseconds it did not need. `clk` now bounds the
step at 200 ps and `step` and `gain` at 1 ns, which moved the gaps by under 10 ps and the samples by under 30 uV,
and the reference parks bs in a short p2 before its two long phases. `.ci/run` then took 89 core-minutes. KLU was
tried on `sfdr` and was no faster; it moved the SFDR at ss_cold from 82.9 to 79.2 dBc, a reminder that this figure
rests on the solver (DR15).

**Noise terms added as if independent.** The first `noise` bench integrated the noise of x and of Cs's bottom
plate apart and added them in power, which gave 205 to 291 uV. The two are correlated through Cs (above the OTA's
bandwidth the bottom plate moves with x), and the frozen charge sees 1.5 vx - vbs; read as one combination
through a noiseless readout, the estimate became 112 to 210 uV over the five corners.

**Noise analysis without an input.** `.noise` aborts unless its input source has an AC value; the input source of
`noise` now has one.

**The noise estimate had five defects (DR35).** The amplify network's x took its DC level through 1 Tohm, which let
leakage move out to 0.19 to 1.52 V; test gates stood in for the bootswitch; the frozen charge left out Cf's plate f
and the parasitic on x; the mirror's 1/f noise was counted in both phases, though the auto-zero cancels it; and the
bench's 50 ohm sources added noise. The bench now holds the amplify point through 1 Gohm from out as `loop` does,
samples through the bootswitch (Cb's top plate held at vin + 0.88 vdd through 100 Mohm, a fixture whose corner near
5 kHz lies below every term), reads the frozen charge as kx vx - vbs - (Cf / Cs) vf, with kx = (Cs + Cf + Cp) / Cs
taken from an AC probe of the sampling network (1.63 to 1.67), weights both phases by 2 sin^2(pi f 50 ns) below
10 MHz, since the OTA's noise is sampled at the p1a fall and read again 50 ns later, and makes every bench resistor
noiseless. The estimate is 148 to 212 uV (ss_cold and ff_hot), against 112 to 207 uV before (run S); without the
weighting it would read 152 to 216 uV, so the 1/f share is small.

**Noise attempts.** At ff_hot the pair carries 41 % of the noise power, the NMOS mirror 30 % and the PMOS sources
23 %, the switches about 5 % (run S, per-device .noise on the schematic OTA). The attempts, each on the schematic
OTA against a baseline of 147 to 211 uV there (run S):

| attempt | change | noise (uV) | what it cost |
|---|---|---|---|
| 1 | mirror M9, M10 from 16/0.5 to 4/1 | 136 to 191 | `ota_gain` 59.76 dB at ff_hot, under its 60 dB row |
| 2 | pair from 60/0.5 to 120/0.5, mirror 8/1 | 138 to 194 | reset-loop margin 51.7 deg at ss_cold (from 61), SFDR at ss_hot 78.4 dBc |
| 3 | 1 pF more on out, mirror 8/1 | 116 to 172 | settling 0.116 % at ss_hot, over its 0.1 % row |

The pair's own share falls only as its gm rises, and it is near weak inversion already, so a wider pair buys little
and loads x (kx 1.73). Cutting the mirror's and sources' gm at a fixed current needs more overdrive, which the
1.62 V headroom at out = 1.2 V does not leave. A larger load narrows both noise bands but slows the slewing amplify
phase. The stretch row stays unmet, with its best figure, in the pending list.

**One fixture for the stage's benches.** `gain`, `sfdr`, `power`, `hold` and `clk` repeated the same supply,
references, bias, idle test output, tester pin, stage and 1 pF load; `benches/stage.inc` now holds them, and each deck
adds its clock, vin, hold and tsel. The tester holds atest_in at vcm through 50 ohm in all of them (it was 0 V in
some). `step` ramps its supply, `settle` runs two stages, `tm` drives the test controls from the controller, and
`loop` and `noise` hold the switch network apart, so those keep their own.

**The generator can start unparked.** At the crossing x_ss_hot_high (ss, 1.98 V, 85 C, high passives) the
operating point of `clk` left the generator waiting to park bs, so p1s stayed off through the first period and the
bench's count of p1-group falls ran one short: its last advance measure found nothing and voided the run (run Y).
This is the power-up behaviour the generator is built for, not a fault. The bench now reads each advance from its
own p1a fall, from the second period on.

**Convergence on the extracted blocks (DR4).** `settle` and `sfdr` at reltol 1e-5, vntol 1e-7 and a step bound ten
times tighter, with the OTA and cap pair as now drawn, against the committed settings (run V): SFDR 88.32 against
89.13 dBc at tt and 77.49 against 77.50 dBc at ss_hot (a tenth of the margin is 1.7 dB); settling 0.0014 against
0.0017 % at tt and 0.0088 against 0.0078 % at ss_cold (a tenth of the margin is 0.009 %).

**`bootlin` measured the solver.** Its held samples scattered by about 0.2 mV around a fitted sine, and HD2 moved
from -62 to -78 dBc with the time step, the read time and the integration method. Two causes were found. The samples
were read 1.5 ns after the p1s fall, while the main switch's body was still being pulled to vss, which moves the held
value by another 14 mV over 1 to 2 ns. And the turn-off moves some 140 fC through the switch, while ngspice's default
charge tolerance (chgtol) is 10 fC: where the time points fell decided about 0.2 fC of it. The bench now holds each
sample for 20 ns before it is read, runs at chgtol = 1e-17 C and abstol = 1e-14 A, and writes twelve digits. At tt
HD2 is -70.70 dBc, and -70.75 dBc with reltol, vntol and chgtol ten times tighter and a 100 ps step bound; on the
extracted switch -71.93 and -71.83 dBc. HD3, at 0.2 to 4 uV, moved by 10 dB on the schematic and by 16 dB extracted
(-92.5 to -108.6 dBc), and is not resolved by these runs. An abstol ten times tighter stopped the run on
a too-small time step.

**A plain gate of the same resistance.** To match the switch's 57.6 ohm at 0.9 V and tt, a transmission gate needs
a 124/0.15 lvt NMOS and a 248/0.35 lvt PMOS (112 ohm at 0.75 V, 39 ohm at 1.05 V, against 57.5 and 57.8 ohm for the
bootstrapped switch). Its channel charge is as large as a good part of Cs's and follows the input, so its held value
reads a 0.45 Vpp sine for a 0.3 Vpp input, with HD2 at -25.8 dBc and HD3 at -38.6 dBc at tt (`bootlin`, tgate_
figures). The bootstrapped switch's constant gate drive gives a pedestal that is nearly linear in the input (a held
gain of 0.969) and HD2 45 dB lower.

## Stage

**The output leaves its level in the open-loop gap.** When p1 and p1s open together, the main switch's turn-off
charge moves bs by about 43 mV, and another 14 mV as its body falls; x follows through Cs, and the OTA, open between
the p1a fall and the p2 rise, drives out 160 to 270 mV away from vcm (`gain`, `gap_excursion_mv`). The charge
frozen on x is not affected, and every settling and gain row keeps its margin. Halving the main switch would halve
the excursion but lower Cpar and push k over 0.9, which the stress row cannot afford at ff, so it was not done.

## Model

**What sets the stage's SFDR.** The largest spur is HD2 at every corner. The recorded runs of run H (decks written
for it, not committed; each is described here) split it up. The stage on a sine of 1 cycle in 64 samples, where the
input barely moves between samples, gave HD2 of 2.5 uV at tt and 19.3 uV at ss_hot, against 12.0 and 39.5 uV on the
sfdr bench's 4.84 MHz: the static part (the OTA's DC transfer and the amplify phase's settling) is a fifth of HD2 at
tt and half at ss_hot, and the rest comes with the input's slope. A reset after each amplify level brings the output
back within 0.2 uV by the next sampling instant, so no sample remembers the one before. An amplify step from a DC
sample shows the settling: a fall leaves a slow tail (15 ns at tt, 8 ns at ss) of 9 uV at the read for a 0.43 V
fall, 2.4 uV for 0.28 V and 0.5 uV for 0.13 V, and a rise under 0.3 uV, so the low half of the output range reads
high. In the sampling network, where amplify starts depends on the input's slope at sampling: Cs's bottom plate
keeps moving for 1.2 to 1.7 ns after p1a opens, until p1s opens, and the OTA, open in the gap, carries that into
its output, by -10.6 mV for each mV/ns at tt. That moves every fall, and with it the tail; the tail also grows with
the square of the slope, the size of the open-loop excursion. At ss_cold the read's HD2 of 21.4 uV (the network,
64 coherent samples) is the settled value's 23.2 uV, of which the sample error through the switch (the bend with
the slope, held against vin) gives 11.8 uV, plus a residual at the read of 9.4 uV at another phase.

**The generator's phases set the last few microvolts.** The network with ramp phases, each timed and edged from
the generator's crossings, gave HD2 of 21.4 uV at ss_cold and 3.48 uV at ff_cold against the stage's 24.4 and
2.53 uV; the stage with its generator on a bias cell of its own gave the stage's figure (81.8 dBc at ss_cold), so
the bias cell that the OTA and the generator share is not the cause. Each complement leads or lags its phase by
15 to 82 ps (p1s_b against p1s: -82 ps at ss_cold, +33 ps at ff_cold), and its edge is up to twice as fast;
shifting the ramps by those skews moved HD2 to 22.0 and 3.09 uV, a fifth to a third of the way. The network driven
by the generator's own eight waveforms, one period recorded and repeated, gave 24.36 and 2.65 uV: the shapes of
the edges, and when a phase and its complement cross, move the sample and the start of amplify with the slope.
Kept as straight lines within 0.2 mV, the waveforms need about 780 points a period; within 1 mV, ff_cold's HD2
moved from 2.65 to 2.31 uV, and within 5 mV to 1.19 uV. The bench keeps them within 0.5 mV (about 600 points),
which moved the network's HD2 by 0.08 uV at ff_cold and 0.07 uV at ss_cold against 0.2 mV (run H).

**Model attempts.** The agreement (`sfdr_delta_db`) moved as follows, the transistor stage at the bench's settings:
1. Tracking from a continuous 4.84 MHz sine through the switch with the OTA holding x, and the tail from DC steps:
   4.8 dB at tt (run H). The continuous block missed the clocked operation.
2. Tracking and the start of amplify from the sampling network clocked by ideal 0.5 ns phases, the tail law from DC
   steps: 5.8 dB at tt (run H); the phases were shorter than the generator's (p1s opens 1.2 to 1.7 ns after p1a,
   not 0.5 ns).
3. Phases timed and shaped as ramps from the generator at the corner, and the tail law fitted on the clocked
   network's own reads over 24 periods: 2.2 to 2.7 dB at tt, 1.9 to 2.0 dB at ss_hot, 0.7 dB at ff_cold and 2.3 dB
   at ff_hot, but 4.0 to 6.5 dB at ss_cold (run H). The 24 periods were not coherent with the sine, and the fit of
   the sample error's bend gave -0.34 instead of -0.50 V/(V/ns)^2 at ss_cold.
4. The network's record made the stage's 64 coherent periods, and a tail term in the square of the slope: 0.20 dB
   at tt, 1.33 at ss_cold, 0.12 at ss_hot, 2.13 at ff_hot, and 3.25 dB at ff_cold, over the bar (run I, commit
   3cca089). There the ramp phases leave the network's HD2 a microvolt above the stage's.
5. The network driven by the generator's recorded phases (commit b05738d): 0.34 dB at tt, 0.10 at ss_cold, 0.07 at
   ss_hot, 0.26 at ff_cold and 0.16 dB at ff_hot (run I). With the network at ngspice's own charge tolerance, to
   save CI time (commit 498eaec): 0.34, 0.09, 0.08, 0.35 and 0.02 dB (run I). With its phases kept within 0.5 mV
   instead of 0.2 mV (commit cf6fc87): 0.33, 0.06, 0.07, 0.08 and 0.07 dB (run O). This is the model as it stands.

**The transistor figure is the stage's, not the solver's.** The bench runs its stage at reltol 1e-4, vntol 1e-6,
chgtol 1e-17, abstol 1e-14 and a 1 ns bound; ten times tighter (abstol kept, since at 1e-15 ngspice stops with
"timestep too small") moved its SFDR by 0.01 to 0.14 dB (run I). Looser settings were tried against that tight
run and not kept: ngspice's own chgtol moved ff_cold by 4.9 dB and ff_hot by 2.1 dB, chgtol 1e-16 moved ff_cold by
0.32 dB, and a 2 ns bound saved no time (run H); ngspice's own abstol of 1e-12 moved ff_cold by 0.33 dB in CI and
saved no time there either (run N), though a single run had been 0.07 dB off and a fifth faster (run H).

**A block that stopped at ff_cold.** With the stage's abstol of 1e-14, the sampling network on ramp phases stopped
at ff_cold with "timestep too small" at a phase source (the first model runs of this round, before commit 3cca089).
The network keeps ngspice's own abstol of 1e-12. `make model-records` stopped for the same session's blocks-only run, since signoff exits 1 when no row's figure is
printed; the target now runs past that exit, and records.py fails for a corner without parameters.

**The model held only on its fitting sine (DR30).** The distortion terms were fitted on the sfdr bench's own sine.
On one coherent sine s^2 = (A w)^2 - w^2 u^2, so d2 and ks_tail took up the transistors' static u^2, and the model's
HD2 fell as f^2 where the stage's did not: 15.9 dB optimistic at 2.81 MHz and 0.075 V at tt. At 1 cycle in 32 the
stage's HD2 is 3.44 uV and static. The sampling network with its OTA now runs three sines in turn, each a coherent
record of 32 samples: 15 cycles (4.69 MHz) at 0.15 V, 1 cycle at 0.15 V (the static part) and 7 cycles (2.19 MHz)
at 0.10 V. Each record gets an offset and a gain of its own, since the network's gain moves with w^2; the fit adds a
static bend of the sample (e2), a term linear in the fall (k1_tail), and the read's lag, folded into tau1 and tau2.
The DC levels are bent by e2 before the static fit, and no stimulus of the agreement rows is in any fit. Attempts
(offline, against the stage's records at tt; run X): the old law on two parallel copies left an 84 uV residual,
because one gain was shared across frequencies; per-record terms and e2 gave +4.3 dB on the held-out sine, the
read's lag +2.6 dB but a static HD2 4.64 uV against 3.44; one copy running the sines in turn missed at 7.8 dB until
the switch from one sine to the next was moved off a read's instant (a 31 uV outlier); k1_tail gave +2.0 dB, which
was kept. `model_agreement` is 0.01 to 0.24 dB, the held-out sine at tt (9 cycles of 0.075 V in 32 samples) 2.05 dB
(run X). At half amplitude the model stays optimistic: `make model-records` missed 4 of its 25 points in run X
and 3 at commit 351891d, all at 0.075 V, by 3.3 to 5.1 dB, because the stage's HD2 falls more slowly than the square
of the amplitude while every model term falls as its square; the pending list carries it.

**A tail that died before the read.** With the OTA's reference devices redrawn, the OTA runs 7 % more current and
at ff_hot the amplify step's slow tail had fallen under a microvolt by the read and crossed zero, so the bench's
time constant (read from 10 ns before to 20 ns after the read) had no decaying tail and the model bench stopped. The
window now moves earlier by 10 ns at a time, up to 30 ns, until the residual decays; there the settling that precedes
the tail stands in, which is all that is left at the read (`tail_from_read_ns`).

**A fault that moves the model.** The PMOS cascode reference of the bias cell drawn 28 um wide instead of 2.8 um
(`tests/faults/bias_cascode_ref_wide.patch`) raises vbcp and leaves the OTA's PMOS sources too little headroom: the
OTA's gain falls to 49 to 54 dB, and `ota_gain` catches it at every corner (the `faults` check, run O). The model's
gain curve comes from the OTA's DC transfer, so its SFDR moves with it: from 89.5 to 67.1 dBc at tt and from 77.4
to 59.6 dBc at ss_hot (run K: the model bench's blocks on the faulted bias cell, the model on their parameters).

## Test mode

**Reset-hold entry.** tmctl raises hold on the falling clk edge, and it reaches the generator 1.3 ns after clk
crosses, so the p1 group drops and returns within about 2 ns, with no p2 in between (`tm`). The readings are not
touched. The model filters a p1 low pulse shorter than 0.5 ns in the same way; it first took a sample there and put
out at its gap level for 3.5 ns.

**XSPICE and the time step.** With the controller as XSPICE logic in the run, ngspice's faster time-step setting
(xtrtol = 7) read the bootswitch's largest terminal difference 7 mV low at ff_cold, where the stress margin is about
15 mV. `tm` keeps ngspice's own setting, within 1 mV of a run at reltol 1e-5 with a 10 ns bound.

**Outputs decoded from the state (DR31, DR40).** The controller's outputs were flops already, but aten_b was an
inverter after aten's flop, and nothing checked that an output comes from a flop: an output decoded from the
three-bit state reads the same in zero-delay simulation and can glitch as the state changes (level A to level B
flips every bit). aten_b has a flop of its own now, and `tmc` synthesises the controller with Yosys and counts the
outputs that no flop drives (`logic_registered`); a fault that decodes hold from the state is caught there. The
benches also instantiate the controller at its default parameters, so a changed step count fails the datasheet's,
and the reset test checks the state registers as well as the outputs, also on a second controller held in reset
from time 0 (an unreset counter reads 21 unknown bits there, with every output known).

**The tm bench's logic edges (DR32).** The controller's outputs reached the stage 1 ns after the clock with 0.3 ns
edges at every corner; the routed design gives 0.8 to 3.0 ns and 0.36 to 1.05 ns edges (20 to 80 %). `make
tm-timing` reads the routed design's latest clock-to-output arrival and edge at the Liberty nearest each corner,
and the deck takes them by supply (run R). The Icarus shim reported a time reversal with its own delay at 1 ps,
since ngspice rejects the step that holds the clock edge, so 0.3 ns stays in d_cosim and the rest is in a delay
buffer on each output. The readings moved by under 0.1 mV. The flow now constrains clk at 10 MHz, the stage's own
clock, with the outputs due 10 ns after the falling edge: setup slack 6.86 ns, hold 0.17 ns (run R).

**A missing logic object hangs the run.** Without the compiled controller, Icarus prints an error and ngspice waits
for ever; the `tm` bench therefore has a 10 minute limit, and `make` builds the object (`make cosim`).

## Layout

**OTA fingers off centre.** A generator finger with its gate contact on one end only is centred on its bounding box,
not on its diffusion (0.155 um for the nfets, 0.18 um for the pfets), so alternating fingers of a pair came out
misaligned and broke local-interconnect, metal1 and poly spacing. The script shifts each finger by that offset.

**OTA latch-up rule.** The 15 um PMOS source fingers had an n-tap on one side only, 15.5 um from their far ends against
the 15 um of rule LU.3. A second n-tap bar runs under the source row.

**M11 split into narrower fingers.** Splitting M11 into 4 x 9.5 um fingers cut the OTA current from 307 to 297 uA and
moved the gain by 1 dB, because the models depend on the width of a finger and the mirror no longer matched M3 and
M4. That is why M11 is now built from M3's own 15/1 finger (below).

**OTA diffusion ends (DR26).** Both end fingers of the input pair were M2's, of the source array M4's and of the
mirror M9's, and the dummies stood on diffusions of their own. Magic writes no sa/sb, so no bench saw it. With each
finger's drawn length of diffusion written into a copy of the extraction (M1 to M10; a script and deck outside the
project), the offset was +2.61, +3.35 and +2.23 mV at tt, ss_cold and ff_hot. Every array now ends in a dummy gate on
its own diffusion at the array pitch, and each device has one diffusion end: the pair as drain pairs A B B A A B,
the sources with each finger mirroring one of the other device, the mirror as n1-vss-n2 and n2-vss-n1, the cascodes
in equal groups. The same run gives -0.033, -0.025 and -0.042 mV (run T). A first cut tied each dummy's gate to the
net of the strip it shared; that gate capacitance on f1, f2, n1, n2, d1 and out cost 4.9 degrees of reset-loop margin
at ss_cold. Dummies on a signal net now have their gate and outer strip on the rail and stand in the schematic.

**Reference devices not built from their mirrors' units.** M11 (2 x 19 um, in a slot of its own), M12 (4/1) and the
tail M0 (7/1 fingers) did not share their mirrors' unit fingers or diffusion. With every finger annotated, the OTA
current fell from 308 to 232 uA at tt, and at ss_cold d1 fell to 0.25 V and the OTA left its operating region
(-82 mV offset): the kit's PMOS current moves by some 60 % between a finger 1.6 um from its diffusion end and one at
27 um. M11 is now five of M3's 15/1 fingers on the source diffusion, placed where their mean current matches M3's
within 1.1 %, and M12 (2 x 4/1, 38 uA) shares one diffusion with M0 (11 x 4/1), within 0.3 %. With 10 tail units the
cascode branches carried 57 uA and the gain at out = 1.2 V fell to 62.4 dB at ss_hot, so M0 has 11 (209 uA). With
every OTA transistor annotated the OTA draws 338 uA at tt and 326 uA at ss_cold, and the offset is -0.050 and
-0.035 mV (run T); the 3 % above the plain extraction is the bench's bias reference, which has no stress terms. The
OTA grew to 64.3 by 45.5 um.

**Folding nodes carry ten times their estimate.** The drawn OTA gives 95 and 99 fF on f1 and f2 and 101 fF on pb,
against 10 fF each in the estimates, mostly inside the devices (drain strips beside source strips, buses over the
gates). The OTA's unity-gain frequency into 1 pF fell from 224 to 206 MHz at tt, and the worst margins from 75.7
to 73.9 degrees (amplify) and from 62.4 to 60.9 degrees (reset), both still inside their rows.

**Capacitor pair routing.** With x's trunks in the gaps between the columns, bs and f cannot both reach their bottom
plates on metal3 without crossing, so the f rails run on metal2 with a via2 at each Cf unit; no bs or f wire lies
under x's metal. Magic needs 1.34 um from a MIM to unrelated metal3, which set the 3.2 um gap of the joiners.

**Capacitor pair pins inside a ring (DR27).** The pins sat inside a closed metal4 ring of dummies, so x could leave
only on metal5, unshielded. Both pitches are now even (17.95 by 13.43 um). x leaves up the centre gap on metal4
between the dummies' vss top plates and two vss guards, a vss metal5 sheet covers the block, and bs and f run down
past the bottom dummies to the bottom edge. The shield adds about 145 fF from x to vss (162.3 fF in all), which
raises the readout factor of the frozen charge (`noise`, readout_kx 1.65); the gain at tt is unchanged (1.9983) and
`sfdr` at ss_hot read 77.17 dBc against 77.43 before (run W). The area grew from 5863 to 7187 um2.

**Nothing checked the pair's matching (DR28).** With every Cf unit in one row, DRC, LVS and `cap_ratio` still
passed. The `ratio` bench now scales each extracted unit by 1 + g d, with d its distance from the array's centre
along x, then along y, from a table of each unit's place read once from the extraction's device positions; g is
2.3e-4 per um, the kit's whole MIM-density spread across its corners laid across 1 mm, a deliberately steep case.
The common centroid cancels it (2.0002 to 2.0003); the one-row slip reads 1.9883, which the row
`cap_ratio_gradient` (the 0.2 % that the gain budget gives Cs over Cf) catches. The deck checks that the 18 units
its table puts in the ring carry no capacitance to x, so a table gone stale with the grid fails the row; it cannot
tell two inner units apart.

**MIM units read 4.8 % high.** Magic's extraction adds the metal4 top-plate contact over each unit's own metal3 plate,
about 12 fF a unit, which the MIM model already holds. Cs and Cf read 2.0935 and 1.0466 pF and their ratio is
unchanged (2.0002 at tt, run W); the same count puts 16.7 fF across Cb in the bootswitch.

**Bootswitch metal3 near the MIMs.** Via3 pads and the out lead sat within 1.34 um of a MIM (capm.2b_a, capm.11), and
CD too close to CBM; the pads, the out lead and CD moved clear.

**Bootswitch x kicked below cb at turn-off.** x's track ran 0.4 um beside the g trunk for 18 um (1.8 fF); the falling
g pulled x to 0.15 V while cb was still at 0.61 V, 0.46 V forward, and MTG saw 2.011 V at tt. x moved away from g
behind a vdd shield on metal2 (0.52 fF), which gives 0.25 V and 1.888 V.

**Bootswitch stress rests on its parasitics.** Without the estimated capacitors the schematic misses the stress row at
ff (2.061 V at ff_cold, MTG), because a lighter g and ct raise k. The drawn switch meets it with the extracted
parasitics on g and ct: 2.034 V at ff_cold before the x clamp (run C), 2.0066 V with it (run U); k is 0.891 at most
(ss_cold, in = 0.75 V).

## Extraction against the estimates

The wire loads and junction estimates of the schematics were removed when the blocks were drawn, so the extraction
is the only source of these capacitances now. The table compares them (fF, `signoff extract` of each configuration
with the blocks as drawn at commit e910d1d, wiring capacitance only;
bootswitch figures to vss and vdd together).

| net | estimate | extracted |
|---|---|---|
| OTA f1, f2 | 10, 10 | 94, 93 |
| OTA d1, out, pb, tail | 8, 5, 10, 5 | 34, 28, 109, 31 |
| pair x, bs, f to vss | 20, 60, 35 | 162.3, 58.8, 37.2 (17.0, 27.6, 21.1 before the met5 shield) |
| bootswitch g (wire) | 6 | 5.4 to the rails, 11.7 in all |
| bootswitch ct (well and wire) | 14 | 6.5 to the rails |
| bootswitch cb (well and wire) | 22 | 12.9 to the rails |
| bootswitch bm (well) | 20 | 9.0 to the rails |
| bootswitch m (well) | 8 | 7.1 to the rails |

Magic's sky130A technology counts 120 aF/um2 for a p-well over deep n-well and for an n-well over substrate, with no
sidewall. The kit's junction models give 382 aF/um2 and 0.37 fF/um for the first and 90 aF/um2 and 0.58 fF/um for
the second, which for the drawn wells is about 26, 20, 13 and 15 fF (bm, cb, m, ct) against the 6.0, 5.2, 3.6 and
3.4 fF extracted. The signed-off netlist therefore carries about a quarter of the wells' junction capacitance. Less
capacitance on ct's n-well raises k, so the stress figure is on the pessimistic side.

## CI time

**The model bench and the test mode took CI over its cap.** With the model bench, `tm`, the flow and two more
faults, `.ci/run` took 108.4 core-minutes (run G) against the 100 of the design review (DR24). The model bench was
half of it, about 620 s a corner: its transistor stage (some 360 s) and the sampling network on the recorded
phases (some 215 s). What was cut, each compared at every corner before it was taken:
- `settle` and `sfdr` bounded at 1 ns instead of 0.2 ns (run J, before run G): settling moved by under 0.0004 % of
  the step, SFDR by 0.1 to 2.1 dB (77.4 dBc at worst against 60); 40 % and 25 % less time.
- the sampling network of the model at ngspice's own charge tolerance: the read's HD2 moved by 0.02 uV at ss_cold
  and 0.14 uV at ff_cold (run H), and `sfdr_delta_db` stayed at 0.35 dB or less (run I); 1.7 times faster.
- `clk` bounded at 500 ps instead of 200 ps: the smallest gap moved by under 3 ps (run L).
- `step` bounded at 2 ns instead of 1 ns: the worst error moved by under 6 uV (run L).

That left 105.6 core-minutes (run M), less of a cut than the timings of single runs had promised (those were
timed beside other runs of this work, not inside CI). A second round took `settle` to a 2 ns bound (the
error moved by under 0.0021 % of the step) and `loop`'s step response to 100 ps (the reset network's overshoot
moved by under 0.02 points of a percent; the margins come from its AC analyses), and the model's stage to
ngspice's own abstol, which was undone (above): 101.7 core-minutes (run N). A third round cut simulated time where
nothing is read (run L):
- `step` reads from the third clock after the clock starts, not the tenth: at tt the output was within 6 uV of
  its later value from the first clock on; the worst error moved by under 2 uV and the gain by under 0.00002.
- `gain` reads the third sample of each level, not the fifth: the gain moved by 0.00002 at most.
- `hold` bounded at 10 ns instead of 1 ns through its 20 us hold: the first sample moved by 9 uV.
- the model's phases kept within 0.5 mV instead of 0.2 mV (see "The generator's phases set the last few
  microvolts").

That gave 96.2 core-minutes (run O), but a second run of the same design and benches took 101.0 (run P): the
CPU time of one commit spreads by some 5 % between runs, so the cap is not held with margin. What is left is
simulated where it is read: the model's transistor stage (about 30 % of CI), its sampling network, the `sfdr`
record and the mismatch samples of `step` and `gain`; none of the remaining bounds saves time (below).

Wider bounds that saved little were not taken (run L): `sfdr` at 2 ns saved a tenth to a sixth of its time and
moved SFDR by up to 1.2 dB; `gain` at 2 ns and `clk` at 1 ns saved nothing that could be told from the spread of
the timings; `step` at 4 ns saved a tenth and moved the worst error by 24 uV.

**CI with the third round's rows.** The held-out transistor stage of the model bench (at tt only), its longer
sampling-network record, the switch's high-supply row (60 runs of the short switch-alone bench), the gradient case,
the noise probe and two more faults took `.ci/run` to 21 min 12 s and 119.4 core-minutes (run Z), and 23 min 0 s
and 132.7 core-minutes in a second run of the same design (run Z2), against the 30-minute aim and the 180
core-minutes of the design review (DR37); the model bench at tt alone went from 657 to 807 s (run X).
