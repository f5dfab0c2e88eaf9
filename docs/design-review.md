# Design review

The plan of the stage was reviewed before any circuit existed, and a second set of cases was worked through it
later. Each finding below names the case that failed, its severity, the fix that is now in the design, and the
bench or run that covers it. The result column gives the present figure and the run that made it; a case that is
not covered yet says so.

Runs named in the table: run A is `signoff run signoff/inslew.toml` at commit 9eb35a6 (schematic netlists);
run B is `signoff sim` of `settle` and `sfdr` at tt and ss_hot with reltol 1e-5 and vntol 1e-7 (ten times
tighter), compared with the same benches at commit 8151643, before the last bootswitch change.

Severity: high means a binding row fails or a device is overstressed; medium means a row is at risk or a figure is
read wrong; low means a cost with no row at risk.

| # | failing case | severity | fix | covered by | present result |
|---|---|---|---|---|---|
| DR1 | An earlier tap advancing both edges of p1a shortens the p2-to-p1 gap by the advance, to about 2 ns at ff. | high | p1a is the early tap AND p1, so only its fall is advanced; each NOR takes the other group's last-falling gated output. | `clk` at ff_cold and ff_hot: both gaps, `advance_ns` | both gaps 2.71 to 2.95 ns at ff_cold and ff_hot; advance 1.10 to 1.46 ns over the corners (run A) |
| DR2 | Plain MOS delays spread 2.9x over the corners against the 3x that the 2 to 6 ns window allows. | high | Current-starved delay inverters biased from the bench current and loaded by MIM caps; both groups low with no bias. | `clk` at every corner (row `nonoverlap`); the no-bias case in `clk` | gaps 2.71 to 3.78 ns over the corners; with no bias every phase stays below 0.061 V after the supply ramp (run A) |
| DR3 | In the reset-loop AC the bootstrap capacitor floats, so Cs's bottom plate and the loop's load are undefined. | medium | The reset network drives Cs's bottom plate through the test-input gate (tsel = 1), a stated fixture. | `loop` | reset margin 62.4 deg at worst (ss_cold), amplify 75.7 deg (ff_cold); the step in `loop` overshoots 8.9 % on x at ss_cold, as a 62 degree margin should, and under 1 % elsewhere (run A) |
| DR4 | Default tolerances resolve about 1 mV, above the 0.6 mV settling bar and the 0.3 mV spurs. | high | reltol 1e-4, vntol 1e-6, chosen by a run at ten times tighter. | recorded convergence run | at ten times tighter tolerances `settle` moved by 0.0003 % at most (a tenth of its margin is 0.0097 %) and `sfdr` by 2.4 dB at tt and 0.03 dB at ss_hot (tenths of margin 3.0 and 1.75 dB) (run B) |
| DR5 | At turn-on the boosted gate meets bs at vcm: gate to bs is k vdd + (vin - vcm), over 2.05 V from k = 0.96. | high | k <= 0.9 at every corner. | `stress` with the DC 1.05 V turn-on case (row `bootstrap_stress`) | 2.029 V at worst (ff_cold); the main switch sees 1.72 V at most, and the worst devices are those across the full supply, pushed over it by the clock generator's p1s_b overshoot (run A) |
| DR6 | Standard 1.8 V switch devices barely conduct 0.9 V from a 1.62 V drive at ss_cold. | high | lvt transmission gates; the NMOS sized so that its channel charge cancels the PMOS's on x. | `loop`, `settle` at ss_cold and ss_hot; `step` at ff (offset) | reset margin 62.4 deg, settling 0.0062 % at ss_cold and 0.0023 % at ss_hot; worst output error with offset 4.3 mV (ff_cold) (run A) |
| DR7 | One isolated p-well on vin forward-biases the vin-to-Cb NMOS's junction and the main switch's body. | high | Each NMOS at a boosted node has its own isolated p-well, with the bodies given in the architecture. | `stress` prints `vfwd_v` at every corner | 0.15 to 0.25 V over the corners, inside the 0.3 V design target (run A) |
| DR8 | Test-mode changes out of step with the phases: tsel falling in p1 turns p1s on with bs at atest_in; hold rising in p2 removes a gap. | high | hold acts ahead of the NOR pair as clk held high; tsel is latched while p2 is high. | `clk` with hold and tsel toggled in each half period; `stress` with bs at 0 V | every gap of the hold and tsel cases is inside the `nonoverlap` row; the bs-at-0-V case is inside `bootstrap_stress` (run A) |
| DR9 | A 50 pF tester pin on out through the aten gate cannot settle within a 10 MS/s phase; reset-hold reads only the OTA's offset. | medium | The tester runs clk at 0.5 MHz or less; the stage's gain and offset come from levels A and B. | a test-mode transient with a 50 pF pin at ss_cold; the tester procedure | not built yet (the controller comes later) |
| DR10 | Settling budgeted as one pole with nominal capacitors misses at ss_hot; the reset residue was not in the budget or the reference. | high | Both loops designed for 65 to 70 degrees; gm >= 1.4 mS at ss_hot; the `settle` reference lengthens p1a and p2. | `settle` at ss_hot; `loop` at every corner | settling 0.046 % at worst (ff_hot), 0.0023 % at ss_hot; amplify margin 75.7 deg and reset margin 62.4 deg at worst (run A) |
| DR11 | A PMOS stack sized cold leaves saturation at ss_hot with out = 1.2 V. | high | PMOS source and cascode sized at ss_hot, Vdsat <= 0.17 V each. | `ota` at ss_hot, out = 1.2 V (row `ota_gain`) | 64.2 dB at ss_hot, out = 1.2 V (run A) |
| DR12 | The noise estimate was about 1.5x low: OTA noise frozen on x and amplify-phase noise come on top of kT/Cs. | low | The `noise` bench prints the three terms; the stretch row is at risk. | `noise` at every corner | 112 to 210 uV (ff_hot worst), over the 150 uV stretch row at four corners (run A) |
| DR13 | Whole-stage transients at five corners, mismatch samples and faults come to 25 to 45 minutes against a 30 minute aim. | low | Faults aim at short rows; benches start from an operating point except `step`. | a recorded timing of `.ci/run` | `signoff run` took 6 min 8 s on 8 cores with the one fault (run A); one `sfdr` run at ss_cold takes 80 s on one core; `.ci/run` on a clean clone took 6 min 36 s at commit ae52917 |
| DR14 | Claimed that ngspice drops `m=` on the project's own subcircuits; not reproduced. | none | The project still puts no `m=` on its own subcircuits and repeats instances. | none | no run |
| R1 | First turn-on after the bias arrives: no p2 has parked bs, so p1s rising with Cb charged meets bs near 0 V (gate to bs about 2.8 V at ff_cold, 1.98 V, vin = 1.05 V). | high | clkgen keeps p1s low after power-up or a loss of bias until one p2 has parked bs at vcm. | `stress` case d: the clock generator drives the switch and the bias arrives while clk rests high; `clk`: the bias returns in a p1 half | p1s stays at 0.011 to 0.027 V until the first complete p2 (run A); in case d the main switch sees 1.69 V at most, and no device exceeds the bar |
| R2 | `settle` judged only the falling step, not the rise to 1.2 V, where the PMOS headroom is tightest. | medium | `settle` runs both directions, each against its own long-phase reference, and prints the larger error. | `settle` (row `settling`) | 0.046 % at worst (ff_hot, the rise); the rise to 1.2 V is 0.0021 % at ss_hot (run A) |
| R3 | The clk polarity was not stated, so the model, the controller and the user could read out at the end of p1. | medium | clk high is the p1 group (sampling), clk low is p2; the output is valid at the rising clk edge that ends p2. Stated in the README's port table and used by every bench. | every whole-stage bench reads at the clk rise; the model bench is not built yet | the README states the polarity; the model and controller, which must follow it, are not built yet |
