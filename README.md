# SUIPA

SUIPA is a second-order, single-bit K-Delta-1-Sigma modulator for the IF channel of an FMCW radar receiver on IHP SG13G2. Eight time-interleaved paths at fs = 50 MHz share one switched-capacitor integrator per stage, so the loop runs at an effective 400 MS/s while each path and each op-amp is clocked at 50 MHz. The signal band is 3.125 MHz (OSR 64) and the target is 66 dB SNDR at -6 dBFS. The circuit is single-ended, uses sg13_lv devices, cap_cmim and rppd, and runs from one 1.2 V supply.

This is the third release. The whole modulator runs on transistors as schematics and converts a DC input at every corner and under mismatch, with the phase timing of 0.5 ns gaps, and every locked transistor row is met there. The first integrator is drawn by a gdstk script with no DRC violation, but its extracted loop misses the phase-margin row, so its three rows of signoff/int1.toml stay open with their attempts until it is redrawn to a wiring budget. The third release adds the error-and-noise model of the K-path loop (suipa/model) with its model, model_match and model_ideal benches, and the eight-input path adder (rtl/suipa_adder.sv) with its Icarus benches and the stock OpenROAD flow. The model misses the SNDR row at ss_cold (64.5 dB against 66, best 65.4 dB in three recorded attempts, none kept; model on schematic block runs of `signoff sim`, design notes, Model), model_ideal's maximum stable amplitude reads 0.97 against 0.85 to 0.95 and model_match agrees with the transistors within 1.7 to 8.6 mV RMS. Every row still missed is listed in signoff/pending. The reference manual for a user who integrates SUIPA is doc/datasheet.rst.

## Block diagram

```
               +-------------+         +-------------+         +----------------+
  vin -------->| suipa_int1  |---x1--->| suipa_int2  |---x2--->| 8 comparators  |---> y0..y7
               | op-amp, CF1 |         | op-amp, CF2 |    |    | strobed by     |
               | 8 branch1   |<---x2---| 8 branch2   |<---+    | ph1_k falling  |
               +------^------+         +------^------+         +-------+--------+
                      |                       |                        |
                      +--- dac1_0..7          +--- dac2_0..7   +-------v--------+
                      |                       |                | 16 path DACs,  |<--- vrefp, vrefn
                      +-----------------------+----------------| two a path     |
                                                               +----------------+
  suipa_bias: vbp and vbn for both op-amps
```

Path k samples vin on CI1 and x1 on CI2 while ph1_k is high. Comparator k strobes on x2 when ph1_k falls. When ph2_k rises 0.5 ns later, path k's plates join the virtual grounds with its DAC nodes still at the previous decision, so the state packet (CI1/CF1)(vin - dac_old) into the first integrator and (CI2/CF2)(x1 - vcm) - (CI3/CF2)(dac_old - vcm) into the second starts at once. When the decision lands, the path's two DACs move dac1_k and dac2_k to vrefp (y_k = 1) or vrefn, and the toggle (dac_old - dac_new) follows. The two DACs of a path are driven by the same latch, so that the 200 fF of CI1 does not slow the CI3 plates. Both follow the decision at once, and the charge that a departing path keeps moves by at most 0.47 mV referred to vin with the overdrive (int1_departure).

Phase timing of path k, in ns modulo 20 from the rising edge of ph1_0 (every edge 100 ps, times at the start of the edge):

| event | time |
|---|---|
| ph1_k rises, CI1 tracks vin and CI2 tracks x1 | 2.5k |
| ph1_k falls, comparator k strobes | 2.5k + 9.5 |
| ph2_k rises, together with ph1_k+4 | 2.5k + 10 |
| comparator k+1 strobes, 2.0 ns after the dump | 2.5k + 12 |
| ph2_k falls, together with ph1_k+4 | 2.5k + 19.5 |

Both gaps are 0.5 ns and both phases 9.5 ns, so a cycle has 16 edge instants. benches/stimulus.inc holds the phase pairs, the levels and their source impedances, and every clocked bench takes it.

| cell | ports |
|---|---|
| suipa_bias | vbp vbn vdd vss |
| suipa_opamp | inp inm out vbp vbn vdd vss |
| suipa_bootswitch | in out ph vdd vss |
| suipa_branch1 | vin dac x2 vcm vcmi vg ph1 ph2 vdd vss |
| suipa_branch2 | x1 dac vcm vrefp vrefn vcmi vg ph1 ph2 vdd vss |
| suipa_int1 | vin x2 vcm vcmi rst dac0..7 ph1_0..7 ph2_0..7 x1 fb1 vbp vbn vdd vss |
| suipa_int2 | x1 vcm vrefp vrefn vcmi rst dac0..7 ph1_0..7 ph2_0..7 x2 fb2 vbp vbn vdd vss |
| suipa_comparator | inp inm ph q qb vdd vss |
| suipa_dac | q qb vrefp vrefn dac vdd vss |
| suipa_loop | vin x1_in x2_in vcm vcmi vrefp vrefn rst1 rst2 y0 yb0 .. y7 yb7 ph1_0..7 ph2_0..7 x1 fb1 x2 fb2 vdd vss |
| suipa_modulator | vin vcm vcmi vrefp vrefn rst ph1_0..7 ph2_0..7 y0..y7 vdd vss |

The bench supplies vcm = 0.6 V and vcmi = 0.3 V through 50 ohm, vrefp = 1.0 V and vrefn = 0.2 V through 20 ohm, vin through 100 ohm and every phase through 50 ohm with 100 ps edges. The right plates sit at vcmi, so every op-amp input runs at 0.3 V. The vin, x1 and CI2-to-vcm switches have a bootstrapped NMOS gate beside their PMOS, since a plain transmission gate at mid-rail is off at 1.08 V and -40 C.

## Results

The figures below are from the schematic cells with their estimated wire loads. The model, adder and model_ideal figures come from `signoff sim` of their benches in this release (model figures from the model on schematic block runs), and `signoff run signoff/suipa.toml --release` on a clean clone of 40bfcc7 printed every figure of both tables below again unchanged (section Release). The extracted figures of the drawn first integrator, and those of a cut that ran the modulator benches on the extracted cells, are in the design notes (sections Layout and Extracted modulator). `make test` runs every row again through `signoff run`.

Locked rows:

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| dc_transfer_typical | modulator_dc.dc_error, u_dc = +0.5 / -0.5 (FS) | at most 0.02, tt | 0.0078 / 0.0098 | | | met |
| dc_transfer | modulator_dc.dc_error, u_dc = +0.5 / -0.5 (FS) | at most 0.02 | 0.0078 / 0.0098 | 0.0098 / 0.0137 | 0.0039 / 0.0020 | met |
| dc_transfer_mismatch | modulator_dc.dc_error, u_dc = +0.5, 2 samples (FS) | at most 0.02, tt | 0.0156 / 0.0000 | | | met |
| power | modulator_dc.power_mw, u_dc = +0.5 / -0.5 (mW) | at most 6, tt | 2.79 / 2.81 | 1.51 / 1.53 | 5.49 / 5.53 | met |
| opamp_gain | opamp_ac.gain_db (dB) | at least 50 | 58.7 | 59.6 | 52.2 | met |
| opamp_psrr | opamp_ac.psrr_db at 1 MHz (dB) | at least 35 | 59.3 | 62.6 | 48.6 | met |
| int1_ugf | int1_loop.ugf_mhz, four branches on (MHz) | at least 150 | 516 | 373 | 618 | met |
| int1_pm | int1_loop.pm_deg, three branches on (deg) | at least 60 | 61.7 | 68.4 | 61.1 | met |
| int2_pm | int2_loop.pm_deg, three branches on (deg) | at least 60 | 81.4 | 85.6 | 80.1 | met |
| comparator_delay | comparator.delay_ns at 1 mV, worse polarity (ns) | at most 1.2, ss_cold | 0.603 | 0.958 | 0.530 | met |
| bias_startup | bias_startup.start_us, ramps of 1 and 100 us and a held zero state (us) | at most 5 | 0.037 | 0.032 | 0.032 | met |
| sndr | model.sndr_db at -6 dBFS, two samples (dB) | at least 66 | 65.86 / 66.02 | 64.46 / 64.55 | 64.83 / 65.48 | missed after three attempts, model |
| supply_ripple | model.ripple_rejection_db, two samples (dB) | at least 25 | 55.9 / 57.3 | 56.0 / 61.4 | 47.1 / 47.9 | met, model |
| model_agreement | model_match.x1_rms_mv (mV) | at most 10 | 1.73 | 8.59 | 3.15 | met, model against schematic |
| published_sndr, published_umax | model_ideal.sndr_db (dB), umax (FS) | 72.7 to 74.7, 0.85 to 0.95 | 72.82, 0.97 | | | sndr met, umax missed after three attempts |
| adder_bench, adder_reset | adder_sim.failures, unknown_outputs | 0, 0 | 0, 0 | | | met |
| adder_routed, adder_setup, adder_hold | adder_flow route_violations, setup and hold slack (ns) | 0, at least 0 | 0, 1.82, 0.17 | | | met |

Every figure of the table above comes from `signoff run signoff/suipa.toml` in `.ci/run` from a clean clone of f9b6f87 (schematic, the seeds that signoff fixes), except comparator_delay at tt and ff_hot, first-release figures that the run does not print, since the row judges ss_cold alone. With 0.25 pF of decoupling on vcm and 2 pF on vrefp and vrefn (design notes, Whole modulator) every modulator_dc run ends, the ss_cold run at +0.5 included. The op-amp's systematic offset (2.8 mV at tt) enters the DC error in full, because the right plates sit at vcmi in ph1 and at the virtual ground in ph2. int1_charge prints the rest as a switch-charge share of 1.49 mV at tt and 2.13 mV at ss_cold, which still holds finite-gain terms.

Locked rows of the drawn first integrator (signoff/int1.toml), on its extracted netlist with the other blocks from their schematics:

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| int1_extracted_ugf | int1_ac.ugf_mhz, four branches on (MHz) | at least 150 | 378 | 288 | 467 | figures met, judged on the schematic |
| int1_extracted_pm | int1_ac.pm_deg, three branches on (deg) | at least 60 | 57.9 | 63.0 | 57.5 | missed, four attempts in the design notes |
| lvs | suipa_int1 against its cells | match | | | | open, the cells hold wire loads |

These come from `signoff run signoff/int1.toml` in the same clean-clone run of f9b6f87 (extracted). The clean-clone `.ci/run` of 18f6720, which closes the release, printed the same figures for every row of both tables and of the project's own rows below (42 min on 8 cores with no other run, exit 0, SIGNOFF OPEN on both configurations with every failure on the pending list). signoff judges both rows on the schematic, because the other cells of the int1_ac bench are listed there without a layout. Without their wire loads the drawn cells match in LVS (`make layout-trial`). The design notes (Extracted rows of the first drawing) list the attempts and why the first drawing is not mended in place.

![modulator_dc at tt](doc/modulator_dc.png)

The waveform above is the first 400 ns of modulator_dc at tt with u_dc = 0.5 in the clean-clone run of f9b6f87 (schematic), drawn by `tools/plot_modulator.py`. The bench powers on from zero with rst high for two cycles. While the bias and the op-amps start in the first cycle, x2 passes above vcm once and comparators 2 and 3 decide 1 for a few slices. x1 and x2 then sit near vcmi until rst falls at 38.75 ns. Both integrators swing out to about 0.96 V and 0.81 V, and the loop settles within about 60 ns, well before cycle 33 where dc_error starts.

Rows of the project's own configuration:

| row | figure | target | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| comparator_offset_sigma | comparator_offset.offset_mv, sigma of 30 samples (mV) | at most 2 | 2.84 | | | missed, three attempts in the design notes |
| int1_settling | int1_step.residue at the next strobe, worst sequence | at most 0.2 | 0.024 | 0.167 | 0.014 | met |
| int2_settling | int2_step.residue at the next strobe, worst sequence | at most 0.2 | 0.072 | 0.173 | 0.041 | met |
| int1_departure | int1_step.departure_mv, decisions at 1 and 100 mV (mV) | at most 0.5 | 0.002 | 0.472 | 0.008 | met |

Printed figures without a row:

| figure | target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| int1_loop.ugf_mhz (MHz) and pm_reset_deg (deg) | 205 MHz, 45 deg | 516, 66.9 | 373, 68.7 | 618, 69.7 |
| int2_loop.ugf_mhz (MHz) and pm_reset_deg (deg) | 205 MHz, 45 deg | 300, 69.1 | 226, 80.3 | 365, 64.9 |
| alpha0 = exp(-pi f_loop / 400 MHz) from ugf_mhz, int1 and int2 | at most 0.2 | 0.017, 0.095 | 0.053, 0.169 | 0.008, 0.057 |
| int1_step.residue at 1.25 ns | alpha0 of int1 within 0.03 | -0.018 | 0.322 | -0.003 |
| sampler_hd.hd2_dbc, hd3_dbc (dBc), reltol 1e-7 | -80 | -81.9, -92.5 | -90.7, -96.3 | -82.5, -90.9 |
| sampler_hd.vin_tau_ns (ns), vin_tau_spread_ps (ps) | 0.15 ns, 30 ps | 0.065, 10 | 0.095, 19 | 0.062, 13 |
| comparator.dac_ns, dac within 8 mV of its level from the strobe (ns) | | 1.59 | 2.34 | 1.33 |
| bias_startup.startup_pct, start-up branch once started (%) | under 1 | 0.23 | 0.31 | 0.16 |
| opamp_ac.offset_mv, systematic (mV) | | 2.77 | 4.15 | -1.58 |

The op-amp offset sigma over the 30 samples of the same run is 1.44 mV, and the comparator's 2.84 mV. The rows of the project's own, the loop figures, alpha0 (computed from them), bias_startup.startup_pct and the op-amp offset come from the same clean-clone run of f9b6f87 (schematic). The int1_step residue at 1.25 ns, the sampler_hd figures and comparator.dac_ns are from the first release and were not run again on these cells, because no row uses them. The departure at ss_cold (0.472 mV) is close to its limit, and it grows with the capacitance on vcm (design notes, Whole modulator). The comparator offset stays above 2 mV, since the third attempt's larger input pair lowered the extracted int1 margin below 60 deg. signoff/pending lists every miss with its cause.

## Release

`signoff run --release` judges the release bars, where an open row fails as it stands. It was run once on this release, on a clean clone of 40bfcc7 with ../shared beside it, after `make layout`: on signoff/suipa.toml from 17:13 to 18:50 UTC (spec group 5041 s, faults group 3 of 3 planted faults caught in 743 s, with one other single-thread ngspice run on the machine), then on signoff/int1.toml in 1.5 min. Every failure is a row of signoff/pending. The last lines were:

```
SIGNOFF FAIL suipa (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF FAIL int1 (not signed off): 4 passed; failed: lvs, spec; not applicable: lef, rebuilt, goals
```

The spec group of suipa failed on sndr, published_umax, comparator_offset_sigma, opamp_offset and opamp_offset_sigma, and that of int1 on its two extracted rows, with its LVS. The planted faults are bias_startup_open, pair_bulk_on_vdd (fails supply_ripple, a model row) and first_rank_on_strobe in suipa, and isolated_well_margin in int1.

## Set-up

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 and the sign-off tool `signoff`, which judges every row of `signoff/suipa.toml` against the locked limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the verdict of this release. The commands below first install numpy, scipy, control, pytest and gdstk from requirements.txt. The path adder also needs Icarus Verilog, Yosys and the stock OpenROAD flow for ihp-sg13g2 under `$FLOW_HOME` (default `/opt/orfs/flow`).

```
make modulator      # the whole modulator at tt on u_dc = 0.5 (U_DC=-0.5 for the other input)
make layout         # build/gds/suipa_int1.gds and its parts, with the kit's PCells made by KLayout
make layout-trial   # DRC and LVS of every drawn cell against the schematic cells less their wire loads
make test           # unit tests, signoff run on each configuration, the pending list (about 100 min on 8 cores)
```

The drawn first integrator has its own configuration, `signoff/int1.toml`, whose rows run on its extracted netlist. Its layout, checks and extracted figures are described in the design notes (section Layout).

`.ci/run` installs what the tests use and runs `make test`. `make tables` rebuilds the gm/ID and delay tables. `tools/plot_modulator.py RUN_FOLDER` draws doc/modulator_dc.png from a modulator_dc run folder (it needs matplotlib).

## CPU time

`python3 tools/cpu_time.py CORNER` runs the modulator_dc deck for reset plus 10 cycles (240 ns) on one core and scales its CPU time by 16.

| deck | load | corner | CPU of reset plus 10 cycles | times 16 |
|---|---|---|---|---|
| first release | six to eight other runs | ss_cold | 154.5 s | 41.2 min |
| first release | six to eight other runs | ff_hot | 179.5 s | 47.9 min |
| first release, run again | two to three other runs | ss_cold | 185.1 s | 49.4 min |
| 0.5 ns gaps, two DACs a path | two to three other runs | ss_cold | 189.5 s | 50.5 min |
| 0.5 ns gaps, two DACs a path | two to three other runs | ff_hot | 198.1 s | 52.8 min |

The first-release deck was run again beside the new one on the same machine, since the machine's speed had moved between the two releases. The new phases keep 16 edge instants a cycle, and the new deck costs 2 % more than the first release's, which is the eight added DACs. One whole modulator_dc run with the new phases took 40 min of wall time at tt (`signoff sim signoff/suipa.toml modulator_dc --corner tt --at u_dc=0.5`, started 13:02 and ended 13:42 with two to five other runs on the machine). This is over the plan's 25 min budget and under its 50 min bound, with no device cut, and modulator_cpu_time stays on the pending list. The configuration sets patience = 2, so a run can take up to 100 min of wall time under the load of CI. In `.ci/run` from a clean clone of f9b6f87 the spec group of `signoff run signoff/suipa.toml` took 44 min and the whole of `.ci/run` 47 min, with one or two other runs on the machine. The modulator benches still use the schematic cells (design notes, section Extracted modulator). In the extracted cut that was tried, one int1_step run at tt took 13 min 39 s of wall time against 11 min 4 s from the schematics, and one int1_loop run 44 s against 28 s (`signoff sim signoff/suipa.toml BENCH --corner tt`, one or two other runs on the machine), so a modulator bench with the drawn cells extracted is about a quarter slower.

## Documents

doc/design_notes.rst holds the tables, the switch choice and every design failure with its cause and fix. doc/design_review.rst holds the review table with the status of each finding.
