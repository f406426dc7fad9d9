SUIPA datasheet
===============

SUIPA is a second-order, single-bit K-Delta-1-Sigma modulator for the IF channel of an FMCW radar receiver on IHP SG13G2. Eight time-interleaved sampling paths share one switched-capacitor integrator per stage. Each path and each op-amp is clocked at fs = 50 MHz, while the loop runs at an effective 400 MS/s, one slice of 2.5 ns a path. The signal band is 3.125 MHz (OSR 64). The circuit is single-ended around vcm = 0.6 V, uses sg13_lv devices, cap_cmim and rppd, and runs from one 1.2 V supply (1.08 to 1.32 V) shared with digital logic, over a junction range of -40 to 125 C. The path adder sums the eight decisions of one fs cycle into a 4-bit word for the decimation filter, which is not part of this release.

Block diagram
-------------

.. code-block:: text

                  +-------------+         +-------------+         +----------------+
     vin -------->| suipa_int1  |---x1--->| suipa_int2  |---x2--->| 8 comparators  |---> y0..y7 ---> suipa_adder ---> sum[3:0]
                  | op-amp, CF1 |         | op-amp, CF2 |    |    | strobed by     |
                  | 8 branch1   |<---x2---| 8 branch2   |<---+    | ph1_k falling  |
                  +------^------+         +------^------+         +-------+--------+
                         |                       |                        |
                         +--- dac1_0..7          +--- dac2_0..7   +-------v--------+
                         |                       |                | 16 path DACs,  |<--- vrefp, vrefn
                         +-----------------------+----------------| two a path     |
                                                                  +----------------+
     suipa_bias: vbp and vbn for both op-amps

The loop is the second-order CIFB loop of V. Saxena and R. J. Baker, "Synthesis of Higher-Order K-Delta-1-Sigma Modulators for Wideband ADCs" (Section IV). Path k samples vin on CI1 and x1 on CI2 while ph1_k is high. Comparator k strobes on x2 when ph1_k falls. When ph2_k rises 0.5 ns later, path k's plates join the virtual grounds with its DAC nodes still at the previous decision, so the state packet starts at once. When the decision lands, the two DACs of the path move to vrefp (y_k = 1) or vrefn, and the toggle follows.

.. list-table::
   :header-rows: 1

   * - coefficient
     - value
     - capacitors
   * - a1 = b1
     - 0.125
     - CI1 / CF1 = 200 fF / 1.6 pF
   * - g1
     - 0.00375
     - CG1 / CF1 = 6 fF / 1.6 pF
   * - c1
     - 0.223
     - CI2 / CF2 = 100 fF / 450 fF
   * - a2
     - 0.1
     - CI3 / CF2 = 45 fF / 450 fF

The coefficients are those of the model (suipa/model/loop.py). The MIM sizes of the cells give 99.96 fF for CI2 and 450.1 fF for CF2 with the kit's area and perimeter terms, a ratio of 0.2221, and the model bench takes the measured capacitors of each corner and sample in place of the nominal c1.

Pins
----

suipa_modulator:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vin
     - input
     - signal, 0.6 V +- 0.4 V full scale, sampled by CI1 through a bootstrapped switch
   * - vcm
     - input
     - 0.6 V, comparator reference and centre of vin, x1 and x2
   * - vcmi
     - input
     - 0.3 V, op-amp input common mode and right-plate level
   * - vrefp, vrefn
     - input
     - 1.0 V and 0.2 V, DAC levels
   * - rst
     - input
     - active high, shorts CF1 and CF2 and starts x1 and x2 at vcmi
   * - ph1_0 .. ph1_7, ph2_0 .. ph2_7
     - input
     - the eight non-overlapping phase pairs
   * - y0 .. y7
     - output
     - decision of each path, 1 when x2 is above vcm; valid 1.2 ns after ph1_k falls
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V), ground

suipa_adder:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - y[7:0]
     - input
     - the eight path decisions
   * - ph1[7:0]
     - input
     - the ph1 phases, used as the capture clocks
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sum[3:0]
     - output
     - number of ones among eight consecutive decisions, 0 to 8, once per fs cycle

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - net
     - level
     - source impedance in the testbenches
   * - vdd
     - 1.2 V (1.08 to 1.32 V)
     - supply
   * - vcm
     - 0.6 V
     - 50 ohm
   * - vcmi
     - 0.3 V
     - 50 ohm
   * - vrefp, vrefn
     - 1.0 V, 0.2 V
     - 20 ohm
   * - vin
     - 0.6 V +- 0.36 V at 0.9 FS
     - 100 ohm
   * - ph1_k, ph2_k
     - 0 to vdd, 100 ps edges
     - 50 ohm
   * - junction temperature
     - -40 to 125 C
     -

Every figure of this datasheet was taken with the levels driven through the source impedances above, which are those of the voltage plan (SUIPA architecture, Voltage plan) and of the testbenches' source (benches/stimulus.inc). suipa_loop holds its own decoupling on the levels:

.. list-table::
   :header-rows: 1

   * - net
     - on-chip decoupling (MIM)
     - time constant with its source
   * - vcm
     - 0.25 pF
     - 12 ps
   * - vcmi
     - none
     -
   * - vrefp, vrefn
     - 2 pF each
     - 40 ps

The decoupling on vcm is kept small. Each comparator kicks vcm at its strobe and each CI2 path dumps onto it, and a slower vcm raised the departure of the first integrator at ss_cold from 0.43 mV with no capacitor to 0.47 mV with 0.25 pF and 0.66 mV with 2 pF (design notes, Whole modulator). A vcm source with more capacitance or a higher impedance than above must therefore be checked with int1_step before use. vcmi carries no capacitor, because one slowed the first integrator's state packet at ss_cold.

The characterisation corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 125 C, passives bcs). Full scale is VFS = 0.4 V, so an input of u FS is vin = 0.6 V + 0.4 u V, and -6 dBFS is an amplitude of 0.2 V.

Timing
------

Ts = 20 ns and one slice is T = 2.5 ns. Times of path k are in ns modulo 20 from the rising edge of ph1_0 in the testbenches' phase source (benches/stimulus.inc), at the start of each 100 ps edge. The adder's constraints (flow/constraint.sdc) and its testbenches take their origin 0.75 ns later, so there ph1_k rises at 2.5k - 0.75 and falls at 2.5k + 8.75. The shift is common to every clock, so it changes no timing path.

.. list-table::
   :header-rows: 1

   * - event of path k
     - time
   * - ph1_k rises, CI1 tracks vin and CI2 tracks x1 (ph2_k+4 rises)
     - 2.5k
   * - ph1_k falls, comparator k strobes on x2 (ph2_k+4 falls)
     - 2.5k + 9.5
   * - ph2_k rises, path k joins both virtual grounds (ph1_k+4 rises)
     - 2.5k + 10
   * - decision of comparator k valid, dac1_k and dac2_k move
     - 2.5k + 10.1 to 2.5k + 10.7
   * - comparator k+1 strobes, 2.0 ns after the dump
     - 2.5k + 12
   * - ph2_k falls (ph1_k+4 falls)
     - 2.5k + 19.5

Both gaps between the phases are 0.5 ns and both phases last 9.5 ns, so every edge coincides with another and a cycle has 16 edge instants. The decision of comparator k must be valid within 1.2 ns of its strobe at 1 mV of overdrive.

suipa_adder captures y_k on the rising edge of ph1_k, 9.3 ns after the latest valid decision. All eight bits pass into a second rank on the falling edge of ph1_0, 2.0 ns after the last first-rank change and 0.5 ns before the next, and their sum is registered on the following falling edge of ph1_0. The eight bits so taken are the decisions of eight consecutive slices, paths 4 to 7 of one cycle and paths 0 to 3 of the next.

.. list-table::
   :header-rows: 1

   * - event, for the slices strobed from 20m - 0.5 (path 4) to 20m + 17 (path 3)
     - time (ns)
   * - last first-rank capture (ph1_3 rises)
     - 20m + 27.5
   * - second rank (ph1_0 falls)
     - 20m + 29.5
   * - sum[3:0] registered (ph1_0 falls)
     - 20m + 49.5
   * - sum[3:0] valid at the adder's outputs, at the latest
     - 20m + 59.5

The latency is therefore 32.5 ns from the last strobe of a group and two fs cycles from the strobe of its path 0. The self-checking testbench, run by tools/adder_sim.py, reads each sum at the third rising edge of ph1_0 after the strobe of its path 0 (20m + 60), with every decision between 0.6 and 1.2 ns after its strobe. The routed adder is constrained to deliver sum within 10 ns of the falling edge of ph1_0 that registers it, which leaves the other half cycle to the wiring and to a reader that takes sum on the next falling edge of ph1_0 (20m + 69.5). rst_n clears both ranks and the sum asynchronously.

Reset
-----

rst is active high. While it is asserted, a switch across each feedback capacitor shorts CF1 and CF2, so x1 and x2 sit near vcmi (0.3 V, -0.75 FS) and every comparator decides 0 once the bias has started. The characterised sequence, used by modulator_dc and the step testbenches, is:

1. The supply and the phases start at 0 ns with rst asserted. The bias and both op-amps start within the first fs cycle.
2. rst stays asserted for two fs cycles and falls at 38.75 ns (50 ohm source, 100 ps edge), between the rising edges of ph1_7 and ph1_0.
3. Both integrators swing out and the loop settles within about 60 ns at tt. dc_error discards the first 32 cycles after reset.

The testbench steps the supply with the phases. With a supply ramp the bias needs up to 5 us to start (bias_startup row, 1 and 100 us ramps), so rst should stay asserted until the bias has started. The adder's rst_n is separate and asynchronous, and the reset testbench checks that no output is unknown once it is released between edges.

.. image:: modulator_dc.png

The waveform above is the first 400 ns of modulator_dc at tt with u_dc = 0.5, from the clean-clone run of f9b6f87 (schematic), drawn by ``tools/plot_modulator.py`` from that run's folder. While the bias and the op-amps start in the first cycle, x2 passes above vcm once and comparators 2 and 3 decide 1 for a few slices. x1 and x2 then sit near vcmi until rst falls. Both integrators swing out to about 0.96 V and 0.81 V, and the loop settles well before cycle 33, where dc_error starts.

Changes from the published design
---------------------------------

.. list-table::
   :header-rows: 1

   * - change
     - reason
   * - Clock halved from 100 MHz to 50 MHz, so the effective rate is 400 MS/s and the band 3.125 MHz at the same OSR of 64.
     - A 1.2 V, 130 nm process can't settle the shared op-amps within the published 1.25 ns slice at the slow corner.
   * - g1 = 0.00375 (CG1 = 6 fF against CF1 = 1.6 pF) in place of the printed 0.04.
     - The published circuit uses CG1 = 3 fF against CF1 = 800 fF, which is 0.00375 and puts the resonator zero at 1.8 MHz, inside the band. The printed 0.04 puts it near 6 MHz, outside the band. The model is run with both values (model_ideal).
   * - vcmi = 0.3 V, a second reference level, for the op-amp inputs and the right plates.
     - A 0.6 V op-amp input common mode leaves no headroom for the PMOS input pair at 1.08 V and -40 C, and the virtual-ground switches need a level near a rail. Every left plate is referred to vcm, so no charge packet depends on vcmi.
   * - Bootstrapped NMOS beside the PMOS in the vin, x1 and CI2-to-vcm switches.
     - A plain transmission gate at mid-rail is almost off at 1.08 V and -40 C with the kit's thresholds.
   * - A 0.5 ns gap between ph1_k falling and ph2_k rising, with the state packet starting before the decision.
     - With a gap of half a slice the comparator, the drivers, the DAC and the second integrator's settling fell in series within one slice. The plates now join at the ph2 edge with the previous decision, and the toggle follows the decision, so the state packet has 2.0 ns to the next strobe.
   * - Two DAC switch pairs a path, one for each integrator.
     - The 200 fF of CI1 would otherwise slow the CI3 plates of the second integrator.

Performance
-----------

Every figure below names its source and its run, listed after the table. Rows without corners show their single figure under tt.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
     - run
     - status
   * - dc_transfer_typical, dc_transfer, u_dc = +0.5 / -0.5 (FS)
     - at most 0.02
     - 0.0078 / 0.0098
     - 0.0098 / 0.0137
     - 0.0039 / 0.0020
     - schematic
     - A
     - met
   * - dc_transfer with suipa_int1 drawn, u_dc = +0.5 / -0.5 (FS)
     - at most 0.02
     - 0.0117 / 0.0156
     - 0.0020 / 0.0059
     - 0.0078 / 0.0039
     - extracted int1, other blocks schematic
     - H
     - met
   * - dc_transfer_mismatch, u_dc = +0.5, samples 1 / 2 (FS)
     - at most 0.02, tt
     - 0.0156 / 0.0000
     -
     -
     - schematic
     - A
     - met
   * - power, u_dc = +0.5 / -0.5 (mW)
     - at most 6, tt
     - 2.79 / 2.81
     - 1.51 / 1.53
     - 5.49 / 5.53
     - schematic
     - A
     - met
   * - opamp_gain (dB)
     - at least 50
     - 58.7
     - 59.6
     - 52.2
     - schematic
     - A
     - met
   * - opamp_psrr at 1 MHz (dB)
     - at least 35
     - 59.3
     - 62.6
     - 48.6
     - schematic
     - A
     - met
   * - int1_ugf, four branches on (MHz)
     - at least 150
     - 516
     - 373
     - 618
     - schematic
     - A
     - met
   * - int1_pm, three branches on (deg)
     - at least 60
     - 61.7
     - 68.4
     - 61.1
     - schematic
     - A
     - met
   * - int2_pm, three branches on (deg)
     - at least 60
     - 81.4
     - 85.6
     - 80.1
     - schematic
     - A
     - met
   * - int1_extracted_ugf (MHz)
     - at least 150
     - 378
     - 288
     - 467
     - extracted int1
     - A
     - figures met, judged on the schematic
   * - int1_extracted_pm (deg)
     - at least 60
     - 57.9
     - 63.0
     - 57.5
     - extracted int1
     - A
     - missed after four attempts
   * - int1_extracted_dc_error, int1_charge (mV)
     - -7 to 7
     - 5.30
     - 7.91
     - -2.77
     - extracted int1
     - H
     - missed at ss_cold, where the drawn modulator meets dc_transfer
   * - comparator_delay at 1 mV (ns)
     - at most 1.2, ss_cold
     - 0.603
     - 0.958
     - 0.530
     - schematic
     - F at tt and ff_hot, A at ss_cold
     - met
   * - bias_startup (us)
     - at most 5
     - 0.037
     - 0.032
     - 0.032
     - schematic
     - A
     - met
   * - sndr at -6 dBFS, mean of eight records, samples 1 / 2 (dB)
     - at least 66
     - 66.25 / 66.09
     - 65.13 / 65.45
     - 65.05 / 65.33
     - model, calibrated
     - B
     - missed at ss_cold and ff_hot
   * - sndr_stretch (dB)
     - at least 72
     - 66.25 / 66.09
     - 65.13 / 65.45
     - 65.05 / 65.33
     - model, calibrated
     - B
     - stretch, printed
   * - supply_ripple, samples 1 / 2 (dB)
     - at least 25
     - 55.7 / 56.3
     - 61.5 / 56.3
     - 47.6 / 46.8
     - model, op-amp path alone
     - B
     - met
   * - model_agreement, x1 (mV RMS)
     - at most 10
     - 1.97
     - 10.53
     - 3.08
     - calibrated model against schematic
     - G
     - missed at ss_cold
   * - published_sndr (dB)
     - 72.7 to 74.7
     - 72.82
     -
     -
     - model, ideal op-amps
     - D
     - met
   * - published_umax (FS)
     - 0.85 to 0.95
     - 0.97
     -
     -
     - model, ideal op-amps
     - D
     - out of reach after three attempts, printed as unmet
   * - adder_bench, adder_reset
     - no failure, no unknown output
     - 0 of 175 checks, 0
     -
     -
     - logic, Icarus
     - E
     - met
   * - adder_routed, adder_setup, adder_hold
     - no violation, slack at least 0
     - 0, 1.82 ns, 0.17 ns
     -
     -
     - logic, stock OpenROAD flow
     - E
     - met

Runs:

- A: ``.ci/run`` on a clean clone of f9b6f87, which runs ``signoff run signoff/suipa.toml`` (schematic cells with their estimated wire loads, the seeds that signoff fixes) and ``signoff run signoff/int1.toml`` (suipa_int1 extracted, the other blocks of its bench from their schematics). The clean-clone run of 18f6720 printed the same figures, and the release run of 40bfcc7 printed them again for every locked row.
- B: ``signoff sim signoff/suipa.toml model --corner CORNER --samples 2 -j 2`` at 33bce67 at each corner, the model on block runs and packet decks of the schematic cells, calibrated against the decks. The uncalibrated model of the third release read 65.86 / 66.02, 64.46 / 64.55 and 64.83 / 65.48 dB from one record a sample.
- H: ``signoff sim signoff/int1.toml int1_charge --corner tt,ss_cold,ff_hot`` and ``signoff sim layout/trial/int1_drawn.toml modulator_dc --corner tt,ss_cold,ff_hot --at u_dc=0.5,-0.5`` on the drawing of 98f08de (suipa_int1 extracted, the other blocks from their schematics).
- G: ``.ci/run`` on a clean clone of 9e2bf0e (``signoff run signoff/suipa.toml``, its model_match bench on the calibrated model). Its model bench printed the figures of B's runs at 1572a02, before the int2 packet deck's other paths took fixed DAC levels.
- D: the model_ideal bench (``python3 -m suipa.model.ideal``), commit not recorded (figures recorded in c8d9c4d), printed again by the release run of 40bfcc7.
- E: ``signoff sim signoff/suipa.toml adder_sim adder_flow --corner tt``, commit not recorded (figures recorded in c8d9c4d), printed again by the release run of 40bfcc7.
- F: the comparator bench of the first release, commit not recorded (figures recorded in f3967f6). The row judges ss_cold alone, so later runs do not print the other corners.

The design rows of the project's own configuration, from run A (schematic):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - int1_settling, residue at the next strobe
     - at most 0.2
     - 0.024
     - 0.167
     - 0.014
     - met
   * - int2_settling, residue at the next strobe
     - at most 0.2
     - 0.072
     - 0.173
     - 0.041
     - met
   * - int1_departure (mV)
     - at most 0.5
     - 0.002
     - 0.472
     - 0.008
     - met
   * - opamp_offset (mV)
     - -0.5 to 0.5
     - 2.77
     - 4.15
     - -1.58
     - missed after four attempts
   * - opamp_offset_sigma, 30 samples (mV)
     - at most 1.2, tt
     - 1.44
     -
     -
     - missed, best 1.13 not kept
   * - comparator_offset_sigma, 30 samples (mV)
     - at most 2, tt
     - 2.84
     -
     -
     - missed after three attempts, best 1.96 not kept

The design notes (Op-amp and bias, Comparator and bias start-up, Model) hold the attempts on every missed row.

The model's noise figure (noise_rms, about 270 uV at tt and 235 uV at ss_cold referred to the input, run B) is an estimate from .noise of the first integrator's loop and its sampler, because ngspice has no periodic noise analysis and its devices are silent in transient. The model refers supply ripple through the op-amp's own rejection alone, so coupling through the boosted switch gates and the phase levels is not in these figures.

Plots
-----

.. image:: model_spectrum.png

.. image:: model_sndr.png

The two plots above come from the calibrated model with the block figures and packet decks of the ss_cold run, sample 1, of ``signoff sim signoff/suipa.toml model --corner ss_cold --samples 2 -j 2`` at 1572a02, the worst sample of the sndr row there, redrawn by ``python3 tools/plot_model.py build/signoff/suipa.sim.model/spec/model/ss_cold_sample_1`` at the same commit. The script rebuilds the model's parameters from the run's log and stops unless it gives the run's own eight-record SNDR (65.13 dB). The SNDR peaks at 66.24 dB near -4 dBFS. Below about -12 dBFS the in-band floor is set mostly by the noise estimate from .noise, about twice the kT/C of CI1 alone.

.. image:: suipa_int1.png

The layout of the first drawing of suipa_int1 (289 by 260 um), drawn by ``make layout-png`` from ``build/gds/suipa_int1.gds`` at b81240c, the last commit that changed the drawing's picture.
