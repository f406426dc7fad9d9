Design notes
============

Every transistor is sized from the tables that the project generates on the kit's sg13_lv models. Each design failure met on the way is kept below with its cause and fix. Figures come from the schematic unless a note says otherwise, and each names the bench that made it.

Tables
------

``tools/gmid.py`` writes ``data/gmid/{nmos,pmos}_{tt,ss_cold,ff_hot}.csv`` (gm/ID, current density, gm/gds, fT, Cgg and threshold against VGS, for L from 0.13 to 1 um at VDS = vdd/2) and ``data/gmid/inverter_fo4.csv`` (fan-out-of-four delay at each corner). ``make tables`` rebuilds them.

``tools/ron.py`` writes ``data/ron/ron_{tt,ss_cold,ff_hot,ff_hot_low}.csv``, the on-resistance times width of the four switch types of the plan over 0 V to vdd, for L from 0.13 to 1 um, and ``data/ron/summary.csv``. The corner ff_hot_low is ff at 125 C and 1.08 V.

Switch choice
-------------

The Ron tables settle the mid-rail conduction risk of the plan. A plain transmission gate at minimum length reaches about 184 kohm um at 0.6 V at ss_cold, so it is off there, while a bootstrapped NMOS beside its PMOS stays between 0.79 and 1.06 kohm um over 0.2 V to 1.0 V at every corner. The single NMOS at vcmi is worst at 2.54 kohm um (L 0.18 um, ss_cold), and the single PMOS at vrefp lies between 2.09 and 2.87 kohm um.

.. list-table::
   :header-rows: 1

   * - switch
     - type
     - size
   * - vin to CI1, x1 to CI2, CI2 to vcm
     - bootstrapped NMOS with PMOS
     - 2.5/0.13 um each
   * - CI1 to dac
     - transmission gate
     - NMOS 3 um, PMOS 5 um, L 0.13 um
   * - right plates to vcmi and to the virtual ground
     - NMOS with half-size dummy
     - 5 um (branch1), 3 um (branch2), L 0.18 um
   * - CG1 to vcm and to x2
     - transmission gate
     - 1.5/0.35 um
   * - CI3 halves to vrefp, vrefn and dac
     - PMOS 0.8 um, NMOS 0.5 um
     - L 0.13 um

CPU time of one run
-------------------

``tools/cpu_time.py CORNER`` runs the modulator_dc deck for reset plus 10 cycles (240 ns) on one core and scales its CPU time by 16. The results are in the README. Short plain ngspice runs of the deck on the schematic at tt (20 to 80 ns, not part of the benches) set the step control. The first deck, with reltol 1e-4, a 50 ps step ceiling and an operating point, took about 2.3 s of CPU a nanosecond after a 51 s operating point, which is about two hours a run. The modulator bench now sets reltol 1e-3 and trtol 20, lets the step grow to 500 ps between edges, and starts from zero with uic, so no operating point is needed. Over the first 60 ns this takes 926 time points where reltol 1e-4 takes 3130, and x1 and x2 stay within 7 mV of the reltol 1e-4 waveform over the first 80 ns. The KLU solver saved about 15 % but stopped in a 1.3 us run at ss_cold on a timestep too small at 1.16 us, where the default sparse solver runs on, so the bench keeps the sparse solver.

Design failures
---------------

Op-amp and bias
~~~~~~~~~~~~~~~

The gain and offset figures below come from opamp_ac on the schematic of each earlier cut. The 172 MHz came from a scratch loop run that used the earlier loop deck, which was not committed.

- The PMOS input pair went into triode at ff_hot. The NMOS mirror was widened to 12/0.75 um and the pair's bulk tied to the tail.
- The gain fell to 43 dB at ff_hot with a plain second stage. An NMOS cascode in the second stage, biased from vbn, brought it to 52 dB.
- The cascode driver went into triode. A replica cascode bias in suipa_bias now sets its gate.
- The systematic offset of the first cut was several millivolts. The driver width was matched to the mirror's current density, leaving 2.6 mV at tt (2.77 mV after the later tail change).
- The second integrator's loop reached only 172 MHz at ss_cold. Cc was set to 0.3 pF with a 1.2 kohm nulling resistor and the tail raised to 200 uA.
- A DC loop closed by an inductor in the AC bench stopped with a timestep failure in transient. It was replaced by 1 Mohm and 1 F.

Loop benches
~~~~~~~~~~~~

- The loop benches had no operating point. Capacitive feedback leaves each virtual ground without a DC path, a DC solve cannot know the charge of the boost capacitors, and the strobed comparators came out metastable with y equal to yb, which made a false high-gain path from x2 through the DACs. The benches now hold each virtual ground through 1 Mohm, each boost capacitor at 0.92 vdd through 1 Mohm, and each strobed comparator at its decided levels through 10 kohm. None of these holds carries current at the intended state.
- With the fixed benches the second integrator reached only 194 MHz at ss_cold, because its feedback factor is about 0.37. The op-amp tail was raised from 200 to 250 uA, which gives 227 MHz.
- The higher tail current moved the systematic offset at ff_hot from -1.6 to -5.9 mV. The mirror load was widened from 12 to 15 um to keep its current density matched to the second stage.
- Reset is not the worst case for phase margin. The 1.6 pF feedback capacitor is about 200 ohm at the crossover against the 3.2 kohm reset switch, so the loop stays capacitive, and x1 at 0.3 V lowers the crossover.

Switches and integrators
~~~~~~~~~~~~~~~~~~~~~~~~

- Distortion was first measured as the plate voltage, which includes the held charge error of the right plate. sampler_hd now takes the charge transferred to the virtual ground.
- The dummies were driven one stage early, so they injected before their switch opened. They now take the next, later stage of the driver chain.
- The first step benches preset the plates through an ideal switch with a stand-in amplifier, and the operating point failed with floating plates. int1_step and int2_step now use the real integrators, op-amps, bias, DACs and comparators, start with every ph1 high and the tested integrator in reset, and lift the state to mid-scale with eight real packets before the measured one.
- A first version of the new step benches let later dumps happen at different levels in the two runs of opposite packets, so the level-dependent response of the op-amp left 1 to 2 % in the final value. No clock edge now follows the strobe of the measured packet.
- The second integrator leaves 0.26 (tt) and 0.62 (ss_cold) of a packet at the strobe, against 0.2 (int2_step). At ss_cold the left-plate drive comes on about 0.3 ns after the source edge, the 200 fF CI1 on the shared dac node bumps it by about 70 mV and slows the CI3 plates (about 0.45 ns), and x2 starts about 0.65 ns after the edge and then settles with about 0.66 ns. Giving int1 its own DACs brought 0.617 to 0.511, and closing the CI3 plates with the right plate brought 0.531. A faster second loop with less excess delay is needed, and the row stays open.
- At ss_cold the CI1 left plate of int1 settles with 0.35 to 0.4 ns, because the DAC switch (about 450 ohm) and the CI1 transmission gate (about 600 ohm) are in series on 200 fF, beyond the 0.15 ns budget. The int1 packet step misses its expectation there.
- sampler_hd read -67 dBc HD3 at ff_hot, which was integration error. HD3 at ff_hot reads -67, -77, -86 and -91 dBc at reltol 1e-4 to 1e-7, and the voltage held across CI1 shows -95 dBc or better. The bench runs at reltol 1e-7, and its figures are upper bounds.
- A negative settling time came from an edge taken too early. The time constant is measured from 4.9 ns.
- The bulk of the bootstrapped NMOS saw vin plus vdd against its gate. The switch and its lift device now sit in an isolated p-well whose body follows the input while on.
- The first-release step benches did not fit the 0.5 ns gap, and int2_step reached its operating point only through ngspice's transient fallback. int1_step and int2_step now share benches/step.inc: the phases of stimulus.inc, the whole modulator netlist and a power-on from zero with uic, both integrators in reset for two cycles, so no operating point is solved. Only the input that path 0 samples differs between runs, set by a pulse between the samples of paths 7 and 0. Comparator 0 decides on a bench overdrive and drives both DACs of path 0, and a ninth comparator strobed with it keeps eight inputs on x2.
- Reset does not hold x1 at vcmi. At ss_cold the 3.2 kohm reset switch against CF1 (about 5 ns) lets the packets of the lifting level build up about 0.2 V on CF1, so the first version of int1_step started the measured packet at 0.77 V and the worst sequence drove x1 past the 0.85 V swing. The lifting level is now 0.47 V, and x1 starts at 0.53 V.
- A departing path kept a charge that depended on the decision time. Without retiming, the settled int1 packet moved by 1.78 mV referred to vin between decisions at 1 mV and 100 mV at ss_cold (plain ngspice run of the int1_step deck with the ph2 port of path 0's int1 DAC at vdd), against 0.5 mV. The int1 DACs now move on an enable 0.70 ns after the ph2 source edge at ss_cold (1.2 ns after the strobe), which gives 0.405 mV (int1_step, ss_cold). The int2 DACs keep their ph2 port at vdd and follow the decision at once.
- The retimed DAC was slow on the 200 fF of CI1 behind the transmission gate. The reference switches were doubled to 16 um (PMOS) and 8 um (NMOS) with their drivers, which cut the time from the enable to within 8 mV of the level at ss_cold from about 1.26 ns to 1.05 ns (plain ngspice run of the DAC alone on 600 ohm and 200 fF).
- The first integrator leaves 0.350 of the toggle and 0.337 of the state packet at ss_cold in the worst sequence (int1_step), against 0.2, while it leaves 0.015 at tt. At ss_cold the op-amp slews: x1 moves at about 62 V/us with the virtual ground 50 mV off for about 0.6 ns, against 150 V/us in the plan, and the CI1 left plate needs about 1 ns to go from vin to the DAC level (plain ngspice run of the int1_step deck, vin 0.96 V). The fixed DAC instant then leaves the toggle about 1.0 ns before the next strobe. More op-amp current for slew is needed, and the row stays open.
- The second integrator leaves 0.259 of the toggle at 10 mV (0.283 at 1 mV) and 0.187 of the state packet at ss_cold (int2_step), against 0.2, and 0.069 at tt. The retimed DAC cell adds its gated latch to the int2 path as well, so dac2 comes within 8 mV of its level 1.51 ns after the strobe at ss_cold against 1.46 ns before, although its switches are twice as wide. Driving both switch gates from the latch output with skewed drivers saved about 50 ps on the rising edge but left the falling edge 20 ps make-before-break at ss_cold, so it was not kept. The row waits for the faster op-amp.

Comparator and bias start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The offset sigma is 2.84 mV over 30 mismatch samples at tt (comparator_offset), against a 2 mV target. A sensitivity run of each device put 1.76 mV on the input pair (9.8 um2) and about 1.2 mV on the length mismatch of the PMOS cross pair at L 0.13 um. Doubling the input pair to 56/0.35 um and lengthening the cross pairs reaches 1.94 mV with 0.99 ns at ss_cold, but doubles the comparator load on x2 to about 1.2 pF, beyond the second integrator's 1.0 pF budget. The resize waits for the second integrator, and the row stays open.
- The start-up test was blind: the core started itself during the ramp from 0 V, so a bench with the start-up device removed still passed. bias_startup now adds a case that starts from the zero-current state with the supply already up, where only the start-up branch can start the core. With the pull-down removed the row then fails at tt and ss_cold.
- At ff_hot the core leaves its zero-current state by leakage within 0.13 us, so no bench can show a dead start-up branch at that corner. The planted fault is caught at tt and ss_cold.
- Lengthening the PMOS cross pair from 4/0.13 um to 6/0.25 um, which leaves the load on x2 unchanged, brought the offset sigma from 2.84 mV to 2.55 mV (comparator_offset, tt, 30 samples) but the delay at ss_cold from 0.96 ns to 1.05 ns (comparator), past the 0.95 ns design target, and the second integrator already misses its toggle at ss_cold. It was not kept. A larger input pair adds load on x2, which the second integrator can't take until its op-amp is faster, so the row stays open.

Whole modulator
~~~~~~~~~~~~~~~

- The operating point of the whole modulator failed under mismatch samples (gmin and source stepping, then the transient operating point, stopped with a timestep too small), so the dc_transfer_mismatch runs produced nothing. The bench now powers on from zero with uic and holds rst for two cycles, so every state starts from reset.
- The first modulator_dc deck took about two hours of CPU, against 25 min in the plan. See CPU time above.
- The DC error at tt is 0.0137 FS at both inputs, an offset of about 5.5 mV referred to vin, and one of the two mismatch samples of signoff run reads 0.0215 FS. The right plates sit at vcmi in ph1 and at the virtual ground in ph2, so the op-amp's systematic offset of 2.8 mV enters in full. The remaining 2.7 mV is taken to be switch charge, which was not measured on its own. A lower systematic offset in the op-amp, or a right-plate level taken from the virtual ground, is needed before the random share fits, and the row stays open.
