Design review
=============

The plan of the stage was reviewed before any circuit existed, a second round was worked through the first cut
and the plan of the drawn blocks, the model, the logic and the test mode, and a third through the finished stage
run beside its sign-off. Each finding below names the case that
failed, its severity, the fix that is now in the design (or the reason for none), the bench or run that covers it,
and its present result with the run that made it. A part that is not built yet says so.

Severity: *high* means a binding row fails or a device is overstressed; *medium* means a row is at risk or a
figure is read wrong; *low* means a cost with no row at risk.

Runs named in the tables:

- run A: ``signoff run signoff/inslew.toml`` at commit 9eb35a6 (every block from its schematic).
- run B: ``signoff sim`` of ``settle`` and ``sfdr`` at tt and ss_hot with reltol 1e-5 and vntol 1e-7 (ten times
  tighter), compared with the same benches at commit 8151643.
- run C: ``signoff run`` of ``signoff/ota.toml``, ``signoff/cappair.toml``, ``signoff/bootswitch.toml`` and
  ``signoff/inslew.toml`` at commit 8ed5f06. The OTA, the bootswitch and the capacitor pair are extracted from their
  layouts (capacitance only); the clock generator, the bias cell, the transmission gates and the top are schematic.
- run D: ``signoff sim`` of ``bootlin`` at tt, once as committed and once with reltol 1e-5, vntol 1e-7 and chgtol
  1e-18 and a 100 ps bound on the time step: from the schematic at commit fbc7786, and with the extracted
  bootswitch at commit 0544672.
- run E: ``signoff sim`` of ``hold`` at ff_hot at commit 2f4d2a2, from the schematics, once with the bootswitch of
  commit c35444d (lvt MCH, estimated junctions) and once as committed.
- run F: ``.ci/run`` on a clean clone of commit 0544672, timed (see DR24).
- run G: ``.ci/run`` on a clean clone of commit 81d087f with an empty HOME, timed (see DR24); the first with the
  model, the controller, its flow and the test mode.
- run H: the model's diagnosis, decks written for it and not committed (the design note "Model" describes each):
  the stage on a slow sine, DC amplify steps, the sampling network with ideal, ramp, skewed and recorded phases,
  the stage with the generator on a bias cell of its own, and the model bench's stage and network decks at looser
  tolerances.
- run I: ``signoff sim`` of ``model`` at each corner, at commit 3cca089 (as committed and with ``MODEL_TIGHTEN=10``,
  the convergence run), and as committed at commits b05738d and 498eaec.
- run J: ``signoff sim`` of ``settle`` and ``sfdr`` at each corner at commit 3cca089, with the decks' 0.2 ns step
  bound and with the 1 ns bound that commit 81d087f took.
- run K: the model bench's blocks (``MODEL_BLOCKS_ONLY=1``) at tt and ss_hot on a copy of commit b05738d with
  ``tests/faults/bias_cascode_ref_wide.patch`` applied, and the model on their parameters.
- run L: ``signoff sim`` of single benches against CI's runs, at each corner unless a corner is named: ``clk`` at
  a 500 ps step bound, ``step`` at 2 ns and ``sfdr`` at 2 ns at commit 81d087f, against run G; ``settle`` at
  2 ns, ``gain`` at 2 ns and ``loop`` with its step at 100 ps at commit 536ffaa, against run M; and at commit
  9a29328, against run N and beside the committed decks at tt: ``step`` at 4 ns and read from the third clock,
  ``gain`` read from the third sample of each level, ``clk`` at 1 ns and ``gain`` at 2 ns (tt), and ``hold`` at
  10 ns (ff_hot).
- run M: ``.ci/run`` on a clean clone of commit 55928c7 with an empty HOME, timed (see DR24).
- run N: ``.ci/run`` on a clean clone of commit 9a29328 with an empty HOME, timed (see DR24).
- run O: ``.ci/run`` on a clean clone of commit cf6fc87 with an empty HOME, timed (see DR24); the figures of the
  README and the datasheet.
- run P: ``.ci/run`` on a clean clone of commit a63ed8a with an empty HOME, timed (see DR24); the design and its
  benches are those of commit cf6fc87, and only documents and pictures differ.
- run R: ``flow/run.sh`` with clk at 10 MHz, then ``make tm-timing`` (the routed controller's clock-to-output delays
  and edges at the Liberty nearest each corner), and ``signoff sim`` of ``tm`` at ss_cold and ff_cold on them.
- run S: ``signoff sim`` of ``noise`` at every corner with the corrected estimate (commit affc01e), then on a
  scratch copy with the OTA from its schematic: the baseline, a per-device breakdown at ff_hot, and three attempts,
  each with ``noise``, ``ota``, ``loop``, ``settle`` and ``sfdr`` at their worst corners.
- run T: ``signoff run signoff/ota.toml`` after the OTA's arrays and then its reference devices were redrawn, the
  stage's ``ota``, ``loop``, ``settle``, ``sfdr``, ``gain``, ``power``, ``step``, ``tm``, ``noise``, ``hold`` and
  ``model`` at their worst corners, and an offset run outside the project with each finger's drawn sa and sb
  written into the OTA's extraction, before and after.
- run U: ``signoff run signoff/bootswitch.toml`` after the x clamp; the switch alone at sf and fs at 1.62 and 1.98 V,
  -40 and 85 C, ten samples each (a configuration outside the project); the stage's ``stress``, ``sfdr``,
  ``settle``, ``hold``, ``step`` and ``bootlin``; and ``sfdr`` at ss_hot and ``settle`` at ss_cold with the kit's
  junction models on the switch's wells, on copies of their netlists.
- run V: ``signoff sim`` of ``settle`` (tt, ss_cold) and ``sfdr`` (tt, ss_hot) with the OTA and the capacitor pair
  as drawn at commit a41645f, once as committed and once with reltol 1e-5, vntol 1e-7 and each deck's
  step bound ten times tighter.
- run W: ``signoff run signoff/cappair.toml`` after the pair's pins, shield and gradient case, with both layout
  faults; the five crossings of ``ratio``; the stage's ``gain`` at tt and ``sfdr`` at ss_hot.
- run X: ``signoff sim`` of ``model`` at tt, then at every corner, on a copy of commit a25f6dd with the refitted model,
  each timed, with the stage's records at tt analysed offline for the attempts; ``make model-records`` on the same
  copy; and ``model`` at ff_hot at commit 4d78748 after the tail's window was mended.
- run Y: ``make crossings`` at commit 4d78748 (the document "Crossings of the operating ranges"), with ``clk`` at
  x_ss_hot_high run again after its advance measure was mended.
- run Z: ``.ci/run`` on a clean clone of commit 4869261 with an empty HOME, timed; the figures of the README and the
  datasheet.
- run Z2: ``.ci/run`` on a clean clone of commit db50ef9 with an empty HOME, timed; its design and benches are those
  of run Z (a comment in ``benches/tm.sp`` aside), and only documents, pictures and the records differ.

First round: the plan
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 16 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - present result
   * - DR1
     - An earlier tap advancing both edges of p1a shortens the p2-to-p1 gap by the advance, to about 2 ns at ff.
     - high
     - p1a is the early tap AND p1, so only its fall is advanced; each NOR takes the other group's last-falling
       gated output.
     - ``clk`` at ff_cold and ff_hot: both gaps, ``advance_ns``
     - both gaps 2.72 to 2.95 ns at ff_cold and ff_hot; advance 1.10 to 1.46 ns over the corners (run O)
   * - DR2
     - Plain MOS delays spread 2.9x over the corners against the 3x that the 2 to 6 ns window allows.
     - high
     - Current-starved delay inverters biased from the bench current and loaded by MIM caps; both groups low with
       no bias.
     - ``clk`` at every corner (row ``nonoverlap``); the no-bias case in ``clk``
     - gaps 2.72 to 3.79 ns over the corners (run O) and 2.50 to 3.88 ns at the crossings (Crossings of the operating ranges); with no bias every phase stays below 0.061 V once the supply has ramped (run F)
   * - DR3
     - In the reset-loop AC the bootstrap capacitor floats, so Cs's bottom plate and the loop's load are undefined.
     - medium
     - The reset network drives Cs's bottom plate through the test-input gate (tsel = 1), a stated fixture.
     - ``loop``
     - reset margin 60.9 deg at worst (ss_cold), amplify 73.9 deg (ff_cold); the step in ``loop`` overshoots 9.3 % on x in the reset network at ss_cold, as a 61 degree margin should, and under 1.7 % elsewhere (run F); 57.7 deg at the slow, cold crossing with typical capacitors
   * - DR4
     - Default tolerances resolve about 1 mV, above the 0.6 mV settling bar and the 0.3 mV spurs.
     - high
     - reltol 1e-4, vntol 1e-6, chosen by a run at ten times tighter.
     - recorded convergence run
     - at ten times tighter tolerances ``settle`` moved by 0.0003 % at most (a tenth of its margin is 0.0097 %)
       and ``sfdr`` by 2.4 dB at tt and 0.03 dB at ss_hot (tenths of margin 3.0 and 1.75 dB) (run B, schematic);
       not repeated on the extracted blocks
   * - DR5
     - At turn-on the boosted gate meets bs at vcm: gate to bs is k vdd + (vin - vcm), over 2.05 V from k = 0.96.
     - high
     - k <= 0.9 at every corner.
     - ``stress`` with the DC 1.05 V turn-on case (row ``bootstrap_stress``, in both configurations)
     - 2.035 V at worst in the stage (ff_cold, run F) and 2.034 V for the drawn switch alone (run F), 2.048 V at the slow, hot, 1.98 V crossing; k is 0.894 at most (ss_cold, in = 0.75 V, extracted); the main switch sees 1.73 V at most. The worst devices are those across the whole supply, kicked over it by ck's rising edge through MXD
   * - DR6
     - Standard 1.8 V switch devices barely conduct 0.9 V from a 1.62 V drive at ss_cold.
     - high
     - lvt transmission gates; the NMOS sized so that its channel charge cancels the PMOS's on x.
     - ``loop``, ``settle`` at ss_cold and ss_hot; ``step`` at ff (offset)
     - reset margin 60.9 deg and settling 0.0074 % at ss_cold, 0.0029 % at ss_hot; worst output error with offset 4.07 mV (ff_cold) (run O)
   * - DR7
     - One isolated p-well on vin forward-biases the vin-to-Cb NMOS's junction and the main switch's body.
     - high
     - Each NMOS at a boosted node has its own isolated p-well, with the bodies given in the architecture.
     - ``stress`` prints ``vfwd_v`` at every corner; ``stress_alone`` also ``vfwd_run_v``
     - after the supply ramp every junction stays within 0.28 V (``stress_alone``, run F); during the ramp the Cb charger's source junction reaches 0.40 to 0.72 V, over the 0.3 V target, since MCH became a standard-Vt device (DR20); listed in the pending list
   * - DR8
     - Test-mode changes out of step with the phases: tsel falling in p1 turns p1s on with bs at atest_in; hold
       rising in p2 removes a gap.
     - high
     - hold acts ahead of the NOR pair as clk held high; tsel is latched while p2 is high.
     - ``clk`` with hold and tsel toggled in each half period; ``stress`` with bs at 0 V
     - every gap of the hold and tsel cases is inside the ``nonoverlap`` row; the bs-at-0-V case is inside ``bootstrap_stress`` (run F)
   * - DR9
     - A 50 pF tester pin on out through the aten gate cannot settle within a 10 MS/s phase; reset-hold reads only
       the OTA's offset.
     - medium
     - The tester runs clk at 0.5 MHz or less; the stage's gain and offset come from levels A and B.
     - ``tm`` at every corner (the 50 pF pin, the tester clock at 0.5 MHz); ``loop`` with aten on; the tester
       procedure in the datasheet
     - untrimmed gain 1.9947 to 1.9988 and offset -1.08 to +4.44 mV over the corners, each read at the end of a
       1 us p2 through the 50 pF pin; amplify margin with aten on and the pin 94.3 to 127.6 deg (run O)
   * - DR10
     - Settling budgeted as one pole with nominal capacitors misses at ss_hot; the reset residue was not in the
       budget or the reference.
     - high
     - Both loops designed for 65 to 70 degrees; gm >= 1.4 mS at ss_hot; the ``settle`` reference lengthens p1a
       and p2.
     - ``settle`` at ss_hot; ``loop`` at every corner
     - settling 0.0074 % at worst (ss_cold); amplify margin 73.9 deg and reset margin 60.9 deg at worst (run O)
   * - DR11
     - A PMOS stack sized cold leaves saturation at ss_hot with out = 1.2 V.
     - high
     - PMOS source and cascode sized at ss_hot, Vdsat <= 0.17 V each.
     - ``ota`` at ss_hot, out = 1.2 V (row ``ota_gain``, in both configurations)
     - 64.15 dB at ss_hot, out = 1.2 V, in the stage and for the drawn OTA alone (run F); 63.9 dB at the fast, hot crossing at 1.62 V
   * - DR12
     - The noise estimate was about 1.5x low: OTA noise frozen on x and amplify-phase noise come on top of kT/Cs.
     - low
     - The ``noise`` bench prints the three terms; the stretch row is at risk.
     - ``noise`` at every corner
     - 112 to 207 uV (ff_hot worst), over the 150 uV stretch row at four corners (run F)
   * - DR13
     - Whole-stage transients at five corners, mismatch samples and faults come to 25 to 45 minutes against a 30
       minute aim.
     - low
     - Faults aim at short rows; benches start from an operating point except ``step``.
     - a recorded timing of ``.ci/run``
     - see DR24
   * - DR14
     - Claimed that ngspice drops ``m=`` on the project's own subcircuits; not reproduced.
     - none
     - The project still puts no ``m=`` on its own subcircuits and repeats instances.
     - none
     - no run
   * - R1
     - First turn-on after the bias arrives: no p2 has parked bs, so p1s rising with Cb charged meets bs near 0 V
       (gate to bs about 2.8 V at ff_cold, 1.98 V, vin = 1.05 V).
     - high
     - clkgen keeps p1s low after power-up or a loss of bias until one p2 has parked bs at vcm.
     - ``stress`` case d; ``clk``: the bias returns in a p1 half
     - p1s stays at 0.011 to 0.023 V until the first complete p2 after the bias returns (run O); in ``stress`` case d the main switch sees 1.71 V at most, and no device exceeds the bar
   * - R2
     - ``settle`` judged only the falling step, not the rise to 1.2 V, where the PMOS headroom is tightest.
     - medium
     - ``settle`` runs both directions, each against its own long-phase reference, and prints the larger error.
     - ``settle`` (row ``settling``)
     - 0.0074 % at worst (ss_cold, the fall); the rise to 1.2 V is 0.0038 % at worst (ss_cold) (run O)
   * - R3
     - The clk polarity was not stated, so the model, the controller and the user could read out at the end of p1.
     - medium
     - clk high is the p1 group (sampling), clk low is p2; the output is valid at the rising clk edge that ends p2.
     - every whole-stage bench reads at the clk rise; the model bench reads the model and the transistors at the same
       edge; the controller's bench reads 1 ns before it
     - stated in the pin tables of the README and the datasheet; the model (``model_agreement`` met at every corner)
       and the controller (``logic_bench`` met) follow it (run O)

Second round: the first cut and the plan of the remaining work
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 16 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - present result
   * - DR15
     - ``model_agreement`` at tt would be decided by the solver: the transistor HD2 is some 12 uV, the ``sfdr``
       deck prints six digits, and ten times tighter tolerances moved its figure by 2.4 dB.
     - high
     - The model bench writes ten digits and runs its transistor stage at tolerances where ten times tighter moves
       ``sfdr_delta_db`` by under 0.3 dB at every corner; the model carries the mechanism that sets the SFDR.
     - a recorded convergence run of the model bench; ``model_agreement`` at every corner
     - the convergence run: the stage at its settings (reltol 1e-4, vntol 1e-6, chgtol 1e-17, abstol 1e-14, a
       1 ns bound) and at ten times tighter (abstol kept) moved the transistor SFDR by 0.010 (tt), 0.070
       (ss_cold), 0.007 (ss_hot), 0.061 (ff_cold) and 0.140 dB (ff_hot), and with it ``sfdr_delta_db``, whose
       model figure the tightening does not touch (run I, commit 3cca089). ``sfdr_delta_db`` is 0.06 to 0.33 dB
       over the corners (run O); the mechanism and the five attempts are in the design note "Model"
   * - DR16
     - A circuit fault in a drawn cell's schematic stops reaching the simulation once the cell is simulated from
       its layout: the Cf-on-bs patch either fails LVS or leaves the extracted gain at 2.00.
     - high
     - The circuit fault is a slip in the hand-written top (the bs parking gates on p1), caught by
       ``function_typical``; the Cf slip is the layout fault in ``layout/cappair.tcl``, caught by ``cap_ratio``.
       The second circuit fault is in the bias cell, which stays schematic (its cascode reference ten times too
       wide), caught by ``ota_gain``; it moves the model, whose gain curve comes from the OTA's DC transfer.
     - the ``faults`` check of ``signoff/inslew.toml`` and ``signoff/cappair.toml``; run K for the model
     - all four faults are caught (run O): the top-level fault fails ``function_typical``, the layout fault
       ``cap_ratio``, the bias fault ``ota_gain`` and the controller fault ``logic_bench``; the bias fault moves the
       model's SFDR from 89.5 to 67.1 dBc at tt and from 77.4 to 59.6 dBc at ss_hot (run K)
   * - DR17
     - Test mode cannot end at the first falling clk edge after tm falls: tm passes two flops, so the outputs change
       at the third edge.
     - medium
     - Entry and exit take effect at the third falling edge after tm changes; the tester acts by the tstep it
       reads.
     - ``tmc`` bench; the tester procedure
     - the bench checks the outputs against the documented sequence at every falling edge: entry and exit at the
       third falling edge, each step's count, tm falling mid-step and reset mid-sequence; ``failures`` 0 (run O). In
       the ``tm`` transient reset-hold starts at 11.0 us at every corner, one clock after the select step that
       the third falling edge after tm rises (at 4.5 us) starts
   * - DR18
     - Reset-hold never latches tsel when hold and tsel rise on one edge, so the bootswitch, not the test-input
       gate, stays on for the whole reset-hold.
     - high
     - tsel rises one clock ahead of hold, so a p2 latches it first.
     - ``tm`` bench at every corner; ``tmc`` checks the order
     - in reset-hold p1s stays within 3.1 mV of ground and p1t is on, at every corner, so atest_in is sampled through
       the test-input gate (run O); ``tmc`` checks that tsel leads hold by one clock
   * - DR19
     - The isolated wells' estimated junction capacitors would count twice once the bootswitch is extracted, and
       the top cannot reach those inner nodes.
     - medium
     - The estimates were removed with the wire loads; a design note compares the extraction with them.
     - ``stress`` on the extracted bootswitch; the design note "Extraction against the estimates"
     - the drawn switch meets the stress row (2.034 V); Magic gives the wells about a quarter of the kit's junction capacitance, which the design note compares (run C, ``signoff extract``)
   * - DR20
     - The boosted gate droops 0.58 V over a 1 us sampling phase at ff_hot, so a long hold with tsel low loses the
       switch, and the ``settle`` reference droops too.
     - high
     - The leak was the Cb charger MCH, an lvt PMOS whose gate and source both sit at the boosted node while the
       switch is on (0.45 uA at ff_hot); it is a standard-Vt device now (62 fA).
     - ``hold`` (row ``hold_release``): a 20 us hold at ff_hot, then the first sample; ``settle`` at ff_hot
     - the gate droops 2.4 mV in the 20 us hold at ff_hot, against 0.63 V before; the first sample after it is 0.54 mV from ideal (run O; run E for the droop); ``settle`` at ff_hot fell from 0.046 % to 0.00056 %, so the old figure was the reference's own droop
   * - DR21
     - ``bootlin`` measured the bench: its samples scattered 0.3 mV about a fitted sine, and HD2 moved by 7 dB
       with the time step and by 5 dB with the read time.
     - medium
     - Each sample is read after a 20 ns hold, when the body pull-down has finished; chgtol 1e-17 C (the default
       10 fC let 0.2 fC of each turn-off follow the time points); twelve digits. A plain gate of the same
       on-resistance samples beside the switch.
     - a recorded convergence run of ``bootlin`` (run D)
     - HD2 moved from -70.70 to -70.75 dBc on the schematic and from -71.93 to -71.83 dBc extracted; HD3 moved by 10 and 16 dB (-92 to -119 dBc, 0.2 to 4 uV) and is not resolved, which the pending list holds (run D). The plain gate gives HD2 of -23 to -52 dBc against -70 to -77 dBc for the bootswitch (run F)
   * - DR22
     - The ``gain`` bench started in p2, where x has no DC path, and two mismatch samples needed ngspice's
       transient fallback for their operating point.
     - medium
     - Every whole-stage bench starts with clk high (a settled p1), or from the supply ramp (``step``).
     - CI's output carries no transient-fallback note
     - no operating point in run F needed the transient fallback; signoff printed no such note
   * - DR23
     - The main switch's turn-off charge moves bs, x and f as p1 and p1s open, and the open-loop OTA drives out
       away from vcm in the gap, so every amplify phase starts with a slew.
     - low
     - Printed at every corner. Not reduced: halving the main switch would halve it, but would push k over 0.9,
       which the stress row cannot afford at ff; no row is at risk from the slew.
     - ``gain`` prints ``gap_excursion_mv``
     - 125 to 224 mV over the corners (run O), 107 to 249 mV at the crossings (``make crossings``)
   * - DR24
     - CI's CPU time with extracted netlists, the drawn configurations, the model bench, ``tm`` and four faults
       could reach 115 to 195 core-minutes, 60 to 100 minutes on a 2-core machine.
     - medium
     - Total CPU time recorded at each landing and held under 100 core-minutes.
     - the recorded ``.ci/run`` timings (runs F, G, M, N, O and P)
     - ``.ci/run`` on a clean clone of commit cf6fc87 with an empty HOME took 15 min 6 s on 8 cores and 96 min 15 s of CPU
       time, under the 100 core-minute cap (run O); the same design and benches took 15 min 47 s and 101 min 1 s
       in a second run (run P, commit a63ed8a), over it. Between runs of one commit the CPU time spreads by some
       5 %, so the cap was not held with margin. The third round (DR37) set the budget at 180 core-minutes and the
       specification's 30-minute aim; run Z took 21 min 12 s and 119.4 core-minutes. With the model, the controller and
       the test mode first in, at commit 81d087f, it took 19 min 41 s and 108 min 26 s (run G); then 17 min 50 s and 105 min 35 s at commit 55928c7 (run M) and
       16 min 2 s and 101 min 41 s at commit 9a29328 (run N), as step bounds were widened and simulated time
       where nothing is read was cut, each change compared at every corner first (runs H, I and L; the design
       note "CI time"). Earlier: 13 min 23 s and 88 min 52 s at commit 0544672 (run F)
Third round: the finished stage, run beside its sign-off
--------------------------------------------------------

Held when every part of the specification had landed, by running the stage where the sign-off corners do not reach
(other process skews, the 1.98 V crossings in mismatch), reading the layouts device by device, trying the model and
the logic on cases they were never fitted or checked on, and reading the documents, the tests and the noise
estimate. Rows DR38 to DR42 come from a review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 16 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - present result
   * - DR25
     - The drawn switch alone reaches 2.0437 to 2.0533 V at ss, 1.98 V, 85 C in mismatch (and 2.0552 V at -40 C):
       ck's rising edge kicks x over vdd through MXD's gate overlap and a ck wire beside it, with only the weak MXU
       holding x.
     - high
     - No ck metal or gate contact faces x (MXD contacted from below, ck on metal4 along the well's edge); a 9 fF
       MIM from x to vdd holds what MXD's own overlap leaves; MXD doubled so that x falls as fast as before and k
       stays at 0.891.
     - locked row ``bootstrap_stress_high_supply`` (1.98 V, -40 and 85 C, tt, ss and ff, ten samples each)
     - 2.0056 to 2.0075 V over the 60 values; sf and fs at 1.98 V in mismatch at most 2.0104 V; ck to x 0.09 fF
       (run U)
   * - DR26
     - The OTA's matched arrays give both diffusion ends to one device and its dummies stand on their own
       diffusion; with the drawn sa and sb the offset is 3.0 to 3.4 mV, which no bench sees.
     - medium
     - Dummy gates on the same diffusion at the array pitch, each array's ends shared equally, and M11, M12 and the
       tail built from their mirrors' unit fingers on their diffusion.
     - an offset run with each finger's drawn sa and sb written into the extraction, outside CI; ``tm_offset``
     - arrays annotated: +2.61, +3.35, +2.23 mV before, -0.033, -0.025, -0.042 mV after (tt, ss_cold, ff_hot); every
       transistor annotated: -0.050 and -0.035 mV at tt and ss_cold, where the old layout left its operating region
       (run T)
   * - DR27
     - The cap pair's pins sit inside a closed metal4 ring of dummies, so x can leave only on metal5, unshielded.
     - medium
     - Every pin on the edge; x leaves on metal4 between vss guards; a vss metal5 shield over the array; even pitches.
     - ``ratio`` prints x's capacitance to vss and, with every unit's MIM removed, to bs and f
     - in the pair alone x meets only its plates and vss: 162.3 fF to vss (17.0 before the shield), 0.29 fF of the
       wiring to bs and f out of proportion to the unit counts (run W)
   * - DR28
     - With every Cf unit in one row, DRC, LVS, ``cap_ratio`` and its mismatch row still pass: nothing checks the
       matching.
     - medium
     - The ratio under a linear gradient from each unit's drawn place, and a layout fault that moves Cf off the
       centroid.
     - row ``cap_ratio_gradient`` (the 0.2 % that the gain budget gives Cs over Cf); fault
       ``cf_row_off_centroid_layout``
     - 2.0002 to 2.0003 at every corner and crossing; the fault reads 1.9883 and is caught (runs W and Y)
   * - DR29
     - Magic gives the switch's wells about a quarter of the kit's junction capacitance, so settling and SFDR are
       judged on a switch that is slightly too strong.
     - low
     - None needed: with the kit's junctions no row loses margin.
     - one recorded ``sfdr`` and ``settle`` run at their worst corners with the kit's junction models added
     - SFDR at ss_hot 77.359 against 77.434 dBc; settling at ss_cold 0.0068 against 0.0072 % (run U)
   * - DR30
     - The model agrees only on the stimulus it was fitted on: on one coherent sine the slope-squared terms cannot be
       told from a static u^2 error, and four of eight other stimuli miss by 3.9 to 5.4 dB, every one optimistic.
     - high
     - Each term fitted where it can be told apart: DC levels for the static terms, and on the sampling network three
       sines in turn (two frequencies, two amplitudes, a slow record), each record with its own offset and gain, a
       static bend e2 and a linear fall term; no stimulus of an agreement row is fitted.
     - ``model_agreement`` at every corner; own row ``model_agreement_heldout`` at tt; ``make model-records``
     - 0.011 to 0.334 dB at the corners and 2.122 dB held out at tt (run Z); in the records at commit 351891d 22 of
       25 points within 3 dB, and 3 at half amplitude optimistic by 3.5 to 5.1 dB ("Long records on the model"; 4 of
       25 in run X, before the OTA's redraw), which the pending list carries

     - The controller's outputs could be decoded from its state and glitch as it changes; the benches override the
       step count; the reset test, X-optimistic, sees known outputs over an unknown state.
     - medium
     - aten_b from its own flop; the benches at the default parameters against the datasheet's counts; the reset
       test checks the state registers too, also with rst_n low from time 0.
     - ``tmc`` (rows ``logic_bench``, ``logic_reset``, ``logic_registered``); fault ``tmctl_decoded_hold``
     - no failed check, no unknown bit, no output without its flop; a counter left out of reset reads 21 unknown bits
       (a trial, not a fault entry)
   * - DR32
     - The ``tm`` bench ran the controller with a 1 ns delay and 0.3 ns edges at every corner, against 2.6 ns routed
       at the slow corner; the flow timed the controller at the tester's clock only.
     - medium
     - Output delays and edges per supply from the routed timing (``make tm-timing``); the flow constrains clk at
       10 MHz with the outputs due 10 ns after the falling edge.
     - ``tm`` at every corner; ``logic_setup``, ``logic_hold``
     - readings moved by under 0.1 mV; setup slack 6.86 ns and hold 0.17 ns at 10 MHz (run R)
   * - DR33
     - The tester procedure could not be turned into a test program: no conditions, levels, reset, formulas on
       measured levels, guard bands, pin load or fail actions.
     - medium
     - The datasheet's section "Test mode and the production tester" gives each.
     - the datasheet, against ``tm``
     - written; the guard band rests on ``tm_gain`` against ``gain`` at each corner
   * - DR34
     - Three slips in the project's own code pass its tests: the coprime-cycles check and the carrier check of the
       spectrum script removed, and the ramp's worst-point pick returning its first point.
     - medium
     - Cases that reach each: 30 cycles of 64, a 31-cycle record read as 29, two unequal bumps in both orders.
     - the project's own tests
     - each slip, tried on a copy, fails exactly its test
   * - DR35
     - The noise estimate has five defects (amplify point, test gates for the bootswitch, the vf term and Cp, 1/f
       counted twice, the bench's sources); corrected it reads 141 to 201 uV.
     - medium
     - The estimate corrected; three attempts at the stretch row, each with its cost.
     - ``noise`` at every corner
     - 150.05 to 212.99 uV (run Z; 148 to 212 uV in run S, before the OTA's reference devices were redrawn); the
       attempts reached 116 to 172 uV at best, at the cost of settling (0.116 % at ss_hot, run S); the stretch row
       stays unmet and in the pending list
   * - DR36
     - DR10's 65 to 70 deg target and DR4's convergence run on the extracted blocks are missing from the pending
       list, and several figures in the design notes name no run.
     - low
     - The pending list carries DR10's target with its figures; the convergence run was made; the notes name runs.
     - the pending list; run V
     - reset loop 61.6 deg at ss_cold (run Z), 58.6 deg at x_ss_cold (run Y); run V moved SFDR by 0.8 dB at tt and
       0.01 dB at ss_hot and settling by 0.001 % at ss_cold, each under a tenth of its margin
   * - DR37
     - The budget of DR24 was set for a 2-core machine; the drawn leaves, the macro and the rows above add some 30 to
       60 core-minutes.
     - medium
     - The specification's 30-minute aim on 8 cores and at most 180 core-minutes; faults and mismatch on short benches.
     - the recorded ``.ci/run`` timing
     - 21 min 12 s and 119.4 core-minutes (run Z), and 23 min 0 s and 132.7 core-minutes for the same design
       (run Z2), with the model's held-out stage, the high-supply stress row in mismatch, the gradient case and two
       more faults
   * - DR38
     - The macro's LVS would compare against the top's 19 ideal wire-load capacitors, which signoff refuses.
     - medium
     - ``make`` writes the macro's netlist without the estimated loads.
     - ``macro``'s LVS
     - not built yet: the macro comes with the drawing of the remaining leaves (pending list)
   * - DR39
     - A refit and a held-out comparison at every corner would add some 70 core-minutes and make the model bench's
       longest run 25 minutes.
     - medium
     - The held-out comparison runs at tt only, inside the model bench's own run; every corner and more stimuli go to
       ``make model-records``.
     - the recorded ``.ci/run`` timing; ``make model-records``
     - the model bench at tt took 807 s against 657 s before (run X); run Z within the budget (DR37); the records at
       every corner are in "Long records on the model"
   * - DR40
     - A decoded output equals a registered one at every edge in zero-delay simulation, so the planned logic fault
       could not be caught.
     - medium
     - ``tmc`` synthesises the controller with Yosys and counts the outputs that no flop drives.
     - row ``logic_registered``; fault ``tmctl_decoded_hold``
     - 0 on the design; the fault reads 1 (hold, driven by a gate) and is caught
   * - DR41
     - The model-moving circuit fault patches the bias cell's schematic, which stops reaching the simulation once
       the bias cell is drawn.
     - medium
     - Both circuit faults move into the top when the bias cell is drawn.
     - the ``faults`` check
     - not due yet: the bias cell is still simulated from its schematic, where its fault is caught
   * - DR42
     - Removing the kick alone cannot meet 2.00 V: in the off phase several devices sit at the full supply, so vdd is
       the floor.
     - medium
     - Budget from vdd: the kick on x at most 40 mV, 2.02 V or less at every 1.98 V point in mismatch.
     - ``bootstrap_stress_high_supply``; ``stress`` in the stage
     - the switch alone meets it (2.0075 V at most); in the stage the clock generator's p1s_b driver overshoots vdd
       and puts 2.028 V on MGD at ff_cold (runs U and Z), inside the bar, over the aim: the pending list carries it
   * - DR43
     - With clk high as vdd falls, or vdd collapsing within a sampling phase, the boosted gate keeps its charge: over
       2.05 V.
     - high
     - Datasheet and README: stop clk low before removing vdd.
     - no bench removes vdd
     - not simulated here
