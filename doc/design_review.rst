Design review
=============

The plan was reviewed once before any circuit existed, by reading and hand calculation (Design review of the SUIPA plan). A second reading of the plan and the specification added three cases, listed after the first fourteen. The first release and the changed timing of the plan were then reviewed again, and findings DR15 to DR26 came from that review. Each finding below names its failing case, its severity, the fix carried by the design and the test or run that covers it. The status says what was run by the close of the second release. Figures are in the results table of the README, each with the run that made it.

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
     - open: 2.84 mV sigma over 30 samples after three recorded attempts (best 1.96 mV, not kept for its load on x2); the model bench takes the eight offsets of each sample by search, and taking every offset out moves its SNDR by less than 0.2 dB at ss_cold (design notes, Model)
   * - DR3
     - One whole-modulator transient can take 20 to 145 min, so CI overruns.
     - blocker
     - Saved nodes only, step control in the modulator benches, power-on from zero without an operating point, minutes set on the long benches.
     - tools/cpu_time.py (reset plus 10 cycles at ss_cold and ff_hot, times 16), recorded in the README; the time of CI itself.
     - open, see the README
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
     - open: in the first release the residue at 1.25 ns missed alpha0 by more than 0.03 at ss_cold (0.322 against 0.053) and by 0.005 at tt; the step benches now judge the residue at the real strobe, and the model is not built yet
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
     - open: 72.82 dB peak SNDR meets its row, umax reads 0.97 against 0.85 to 0.95 after three recorded attempts (design notes, Model)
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
     - done as a measurement; the rows are open at ss_cold, where int1 slews at about 62 V/us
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

A CI1 matched to 0.05 % between paths is therefore a requirement on the drawn first integrator, which will split each CI1 into common-centroid units.
