# Crossings of the operating ranges

The five sign-off corners pair slow transistors with low supply and high passives, and fast transistors with high
supply and low passives. The crossings below are the other combinations that the specification's ranges allow
(1.62 to 1.98 V, -40 to 85 C, each process with either end of the passives). Each block's shortest bench was run
once at each of them, outside CI, by `make crossings` at commit 0544672: the clock generator by `clk`, the
bootswitch by `stress`, the OTA and the bias cell by `ota`, the switches and capacitors in the stage by `gain` and
`loop`, and the drawn capacitor pair by `ratio`. The OTA, the bootswitch and the capacitor pair are extracted from
their layouts; the clock generator, the bias cell and the transmission gates are schematic. Mismatch was not run.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold | ss | 1.62 V | -40 C | typical |
| x_ff_hot_low | ff | 1.62 V | 85 C | low |
| x_ss_hot_high | ss | 1.98 V | 85 C | high |
| x_ss_rc_low | ss | 1.62 V | 85 C | low |
| x_ff_rc_high | ff | 1.98 V | -40 C | high |

## Results

Every row held at every crossing; no block stopped working.

| figure (row, limit) | x_ss_cold | x_ff_hot_low | x_ss_hot_high | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| shortest gap, ns (`nonoverlap`, 2 to 6) | 3.196 | 2.503 | 3.574 | 2.714 | 3.508 |
| longest gap, ns | 3.384 | 2.672 | 3.882 | 2.895 | 3.798 |
| p1a advance, ns | 1.310 | 0.912 | 1.307 | 0.983 | 1.389 |
| largest bootswitch terminal difference, V (`bootstrap_stress`, at most 2.05) | 1.890 | 1.794 | 2.048 | 1.843 | 2.034 |
| largest forward bias, V (power-up ramp included) | 0.723 | 0.390 | 0.455 | 0.441 | 0.641 |
| least OTA gain over 0.6 to 1.2 V, dB (`ota_gain`, at least 60) | 69.32 | 63.91 | 68.98 | 64.15 | 71.34 |
| closed-loop gain (`gain`, 1.98 to 2.02) | 1.9983 | 1.9976 | 1.9983 | 1.9978 | 1.9984 |
| gap excursion of out, mV | 184 | 107 | 179 | 111 | 249 |
| amplify-loop phase margin, deg (`phase_margin`, at least 60) | 79.97 | 76.42 | 77.15 | 77.76 | 76.53 |
| reset-loop phase margin, deg (`phase_margin_reset`, at least 45) | 57.72 | 78.01 | 79.68 | 74.65 | 77.30 |
| Cs over Cf of the drawn pair (`cap_ratio`, 1.98 to 2.02) | 2.0002 | 2.0003 | 2.0002 | 2.0003 | 2.0002 |

Two figures sit close to their limits. At x_ss_hot_high the bootswitch reaches 2.048 V, 2 mV inside the bar; as at
the ff corners (2.035 V at ff_cold), the worst devices are those across the whole 1.98 V supply, lifted over it by
the kick of ck's rising edge on x through MXD (MTG and MXU, with g still at 0 V). The least OTA gain at
x_ff_hot_low, 63.9 dB at out = 1.2 V, is 0.25 dB under the worst sign-off corner (ss_hot, 64.15 dB): at 1.62 V
and 85 C the PMOS cascode has 0.20 V across it there. The
reset-loop margin is lowest at x_ss_cold (57.7 deg), 3 degrees under the ss_cold corner: with typical MIM
capacitors the loop is lighter and crosses higher (108 MHz), closer to the OTA's folding-node poles.
