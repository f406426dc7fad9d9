Design review
=============

The plan was reviewed once before any circuit existed, by reading and hand calculation (Design review of the SUIPA plan). A second reading of the plan and the specification added three cases (C1 to C3). The first release and the changed timing of the plan were then reviewed (DR15 to DR26), then the second release with its drawn first integrator (DR27 to DR36) and the third release with its model (DR37 to DR50). Each finding names its failing case, its severity, the fix carried by the plan and the test or run that covers it. The status says what stands in the third release. Figures without a run named here are in the results table of the README, each with the run that made it.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - dc_error taken as mean(S)/8 less u_dc reads 0.25 FS for a perfect loop at +0.5 FS.
     - blocker
     - u_est = mean(S)/4 - 1 with a 1 counted as +1, dc_error = abs(u_est - u_dc), bits read in the middle of each ph2 window.
     - tests/test_measure.py (known answers, swapped polarity, factor of two, shifted edge, missing, short and garbled files); modulator_dc rows.
     - done
   * - DR2
     - Minimum-size comparators have about 10 mV offset sigma against a 40 mV swing of x2, and the spread between paths folds noise into the band.
     - blocker
     - NMOS StrongARM pair of 28/0.35 um (W L 9.8 um2), eight comparator inputs in the second integrator's load.
     - comparator_offset_sigma row of the project's own configuration (mismatch samples); int2_loop, whose netlist is the whole modulator.
     - open: 2.84 mV sigma over 30 samples after three recorded attempts (best 1.96 mV, not kept for its load on x2); the model bench takes the eight offsets of each sample by search, and taking every offset out moves its SNDR by less than 0.2 dB at ss_cold (design notes, Model) but up to 1.66 dB at ff_hot (DR50)
   * - DR3
     - One whole-modulator transient can take 20 to 145 min, so CI overruns.
     - blocker
     - Saved nodes only, step control in the modulator benches, power-on from zero without an operating point, minutes set on the long benches.
     - tools/cpu_time.py (reset plus 10 cycles at ss_cold and ff_hot, times 16), recorded in the design notes (CPU time of one run); the time of CI itself.
     - open: reset plus 10 cycles times 16 gives 50.5 min at ss_cold and 52.8 min at ff_hot against 25 min, and the release run of 40bfcc7 took 97 min on signoff/suipa.toml (design notes, CPU time of one run, Release runs)
   * - DR4
     - With alpha0 = 0.3 in the second integrator the model gives 66 to 67 dB, which fails at a slow corner.
     - major
     - Loop unity-gain frequency of at least 205 MHz at every corner in both integrators, four branches on.
     - int1_loop and int2_loop print ugf_mhz.
     - open: the loops meet 205 MHz on the schematic, the lowest 226 MHz (int2, ss_cold), and the extracted int1 reads 288 MHz at ss_cold, but the model with the measured block figures reads 64.5 to 66.0 dB against 66 (design notes, Model)
   * - DR5
     - The paper's settling filter has a DC gain of 0.90 to 0.94 with this timing, which alone breaks model_match.
     - major
     - The model is to use W = (1 - a)(1 + a z^-1)/(1 - a^2 z^-1).
     - int1_step (residue at 1.25 ns after the ph2 source edge); model_match.
     - done in the model, whose packets settle through the measured loop from their measured start, and model_match reads 1.73, 8.59 and 3.15 mV. The 1.25 ns step of the first release missed alpha0 at ss_cold (0.322 against 0.053), the step benches now judge the residue at the real strobe, and the model's residues are calibrated to packet decks of the step bench's worst sequence (DR39)
   * - DR6
     - With replayed decisions a constant error of 0.2 mV a slice grows to 5 mV RMS of x1.
     - major
     - The model takes each integrator's measured offset per slice and starts from the transistor x1 and x2 at cycle 33.
     - model_match at every corner.
     - done: the model takes each integrator's op-amp offset from its loop bench, and model_match reads 1.73, 8.59 and 3.15 mV (tt, ss_cold, ff_hot)
   * - DR7
     - Switches with Ron (C + Cpar) of 0.9 ns lose a third of each packet at ss_cold, and a vin gate whose time constant moves 0.4 ns gives about -64 dBc HD3.
     - major
     - Bootstrapped NMOS with PMOS for vin and x1, packet switches sized for 0.15 ns from the Ron tables.
     - Ron tables at every corner; int1_step; sampler_hd.
     - open: sampler_hd meets -80 dBc and 30 ps at every corner, but the DAC switch and CI1 gate in series miss 0.15 ns at ss_cold
   * - DR8
     - A plain gate at 0.6 V is off at ss_cold, and CI2 carries a packet through its vcm switch.
     - major
     - CI2's vcm switch is bootstrapped, CI3's vcm plate is split into halves to vrefp and vrefn, and the comparator keeps an NMOS pair of L 0.35 um.
     - Ron tables at every corner and at ff, 125 C, 1.08 V; comparator bench at ss_cold.
     - done
   * - DR9
     - Loop frequency follows 1/(R Cc), so a 200 MHz centre at tt falls to about 150 MHz extracted at ss_cold.
     - major
     - UGF with four branches on, phase margin with three, centre well above 205 MHz at tt.
     - int1_loop and int2_loop at every corner; the extracted rows come with the drawn first integrator.
     - open: the schematic loops run at every corner; the extracted int1 reads 288 to 467 MHz, but its margin is 57.5 deg at ff_hot (design notes, Extracted rows of the first drawing)
   * - DR10
     - The model_ideal row cannot be reached at -6 dBFS and 1 MHz.
     - major
     - model_ideal takes the paper's own conditions.
     - model_ideal rows.
     - published_sndr met at 72.82 dB; published_umax out of reach at 0.97 after three recorded attempts, marked so in the locked limits and printed as unmet (DR45)
   * - DR11
     - A 7 um right-plate NMOS at vcmi injects about 9 mV referred to the input each sample.
     - major
     - Half-size dummies on every right-plate and virtual-ground switch, turned on one stage after their switch opens.
     - dc_transfer rows at every corner and under mismatch.
     - done: dc_transfer met at every corner and both mismatch samples (0.0156 and 0.0000 FS), schematic
   * - DR12
     - The comparator row of 1.2 ns leaves no time for the latch, the DAC and the dac node before ph2.
     - minor
     - Design target 0.95 ns at 1 mV at ss_cold.
     - comparator bench, delay from the ph source edge to q.
     - done, 0.958 ns at ss_cold
   * - DR13
     - In reset each loop runs at a feedback factor near 1, where the margin is lower, and the op-amps clip after reset.
     - minor
     - Reset kept, margin in reset at least 45 degrees, recovery shown in a waveform.
     - pm_reset_deg in int1_loop and int2_loop; the modulator_dc waveform in doc/modulator_dc.png.
     - done, the lowest is 64.9 degrees (int2, ff_hot)
   * - DR14
     - The start-up row cannot see a start-up branch that stays on.
     - minor
     - The start-up branch current once started is budgeted at under 1 % of the bias current.
     - startup_pct printed by bias_startup.
     - done, at most 0.31 % (ss_cold)

Findings of the first-release review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR15
     - With a 1.25 ns gap the comparator, the gate drivers, the DAC and the second integrator's settling fall in series within one slice, and int2_step left 0.566 of a packet at the strobe at ss_cold.
     - blocker
     - Both gaps are 0.5 ns (benches/stimulus.inc). The dump starts at the ph2 edge with the previous DAC level, and the toggle follows the decision.
     - int1_settling and int2_settling rows (int1_step, int2_step at the strobe 2.0 ns after the ph2 source edge, every corner).
     - open: both rows are met on the schematic, int1 with 0.167 and int2 with 0.173 at ss_cold (clean clone of f9b6f87), but the 0.15 design target is missed at ss_cold, and with the drawn first integrator extracted int1 leaves 0.43 to 0.55 (design notes, Bootstrapped switch, second drawing)
   * - DR16
     - Path k's own state packet moves x2 about 0.8 ns after comparator k strobes, while a 1 mV decision is still under way.
     - major
     - The comparator keeps its decision; a late move is an error that the loop shapes.
     - comparator bench, late-step case: 1 mV at the strobe and 30 mV of the opposite sign 0.5 ns later, row comparator_late_step at ss_cold.
     - done: both decisions hold, 0.955 ns at ss_cold (schematic)
   * - DR17
     - The op-amp's systematic offset enters the DC error in full and was not in the budget.
     - major
     - Systematic offset at most 0.5 mV at every corner as a row; the switch-charge share printed on its own.
     - opamp_offset row; int1_charge bench (switch-charge share); dc_transfer rows.
     - open: the kept op-amp has 2.77, 4.15 and -1.58 mV; a stacked-mirror op-amp held 0.5 mV but raised the DC error at ff_hot and was not kept. int1_charge prints the share, 1.49 mV at tt and 2.13 mV at ss_cold, which still holds finite-gain terms
   * - DR18
     - dac_k can move twice within one dump, so a slewing op-amp makes the residue depend on the previous decision.
     - major
     - The residue rows use the worst sequence: previous decision opposite, input at an end of its range.
     - int1_step and int2_step.
     - done: int1_settling and int2_settling take the worst sequence and are met (0.167 and 0.173 at ss_cold, schematic)
   * - DR19
     - At ff, 125 C and 1.08 V the op-amp gain is 50.05 dB and int1's margin 62 to 63 deg, and extraction lowers both.
     - major
     - At least 2 dB of gain margin at every corner and crossing; room in int1's margin for the extraction.
     - opamp_ac and int1_loop at the crossings (make crossings); int1_ac on the extracted netlist.
     - open: the kept op-amp has 50.05 dB at the crossing, and the extracted int1 reads 57.5 deg at ff_hot; Cc 0.36 pF and 1.33 kohm gave 61.9 to 69.2 deg but slowed int2, and was not kept
   * - DR20
     - If the isolated p-well of the bootstrapped NMOS can't be extracted as its own net, the drawn int1 fails LVS late.
     - major
     - One device drawn, checked and extracted first; else the body goes to vss.
     - layout/trial/pwell.toml (DRC and LVS of one device); DRC and LVS of int1.
     - done: DRC clean and the body extracts as its own net, and int1, the op-amp and the switch match in LVS against their cells less the wire loads (make layout-trial); signoff/int1.toml fails LVS while the cells keep those loads
   * - DR21
     - int2_step reached its operating point only through ngspice's transient fallback, so its latches may start metastable.
     - minor
     - A defined start for every step bench.
     - int1_step and int2_step power on from zero with uic and both integrators in reset.
     - done: no fallback note in their logs
   * - DR22
     - With one DAC a path, the 200 fF of CI1 slows the CI3 plates, and the toggle is int2's largest packet.
     - major
     - Two suipa_dac a path, one for CI1 and one for the CI3 halves, driven by the same latch; the toggle residue printed at 1 mV as well as judged at 10 mV.
     - int2_settling; int2_loop's ugf_mhz; comparator (dac1_ns, dac2_ns).
     - open: int2_settling is met (0.173 at ss_cold, schematic), but int2's loop runs at 226 MHz at ss_cold against 270 to 290 MHz
   * - DR23
     - With only the ph1-to-ph2 gap shortened, a cycle has 24 edge instants and a run grows past the 50 min bound.
     - major
     - Both gaps 0.5 ns and both phases 9.5 ns, so ph2_k moves with ph1_k+4 and a cycle keeps 16 edge instants.
     - tools/cpu_time.py on the new phases; the time of CI.
     - done for the edge count: the new phases with the split DACs cost 2 % against the first-release deck on the same machine (189.5 s against 185.1 s at ss_cold); the 25 min budget is still missed
   * - DR24
     - The late packet is CI (dac_new - dac_old), not CI (dac_new - vcm), and a model that splits it otherwise misplaces x1 and x2.
     - minor
     - The model takes three parts a path.
     - model_match.
     - done: the model's state packet, toggle and departing charge; model_match reads at most 8.59 mV (ss_cold)
   * - DR25
     - The charge that a departing path keeps depends on another path's decision time, an unshaped error at vin.
     - major
     - The int1 DAC moves at a fixed instant after ph2, past the slowest allowed decision.
     - int1_departure row (int1_step, decisions at 1 mV and 100 mV, every corner).
     - met on the schematic without retiming, 0.472 mV at ss_cold with 0.25 pF on vcm (clean clone of f9b6f87), close to the limit; a retimed DAC was tried and not kept, since its gated latch stopped the whole modulator after a late decision
   * - DR26
     - The DC budget used the whole 8 mV of the row, and nothing held the systematic offset at every corner.
     - major
     - Systematic offset at most 0.5 mV from a second-stage current that tracks the mirror; random sigma at most 1.2 mV.
     - opamp_offset and opamp_offset_sigma rows; dc_transfer and dc_transfer_mismatch.
     - open: the attempts are in the design notes; sigma is 1.44 mV over 30 samples with the kept op-amp

Findings of the drawn-integrator review
---------------------------------------

The second release, with the first integrator drawn, was reviewed from a clean-clone CI run, the netlists, the extraction of suipa_int1 by net, the wiring runs of the design notes and a trial of signoff/int1.toml with suipa_int1 listed alone. DR27 to DR31 came from measured figures and runs on copies of the second release, and DR32 to DR36 from hand calculation on the project's own measurements.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR27
     - The drawing had no wiring budget. The first drawing of suipa_int1 carries 3.6 pF of wiring (vg 354 fF, each right plate 70 to 118 fF, each left plate 93 to 128 fF, x1 and fb1 256 fF) against about 0.1 pF of estimates, and its extracted loop gives 57.9 deg at tt with a state packet of 0.41 at ss_cold.
     - blocker
     - A floor plan around the summing node (CF1 beside the op-amp and out of the CI1 array, switches at the array's edge, a compact op-amp) and a budget for each net, checked on the first drawing's extraction scaled to it before anything is drawn.
     - The budget of each net against ``signoff extract``; int1_extracted_ugf, int1_extracted_pm; int1_settling with int1 extracted.
     - open: the redraw to the budget is not done, and the drawing keeps 3616 fF, 3623 fF before DR51 (design notes, Wiring of the drawn first integrator)
   * - DR28
     - One Miller network inside the shared op-amp serves two loops with opposite needs. Cc 0.36 pF brought the extracted int1 to 61.9 to 69.2 deg but cut int2 from 206 to 189 MHz at ss_cold, while int2 with its own 0.2 pF reached 290 MHz and a residue of 0.039 at ss_cold.
     - major
     - suipa_opamp gains a comp port, and each integrator cell holds its own nulling resistor and Miller capacitor.
     - int1_ac, int1_loop, int2_loop, int2_step.
     - open: the cells still hold the network inside suipa_opamp (opamp_comp_port on the pending list)
   * - DR29
     - signoff/int1.toml lists the undrawn blocks of its bench with no layout, so signoff judges int1_extracted_ugf and int1_extracted_pm on the schematic, and they can't pass whatever int1 does.
     - major
     - signoff/int1.toml lists suipa_int1 alone, int1_ac includes the other blocks' schematics as its environment, and the drawn cells lose their wire estimates.
     - ``signoff run signoff/int1.toml``, lvs and spec.
     - open: int1_extracted_ugf reads 378, 288 and 467 MHz but is judged on the schematic, and LVS fails on the wire loads
   * - DR30
     - The schematic's wire estimates (1 to 10 fF a net) were 10 to 35 times below the drawing, so the schematic rows were met with no room for the wiring (int1 61.7 deg at tt, residue 0.167 at ss_cold).
     - major
     - The schematic cells carry estimates equal to the budget, or to the extraction where larger, and the undrawn int2 the same, scaled. Design targets on that schematic are 66 deg for int1 and a residue of 0.15.
     - int1_loop and int1_step on the schematic.
     - open: the cells keep the first estimates, and the switch's extracted estimates were tried and not kept (design notes, Bootstrapped switch, second drawing)
   * - DR31
     - The bias gives about 60 % of its tt current at ss_cold, where int1's worst state packet starts about 1 ns late behind a 40 mV kick on vg. An op-amp scaled by 1.5 with its Cc left 0.210 against 0.167, although its loop rose from 373 to 420 MHz.
     - major
     - More current raises gm1 over Cc, with the second stage raised further for margin and every device widened in proportion so that the gain holds.
     - int1_step at ss_cold, with the waveform of the worst sequence.
     - open: two op-amp scalings on the SNDR row lost int1_pm (57.3 and 59.4 deg at tt) and were not kept (design notes, Model)
   * - DR32
     - Listing suipa_bootswitch with its layout puts the drawn switch into int2 as well, and with the first drawing int2_step read 0.578 at ss_cold against 0.173.
     - blocker
     - Budget lines for the switch's gate and control nets, int2_step at ss_cold with the drawn switch and op-amp before the cells move to extraction, and a switch cell for each integrator if one drawing can't serve both.
     - int2_step at ss_cold with the extracted switch.
     - open: the second drawing gave 0.235 and was not kept, and the modulator benches stay on the schematic cells
   * - DR33
     - The budget's lines, applied to the first drawing through the one-group runs, still leave int1's state packet near 0.22 at ss_cold, and 5 to 8 fF of switch estimates moved the departure from 0.472 to 0.493 mV.
     - major
     - Left-plate and x1 lines of 20 and 60 fF. The scaled first drawing must give at most 0.18 and 0.45 mV with the well junctions in, and the schematic's own residue without wiring must come down from 0.159 to about 0.12.
     - tools/int1_parasitics.py with each group scaled to its line; int1_step.
     - open: the scaled run is not recorded
   * - DR34
     - More op-amp current at fixed widths lowers the gain. Raising every bias current by 1.3 gave 49.59 dB at ff_hot, and the crossing at ff, 125 C, 1.08 V is already at 50.05 dB.
     - major
     - Current rises only with every device widened in proportion, and opamp_ac keeps 52 dB at ff_hot and at the crossing.
     - opamp_ac at every corner and at the crossings.
     - open: the crossing reads 50.05 dB (crossings on the pending list)
   * - DR35
     - An extracted modulator run took about a quarter longer (int1_step 13 min 39 s against 11 min 4 s), which puts the estimated runs near 62 to 65 min, past the 50 min bound.
     - major
     - tools/cpu_time.py times the extracted deck at ss_cold and ff_hot before the benches switch over, and the run-time cuts come first.
     - The CPU-time figures and the time of CI (design notes, CPU time of one run).
     - open: the modulator benches stay on the schematic, and the extracted deck has not been timed
   * - DR36
     - int2 run nearer 60 deg for speed would leave its reset margin under 45 deg at ff_hot, where reset already costs 15 deg (80.1 against 64.9), since CF2 is about 1.2 kohm at 300 MHz beside the 3.2 kohm reset switch.
     - minor
     - int2 trades margin only while its reset margin holds 45 deg at ff_hot, and a reset switch of 10 kohm or more moves the lag below the crossover.
     - int2_loop's pm_reset_deg at every corner.
     - holds: int2 is unchanged, with 64.9 deg in reset at ff_hot

Findings of the third-release review
------------------------------------

The third release was reviewed from a clean-clone CI run, the model and its bench (run again at ss_cold and tt on a copy, with about 40 cases on its parameters, and at ff_hot for DR48 and DR50), the paper's equations, an independent slice-rate loop, the model's tests, the adder and its flow. DR46 to DR49 came from hand calculation on the project's records, and their figures are estimates from the design notes' measurements. Figures of the model in this table are of the uncalibrated third-release model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR37
     - The SNDR budget could not give 66 dB at ss_cold. It left out the CI1 mismatch (-71.5 dB in sample 1) and took the noise at 2.4 kT/CI1 where .noise gives 3.8, its own lines add up to about 66.6 dB at best, and the model reads 64.5 and 64.6 dB there.
     - blocker
     - The budget is rebuilt from the model's own terms and the kit's mismatch (SUIPA architecture, Budgets). The row closes only with the decision-time terms taken out and, for margin, more CI1 area or less noise.
     - tools/model_budget.py on the model runs of the new design, every corner and sample.
     - open: sndr reads 64.46 and 64.55 dB at ss_cold with CI1 at 200 fF (model, run B of the README), and no run of the new design exists
   * - DR38
     - The DACs follow the decisions, so the toggle residue and the departing charge follow the overdrive, the largest single loss of the uncalibrated model (66.8 and 67.2 dB without it against 64.6 and 64.7 dB). The fixed-instant DAC was tied to the departure row, which is met at 0.472 mV, so it never came in.
     - major
     - Two timings are candidates: A, the DACs follow the decision, and B, a retiming latch in each path passes a complete decision to both DACs once its delayed ph2_k is high. The calibrated model and the step benches choose (DR46, DR47).
     - int1_step and int2_step at ss_cold and ff_hot at 1, 10 and 100 mV for both timings; the calibrated model for both.
     - open: the cells use timing A, suipa_retime is not built, and the model takes an enable time for the DACs but no comparison is recorded
   * - DR39
     - The model's two largest terms were not calibrated. At ss_cold its int1 residues were 0.047 (state) and 0.041 (toggle) against 0.167 on int1_step, while its departure moved 1.5 to 2.2 mV against 0.472 mV, and it timed the toggle at the DAC node's midpoint but the state packet at the plate's 63 % point. Each correction alone moves the result by about 2 dB, in opposite directions.
     - blocker
     - Both packets are timed at the plate, and each packet of each integrator gets a start delay from a short packet deck in the model bench, with alpha0 and gamma0 still from the measured loop. The model's residue and departure for that deck's sequence stay within 15 % of the deck's at every corner, and never below it.
     - A row of the project's own on the model bench; model_match.
     - partly done: both packets are timed at the plate, and the packet decks calibrate every start delay and departing share (1572a02, every corner and sample). model_calibration_low is met everywhere, model_calibration_high is met at tt and ff_hot and misses at ss_cold with int1's 1 mV toggle at 1.21 and 1.18 after three attempts, and model_agreement reads 10.53 mV at ss_cold with the calibrated delays (design notes, Model calibration)
   * - DR40
     - sndr_db is one record a sample, and one record moves by 0.4 to 0.5 dB with the noise seed (ss_cold 63.9 to 65.5 dB over ten seeds), which at tt decided the row.
     - major
     - sndr_db is the SNDR of the in-band error power over eight records, tone phase and noise seed stepped from fixed seeds, with the spread printed.
     - The model bench's printed spread.
     - done: sndr_db is the mean of eight records with sndr_lowest_db and sndr_highest_db printed (65.13 dB, records 64.73 to 65.36 dB, at ss_cold sample 1 of 1572a02)
   * - DR41
     - The CI1 array was asked for a 0.05 % match, but the kit's cap_cmim has a random sigma of 1 % over the root of the area in um2, so a 132 um2 CI1 holds 0.087 % however it is split. The plan also took CI1 from the extraction, which has no random term.
     - major
     - The array removes gradients only. The model takes each path's CI1 as its mismatch draw plus the extracted difference, and the budget carries -71.5 dB for it.
     - tools/model_budget.py's equal-CI1 case on the extracted int1.
     - open: the model takes the mismatch draw of the schematic cells, and the extracted difference waits for the redraw
   * - DR42
     - With the budget's wire loads no op-amp point met margin, residue and gain together in a first cut (58.1 and 58.0 deg at tt and ff_hot, 0.294 at ss_cold), and widening every device keeps 50.05 dB at the crossing.
     - major
     - Cc is sized for the margin, the gain comes from device length, the branch drivers are sized for their lines, and every change is judged on int1_step and the calibrated model with the budget's loads.
     - int1_loop at tt and ff_hot, int1_step at ss_cold, opamp_ac at the crossing.
     - open: no new op-amp point is recorded
   * - DR43
     - The model's tests are weak. Of 26 one-line changes to the model (time constant doubled, departure sign swapped, noise doubled, band one bin short and others), 22 passed the tests.
     - major
     - Every term of the model gets a test with a known answer that fails a factor of 2, a swapped sign or a swapped edge, and model_ideal gets its own test.
     - The unit tests.
     - done: known-answer tests for every term, tests/test_ideal.py and tests/test_calibration.py; 49 one-line changes to the model of e6c3fc4 on a scratch copy were all caught by its tests
   * - DR44
     - The extracted benches, the model's packet decks and, with timing B, eight retiming latches add CPU to a CI run that took 97 min as the release run, against CI's 120 min limit. Extraction alone brings CI near 113 min and an ff_hot modulator run near 71 min.
     - blocker
     - tools/cpu_time.py on the new deck before anything is adopted, the step benches' repeated power-on resets cut first, the sparse solver tried on the transient decks, and CI's own time recorded at every landing.
     - The CPU-time figures and the time of CI.
     - open: the last timed runs are those of the design notes (CPU time of one run, Release runs)
   * - DR45
     - published_umax reads 0.97 against 0.85 to 0.95. The toolbox's stable-range search, a quantizer bound of 7 and a state bound of 0.6 all give 0.94 to 1.0 on an independent loop, and the paper does not state its definition.
     - minor
     - Kept as measured with its three attempts and marked out of reach in the locked limits. No definition is chosen after the run to meet the figure.
     - model_ideal.
     - out of reach: the locked limits list the three attempts, and the row stays printed as unmet at 0.97
   * - DR46
     - Timing B with the enable 1.2 ns after the strobe left 0.350 of the toggle and 0.337 of the state packet at ss_cold, because the CI1 left plate took about 1 ns to move from vin to the DAC level and x1 followed at about 62 V/us.
     - blocker
     - The plate path (left-plate switch, DAC switches and their drivers) moves a 0.8 V step on CI1 to within 1 % in about 0.5 ns at ss_cold, with either timing. B is taken only if the step benches and the calibrated model show it better than A.
     - int1_step at ss_cold with enable delays of 0.45 to 0.70 ns and decisions at 1, 10 and 100 mV; the plate's waveform in the design notes.
     - open: the plate path is unchanged and not run
   * - DR47
     - The case for timing B rested on the uncalibrated model, whose two errors both favour it. On transistors B moved the departure only from 0.43 to 0.47 mV down to 0.405 mV.
     - major
     - A and B are compared with tools/model_budget.py on calibrated parameters, both samples, every corner, before either is built into the modulator.
     - A comparison table in the design notes.
     - open: no comparison is recorded
   * - DR48
     - At ff_hot the noise of 3.8 kT/CI1 is 0.32 to 0.34 mV, about -70.4 dB against the signal. The model reads 65.03 and 65.23 dB there, and with CI1 at 300 fF and settling and decision time taken out still only 65.8 and 65.9 dB.
     - blocker
     - CI1 of 300 to 400 fF with CF1 and CG1 scaled, or less of the op-amp's share of the noise, or a larger full scale. The budget holds for ss_cold and ff_hot both, with a target for every line.
     - tools/model_budget.py at ff_hot and tt as well as ss_cold.
     - open: CI1 is 200 fF, and sndr reads 64.83 and 65.48 dB at ff_hot (model, run B of the README)
   * - DR49
     - A residue tolerance of 30 % in the calibration admits about 0.5 dB of SNDR, more than the budget's margin, and a packet deck that starts from rest misses the previous toggle, which can still be moving by up to 35 mV.
     - major
     - The packet deck runs the step bench's worst sequence with its previous slices, and the model's residue and departure stay within 15 % of the deck's and never below them.
     - The model bench's calibration row.
     - partly done: the packet decks run the step bench's worst sequence from 36 ns of that bench, previous slices included, and the calibration rows hold [1, 1.15] except at ss_cold (DR39)
   * - DR50
     - At ff_hot the errors that the budget called small are not. Taken out alone, the eight comparator offsets were worth 1.66 dB in sample 1 (0.35 in sample 2), the sampler's HD2 of -78.9 dBc 0.6 dB and the op-amp offsets up to 0.8 dB.
     - major
     - A target for every line at every corner: comparator offsets at most -75 dB (2 mV sigma or less, with int2's own compensation carrying the larger pair's load on x2), HD2 and HD3 under -85 dBc at ff_hot, op-amp systematic offset at most 0.5 mV.
     - tools/model_budget.py with each of these taken out at ff_hot; comparator_offset_sigma, sampler_hd, opamp_offset.
     - open: comparator_offset_sigma reads 2.84 mV, opamp_offset 4.15 mV at ss_cold and -1.58 mV at ff_hot, and sampler_hd's HD2 -82.5 dBc at ff_hot in the first release

Findings after the third release
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR51
     - Each CI1 left-plate track ran beside its right1 track (10.53 fF), giving -7.46 mV of DC error at ff_hot.
     - minor
     - A vss track between them (1.67 fF).
     - int1_extracted_dc_error, every corner.
     - done at ff_hot; ss_cold misses otherwise
   * - DR52
     - The supply_ripple figures read as the modulator's rejection, but the model refers ripple through the op-amp's own rejection alone.
     - minor
     - Both tables name that source, and the datasheet says what is left out.
     - README and datasheet.
     - done
   * - DR53
     - The CI of f02382b passed 120 min: model decks without mismatch ran for every sample, and pair_bulk_on_vdd's six model runs share two cores.
     - major
     - Such decks run once a corner.
     - tests/test_blocks.py, CI time.
     - done

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 28 20 12

   * - case
     - failing case
     - fix
     - covered by
     - status
   * - C1
     - Unequal CI1 of the eight paths multiply the bit stream by a pattern that repeats at 50 MHz, so quantization noise near multiples of 50 MHz folds into the band unshaped. A mismatch sigma of 0.1 % gives about -69.6 dB, which takes the planned 67.5 dB to about 65.4 dB. The model has no per-path capacitance, so its SNDR row cannot see it.
     - The SNDR budget carries a CI1 mismatch line (below). The model must take each path's CI1 from the mismatch sample and, once drawn, from the extraction, and CI1 is to be split into symmetrically placed units, enlarged if the line needs it.
     - The model rows with mismatch samples; the drawn first integrator.
     - open: the model takes each path's CI1 from the mismatch sample of the schematic cells; the extraction waits for the redraw
   * - C2
     - The half-slice settling budget leaves no time for the switches and gate drivers in series with the op-amp, so the residue of int2 at the comparator strobe can reach about 0.32 while a model that takes alpha0 from the loop frequency over the full 1.25 ns reports 0.2.
     - int2_step measures the packet step of the second integrator at the real strobe, timed from the phase source edge, so switch and driver delay count. The model must take alpha0 from the half slice less the measured switch and driver delay.
     - int2_settling row of the project's own configuration, every corner; the model takes t_state from the measured switch and driver delay.
     - done: int2_settling reads 0.072, 0.173 and 0.041 (tt, ss_cold, ff_hot) in the clean-clone run of f9b6f87 (schematic), and the model takes t_state from the switch and driver delay of its branch deck (1.28 to 1.40 ns at ss_cold)
   * - C3
     - A bias that stays in its zero-current state reads a start time of 0 against its own final current, so the start-up row passes for a dead bias.
     - bias_startup prints start_us only when the final current lies within 10 % of the operating point found with a nodeset, and a second case holds the core at zero current with the supply up, so only the start-up branch can start it.
     - bias_startup rows; the planted fault tests/faults/bias_startup_open.patch, which must fail the bias_startup row.
     - done

SNDR budget with path mismatch
------------------------------

The plan's SNDR budget at -6 dBFS gets one more line. Unequal CI1 fold a share of about 0.11 sigma^2 of the signal power into the band, where sigma is the relative mismatch of one path's CI1 including its wiring.

.. list-table::
   :header-rows: 1

   * - contributor
     - in-band power against the signal
   * - quantization, alpha0 at most 0.2 in both integrators, eight comparator offsets of 2 mV sigma
     - -68 to -69 dB
   * - kT/C of CI1 and op-amp noise
     - -73 dB
   * - vin sampling distortion
     - -80 dBc
   * - CI1 mismatch between paths, sigma 0.1 %
     - -69.6 dB
   * - CI1 mismatch between paths, sigma 0.05 %
     - -75.6 dB
   * - total with sigma 0.1 %
     - about 65.4 dB, which fails the 66 dB row
   * - total with sigma 0.05 %
     - about 67 dB

The drawn first integrator splits each CI1 into common-centroid units, which removes gradients. The third-release review found the 0.05 % line out of reach, because the kit's random mismatch of cap_cmim gives 0.087 % for a 200 fF CI1 however it is split (DR41), and found the noise line low (DR37). The budget is therefore rebuilt from the model's own terms for ss_cold and ff_hot (SUIPA architecture, Budgets), and this table is kept as the second reading's estimate.
