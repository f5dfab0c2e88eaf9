# Design notes

Each note is a design failure met while building the stage, with its cause and its fix. Figures come from
`signoff sim signoff/inslew.toml BENCH --corner ...` on the schematic unless a note says otherwise.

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
The isolated wells are therefore modelled by labelled, estimated junction capacitors, and the `stress` bench reads
forward bias from the node voltages.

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
worst is now 2.029 V (ff_cold), set by the clock generator's p1s_b driver, which overshoots vdd by 40 to 50 mV
just before it falls. Forward bias fell from 0.45 V to 0.25 V at most.

**Boosted gate droops over a long sampling phase.** At ff_hot the gate overdrive falls from 1.56 V to 0.98 V over
the 1 us sampling phase of the `settle` reference (0.35 V with the cell before the last change), from the leakage of
the boosted node at 85 C. Over the 50 ns phase of normal use it loses some 30 mV and bs still tracks vin within a
few uV, but the long-phase reference moved by 0.17 mV with the last change while the 10 MS/s samples moved by
20 uV, so the ff_hot settling figure (0.046 %) is partly the reference's own. Not mended yet; it matters wherever
p1s stays on for long (hold with tsel low).

**Boost ratio over 0.9.** The lighter gate node after these changes raised k to 0.902 at ss_cold with in = 0.75 V.
Cb went from 14 to 13.4 um a side, which gives 0.895.

**Delay inverter overshoot.** A weak, unloaded inverter for the delayed ck_b let the 100 ps clock edges kick its
output to 2.2 V. It is now a minimum-length inverter loaded by a small MIM capacitor.

**Floating cascode node and power-up forward bias.** The node between the gate cascode and its pull-down floated
while the switch was on; a small PMOS now holds it at vdd. During the supply ramp the p+ to n-well junction of the
Cb charging PMOS went 0.43 V forward; an lvt device, which conducts earlier in the ramp, brought it to about 0.3 V.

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

**Noise terms added as if independent.** The first `noise` bench integrated the noise of x and of Cs's bottom
plate apart and added them in power, which gave 205 to 291 uV. The two are correlated through Cs (above the OTA's
bandwidth the bottom plate moves with x), and the frozen charge sees 1.5 vx - vbs; read as one combination
through a noiseless readout, the estimate became 112 to 210 uV over the five corners.

**Noise analysis without an input.** `.noise` aborts unless its input source has an AC value; the input source of
`noise` now has one.
