Design notes
============

Every transistor is sized from the tables that the project generates on the kit's sg13_lv models. Each design failure met on the way is kept below with its cause and fix. Figures come from the schematic unless a note says otherwise, and each names the bench that made it. Where a figure names no commit, the commit of its run was not recorded, and the figure dates from the commit that added it to this file.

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

Cells
-----

Every block is a hand-written ngspice subcircuit under ``cells/``. suipa_loop holds both integrators, the sixteen DACs and the level decoupling, so the modulator, the loop benches and the step benches share one netlist.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
   * - suipa_bias
     - vbp vbn vdd vss
   * - suipa_opamp
     - inp inm out vbp vbn vdd vss
   * - suipa_bootswitch
     - in out ph vdd vss
   * - suipa_branch1
     - vin dac x2 vcm vcmi vg ph1 ph2 vdd vss
   * - suipa_branch2
     - x1 dac vcm vrefp vrefn vcmi vg ph1 ph2 vdd vss
   * - suipa_int1
     - vin x2 vcm vcmi rst dac0..7 ph1_0..7 ph2_0..7 x1 fb1 vbp vbn vdd vss
   * - suipa_int2
     - x1 vcm vrefp vrefn vcmi rst dac0..7 ph1_0..7 ph2_0..7 x2 fb2 vbp vbn vdd vss
   * - suipa_comparator
     - inp inm ph q qb vdd vss
   * - suipa_dac
     - q qb vrefp vrefn dac vdd vss
   * - suipa_loop
     - vin x1_in x2_in vcm vcmi vrefp vrefn rst1 rst2 y0 yb0 .. y7 yb7 ph1_0..7 ph2_0..7 x1 fb1 x2 fb2 vdd vss
   * - suipa_modulator
     - vin vcm vcmi vrefp vrefn rst ph1_0..7 ph2_0..7 y0..y7 vdd vss

The level above each integrator joins x1 to fb1 and x2 to fb2, and the loop benches break the loop there. The vin, x1 and CI2-to-vcm switches have a bootstrapped NMOS gate beside their PMOS (Switch choice).

CPU time of one run
-------------------

``tools/cpu_time.py CORNER`` runs the modulator_dc deck for reset plus 10 cycles (240 ns) on one core and scales its CPU time by 16.

.. list-table::
   :header-rows: 1

   * - deck
     - load
     - corner
     - CPU of reset plus 10 cycles
     - times 16
   * - first release
     - six to eight other runs
     - ss_cold
     - 154.5 s
     - 41.2 min
   * - first release
     - six to eight other runs
     - ff_hot
     - 179.5 s
     - 47.9 min
   * - first release, run again
     - two to three other runs
     - ss_cold
     - 185.1 s
     - 49.4 min
   * - 0.5 ns gaps, two DACs a path
     - two to three other runs
     - ss_cold
     - 189.5 s
     - 50.5 min
   * - 0.5 ns gaps, two DACs a path
     - two to three other runs
     - ff_hot
     - 198.1 s
     - 52.8 min

The first-release deck was run again beside the new one on the same machine, because the machine's speed had moved between the two releases. The new phases keep 16 edge instants a cycle, and the new deck costs 2 % more than the first release's, which is the eight added DACs. The commits of these runs were not recorded, and the figures were recorded with the README of each release. One whole modulator_dc run with the new phases took 40 min of wall time at tt (``signoff sim signoff/suipa.toml modulator_dc --corner tt --at u_dc=0.5``, two to five other runs on the machine, commit not recorded). This is over the 25 min budget and under the 50 min bound, with no device cut, and modulator_cpu_time stays on the pending list. The configuration sets patience = 2, so a run can take up to 100 min of wall time under the load of CI. In ``.ci/run`` from a clean clone of f9b6f87 the spec group of ``signoff run signoff/suipa.toml`` took 44 min and the whole of ``.ci/run`` 47 min, with one or two other runs on the machine. In the extracted cut (Extracted modulator), one int1_step run at tt took 13 min 39 s of wall time against 11 min 4 s from the schematics, and one int1_loop run 44 s against 28 s (``signoff sim signoff/suipa.toml BENCH --corner tt``, one or two other runs on the machine), so a modulator bench with the drawn cells extracted is about a quarter slower.

Short plain ngspice runs of the deck on the schematic at tt (20 to 80 ns, not part of the benches) set the step control. The first deck, with reltol 1e-4, a 50 ps step ceiling and an operating point, took about 2.3 s of CPU a nanosecond after a 51 s operating point, which is about two hours a run. The modulator bench now sets reltol 1e-3 and trtol 20, lets the step grow to 500 ps between edges, and starts from zero with uic, so no operating point is needed. Over the first 60 ns this takes 926 time points where reltol 1e-4 takes 3130, and x1 and x2 stay within 7 mV of the reltol 1e-4 waveform over the first 80 ns. The KLU solver saved about 15 % but stopped in a 1.3 us run at ss_cold on a timestep too small at 1.16 us, where the default sparse solver runs on, so the bench keeps the sparse solver.

The CI run of f02382b did not end within CI's 120 min, where that of 911b4ab, with the same benches in signoff/suipa.toml, had taken 87.6 min, and the clean-clone ``.ci/run`` of 14ebc0c took 178.2 min here. Two causes lay in the model bench. Of one model run at ss_cold (976 s, ``signoff sim signoff/suipa.toml model --corner tt,ss_cold --samples 2 -j 4`` at f02382b, with up to two other ngspice runs on the machine), 719 s went to the two packet decks and 64 s to the comparator delay decks and the sampler deck. These decks run on the corner's header without its mismatch sections, and both samples gave byte-equal logs and waves, yet the spec group simulated them for each of the two samples and again in model_match. The faults group plants its three faults side by side with the machine's cores divided among them, so pair_bulk_on_vdd runs its six model runs (supply_ripple at three corners and two samples) two at a time, in three rounds of a whole model run.

The model bench now simulates each such deck once in a signoff run. The first bench run that reaches it keeps its log and wave files in spec/nominal_decks, under a digest of the deck with its header and netlist written out (comment lines left out, since signoff names the bench in the netlist), and the other samples of the corner and model_match copy them and name the run they came from in NAME.copied_from. A deck that another run is simulating is left to the end, so two runs side by side split the decks between them. The nominal header drops the sample's name and seed, which no deck without a mismatch draw reads. The same command at 95bcb6f (model with schematic block figures) then printed all 93 figures of each of the four runs equal to the last digit, in 408 to 521 s a run against 703 to 976 s. A 50 ps step ceiling in the packet decks, the step benches' own, was tried in plain ngspice runs of the int1 packet deck of the tt sample 1 run above, edited by hand (schematic cells, not part of the benches): it cut the deck's first run from 49.7 to 27.6 s of analysis, but moved int1's state residue from 0.0174 to 0.0161 of the packet, so it is not taken without a new calibration; with a time point forced at each measured instant it still read 0.0161, so the step ceiling moves it, not the interpolation of the measure.

The clean-clone ``.ci/run`` of c478070, with the shared decks, took 6406 s here on 8 cores with no other run and exited 0 with every figure as before: signoff/int1.toml in about 7 min, the suipa spec items in 4186 s and its faults in 1752 s. In the spec items the eight modulator_dc runs held all eight cores for their first 35 to 40 min, and the step benches, whose rows came last, waited behind the model and model_match runs, so int1_step at ff_hot started about 16 min after the last modulator run ended and ran last, for about 10 min. In the faults group pair_bulk_on_vdd took three rounds of 9 to 11 min on its two cores while the others were idle after the first minute. The step benches' rows now come first among the rows of signoff/suipa.toml, and ``make signoff`` starts signoff/int1.toml once suipa's faults group has begun, so that it runs on the idle cores, and prints its report after suipa's. The clean-clone ``.ci/run`` of 2d20dec then took 5092 s here and exited 0 with the same figures: the suipa spec items in 3426 s, with the step benches started within 9 min of the modulator runs' end, and its faults in 1562 s, with signoff/int1.toml beside them.

Printed figures
---------------

These figures are printed without a row of their own. Unless noted, they come from the clean-clone ``.ci/run`` of f9b6f87 (schematic), the run that gives the README's results. alpha0 = exp(-pi f_loop / 400 MHz) is computed from ugf_mhz.

.. list-table::
   :header-rows: 1

   * - figure
     - target
     - tt
     - ss_cold
     - ff_hot
   * - int1_loop.ugf_mhz (MHz), pm_reset_deg (deg)
     - 205 MHz, 45 deg
     - 516, 66.9
     - 373, 68.7
     - 618, 69.7
   * - int2_loop.ugf_mhz (MHz), pm_reset_deg (deg)
     - 205 MHz, 45 deg
     - 300, 69.1
     - 226, 80.3
     - 365, 64.9
   * - alpha0 of int1 and int2
     - at most 0.2
     - 0.017, 0.095
     - 0.053, 0.169
     - 0.008, 0.057
   * - int1_step.residue at 1.25 ns (first release)
     - alpha0 of int1 within 0.03
     - -0.018
     - 0.322
     - -0.003
   * - sampler_hd.hd2_dbc, hd3_dbc (dBc, reltol 1e-7, first release)
     - -80
     - -81.9, -92.5
     - -90.7, -96.3
     - -82.5, -90.9
   * - sampler_hd.vin_tau_ns (ns), vin_tau_spread_ps (ps), first release
     - 0.15 ns, 30 ps
     - 0.065, 10
     - 0.095, 19
     - 0.062, 13
   * - comparator.dac_ns, dac within 8 mV of its level from the strobe (ns), first release
     -
     - 1.59
     - 2.34
     - 1.33
   * - bias_startup.startup_pct, start-up branch once started (%)
     - under 1
     - 0.23
     - 0.31
     - 0.16
   * - int1_charge, switch-charge share (mV)
     - 2
     - 1.49
     - 2.13
     - 0.69

The first-release figures were not run again on the present cells, because no row uses them, and the commits of their runs were not recorded. The int1_charge share comes from ``signoff sim signoff/suipa.toml int1_charge --corner tt,ss_cold,ff_hot`` at 911b4ab (Op-amp and bias). The op-amp's systematic offset (2.77 mV at tt) enters the DC error in full, because the right plates sit at vcmi in ph1 and at the virtual ground in ph2, and the int1_charge share still holds finite-gain terms. The departure at ss_cold (0.472 mV) is close to its limit, and it grows with the capacitance on vcm (Whole modulator).

Release runs
------------

``signoff run --release`` judges the release bars, where an open row fails as it stands. The second release closed with the clean-clone ``.ci/run`` of 18f6720 (42 min on 8 cores with no other run, exit 0, ``SIGNOFF OPEN`` on both configurations with every failure on the pending list), which printed the same figures for every row as the clean-clone run of f9b6f87.

The third release was run once with ``--release``, on a clean clone of 40bfcc7 with ../shared beside it, after ``make layout``. On signoff/suipa.toml it ran from 17:13 to 18:50 UTC (spec group 5041 s, faults group 3 of 3 planted faults caught in 743 s, with one other single-thread ngspice run on the machine), then on signoff/int1.toml in 1.5 min. The last lines were:

.. code-block:: text

   SIGNOFF FAIL suipa (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   SIGNOFF FAIL int1 (not signed off): 4 passed; failed: lvs, spec; not applicable: lef, rebuilt, goals

The spec group of suipa failed on sndr, published_umax, comparator_offset_sigma, opamp_offset and opamp_offset_sigma, and that of int1 on its two extracted rows, with its LVS. Every failure is a row of signoff/pending. The planted faults are bias_startup_open, pair_bulk_on_vdd (fails supply_ripple, a model row) and first_rank_on_strobe in suipa, and isolated_well_margin in int1. The run printed every figure of the locked rows as listed in the README. The locked limits have since marked published_umax out of reach with its three attempts (Model), so it stays printed as unmet.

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

The figures below are schematic. Offset, gain and PSRR come from ``signoff sim signoff/suipa.toml opamp_ac --corner C`` at tt, ss_cold and ff_hot, and with ``--corner ff_hot --at vdd=1.08`` for the crossing. The offset sigma comes from the same command with ``--corner tt --samples 30``, and the loop figures from int1_loop and int2_loop.

- The systematic offset of 2.77, 4.15, -1.58 and -0.36 mV (tt, ss_cold, ff_hot, ff_hot at 1.08 V) came from the gap between the first-stage output and the mirror, 48, 81, -18 and -5 mV, divided by a first-stage gain of only 11 to 20. The mirror at L 0.75 um and the driver at L 0.25 um shift their thresholds differently over the corners, so no driver width holds the gap at every corner.
- A cascoded mirror on vbn with the second-stage current still from vbp left 2.5 mV at every corner with a 80 um driver and 1.3, 1.8, -1.2 and -0.5 mV with a 120 um driver. At ff_hot the cascodes were within 0.1 V of triode and the first-stage gain fell to about 14.
- A replica of the mirror setting the second-stage current (a replica of the driver on the replica mirror voltage, copied into the output source by a PMOS diode) held the offset within 0.36 mV at every corner. Because the short driver's threshold moves more than the mirror's, its current then fell to about 0.3 of tt at ss_cold and rose to about 3 times at ff_hot. The first-stage gain collapsed at ff_hot (43 dB), and with a driver small enough for the loop the int1 phase margin stayed at 45 to 50 deg. The replica was dropped.
- A driver at the mirror's length and density would track by construction, but at L 0.75 um its gate capacitance (about 0.6 pF at 1 mA) puts the second pole near the int1 crossover, and a mirror short enough for the driver misses the random offset (1.39 mV with a 24/0.5 um mirror).
- The mirror is now four L 0.25 um devices in series on each side. It matches like one 40/1 um device, while its gate voltage follows the L 0.25 um driver over the corners once the driver runs at the matching density. With a 72 um driver, the offset is 0.28, 0.46, -0.43 and 0.03 mV. A stack of three devices, or a denser stack at a 450 uA tail, tracked worse (up to -4 mV at ff_hot).
- The offset at ff_hot moved by 0.64 mV between 1.08 V and 1.32 V, because the bias current rises 13 to 18 % with the supply there. Longer PMOS sources (L 0.75 um for the bias, the tail and xm7) reduced the move. The beta multiplier has no room for an NMOS cascode at ss_cold and 1.08 V, so its supply dependence stays.
- The gain at ff_hot and 1.08 V was 50.05 dB. The pair at L 0.35 um, the stacked mirror, a cascode at L 0.25 um with the bias replica at L 0.25 um, and PMOS source fingers twice as wide (drain margin of the tail and xm7) bring it to 51.9 dB, still 0.1 dB short of 52 dB.
- The random offset sigma was 1.44 mV over 30 samples (1.53 mV over 150 seeds). A pair of 80/0.35 um and the 40 um2 stacks give 1.13 mV over 30 samples.
- The larger mirror and pair lower the mirror pole and raise the node capacitances. With Cc 0.38 pF and 0.95 kohm the int1 phase margin is 60.6, 66.0 and 60.1 deg with three branches on (ugf 431, 342 and 503 MHz with four), against 62.2, 68.7 and 62.1 deg before. At ff_hot and 1.08 V the margin is 60.5 deg (451 MHz). The int2 loop reaches 259, 206 and 301 MHz (tt, ss_cold, ff_hot) with 78.0, 81.6 and 76.5 deg, below the 302, 227 and 368 MHz of the first release, since gm1 over Cc is lower. A larger tail (450 uA) lifted the margin by about 4 deg in a reduced loop deck, but broke the offset tracking at ff_hot. Neither the 65 deg aim nor the 270 to 290 MHz target of int2 is met, and the op-amp needs a faster mirror (smaller stack with more of the random offset in the pair) or a compensation that does not load the first stage, before extraction.
- The switch-charge share of the DC error is printed by int1_charge (``signoff sim signoff/suipa.toml int1_charge --corner C``, schematic, about 3 min a corner). int1 runs with every path clocked, vin and the dac nodes at vcm, x2 held at vcm and the second integrator in reset as load. It powers on from zero with uic, one cycle of vin at 0.9 V lifts x1 to mid-scale, and the drift of x1 over five cycles gives the error per packet referred to vin. The op-amp offset is v(vg) - v(vcmi) 1.95 ns after each rising edge in the same run. The share is 0.21 mV at tt (error 0.42 mV, offset 0.21 mV) and 1.35 mV at ss_cold (error 1.93 mV, offset 0.58 mV), within the 2 mV budget, but -4.00 mV at ff_hot (error -4.16 mV, offset -0.16 mV). The same deck at ff and 27 C gives 0.34 mV, and a reset switch of 0.15/0.5 um changes ff_hot only to -3.80 mV, so the ff_hot share is not charge injection of the switches. The same ff_hot deck with the first-release op-amp and bias reads an error of -0.91 mV, an offset of -1.59 mV and a share of +0.69 mV, so the -4 mV comes with the stacked-mirror op-amp (its input current at 125 C or its settling at ff_hot, with the vg samples spread over 2.4 mV), not with the switches. These figures were run with the stacked-mirror op-amp except where stated.
- With the first-release op-amp, which the cells now hold, int1_charge reads an error of 4.45 mV, an offset of 2.95 mV and a share of 1.49 mV at tt, and 6.19, 4.06 and 2.13 mV at ss_cold, so the share is over the 2 mV budget at ss_cold. The share differs between the two op-amps (0.21 against 1.49 mV at tt), so it holds the op-amp's finite gain and unsettled residue as well as switch charge, and the bench can't yet tell them apart.
- Because that op-amp adds about 3 mV to the DC error at ff_hot, lowers the int1 margin to 60.1 deg and slows int2, it is not kept, and the cells hold the first-release op-amp and bias. Its sizes were: tail 89.6/0.75 um (56 fingers), pair 80/0.35 um, each mirror side four 40/0.25 um devices in series, driver 72/0.25 um, cascode 96/0.25 um, xm7 281.6/0.75 um (176 fingers), 0.95 kohm and 0.38 pF, with the bias PMOS at 12.8/0.75 um (xmp1, xmp2) and 6.4/0.75 um (xmp3) and the replica cascode xmn3 at 4.8/0.25 um and xmn4 at 0.35/0.25 um. The opamp_offset and opamp_offset_sigma rows are therefore not met.

Loop benches
~~~~~~~~~~~~

- The loop benches had no operating point. Capacitive feedback leaves each virtual ground without a DC path, a DC solve cannot know the charge of the boost capacitors, and the strobed comparators came out metastable with y equal to yb, which made a false high-gain path from x2 through the DACs. The benches now hold each virtual ground through 1 Mohm, each boost capacitor at 0.92 vdd through 1 Mohm, and each strobed comparator at its decided levels through 10 kohm. None of these holds carries current at the intended state.
- With the fixed benches the second integrator reached only 194 MHz at ss_cold, because its feedback factor is about 0.37. The op-amp tail was raised from 200 to 250 uA, which gives 227 MHz.
- The higher tail current moved the systematic offset at ff_hot from -1.6 to -5.9 mV. The mirror load was widened from 12 to 15 um to keep its current density matched to the second stage.
- The loop benches carried their own copy of the modulator netlist without the wire loads between the blocks (20 fF on x1, 30 fF on x2, 5 and 3 fF on the DAC nodes). The loop filter and its DACs are now one cell, suipa_loop, which the modulator, the loop benches and the step benches all instantiate. With the loads in place int1_loop reads 515.9 MHz and 61.8 deg at tt against 520 MHz and 62.0 deg before, and int1_step and int2_step read 0.0237 and 0.0717 at tt as before (``signoff sim signoff/suipa.toml int1_loop int2_loop int1_step int2_step --corner tt``, schematic).
- Reset is not the worst case for phase margin. The 1.6 pF feedback capacitor is about 200 ohm at the crossover against the 3.2 kohm reset switch, so the loop stays capacitive, and x1 at 0.3 V lowers the crossover.

Switches and integrators
~~~~~~~~~~~~~~~~~~~~~~~~

- Distortion was first measured as the plate voltage, which includes the held charge error of the right plate. sampler_hd now takes the charge transferred to the virtual ground.
- The dummies were driven one stage early, so they injected before their switch opened. They now take the next, later stage of the driver chain.
- The first step benches preset the plates through an ideal switch with a stand-in amplifier, and the operating point failed with floating plates. int1_step and int2_step now use the real integrators, op-amps, bias, DACs and comparators, start with every ph1 high and the tested integrator in reset, and lift the state to mid-scale with eight real packets before the measured one.
- A first version of the new step benches let later dumps happen at different levels in the two runs of opposite packets, so the level-dependent response of the op-amp left 1 to 2 % in the final value. No clock edge now follows the strobe of the measured packet.
- The second integrator leaves 0.26 (tt) and 0.62 (ss_cold) of a packet at the strobe, against 0.2 (int2_step). At ss_cold the left-plate drive comes on about 0.3 ns after the source edge, the 200 fF CI1 on the shared dac node bumps it by about 70 mV and slows the CI3 plates (about 0.45 ns), and x2 starts about 0.65 ns after the edge and then settles with about 0.66 ns. Giving int1 its own DACs brought 0.617 to 0.511, and closing the CI3 plates with the right plate brought 0.531. The 0.5 ns gaps with the state packet ahead of the decision then met int2_settling at every corner (0.173 at ss_cold in the clean-clone run of f9b6f87).
- At ss_cold the CI1 left plate of int1 settles with 0.35 to 0.4 ns, because the DAC switch (about 450 ohm) and the CI1 transmission gate (about 600 ohm) are in series on 200 fF, beyond the 0.15 ns budget. The int1 packet step of the first release misses its expectation there, and int1_settling is met since the 0.5 ns gaps (0.167 at ss_cold) with the 0.15 design target still missed.
- sampler_hd read -67 dBc HD3 at ff_hot, which was integration error. HD3 at ff_hot reads -67, -77, -86 and -91 dBc at reltol 1e-4 to 1e-7, and the voltage held across CI1 shows -95 dBc or better. The bench runs at reltol 1e-7, and its figures are upper bounds.
- A negative settling time came from an edge taken too early. The time constant is measured from 4.9 ns.
- The bulk of the bootstrapped NMOS saw vin plus vdd against its gate. The switch and its lift device now sit in an isolated p-well whose body follows the input while on.
- The first-release step benches did not fit the 0.5 ns gap, and int2_step reached its operating point only through ngspice's transient fallback. int1_step and int2_step now share benches/step.inc: the phases of stimulus.inc, the whole modulator netlist and a power-on from zero with uic, both integrators in reset for two cycles, so no operating point is solved. Only the input that path 0 samples differs between runs, set by a pulse between the samples of paths 7 and 0. Comparator 0 decides on a bench overdrive and drives both DACs of path 0, and a ninth comparator strobed with it keeps eight inputs on x2.
- Reset does not hold x1 at vcmi. At ss_cold the 3.2 kohm reset switch against CF1 (about 5 ns) lets the packets of the lifting level build up about 0.2 V on CF1, so the first version of int1_step started the measured packet at 0.77 V and the worst sequence drove x1 past the 0.85 V swing. The lifting level is now 0.47 V, and x1 starts at 0.53 V.
- A departing path kept a charge that depended on the decision time. Without retiming, the settled int1 packet moved by 1.78 mV referred to vin between decisions at 1 mV and 100 mV at ss_cold (plain ngspice run of the int1_step deck with the ph2 port of path 0's int1 DAC at vdd), against 0.5 mV. A DAC that moved on an enable 0.70 ns after the ph2 source edge at ss_cold (1.2 ns after the strobe) gave 0.405 mV (int1_step, ss_cold), but it is not kept (see below).
- The retimed DAC was slow on the 200 fF of CI1 behind the transmission gate. The reference switches were doubled to 16 um (PMOS) and 8 um (NMOS) with their drivers, which cut the time from the enable to within 8 mV of the level at ss_cold from about 1.26 ns to 1.05 ns (plain ngspice run of the DAC alone on 600 ohm and 200 fF).
- With the retimed DAC the first integrator left 0.350 of the toggle and 0.337 of the state packet at ss_cold in the worst sequence (int1_step), against 0.2, while it leaves 0.015 at tt. At ss_cold the op-amp slews: x1 moves at about 62 V/us with the virtual ground 50 mV off for about 0.6 ns, against 150 V/us in the plan, and the CI1 left plate needs about 1 ns to go from vin to the DAC level (plain ngspice run of the int1_step deck, vin 0.96 V). The fixed DAC instant then leaves the toggle about 1.0 ns before the next strobe. The retimed DAC was dropped (below), and with the DAC that follows the decision the row is met.
- With the retimed DAC cell in both integrators, the second integrator left 0.259 of the toggle at 10 mV (0.283 at 1 mV) and 0.187 of the state packet at ss_cold (int2_step), against 0.2, and 0.069 at tt. The retimed DAC cell adds its gated latch to the int2 path as well, so dac2 comes within 8 mV of its level 1.51 ns after the strobe at ss_cold against 1.46 ns before, although its switches are twice as wide. Driving both switch gates from the latch output with skewed drivers saved about 50 ps on the rising edge but left the falling edge 20 ps make-before-break at ss_cold, so it was not kept. With the first-release DAC the row is met (below).
- The retimed DAC grew from 8 to 32 devices, and sixteen of them added 384 devices to every modulator run. The second integrator's DACs, whose enable was tied high, went back to the first-release cell, which saved 192 devices. The first signoff run with the retimed DAC in the first integrator then stopped in a modulator_dc mismatch sample at tt with a timestep too small at 595.6 ns on node vrefp, about 0.6 ns after ph2_2 rose, which is when path 2's enable comes at tt. The likely cause, not yet simulated on its own, is a decision that lands after the enable: the comparator's NAND latch holds q and qb both high for a moment, both gating NANDs pull low, and the gated latch is set and reset at once while the doubled reference switches both conduct. Both integrators therefore keep the first-release suipa_dac (8/0.13 um PMOS, 4/0.13 um NMOS, no retiming), and int1_departure had to be met without retiming, which it is (below and Whole modulator). A retimed DAC needs a gate that takes only a complete decision, and it must run in the whole modulator under mismatch before it is kept.
- With the first-release DAC in both integrators, signoff run in .ci/run from a clean clone of e025c22 (schematic) gives residues of 0.024, 0.167 and 0.014 for int1 and 0.072, 0.173 and 0.041 for int2 (tt, ss_cold, ff_hot), and a departure of 0.010, 0.430 and 0.004 mV, so int1_settling, int2_settling and int1_departure are met at every corner. The DAC that follows the decision at once starts the toggle early enough at ss_cold, and the 0.15 design target is missed only at ss_cold.

Comparator and bias start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The offset sigma is 2.84 mV over 30 mismatch samples at tt (comparator_offset), against a 2 mV target. A sensitivity run of each device put 1.76 mV on the input pair (9.8 um2) and about 1.2 mV on the length mismatch of the PMOS cross pair at L 0.13 um. Doubling the input pair to 56/0.35 um and lengthening the cross pairs reaches 1.94 mV with 0.99 ns at ss_cold, but doubles the comparator load on x2 to about 1.2 pF, beyond the second integrator's 1.0 pF budget. The resize waits for the second integrator, and the row stays open.
- The start-up test was blind: the core started itself during the ramp from 0 V, so a bench with the start-up device removed still passed. bias_startup now adds a case that starts from the zero-current state with the supply already up, where only the start-up branch can start the core. With the pull-down removed the row then fails at tt and ss_cold.
- At ff_hot the core leaves its zero-current state by leakage within 0.13 us, so no bench can show a dead start-up branch at that corner. The planted fault is caught at tt and ss_cold.
- Lengthening the PMOS cross pair from 4/0.13 um to 6/0.25 um, which leaves the load on x2 unchanged, brought the offset sigma from 2.84 mV to 2.55 mV (comparator_offset, tt, 30 samples) but the delay at ss_cold from 0.96 ns to 1.05 ns (comparator), past the 0.95 ns design target, and the second integrator already misses its toggle at ss_cold. It was not kept. A larger input pair adds load on x2, which the second integrator can't take until its op-amp is faster, so the row stays open.
- A third attempt first looked for the cause (schematic, tt). Each pair's share comes from linear sensitivity runs of the comparator_offset deck in plain ngspice with no other mismatch: one device of the pair at a time had its threshold shifted by a 2 mV gate source, its width raised by 1 % and its length by 5 nm, and the shifts were weighted with the kit's mismatch section (threshold 3.9 and 2.2 mV um, mobility 0.5 and 0.33 % um for NMOS and PMOS, and 4 nm of width and 2 nm of length per device, which do not shrink with area). The input pair has 1.77 mV, almost all of it threshold. The PMOS cross pair has 1.52 mV, 1.14 mV of it from length, because at 0.13 um the threshold rolls off steeply with length. The NMOS cross pair has 0.91 mV (0.43 mV from length), the output inverters 0.35 mV and the precharge devices 0.2 mV. Together that is 2.54 mV, and the 2.84 mV of the 30 fixed samples lies within the spread of 30 samples. Runs of 30 samples with the kit's mismatch on one group only (mm_ok=0 on every other device) gave 1.46, 1.42, 0.81, 0.25 and 0.11 mV for the same groups, and below 0.01 mV for the output buffers, the NAND latch, the tail, the strobe buffer and the DACs. So about 1.0 mV lies outside the input pair and the PMOS cross pair.
- The load on x2 is measured by the comparator_load bench (``signoff sim signoff/suipa.toml comparator_load --corner ss_cold``). Eight comparators with their DACs sit on an ideal x2 source that steps by 20 mV at the ph2_0 edge, and load_ff is the charge drawn in the 2 ns up to the next strobe, less that of the same run without the step, over the step. The first cell gives 556 fF at ss_cold. With a 36/0.35 um pair it is 716 fF, with 48/0.35 um 959 fF and with 40/0.5 um 1099 fF, about 57 fF per um2 of input gate whatever the length. A longer pair of the same area thus saves only its overlap, and the input pair's share is tied to its load at about 1.76 mV times (556 fF / C)^0.5. Only the other shares can be cut without load.
- Every candidate lengthens the PMOS cross pair against its length mismatch. Those with a larger input pair also widen the NMOS cross pair and the tail, which wins back part of the delay of the larger pair (with the 36/0.35 um pair, a tail of 4/0.13 um gave 1.054 ns and one of 6/0.13 um 1.007 ns). A wider NAND pull-down (3 um) made both edges slower and was dropped.

  .. list-table::
     :header-rows: 1

     * - input pair, NMOS cross, PMOS cross, tail (um)
       - offset sigma, tt (mV)
       - delay, late step, ss_cold (ns)
       - load on x2, ss_cold (fF)
       - int2_step residue, ss_cold
     * - 28/0.35, 6/0.5, 4/0.13, 4/0.13 (first cell)
       - 2.84
       - 0.958, 0.958
       - 556
       - 0.173
     * - 28/0.35, 6/0.5, 5/0.2, 4/0.13
       - 2.56
       - 1.005, 1.005
       - 556
       -
     * - 48/0.35, 12/0.5, 5/0.2, 7/0.13
       - 2.16
       - 0.998, 0.997
       - 959
       - 0.166
     * - 56/0.35, 12/0.5, 6/0.25, 8/0.13
       - 2.02
       - 1.016, 1.015
       - 1125
       - 0.182
     * - 64/0.35, 16/0.5, 6/0.25, 8/0.13
       - 1.86
       - 1.036, 1.034
       - 1295
       - 0.204
     * - 60/0.35, 12/0.5, 6/0.25, 8/0.13 (not kept)
       - 1.96
       - 1.017, 1.016
       - 1208
       - 0.192

  The figures come from ``signoff sim signoff/suipa.toml comparator_offset --corner tt --samples 30``, ``comparator --corner ss_cold``, ``comparator_load --corner ss_cold`` and ``int2_step --corner ss_cold`` on copies of the project with the cell changed (schematic). The first cell's delay is from the crossings run and its residue from the signoff run of e025c22. The residue is the toggle's at 10 mV in every case, and at 1 mV the toggle leaves 0.201 with the 56/0.35 um pair and 0.232 with the 64/0.35 um pair. With the 64/0.35 um pair the second integrator's loop keeps 67.9 deg at tt and 70.6 deg at ff_hot (int2_loop), against 82.1 and 80.7 deg. Beyond 959 fF the residue rose by about 0.01 to 0.013 per 100 fF of load, each candidate also deciding a little later. The 30 fixed samples read 13 to 15 % above the sum of the linear shares wherever both were run (2.84 against 2.54 mV for the first cell, 2.16 against 1.92 mV for the 48/0.35 um pair).
- The 60/0.35 um pair with the 56/0.35 um candidate's cross pairs and tail met both comparator rows on the schematic (1.96 mV at tt, 1.017 ns at ss_cold, int2 residue 0.192 with the schematic op-amp and switch), but it was not kept. With the drawn first integrator, op-amp and switch simulated from extraction, it cut int1's loop margin with three branches on from 63.3 to 53.5 deg at tt (``signoff sim signoff/suipa.toml int1_loop --corner tt``, extracted, and the same deck with the earlier comparator), against the locked 60 deg, and the extracted second integrator already misses its settling row at ss_cold. The cell keeps the 28/0.35 um pair, and comparator_offset_sigma stays open after three recorded attempts with a best of 1.96 mV.

Whole modulator
~~~~~~~~~~~~~~~

- The operating point of the whole modulator failed under mismatch samples (gmin and source stepping, then the transient operating point, stopped with a timestep too small), so the dc_transfer_mismatch runs produced nothing. The bench now powers on from zero with uic and holds rst for two cycles, so every state starts from reset.
- The first modulator_dc deck took about two hours of CPU, against 25 min in the plan. See CPU time above.
- With the first-release timing the DC error at tt was 0.0137 FS at both inputs, an offset of about 5.5 mV referred to vin, and one of the two mismatch samples of signoff run read 0.0215 FS. The right plates sit at vcmi in ph1 and at the virtual ground in ph2, so the op-amp's systematic offset of 2.8 mV enters in full, and the remaining 2.7 mV was taken to be switch charge. With the 0.5 ns gaps the clean-clone run of f9b6f87 reads 0.0078 and 0.0098 FS at tt, at most 0.0137 FS at any corner (ss_cold, u_dc = -0.5) and 0.0156 and 0.0000 FS in the two mismatch samples (schematic), so dc_transfer_typical, dc_transfer and dc_transfer_mismatch are met. The systematic offset still enters in full, and opamp_offset stays listed (Op-amp and bias). int1_charge now measures the switch-charge share on its own (Printed figures).

- The ss_cold run at u_dc = +0.5 stopped at 3180.86 ns with a timestep too small on node vcm (signoff run, clean clone of e025c22). The same deck run again in plain ngspice with the levels and comparator nodes saved stopped at the same instant, 0.86 ns after ph2_4 rose, while path 4's CI2 plate sat on vcm through its bootstrapped switch and path 0 had just begun to sample. The levels had no capacitance of their own beyond the switch and gate loads, so each packet and each strobe moved them through the bench's source impedance (vcm by 8 mV and vcmi by 5 mV at comparator 4's strobe, vrefn by 4 mV when path 4 dumped). With 2 pF of MIM on each of vcm, vcmi, vrefp and vrefn the same deck ran to the end and read 0.0078 FS (schematic). The decoupling now sits in suipa_loop, and with it ``signoff sim signoff/suipa.toml modulator_dc --corner ss_cold`` reads 0.0078 FS at +0.5 and 0.0117 FS at -0.5 (schematic).

- The decoupling cost the first integrator's step bench. In the clean-clone run of 2e83ccf (schematic), int1_step reads 0.036, 0.205 and 0.019 (tt, ss_cold, ff_hot) against 0.024, 0.167 and 0.014 before, and its departure figure reads 802.9 mV at tt, 1.46 mV at ss_cold and 797.5 mV at ff_hot. The large figures mean that comparator 0, which decides on the bench's input against vcm, no longer decides 1 at 1 mV of overdrive (toggle_residue_1mv -0.81 at tt). The likely cause is the comparator's kick at the strobe (32.7 fC, comparator bench), which 2 pF on vcm now holds for about 0.1 ns while the bench input behind 50 ohm recovers at once, so the decision sees a dynamic offset of several millivolts. In the modulator the same kick lands on x2, which the op-amp drives, and on the decoupled vcm. This was not simulated on its own, and int1_settling and int1_departure were listed until the decoupling below met them again in f9b6f87. int2_step still reads 0.077, 0.181 and 0.046. Decoupling that keeps the ss_cold run alive without slowing vcm's recovery (a smaller capacitor, or one on vcmi, vrefp and vrefn alone) is the next step.

- Plain ngspice runs of the int1_step deck at ss_cold with more nodes saved (schematic) split the cost between the levels. The state packet left 0.205 with 2 pF on every level, 0.196 without it on vcm, 0.174 without it on vcmi and 0.167 with none. The input pulse that sets path 0's sample also reaches the three paths that sample next, and their right-plate current pulls vcmi by about 35 mV at 50.4 ns. A capacitor on vcmi keeps part of that on the op-amp input while the packet settles. Comparator 0 failed at 1 mV because its kick stayed on the decoupled vcm while its bench input, behind 50 ohm alone, recovered at once. With 2 pF on that input as well, it decided at 1 mV again.
- In the same kind of runs (schematic), the departure then grew with the capacitance on vcm, and read 0.43, 0.47, 0.56 and 0.66 mV at ss_cold with none, 0.25 pF, 0.5 pF and 2 pF (the last with 2 pF on both comparator inputs). The two decisions come 0.18 ns apart, and at 52 ns, when path 5 leaves the virtual ground, x1 still differs between the two runs by 0.5 to 0.8 mV. Path 5 keeps a charge that depends on it, which leaves 60 to 80 uV in the settled x1. vcm carries the CI2 packets of the second integrator and the comparator kicks, and the int1 bench takes it as the CG1 level, so a larger capacitor holds each of them longer. The capacitance on vrefp and vrefn made no difference to either figure.
- vcm therefore keeps 0.25 pF (12 ps on 50 ohm), vcmi has none, vrefp and vrefn keep 2 pF, and comparator 0 of the step benches stays on its 50 ohm source. ``signoff sim signoff/suipa.toml int1_step int2_step --corner ss_cold`` (schematic) then reads 0.167 with a departure of 0.472 mV for int1 and 0.173 for int2, and modulator_dc at ss_cold and ff_hot ran to the end. The clean-clone run of f9b6f87 printed the same step figures, and int1_settling and int1_departure left the pending list with it.
- Raising every bias current by about 1.3 times (the beta-multiplier resistor at 8.8 um instead of 10 um) cut the departure to 0.458 mV and lifted int2's loop to 265 MHz at ss_cold. It was not kept, because the op-amp gain at ff_hot fell to 49.59 dB and the int1 margin at tt to 60.8 deg (``signoff sim signoff/suipa.toml opamp_ac int1_loop int2_loop --corner tt,ss_cold,ff_hot``, schematic).

Crossings
---------

``make crossings`` runs each block's shortest bench through ``tools/crossings.py``, which calls ``signoff sim crossings/suipa.toml BENCH --corner CORNER`` at ss_cold and at three corners of its own: ff at 125 C and 1.08 V (ff_hot_low), ss at -40 C and 1.08 V with bcs passives (ss_cold_bcs), and ff at 125 C and 1.32 V with wcs passives (ff_hot_wcs). The configuration lies outside signoff/, so CI does not run it. The table below was written by that run on the schematic cells of this release (commit of the run not recorded, table committed in a22f199). At ss_cold and ss_cold_bcs the op-amp's systematic offset (4.15 and 4.25 mV) misses the opamp_offset row, and ``signoff sim`` then exits with 1. The first version of the tool took any non-zero exit for a run that had failed and dropped its figures, so opamp_ac printed none at those two crossings. The tool now keeps the figures of a run that exited with 0 or reported a missed row, and reports a crossing as not run when it printed no figure, left a row not measured or exited non-zero without a missed row (tests/test_crossings.py). The opamp_ac rows were written again by ``python3 tools/crossings.py opamp_ac`` on the same cells (committed in e62b82f). At ff_hot_low the op-amp gain is 50.05 dB, which meets the row but not the 2 dB margin, and the crossings stay on the pending list.

.. include:: crossings.rst

Layout
------

The first integrator is drawn by ``layout/suipa_int1.py`` with gdstk, and ``make layout`` writes ``build/gds/suipa_int1.gds`` with its parts (suipa_opamp, suipa_branch1, suipa_bootswitch and the capacitor array suipa_ci_array) beside it. Every transistor, tap, MIM capacitor, resistor and isolated well comes from the kit's PCells, each made alone by KLayout in batch mode (``layout/pcell.py``) and kept under ``build/layout/pcells``. Device sizes are set once, in the table at the top of the script, and must follow the schematic cells. A device that the schematic writes with many fingers may be drawn as several copies in parallel, which LVS merges. ``doc/suipa_int1.png`` is made by ``make layout-png``.

Each cell is one row of devices, diffusion up, over horizontal Metal3 tracks, one track a net. Sources, drains and taps drop to their tracks in Metal2 and gates in Metal4, so no two drops share a layer at one place. Each well group ends in a tie, and a further tie is placed before any device that would lie more than 18 um from the last one. The integrator stacks the eight branch cells above the reset switch and the op-amp, with the capacitor array to their right. Shared nets run in Metal4 lanes left of the stack, and the plates of CI1 run in lanes between the stack and the array.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - devices
   * - suipa_int1
     - 289 x 260 (75,272 um2)
     - 372
   * - suipa_branch1 (with its own CI1)
     - 3,736 um2
     - 45
   * - suipa_bootswitch
     - 57 x 24
     - 17
   * - suipa_opamp
     - 255 x 39, one row
     - 10
   * - suipa_ci_array
     - 147 x 71
     - 32 and 28 dummies

Capacitor array
~~~~~~~~~~~~~~~

CI1 and CF1 are built from one unit of 8.13 by 8.13 um (about 100 fF). Each CI1 takes two units and CF1 sixteen, in a core of eight columns and four rows inside a ring of dummies whose plates are tied to vss. The two units of a path mirror each other through the centre of the array, one in the bottom and one in the top core row, and CF1 fills the two middle rows the same way, so every path and CF1 share one centroid. Every column has the same lane for the same role, and the tracks and lanes of the right plates are kept apart from those of the left plates. CG1 stays in each branch cell beside its switches.

The wiring that extraction adds between the two plates of a path is 3.79 to 3.85 fF, a spread of 0.062 fF or 0.031 % of CI1, against the 0.05 % that the first path-mismatch line of the SNDR budget asked for. The kit's own random mismatch of cap_cmim (1 % over the root of the area in um2) gives 0.087 % for a 132 um2 CI1 however it is split, so the array removes gradients only, and the budget now carries the random term (design review, DR41). This is from ``signoff extract layout/trial/cells.toml suipa_int1`` (extracted, Magic). The drawn CF1 has 0.55 % less MIM area than the schematic's single 1.6 pF device, which LVS accepts within its 1 %, and the added perimeter keeps the capacitance within about 0.3 %.

Isolated p-well
~~~~~~~~~~~~~~~

The bootstrapped NMOS (2.5/0.13 um) was drawn alone in the kit's isolbox, an isolated p-well over nBuLay inside a contacted NWell ring tied to vdd, with its body on a ptap1 inside the well and the substrate tapped to vss outside. The isolbox's diode mark (99/31) is left out, because the kit's LVS deck would take it for an isolbox device that the schematic does not hold. With the mark gone the cell is extracted by Magic, which takes nBuLay as DNWELL and gives the p-well above it a net of its own. The switch cell has three such wells, on body, bottom and middle.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - KLayout DRC, kit deck
     - no violation
   * - LVS (Magic and netgen)
     - 1 device and 6 ports match, body on its own net
   * - same layout without nBuLay
     - fails with the ports body and vss shorted

The commands were ``signoff run layout/trial/pwell.toml --only drc,lvs`` and ``signoff extract layout/trial/pwell.toml`` on ``build/gds/suipa_pwell_test.gds``. The body therefore stays a separate net and the schematic cell needs no change. Note that Magic extracts no junction between the p-well and nBuLay or between nBuLay and the substrate, so the extracted netlist carries the well only as wiring capacitance (0.30 fF from body to vdd in the trial cell) and leaves out the junction capacitance of the well.

Checks
~~~~~~

``make layout-trial`` runs the kit's DRC and LVS on every drawn cell against the schematic cells less their estimated wire loads (``layout/trial/cells.toml``). Every cell is free of DRC violations and matches. LVS refuses the schematic cells as they are, with "the schematic holds ideal elements, which can't be drawn", because it takes each cparasitic instance for an ideal element, while the extraction for simulation goes ahead. ``signoff/int1.toml`` therefore fails its LVS until the wire loads leave the drawn cells.

The loop of the extracted first integrator inside the modulator (int1_ac, the int1_loop deck with int1 extracted and the other blocks from their schematics) gives the figures below in ``signoff run signoff/int1.toml`` of the clean-clone ``.ci/run`` of f9b6f87, against int1_loop on the schematic in the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - ugf_mhz, four branches
     - pm_deg, three branches
     - schematic
   * - tt
     - 378.3
     - 57.9
     - 516, 61.7
   * - ss_cold
     - 288.4
     - 63.0
     - 373, 68.4
   * - ff_hot
     - 466.7
     - 57.5
     - 618, 61.1

The crossover falls because the drawn virtual ground carries about 355 fF of wiring and each right plate 70 to 110 fF. The phase margin misses 60 deg at tt and ff_hot, and the row stays open.

- The first trial of the isolated well failed the kit's rule nmosi.b, which asks 1.24 um of nBuLay around any active area in an isolated p-well. The isolbox's nBuLay reaches only 0.65 um past the inner edge of its ring, so every device and tap inside keeps 0.65 um from the ring. The planted layout fault undoes this.
- The PCell transistor has its gate poly only as wide as the channel. A contact on it failed Cnt.g and a 0.26 um square of Metal1 failed M1.d, so the gate bar is 0.3 um of poly and its Metal1 is 0.36 um long.
- Magic read the kit PCells' substrate pin shapes (40/0) as taps, which shorted every PMOS drain to its well. The script drops that layer from every PCell. It also drops the nBuLay under an ntap1, which left a sliver beside the nBuLay that the kit's deck derives from a wide NWell (NBL.a).
- The ties in the middle of a PMOS group lay under a pSD drawn over the whole group, so they became p+ and LU.a failed. pSD is now drawn between two ties only.
- The first array routed the right and left plates in neighbouring tracks and lanes, and the extracted wiring between the plates of a path ranged from 11.0 to 12.2 fF. Separate groups of tracks and lanes brought it within 0.02 fF in the array. At the level above, the lanes of the two plates ran closer than Magic's 8 um coupling halo and the branch wires of the two plates lay side by side for lengths that grew with the path number, which gave a spread of 0.15 fF. The two lane groups are now 9 um apart, and every left-plate wire runs on to the last left lane.
- The first drawn op-amp gave 52.2 deg at tt. Removing the wiring capacitance of the op-amp's inner nodes from the extracted netlist brought 60.3 deg, and that of the mirror and tail nodes alone 57.2 deg. The inner nodes now take the first tracks, so that source and drain drops run side by side only briefly, supplies sit between the inner tracks, the input pair is drawn as two-finger units with shared drains, and the output is labelled where its track starts instead of running to the edge. This gave 58.1 deg.

Extracted modulator
~~~~~~~~~~~~~~~~~~~

A second cut simulated every modulator bench with the drawn cells from their extraction. The estimated wire loads left suipa_int1, suipa_branch1, suipa_bootswitch and suipa_opamp, suipa_int1 became a listed cell of ``signoff/suipa.toml`` with its layout, and the op-amp and the bootstrapped switch took their own layouts where the second integrator and opamp_ac use them. ``signoff run signoff/int1.toml`` then found no DRC violation and matched suipa_int1, suipa_opamp and suipa_bootswitch in LVS. signoff gives a bench the flat extracted netlist of a listed drawn cell and renames its inner nets only for an instance at the top of the deck, so the loop decks place both integrators there.

- With the wire loads gone and the second integrator's op-amp extracted too, int1's loop margin fell to 56.7, 61.7 and 56.3 deg (tt, ss_cold, ff_hot). A longer or shorter nulling resistor alone did not reach 60 deg (53.5 deg at 1.6 kohm, 55.4 deg at 0.93 kohm, tt). Removing the extracted wiring of the first-stage output, the mirror or the tail one at a time gave 59.2, 58.3 and 57.6 deg. Cc of 0.36 pF with 1.33 kohm gave 382.6, 277.0 and 457.6 MHz with 63.0, 69.2 and 61.9 deg (``signoff sim signoff/suipa.toml int1_loop --corner CORNER``, extracted), and cut the second integrator's loop at ss_cold from 205.9 to 189.2 MHz. The op-amp gain was unchanged.
- Both integrators then missed their settling at ss_cold. int1_step read 0.440 and int2_step 0.615, against 0.167 and 0.173 from the schematic (``signoff sim signoff/suipa.toml int1_step --corner ss_cold`` and int2_step, extracted). With only int1 extracted int2_step read 0.213, and with only the op-amp and switch extracted 0.578, so most of the loss comes from the drawn bootstrapped switch. Its gate node carries 13 fF of wiring (4.4 fF of it to phb, which swings the other way) against the 1 fF estimate and its control node 18 fF, so the 80 fF boost capacitor lifts the gate less. In plain ngspice runs of the extracted int2_step netlist at ss_cold, a boost capacitor of about 137 fF gave 0.460, and with wider gate-lift devices 0.375.
- In the signoff run of ``.ci/run`` on this cut, modulator_dc at ff_hot with u_dc = +0.5 stopped at 719.8 ns and the second tt mismatch sample at 587.3 ns, both with a timestep too small on node vcm. The schematic cells with their loads and the level decoupling had run at ss_cold and ff_hot to the end. Magic extracts no junction between an isolated p-well and its nBuLay, so the body and bottom nodes of the drawn switch, whose inputs sit on vcm in every CI2 path, keep only their wiring capacitance. This is the likely cause, and it was not simulated on its own.

The modulator benches stay on the schematic cells with their estimated loads, and the drawn integrator keeps its first compensation, until the first integrator's extracted settling is understood. ``signoff/int1.toml`` still fails its LVS on the wire loads of the schematic cells.

Bootstrapped switch, second drawing
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The switch was sized again for its drawn wiring and redrawn, and then not kept. The boost capacitor is 218 fF (12 by 12 um) for 87 % of vdd across about 31 fF of drawn gate and top load, the bottom-plate and gate-lift devices are wider, and the lift devices sit in the wells of their partners so that the control net stays short. The gate net now carries 14.2 fF of wiring with none of it beside phb, and 8.5 fF of it goes to the bottom, body and top nets, which rise with the gate. The control net carries 6.8 fF against 18 fF before. The cell passed the kit's DRC and matched in LVS (``make layout-trial``).

A plain ngspice bench of one switch driven as in the branch (a 200 fF plate stepped 0.3 V onto vin = 0.6 V, ss_cold) gave these figures. The error is taken 1.0 ns after the phase edge.

.. list-table::
   :header-rows: 1

   * - switch
     - gate over vin at 3 ns (V)
     - error at 1.0 ns (V)
     - to 1 % (ns)
     - turn-off (ns)
   * - first drawing, schematic
     - 0.935
     - 0.0041
     - 1.03
     - 0.40
   * - first drawing, extracted
     - 0.771
     - 0.196
     - 2.70
     - 0.62
   * - second drawing, schematic
     - 0.982
     - 0.0005
     - 1.08
     - 0.41
   * - second drawing, extracted
     - 0.934
     - 0.0086
     - 1.11
     - 0.54

Without the wider xm11, xm14 and xm15 the turn-off took 0.94 ns, because the pull-down fought the capacitor. A 10 by 10 um capacitor left 0.0195 V at 1.0 ns.

A trial configuration listed suipa_int1 with its layout, as the extracted cut above did, and ran ``signoff sim CONFIG int1_step --corner ss_cold`` and int2_step on Magic's extraction. The first-drawing rows come from the same configuration on the first drawing. At ss_cold they read:

.. list-table::
   :header-rows: 1

   * - cells from extraction
     - int1_step
     - int2_step
   * - int1 only, second drawing
     - 0.499
     - 0.215
   * - int1, op-amp and switch, first drawing
     - 0.427
     - 0.612
   * - int1, op-amp and switch, second drawing
     - 0.530
     - 0.235
   * - as above, with isolbox junctions on the wells
     - 0.552
     - 0.234

The second drawing cures the second integrator's state packet (0.205 against 0.612), and its worst figure is now the toggle. The first integrator still misses by far, and the switch is not its main cause: putting the first drawing back on the x1 inputs alone changed int1_step only from 0.530 to 0.507. The cause is not yet found. The other vin switches that open with the dump may kick vcmi through their right plates, which the slower first drawing did not do. This was not simulated.

The kit models the junction of an isolated well as the isolbox device, but Magic cannot extract it, and signoff's schematic reader does not take it. For the trial, a script added the kit's isolbox on every drawn well to Magic's netlists, with sizes from the drawn wells, and a second configuration named those netlists as extracted. The trial configurations and that script went with the second drawing and are not in the repository. The junctions raise the input charge of one switch from about 28 to 75 fC/V and add 0.01 to 0.02 to the residues. Merging the bottom well into the body well, which both sit at vss when off and at vin when on, would save about 30 fF and was not tried. modulator_dc has not been run with the drawn cells.

With the schematic cell's wire estimates taken from this extraction (5 fF on the gate, top and body, 7 fF on bottom, 6 fF on middle, 3 fF on control and 8 fF on phb, counting only the wire to nets that do not follow the gate), ``signoff sim signoff/suipa.toml int1_step int2_step --corner ss_cold`` read 0.167 with a departure of 0.493 mV for int1 and 0.174 for int2 (schematic), against 0.167, 0.472 mV and 0.173 with the first drawing and its 1 to 2 fF estimates. In ``signoff run signoff/int1.toml`` the extracted loop margin fell from 57.5 to 56.3 deg at ff_hot. The second drawing therefore helps only the second integrator, which is not drawn, while it costs the drawn first integrator margin and settling, so the cells keep the first drawing. The first drawing's schematic estimates (1 fF on the gate) are known to be low against its extraction (13 fF).

Wiring of the drawn first integrator
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

To find which wiring costs the drawn first integrator its settling, ``tools/int1_parasitics.py`` reruns the two state-packet runs of int1_step at ss_cold on the extracted netlist (``layout/trial/int1_drawn.toml``, only suipa_int1 drawn, first drawing of the switch) with groups of its extracted capacitors taken out or scaled. A group takes every capacitor that touches one of its nets, so the groups overlap. The residue below is the state packet's alone, at 52.05 ns.

.. list-table::
   :header-rows: 1

   * - int1 netlist
     - wiring removed (fF)
     - residue
   * - schematic
     - 
     - 0.167
   * - extracted
     - 0
     - 0.411
   * - without the left plates
     - 627
     - 0.313
   * - without the phase drivers (ph2 chain alone 0.334)
     - 925
     - 0.329
   * - without x1 and fb1
     - 256
     - 0.359
   * - without vg
     - 354
     - 0.365
   * - without the op-amp's inner nodes
     - 112
     - 0.386
   * - without the right plates
     - 557
     - 0.408
   * - without the switch nodes
     - 500
     - 0.417
   * - without left plates, drivers, vg, x1, fb1 and op-amp nodes
     - 2076
     - 0.187
   * - all wiring at half
     - 1812
     - 0.252
   * - without any wiring
     - 3623
     - 0.159

The whole loss comes from wiring capacitance, and no single group explains it. ``tools/int1_waves.py`` compares the two waveforms. The dump starts late, because the ph2 driver nets of each branch carry 15.5 to 20.4 fF against the 5 to 7 fF of gates that their fanout-of-four sizing assumed, about a third of it between an inverter's input and output. Path 0's vg switch turns on about 0.2 ns later and its left plate reaches 50 % 0.33 ns later. Path 0's left plate carries 92.6 fF, of which 24.1 fF goes to fb1, whose array track runs beside it, 26.5 fF to other left plates and 22.4 fF to the vin and right1 tracks beside it in the branch. The loop is then about 1.3 times slower, as the crossover falls from 373 to 288 MHz with 354 fF on vg and 256 fF on x1 and fb1. It is not slewing (vg is less far off than in the schematic) and not a kick on vcmi (1.3 against 1.2 mV at the strobe). The right-plate wiring, 9.5 fF to vin on each plate, makes the packet 11 % larger but does not slow it. Larger ph2 drivers and an fb1 track away from the left-plate tracks are the next steps, and neither was tried. The toggle, tt and ff_hot were not run.

Extracted rows of the first drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second release closes with the first drawing of suipa_int1 and its three rows in ``signoff/int1.toml`` open. ``signoff run signoff/int1.toml`` on 7595125 (run again at the close of the release, extracted int1 with the other blocks from their schematics) gives the figures below, the same as the clean-clone run of f9b6f87. The drawing has no DRC violation, and signoff's extraction holds 3623 fF of wiring.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - int1_extracted_ugf (MHz)
     - 378.3
     - 288.4
     - 466.7
     - at least 150
   * - int1_extracted_pm (deg)
     - 57.9
     - 63.0
     - 57.5
     - at least 60

The attempts on the phase margin, each recorded above with its run:

.. list-table::
   :header-rows: 1

   * - attempt
     - extracted margin
     - kept
   * - first drawn op-amp, then its inner nets moved to the first tracks and the input pair drawn as two-finger units (Checks)
     - 52.2, then 58.1 deg at tt
     - yes
   * - nulling resistor of 1.6 and 0.93 kohm with the first Cc (Extracted modulator)
     - 53.5 and 55.4 deg at tt
     - no
   * - Cc 0.36 pF with 1.33 kohm (Extracted modulator)
     - 63.0, 69.2 and 61.9 deg
     - no, the shared op-amp slowed int2 from 205.9 to 189.2 MHz at ss_cold, and the extracted int1_step read 0.440
   * - second drawing of the bootstrapped switch (Bootstrapped switch, second drawing)
     - 56.3 deg at ff_hot
     - no

The wiring runs (Wiring of the drawn first integrator) show that no single net sets the loss, so no local change to the first drawing brings both the margin and the settling back. A Cc that helps int1 slows int2 while both integrators share the op-amp's compensation. int1_extracted_ugf is met in its figures at every corner, but signoff judges the row on the schematic, because the bench's other cells are listed in ``signoff/int1.toml`` without a layout. Listing suipa_int1 alone needs the drawn cells without their wire loads, which is also what LVS needs (``make layout-trial`` on 7595125 found no DRC violation and matched all five drawn cells without the loads), and the modulator benches keep those loads while they run the schematic. The three rows stay on the pending list until suipa_int1 is redrawn to a wiring budget with its own compensation.

DC error of the drawn first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In each branch row of the first drawing the track of the CI1 left plate lay beside the track of right1, and the switch row kept the same order for its out and ph tracks. The extraction gave 10.53 fF between the two nets in every path. right1 is the ph1 buffer output whose falling edge opens the right-plate switch (xm23) and, one stage later, the vin switch, so its edge pulled the left plate down while the right plate was being isolated. The schematic cells carry 6 fF from the left plate to ground and no coupling to a driver net, which is why modulator_dc and the step benches did not see it.

The row int1_extracted_dc_error of ``signoff/int1.toml`` now runs int1_charge on the extracted suipa_int1 at every corner. Its limit of 7 mV is 0.0175 of the 0.4 V full scale. In the runs below at tt and ff_hot, the DC transfer row read at most 0.0024 FS more than the int1_charge error over 400 mV (tt, u_dc = -0.5, new drawing), so the limit leaves 0.0025 FS for the gain error and the quantization of the row's 128-cycle mean. The drawing now keeps vss between the left-plate and right1 tracks in both rows, and the coupling falls to 1.67 fF a path. The whole extraction holds 3616 fF of wiring against 3623 fF before (``signoff extract signoff/int1.toml suipa_int1`` on 98f08de).

.. list-table::
   :header-rows: 1

   * - int1_charge error (offset, share), mV
     - tt
     - ss_cold
     - ff_hot
   * - schematic cells
     - 4.45 (2.95, 1.49)
     - 6.19 (4.06, 2.13)
     - -0.91 (-1.59, 0.69)
   * - first drawing, extracted
     - 2.94 (2.61, 0.33)
     - 7.85 (4.78, 3.07)
     - -7.46 (-1.61, -5.85)
   * - vss between the tracks, extracted
     - 5.30 (2.69, 2.62)
     - 7.91 (4.65, 3.27)
     - -2.77 (-1.57, -1.20)

The schematic row comes from ``signoff sim signoff/suipa.toml int1_charge --corner tt,ss_cold,ff_hot`` at 911b4ab, and the extracted rows from ``signoff sim signoff/int1.toml int1_charge`` at the same corners on the drawings of f6495f4 and 98f08de. The whole modulator was run with ``signoff sim layout/trial/int1_drawn.toml modulator_dc --at u_dc=0.5,-0.5`` on the same two drawings, with suipa_int1 extracted and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - dc_error, u_dc = +0.5 / -0.5 (FS)
     - tt
     - ss_cold
     - ff_hot
   * - schematic cells (README, run A)
     - 0.0078 / 0.0098
     - 0.0098 / 0.0137
     - 0.0039 / 0.0020
   * - first drawing, extracted
     -
     -
     - not run / 0.0176
   * - vss between the tracks, extracted
     - 0.0117 / 0.0156
     - 0.0020 / 0.0059
     - 0.0078 / 0.0039

With the second integrator's op-amp and switch from their drawings as well (``-D shared=FOLDER/{cell}.gds``), the new drawing reads 0.0039 FS at ff_hot with u_dc = -0.5. The run with u_dc = +0.5 stopped at 2.30 us and that of the first drawing with u_dc = -0.5 at 0.55 us, each on a timestep too small at vcm, as in the extracted cut above (Extracted modulator).

With only suipa_int1 extracted, the first drawing kept within the row at ff_hot with u_dc = -0.5, with 0.0024 FS to spare, and the new drawing meets it at every corner. int1_ac on the new extraction reads 378.2, 288.3 and 466.6 MHz with 57.96, 63.08 and 57.53 deg (tt, ss_cold, ff_hot, ``signoff sim signoff/int1.toml int1_ac`` on 98f08de), against 378.3, 288.4 and 466.7 MHz with 57.9, 63.0 and 57.5 deg in run A of the README, and every drawn cell of 98f08de passes the kit's DRC and matches in LVS (``make layout-trial``). The model takes its blocks from the schematic cells, so the sndr row does not move.

int1_extracted_dc_error still misses at ss_cold with 7.91 mV, where the extracted op-amp offset (4.65 mV) and switch share (3.27 mV) add up, and the first drawing read 7.85 mV there too. The whole modulator with the same extraction reads an offset of only 0.0020 FS at ss_cold (u_est 0.4980 and -0.4941), so at ss_cold int1_charge overstates the modulator's DC error by about 7 mV. The cause was not found, and the row stays on the pending list.

Model
-----

``suipa/model`` holds the lifted K-path loop at slice rate (V. Saxena and R. J. Baker, "Synthesis of Higher-Order K-Delta-1-Sigma Modulators for Wideband ADCs", Sections II to IV), with the settling form of the plan's timing and three packets a path: the state packet at the ph2 edge with the previous DAC level, the toggle when the decision lands, and the charge that a departing path keeps. The model bench (``python3 -m suipa.model``) takes every parameter from block runs of its own corner and sample: int1_loop and int2_loop with the feedback factor and each op-amp's offset, opamp_ac, eight comparators searched together, the comparator's delay at 1, 10 and 100 mV, one branch of each integrator for the switch and driver delay and the cell capacitors, .noise of int1's loop and the vin sampler. ngspice has no periodic noise analysis, so noise_rms is an estimate from .noise. One run takes about 3.5 min on one core.

The first runs of the model bench (``signoff sim signoff/suipa.toml model --corner C`` at tt, ss_cold and ff_hot, two samples each, model with schematic block figures) read as below. The commit of these runs was not recorded. The figures were recorded in c8d9c4d (tt, ss_cold) and 5580ad4 (ff_hot), and the release run of 40bfcc7 printed the same sndr_db and ripple_rejection_db.

.. list-table::
   :header-rows: 1

   * - corner
     - sndr_db
     - ripple_rejection_db
     - f_loop1, f_loop2 (MHz)
     - t_state1, t_state2 (ns)
   * - tt
     - 65.86, 66.02
     - 55.9 to 57.3
     - 487 to 508, 296 to 302
     - 1.62, 1.67 to 1.68
   * - ss_cold
     - 64.46, 64.55
     - 56.0, 61.4
     - 359 to 382, 222 to 228
     - 1.28 to 1.33, 1.35 to 1.40
   * - ff_hot
     - 64.83, 65.48
     - 47.1, 47.9
     - 614 to 632, 366 to 368
     - 1.74, 1.78

- The SNDR row misses at ss_cold and ff_hot and in one sample at tt. The figures were printed to six digits in these runs, and changes of a few parts per million in the block figures move the model's SNDR by about 0.25 dB, so a sample within that of the row is not a margin. The model bench now prints them at full precision.
- The sampler deck of the model runs eight copies of the sampler branch. With the kit's mismatch sections in, their spread read as distortion (-60 and -53 dBc) and gave 51 dB, so the sampler and the comparator delay decks take the corner's header without the mismatch sections. The comparator offsets, the capacitors and the op-amp offsets keep the sample's mismatch.

``tools/model_budget.py`` rebuilds the parameters of one model run from its log and gives the power mean of the SNDR of eight records (tone phase and noise seed stepped, since one record moves by about half a dB) with each error taken out in turn. On the two ss_cold runs above (model with schematic block figures, samples 1 and 2, ``python3 tools/model_budget.py`` on their run folders, figures recorded in 7d5fbc9, commit of the run not recorded):

.. list-table::
   :header-rows: 1

   * - case
     - mean sndr_db, sample 1
     - sample 2
   * - as measured
     - 64.57
     - 64.66
   * - int1 fully settled
     - 66.58
     - 67.10
   * - decision 0.15 ns earlier
     - 65.52
     - 65.87
   * - int1 loop 1.2 times faster
     - 65.17
     - 65.40
   * - both state packets 0.2 ns longer
     - 64.56
     - 64.29
   * - equal CI1 on every path
     - 65.55
     - 65.32
   * - no noise
     - 65.52
     - 65.27
   * - int2 fully settled, infinite gain, no distortion or no offsets
     - 64.54 to 64.82
     - 64.75 to 64.86

These figures are of the uncalibrated model. Its "int1 fully settled" case took the settling and the departure out together, so the gain read there as the toggle's was mostly the departure and the decision time (Model calibration has the calibrated budget, term by term). The decision lands about 0.95 ns after the strobe at 1 mV and the DAC node crosses its midpoint 0.38 ns later, so the toggle has about 1.2 ns of a 2.5 ns slice, against 1.3 ns for the state packet, and a longer state packet alone changes nothing. The CI1 mismatch of the sample folds noise from near the multiples of fs into the band and costs about 1 dB, as the noise does. The ideal loop of the paper gives 69.8 dB for the same tone (mean of eight records), so the row leaves about 4 dB for every error together.

One record moves the SNDR by 0.4 to 0.5 dB with the noise seed and the tone phase, enough to decide the row in one sample. The model bench therefore logs sndr_db as the SNDR of the in-band error power averaged over eight records, record r taking the sample's seed plus r for its noise and a tone phase of 0.7 r rad, and prints the worst and best record as sndr_lowest_db and sndr_highest_db. ``tools/model_budget.py`` runs the same eight records for every case and gives each error's share of the in-band error against the signal, 10 log10 of the error power that the case takes out, as 'under' a bound when that is within two standard errors of the paired records. The two ss_cold runs of commit c88190b (``signoff sim signoff/suipa.toml model --corner ss_cold --samples 2 -j 2``, model with schematic block figures) logged 64.57 dB (records 64.27 to 64.76 dB) and 64.66 dB (64.34 to 64.92 dB). ``python3 tools/model_budget.py`` on both run folders at commit 46b83b3 gave:

.. list-table::
   :header-rows: 1

   * - case taken out
     - sample 1 (dB)
     - term (dB against the signal)
     - sample 2 (dB)
     - term (dB against the signal)
   * - nothing
     - 64.57
     -
     - 64.66
     -
   * - both integrators' residues, with the departure
     - 66.61
     - -68.8
     - 66.33
     - -69.6
   * - the departure alone
     - 66.77
     - -68.6
     - 66.88
     - -68.6
   * - int1's residues, with its departure
     - 66.58
     - -68.9
     - 67.10
     - -68.3
   * - decision time (decision at the strobe)
     - 66.90
     - -68.4
     - 67.09
     - -68.3
   * - noise
     - 65.52
     - -71.6
     - 65.27
     - -73.5
   * - CI1 mismatch
     - 65.55
     - -71.5
     - 65.32
     - -73.2
   * - comparator offsets
     - 64.13
     - adds -74.3
     - 64.55
     - under -77.7
   * - op-amp offsets
     - 64.98
     - -75.0
     - 64.63
     - under -77.6
   * - sampler distortion
     - 64.82
     - under -74.0
     - 64.86
     - under -74.6
   * - finite gain
     - 64.78
     - under -74.0
     - 64.82
     - under -75.1
   * - none, timing B (enable 1.05 ns after the strobe)
     - 66.31
     - -69.4
     - 66.84
     - -68.7
   * - everything (the loop's own quantization)
     - 68.65
     - -66.7
     - 68.84
     - -66.8

The residues are part of the loop filter. With them out the loop is the delayed-integrator loop of Eq. 7, whose quantization alone reads 68.65 and 68.84 dB here against 69.8 dB for the paper's settling, so the settling case gains less than the departure alone although it removes the departure too. Taking the comparator offsets out of sample 1 lowers its SNDR by 0.44 dB, beyond the spread of the paired records.

Three design attempts on the SNDR row, each run with ``signoff sim signoff/suipa.toml model --corner ss_cold`` (model with schematic block figures, samples 1 and 2) on a copy of the cells, and none kept. The copies were not committed, and the figures were recorded in 7d5fbc9.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - sndr_db at ss_cold
     - other figures
   * - 1
     - toggle path: comparator tail and strobe buffer doubled (8/0.13 um, 6/0.13 um), DAC reference switches doubled
     - 64.78, 64.87
     - comparator delay 0.896 ns (0.958 before); the DAC midpoint did not move (t_dac1 0.381 ns), and the larger switch junctions on the plates slowed f_loop1 to 353 to 372 MHz
   * - 2
     - op-amp current and every width 1.25 times, Cc kept, Rz 0.96 kohm
     - 65.59, 65.37
     - f_loop1 414 to 440 MHz; int1_pm 57.3 deg at tt and 57.7 at ff_hot against 60. Rz from 0.53 to 1.7 kohm gave at most 57.3 deg at tt (int1_loop at tt, ss_cold and ff_hot)
   * - 3
     - first stage 1.25 times, second stage 1.6 times, Rz 0.75 kohm
     - 64.94, 65.07
     - f_loop1 392 to 413 MHz; int1_pm 59.4 deg at tt; the larger driver loads the first stage's output, so its pole moves no further out

The best figure is 65.59 and 65.37 dB at ss_cold (attempt 2), not kept because int1_pm misses. The op-amp that shares one Miller network between both loops can't be made faster without losing int1's margin, which is the redraw's work: each integrator's own compensation and a faster first stage. The sndr row stays open with the first figures above.

The planted circuit fault of the model, tests/faults/pair_bulk_on_vdd.patch, leaves the bulk of one op-amp input device on vdd while its partner's is on the tail, a slip of a symbol's default bulk. On a copy with the patch, opamp_ac reads a supply rejection of 18.1, 18.0 and 17.8 dB and an offset of 39, 63 and 89 mV (ss_cold, tt, ff_hot), and the model bench reads ripple_rejection_db 17.87 and 17.92 dB at ss_cold against 25 (``signoff sim signoff/suipa.toml model --corner ss_cold``, model with schematic block figures). A Miller capacitor at the wrong width, the slip first planned, would lower sndr_db, but a planted fault must fail a row that passes without it, and sndr misses. A decoupling capacitor of about 3.8 pF on vbp returned to vss, tried as well, moved the supply rejection only from 62.8 to 60.2 dB at ss_cold.

model_ideal runs Eq. 7 with Eq. 3's W(z) under the published conditions, which are fixed in the module (beta f_un = 3 fs, infinite gain, no noise or offset, 2^16 slices, tone at bin 61 near fB/8, peak over -12 to 0 dBFS in 0.5 dB steps). It reads a peak SNDR of 72.82 dB at -2.5 dBFS with g1 = 0.00375 and 52.95 dB with the printed g1 = 0.04 (``python3 -m suipa.model.ideal``, commit not recorded, figures recorded in c8d9c4d, printed again by the release run of 40bfcc7). The maximum stable amplitude missed its row in three attempts, each with its bound fixed before the run:

.. list-table::
   :header-rows: 1

   * - attempt
     - stability bound
     - umax (g1 = 0.00375, 0.04)
   * - 1
     - sine at bin 61 over 0.50 to 1.00 FS in 0.01 steps, unstable once the quantizer input exceeds 7, the bound of scaleABCD in R. Schreier's Delta-Sigma Toolbox
     - 0.99, 1.00
   * - 2
     - the whole stable-range search of scaleABCD (DC input with 0.01 of seeded noise, a coarse pass of 1000 slices, a fine pass of 10^5 slices), since the paper's Algorithm 1 scales the loop with that toolbox
     - 0.97, 1.00
   * - 3
     - attempt 2 on the single-path loop, since Algorithm 1 scales the loop before the K-path integrators are mapped in
     - 0.97, 1.00

The best figure is 0.97 against 0.85 to 0.95. The locked limits mark published_umax out of reach with these three attempts, so the row stays printed as unmet. With g1 = 0.04 the loop was stable up to the top of the grid.

model_match (``python3 -m suipa.model.match``) runs the transistor modulator for reset plus 64 cycles with a -6 dBFS, 1 MHz sine, starts the model from the transistor x1 and x2 at cycle 33 and replays the transistor decisions. A first run at tt with nominal parameters in place of the measured ones read 10.9 mV. The one-slice steps of that run carried a constant 0.45 to 0.8 mV a slice into each integrator, the size of the op-amp's systematic offset. With each integrator's offset and the other parameters from the block runs of the same corner, ``signoff sim signoff/suipa.toml model_match --corner tt,ss_cold,ff_hot`` reads an x1 difference of 1.73, 8.59 and 3.15 mV RMS (model against schematic), within the 10 mV row, in about 21 min a corner (commit not recorded, figures recorded in 5e549a1, printed again by the release run of 40bfcc7). x2 differs by 26.6, 65.0 and 12.8 mV RMS, and has no row.

Path adder
----------

rtl/suipa_adder.sv takes y_k on the rising edge of ph1_k and all eight into a second rank on the falling edge of ph1_0, and registers the sum on the same edge. ``tools/adder_sim.py`` checks it in Icarus against the model's path_sum over a bit stream of the model, random cycles and edge cases (175 checks, no failure) and runs a reset test (no unknown output). ``flow/adder.sh`` runs the stock OpenROAD flow for ihp-sg13g2 at the slow and fast corners with a 5 % derate. It routes with no violation, with a worst setup slack of 1.82 ns (the 2.0 ns window from path 3 into the second rank) and a worst hold slack of 0.17 ns at the fast corner, in about 1 min (``signoff sim signoff/suipa.toml adder_sim adder_flow --corner tt``, commit not recorded, figures recorded in c8d9c4d, printed again by the release run of 40bfcc7). The sum output is constrained to be valid within 10 ns of the falling edge of ph1_0, half a cycle, since the decimation filter is not defined yet. The planted logic fault tests/faults/first_rank_on_strobe.patch takes y_k on the falling edge of ph1_k, the strobe, and on a copy with the patch ``python3 tools/adder_sim.py`` reads 72 failures of 175 checks. The eight phases of both adder benches come from one module, benches/adder/suipa_phases.sv.

Model calibration
-----------------

Both packets of the model start at their plates. The state packet keeps its lead from the branch deck (the plate's 1 - 1/e point after the ph2 source edge). The toggle's lead is the slice less the decision, the plate delay t_dac and a start delay, where t_dac runs from the comparator output at half supply to 1 - 1/e of the toggle's move on the CI1 left plate (int2: the upper CI3 half), with the run without a toggle subtracted first. A DAC that moves before the plate's ph2 switch is on reaches the plate only with that switch, so the toggle counts from t_plate after the strobe at the earliest. t_dac comes from the 1 mV decision and t_plate from the 100 mV decision of the packet deck (0.63 and 0.77 ns for int1, 0.52 and 0.65 ns for int2 at ss_cold). The DAC node's midpoint, which the model used before, came 0.38 ns after the decision.

Each integrator has a packet deck, benches/model/int1_packet.sp and int2_packet.sp, run by the model bench on the corner's header without the mismatch sections. A deck holds the integrator cell (op-amp, CF, eight branches) with the bias, its eight DACs and their wire loads, the level decoupling of suipa_loop and its output load (for int1 the eight branches of the second integrator with their DACs, for int2 eight comparators on x2). Paths 1 to 7 decide 0 throughout, and their DACs take fixed levels rather than their comparators' decisions, because the planted pair_bulk_on_vdd fault (39 to 89 mV of op-amp offset) lifted x2 past vcm in the int2 deck of 9e2bf0e, its other paths then decided 1, and the model bench stopped instead of printing a failing supply_ripple. It starts at 36 ns of the step bench, in reset, so paths 4 to 7 dump their lifting packets before path 0's measured one, and it runs the step bench's five runs (samples at both ends, no toggle, decisions at 1, 10 and 100 mV) to 57 ns of the step bench. Comparator 0 decides against a 0.6 V reference of its own, as on the comparator bench, with no copy strobing beside it. Its clock stays high until the measured strobe, and a current source holds its latch at 0 through the operating point and lets go 0.1 ns into the run, because the bootstrapped switches leave the operating point to ngspice's transient fallback, which left the latch at 1 at ss_cold and ff_hot whatever .ic asked. The int2 deck refers its departure to x1 through CI2/CF2. Like the comparator delay decks and the sampler deck, both decks are simulated once a corner in a signoff run and copied into the other runs of that corner (CPU time of one run).

The model bench runs each deck's sequence through the model's own loop (loop.sequence, the code that gives the SNDR, with the decisions forced and the other integrator's output held) and reads it as the deck does. alpha0 and gamma0 keep the measured loop frequency and feedback factor. The state packet of each integrator gets the start delay that puts the model's residue at 1.075 times the deck's. The toggle has one delay for the 10 mV and the 1 mV decision, aimed at a mean ratio of 1.075 and kept where neither ratio is below 1 or above 1.15. Where no delay holds both, it takes the shortest delay at which neither is below the deck. The departing share of beta E is solved in the same way when the model's departure with share 1 lies outside the window. A residue under 0.01 of its packet is read as 0.01, and a departure under 0.05 mV as 0.05 mV. The departure floor was set before the first run. The residue floor was set after the first tt run, in which the int1 deck's toggle overshot to -0.001, which the model's exponential can't follow.

Calibration at commit 1572a02 (``signoff sim signoff/suipa.toml model --corner C --samples 2 -j 2`` at tt, ss_cold and ff_hot, model against schematic packet decks). Each pair is sample 1, sample 2, and the deck figures are those of the nominal header:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - int1 deck: state, toggle at 10 mV, toggle at 1 mV, departure (mV)
     - 0.0174, -0.0010, -0.0009, 0.022
     - 0.139, 0.0398, 0.0474, 1.31
     - 0.0044, -0.0070, -0.0069, 0.0056
   * - int1 start delays, state and toggle (ns)
     - 0.38 and 0.11, 0.33 and 0.05
     - 0.51 and -0.23, 0.52 and -0.31
     - 0.62 and 0.55, 0.59 and 0.52
   * - int1 departing share
     - 0.33, 0.34
     - 1.00, 1.13
     - 0.39, 0.40
   * - int2 deck: state, toggle at 10 mV, toggle at 1 mV, departure referred to x1 (mV)
     - 0.068, 0.052, 0.059, 0.35
     - 0.171, 0.164, 0.204, 2.74
     - 0.031, 0.0096, 0.0101, 0.030
   * - int2 departing share
     - 0.69, 0.70
     - 0.79, 0.80
     - 0.79, 0.80
   * - model_calibration_low (at least 1)
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
   * - model_calibration_high (at most 1.15)
     - 1.150, 1.150
     - 1.210, 1.183
     - 1.150, 1.150
   * - the largest ratio
     - int1 toggle at 1 mV against the residue floor
     - int1 toggle at 1 mV
     - int1 toggle at 1 mV against the residue floor
   * - model bench time, both samples side by side with four other runs on 8 cores
     - 8.5 min
     - 11.9 min
     - 8.2 min

At ss_cold no single toggle delay holds the int1 toggle at 10 mV and at 1 mV within [1, 1.15]. The deck's two residues differ by 1.19 times, and the model's by about 1.41, because the model starts the 1 mV toggle 0.26 ns later (its decision-time law from the comparator bench) while the deck's plate moves only about 0.15 ns later, the 10 mV toggle waiting for its plate's switch. model_calibration_high was tried three times: the toggle aimed at the mean ratio with comparator 0 deciding against vcm (int2's toggle at 1.59 and 1.60, 5cb0bf5), the same with comparator 0 on its own reference (int2 within the window, int1 at 1.20, 285fd0f to 1d0c2c1), and the window rule above (1.21 and 1.18, 1572a02). It stays on the pending list. The lever is a decision time measured on the plate rather than on the comparator bench.

- The step benches' 1 mV decisions are not clean. int1_step and int2_step strobe a copy of comparator 0 on x2 beside comparator 0, and the copy's kick on vcm makes the 1 mV decision about 0.2 ns faster. With the copy strobing (the int1 deck of 41ea624 run by plain ngspice at ss_cold on int1_step's header) the int1 deck read a departure of 0.274 mV, and with comparator 0 alone on its own reference it reads 1.31 mV at ss_cold, against int1_step's 0.472 mV. int1_departure's verdict therefore rests on the copy. This is on the pending list, for the integrators' DAC timing.
- Path 0's CI2 lands on vcm 0.45 ns after the strobe with 100 fF times (x1 - vcm), while a 1 mV decision is still open. With comparator 0 on vcm, the int2 deck's 1 mV decision took 1.15 ns against 0.96 ns on the comparator bench (5cb0bf5). The modulator carries the same kick, which depends on x1, and the model's decision time can't follow it. It is on the pending list for the comparator.
- ``python3 tools/packet_waves.py`` at 1572a02 on the ss_cold header of model_match (int1 deck, 1 mV run less 100 mV run) gives the departing path's right plate opening at 16.19 ns with a difference of -0.50 mV on vg but 0.87 mV across its own plates, and a final departure of 1.31 mV. While the toggle still settles, the departing path's DAC node and plates carry a drop through their switches that vg does not show (its DAC node is still 0.8 mV off when vrefn is 0.1 mV off). So the share of beta E that a departing path keeps can be above 1. At ss_cold it comes out at 1.00 to 1.13 for int1 and 0.79 to 0.80 for int2.

SNDR of the calibrated model (eight records, lowest and highest record in brackets), at 1572a02 and again at 33bce67, where paths 1 to 7 of the int2 deck take fixed DAC levels (same command):

.. list-table::
   :header-rows: 1

   * - corner
     - sample 1 (dB)
     - sample 2 (dB)
   * - tt, 1572a02
     - 66.48 (65.91 to 66.84)
     - 66.40 (66.16 to 66.80)
   * - tt, 33bce67
     - 66.25 (65.73 to 66.63)
     - 66.09 (65.61 to 66.43)
   * - ss_cold, 1572a02
     - 65.13 (64.73 to 65.36)
     - 65.40 (64.82 to 65.91)
   * - ss_cold, 33bce67
     - 65.13 (64.75 to 65.77)
     - 65.45 (64.86 to 65.96)
   * - ff_hot, 1572a02
     - 65.18 (64.99 to 65.46)
     - 65.12 (64.69 to 65.46)
   * - ff_hot, 33bce67
     - 65.05 (64.85 to 65.30)
     - 65.33 (64.68 to 65.81)

The row misses at ss_cold and ff_hot. At 33bce67 the int2 deck reads a toggle of 0.167 and a departure of 2.74 mV at ss_cold, model_calibration_high is unchanged (1.21 and 1.18 at ss_cold), and supply_ripple reads 55.7 and 56.3, 61.5 and 56.3, 47.6 and 46.8 dB; on a copy with tests/faults/pair_bulk_on_vdd.patch the same command reads 17.7 to 17.9 dB at every corner. ``python3 tools/model_budget.py`` on the six run folders of 1572a02 (not run again at 33bce67) gives each error's term as in-band error against the signal, in dB, samples 1 and 2 ('under' when within two standard errors of the paired records, 'adds' when taking the error out raises the error power):

.. list-table::
   :header-rows: 1

   * - error
     - target
     - tt
     - ss_cold
     - ff_hot
   * - as measured (total error)
     - -69.4 for 66 dB
     - -66.5, -66.4
     - -65.1, -65.4
     - -65.2, -65.1
   * - both integrators' settling with the departure
     - -76 at ss_cold (with the decision time)
     - adds, adds
     - -70.5, -72.5
     - under -74.2, under -75.3
   * - departure alone
     -
     - under -76.3, under -78.1
     - -70.6, -70.3
     - under -79.2, under -74.7
   * - decision time
     -
     - under -78.0, under -77.0
     - -69.3, -69.6
     - under -76.7, under -75.7
   * - noise
     - -73 at ff_hot
     - -73.9, -73.2
     - -73.4, -74.7
     - -72.0, -69.6
   * - CI1 mismatch
     - -73.5
     - -74.5, -73.9
     - -72.4, -73.4
     - under -79.2, -71.8
   * - comparator offsets
     - -75
     - adds, adds
     - under -78.0, under -76.0
     - -75.0, -74.2
   * - sampler distortion
     - -78 with the two below
     - under -75.5, -77.3
     - under -74.5, under -75.9
     - adds, -73.5
   * - op-amp offsets
     -
     - under -77.4, under -78.3
     - under -75.2, under -76.5
     - adds, under -75.2
   * - finite gain
     -
     - under -78.4, under -78.2
     - under -78.0, under -75.3
     - under -76.2, under -75.6
   * - timing B (enable 1.05 ns) in place of A
     -
     - adds, adds
     - under -74.3, under -74.6
     - under -77.4, under -74.8
   * - every error out (the loop's own quantization)
     - -69.8
     - -70.2, -70.2
     - -67.7, -68.0
     - -67.5, -67.5

With every residue out the loop is the delayed-integrator loop of Eq. 7, whose quantization reads 68.7 to 69.0 dB against 69.8 dB with the paper's settling, so at tt taking the settling out lowers the SNDR. At ss_cold the departure and the decision time are the largest terms (about -70 dB each, and they overlap), then CI1 mismatch and noise. At ff_hot noise, CI1 mismatch, the comparator offsets and the sampler's distortion are each within about 5 dB of the total. Timing B gains nothing measurable on these parameters. The ss_cold departure term comes from the calibrated share, which rests on packet decks whose 1 mV decision is clean, unlike the step bench's.

model_match uses the calibrated parameters. Replayed against the transistor run of model_match at ss_cold (``python3 -m suipa.model.match --waves`` with the block runs of 1572a02 on that run's header; the transistor run was of 285fd0f, whose cells are the same), x1 differs by 10.53 mV RMS against the 10 mV row. With the start delays at 0 it reads 8.91 mV, and with only int1's at 0 9.07 mV. The state packet's delay comes from the worst sequence, a 0.76 V plate step whose vg kick delays the packet by about 0.5 ns, and a -6 dBFS sine mostly makes smaller steps, so a delay fixed at the worst step overstates the residue of most packets. A start delay that grows with the plate step is the lever. model_agreement at ss_cold is on the pending list.
