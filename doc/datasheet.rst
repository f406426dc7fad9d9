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
     - 0.222
     - CI2 / CF2 = 100 fF / 450 fF
   * - a2
     - 0.1
     - CI3 / CF2 = 45 fF / 450 fF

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

The characterisation corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 125 C, passives bcs). Full scale is VFS = 0.4 V, so an input of u FS is vin = 0.6 V + 0.4 u V, and -6 dBFS is an amplitude of 0.2 V.

Timing
------

Ts = 20 ns and one slice is T = 2.5 ns. Times of path k are in ns modulo 20 from the rising edge of ph1_0, at the start of each 100 ps edge.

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

suipa_adder captures y_k on the rising edge of ph1_k, 9.3 ns after the latest valid decision. All eight bits pass into a second rank on the falling edge of ph1_0, 2.0 ns after the last first-rank change and 0.5 ns before the next, and the sum is registered once per fs cycle. The eight bits so taken are the decisions of eight consecutive slices, paths 4 to 7 of one cycle and paths 0 to 3 of the next.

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

Each figure below names its source and the run that made it. Schematic figures come from ``signoff run signoff/suipa.toml`` in the clean-clone ``.ci/run`` of f9b6f87 (the run of 18f6720 that closed the second release printed the same figures), extracted figures from ``signoff run signoff/int1.toml`` in the same run, model figures from ``signoff sim signoff/suipa.toml model --corner C`` (two samples a corner) and logic figures from ``signoff sim signoff/suipa.toml adder_sim adder_flow --corner tt``. The worst corner is the one that gives the figure shown.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure, worst corner
     - source
     - status
   * - dc_transfer, dc_transfer_typical
     - at most 0.02 FS
     - 0.0137 FS, ss_cold, u_dc = -0.5
     - schematic
     - met
   * - dc_transfer_mismatch
     - at most 0.02 FS
     - 0.0156 FS, tt, sample 1
     - schematic
     - met
   * - power
     - at most 6 mW at tt
     - 2.81 mW
     - schematic
     - met
   * - opamp_gain
     - at least 50 dB
     - 52.2 dB, ff_hot
     - schematic
     - met
   * - opamp_psrr
     - at least 35 dB at 1 MHz
     - 48.6 dB, ff_hot
     - schematic
     - met
   * - int1_ugf, int1_pm
     - at least 150 MHz, 60 deg
     - 373 MHz ss_cold, 61.1 deg ff_hot
     - schematic
     - met
   * - int1_extracted_ugf
     - at least 150 MHz
     - 288 MHz, ss_cold
     - extracted int1
     - figures met, judged on the schematic
   * - int1_extracted_pm
     - at least 60 deg
     - 57.5 deg, ff_hot
     - extracted int1
     - missed after four attempts
   * - int2_pm
     - at least 60 deg
     - 80.1 deg, ff_hot
     - schematic
     - met
   * - comparator_delay
     - at most 1.2 ns at 1 mV, ss_cold
     - 0.958 ns
     - schematic
     - met
   * - bias_startup
     - at most 5 us
     - 0.037 us, tt
     - schematic
     - met
   * - sndr
     - at least 66 dB at -6 dBFS
     - 64.46 dB, ss_cold, sample 1
     - model
     - missed after three attempts (best 65.37 dB at ss_cold, not kept)
   * - sndr_stretch
     - at least 72 dB
     - 64.46 dB, ss_cold
     - model
     - stretch, printed
   * - supply_ripple
     - at least 25 dB
     - 47.1 dB, ff_hot
     - model
     - met
   * - model_agreement
     - at most 10 mV RMS
     - 8.59 mV, ss_cold
     - model against transistors
     - met
   * - published_sndr
     - 72.7 to 74.7 dB
     - 72.82 dB
     - model, ideal op-amps
     - met
   * - published_umax
     - 0.85 to 0.95 FS
     - 0.97 FS
     - model, ideal op-amps
     - missed after three attempts
   * - adder_bench, adder_reset
     - no failure, no unknown output
     - 0 of 175 checks, 0
     - logic, Icarus
     - met
   * - adder_routed, adder_setup, adder_hold
     - no violation, slack at least 0
     - 0, 1.82 ns, 0.17 ns
     - logic, stock OpenROAD flow
     - met

The project's own design rows of the plan are in the README with their figures. Of those, three stay unmet: opamp_offset (4.15 mV at ss_cold against 0.5 mV, four attempts), opamp_offset_sigma (1.44 mV over 30 samples against 1.2 mV, best 1.13 mV not kept) and comparator_offset_sigma (2.84 mV over 30 samples against 2 mV, three attempts, best 1.96 mV not kept), all from the schematic in the clean-clone run named above. The design notes (Op-amp and bias, Comparator and bias start-up) hold their attempts. int1_settling, int2_settling and int1_departure are met on the schematic (0.167, 0.173 and 0.472 mV at ss_cold).

The model's noise figure (noise_rms, about 270 uV at tt and 235 uV at ss_cold referred to the input) is an estimate from .noise of the first integrator's loop and its sampler, because ngspice has no periodic noise analysis and its devices are silent in transient. The unmet rows, their best figures and their attempts are listed in signoff/pending and in the design notes.

Plots
-----

.. image:: model_spectrum.png

.. image:: model_sndr.png

The two plots above come from the model with the block figures of the ss_cold run, sample 1, of ``signoff sim signoff/suipa.toml model --corner ss_cold``, the worst corner of the sndr row, redrawn by ``python3 tools/plot_model.py build/signoff/suipa.sim.model/spec/model/ss_cold_sample_1``. The script rebuilds the model's parameters from the run's log and stops unless it gives the run's own SNDR. The SNDR peaks at 66.1 dB near -4 dBFS. Below about -12 dBFS the in-band floor of about -73 dBFS is set mostly by the noise estimate from .noise (235 uV referred to the input at ss_cold), about twice the kT/C of CI1 alone.

.. image:: modulator_dc.png

The modulator_dc waveform above is the first 400 ns at tt with u_dc = 0.5, from the clean-clone run of f9b6f87 (schematic), drawn by ``tools/plot_modulator.py``.

.. image:: suipa_int1.png

The layout of the first drawing of suipa_int1 (289 by 260 um), drawn by ``make layout-png`` from ``build/gds/suipa_int1.gds``.
