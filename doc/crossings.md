# Crossings of the operating ranges

The five sign-off corners pair slow transistors with low supply and high passives, and fast transistors with high
supply and low passives. The crossings below are the other combinations that the specification's ranges allow
(1.62 to 1.98 V, -40 to 85 C, each process with either end of the passives). Each block's shortest bench was run
once at each of them, outside CI, by `make crossings` at commit 4d78748 (run Y in the design review): the clock generator by `clk`, the
bootswitch by `stress`, the OTA and the bias cell by `ota`, the switches and capacitors in the stage by `gain` and
`loop`, and the drawn capacitor pair by `ratio`. The OTA, the bootswitch and the capacitor pair are extracted from
their layouts; the clock generator, the bias cell and the transmission gates are schematic. Mismatch was not run
here; the bootswitch's own configuration runs its 1.98 V points in mismatch (`bootstrap_stress_high_supply`).

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold | ss | 1.62 V | -40 C | typical |
| x_ff_hot_low | ff | 1.62 V | 85 C | low |
| x_ss_hot_high | ss | 1.98 V | 85 C | high |
| x_ss_rc_low | ss | 1.62 V | 85 C | low |
| x_ff_rc_high | ff | 1.98 V | -40 C | high |

## Results

Every row held at every crossing. In that run `clk` at x_ss_hot_high read no advance in its first period, since the
operating point left the generator waiting to park bs and p1s had no fall there, and the run was void; the bench now
reads the advance from the second period on, and its rerun at that crossing is in the table.

| figure (row, limit) | x_ss_cold | x_ff_hot_low | x_ss_hot_high | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| shortest gap, ns (`nonoverlap`, 2 to 6) | 3.200 | 2.504 | 3.581 | 2.716 | 3.509 |
| longest gap, ns | 3.386 | 2.677 | 3.883 | 2.897 | 3.800 |
| p1a advance, ns | 1.313 | 0.912 | 1.308 | 0.983 | 1.390 |
| largest bootswitch terminal difference, V (`bootstrap_stress`, at most 2.05) | 1.890 | 1.800 | 2.024 | 1.841 | 2.028 |
| largest forward bias, V (power-up ramp included) | 0.723 | 0.390 | 0.455 | 0.441 | 0.640 |
| least OTA gain over 0.6 to 1.2 V, dB (`ota_gain`, at least 60) | 68.51 | 63.73 | 68.09 | 63.70 | 70.88 |
| closed-loop gain (`gain`, 1.98 to 2.02) | 1.9982 | 1.9975 | 1.9981 | 1.9976 | 1.9983 |
| gap excursion of out, mV | 139 | 74 | 136 | 79 | 197 |
| amplify-loop phase margin at out = 1.2 V, deg (`phase_margin`, at least 60) | 80.65 | 77.24 | 78.36 | 78.82 | 77.48 |
| reset-loop phase margin, deg (`phase_margin_reset`, at least 45) | 58.63 | 78.13 | 80.54 | 75.66 | 77.91 |
| Cs over Cf of the drawn pair (`cap_ratio`, 1.98 to 2.02) | 2.0003 | 2.0003 | 2.0002 | 2.0003 | 2.0002 |
| Cs over Cf under the gradient (`cap_ratio_gradient`, 1.996 to 2.004) | 2.0003 | 2.0003 | 2.0002 | 2.0003 | 2.0002 |

The bootswitch's largest difference at x_ss_hot_high fell from 2.048 V (commit 0544672) to 2.024 V, since ck no
longer kicks x over vdd; as at ff_cold in the stage, what is left is the clock generator's p1s_b driver, which
overshoots vdd just before it falls and lifts MGD's gate. The least OTA gain, 63.7 dB at x_ss_rc_low and
x_ff_hot_low at out = 1.2 V, equals the worst sign-off corner (ss_hot): at 1.62 V and 85 C the PMOS cascode has 0.20 V
across it there. The reset-loop margin is lowest at x_ss_cold (58.6 deg), 3 degrees under the ss_cold corner: with
typical MIM capacitors the loop is lighter and crosses higher (100 MHz), closer to the OTA's folding-node poles.
