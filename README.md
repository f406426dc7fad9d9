# SUIPA

SUIPA is a second-order, single-bit K-Delta-1-Sigma modulator for the IF channel of an FMCW radar receiver on IHP SG13G2. Eight time-interleaved paths clocked at fs = 50 MHz share one switched-capacitor integrator per stage, so the loop runs at an effective 400 MS/s while each path and each op-amp runs at 50 MHz. The signal band is 3.125 MHz (OSR 64) and the target is 66 dB SNDR at -6 dBFS. The circuit is single-ended around vcm = 0.6 V, uses sg13_lv devices, cap_cmim and rppd, and runs from one 1.2 V supply. A path adder in SystemVerilog sums the eight decisions of each fs cycle.

This is the third release. The whole modulator runs on schematic transistors at every corner and under mismatch, and every locked transistor row is met there. The first integrator is drawn by a gdstk script with no DRC violation, but its extracted loop misses the phase-margin row. With it extracted, the whole modulator meets the DC transfer row at every corner. The error-and-noise model of the K-path loop (suipa/model) is calibrated against packet decks of both integrators and misses the SNDR row at ss_cold and ff_hot (65.0 to 65.5 dB against 66). Every row still missed is listed in signoff/pending with its attempts. doc/datasheet.rst is the reference for integrating SUIPA.

## Block diagram

```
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
```

Path k samples vin on CI1 and x1 on CI2 while ph1_k is high, and comparator k strobes on x2 when ph1_k falls. When ph2_k rises 0.5 ns later, the path joins both virtual grounds with its two DACs still at the previous decision, and the toggle to the new decision follows when the comparator's latch lands. The datasheet gives the timing, the pins and the levels.

## Results

Each figure names its source and its run (listed below the table). Rows without corners show their single figure under tt, and two figures in one cell are u_dc = +0.5 and -0.5, or mismatch samples 1 and 2.

| row | limit | tt | ss_cold | ff_hot | source | run | status |
|---|---|---|---|---|---|---|---|
| dc_transfer_typical, dc_transfer (FS) | at most 0.02 | 0.0078 / 0.0098 | 0.0098 / 0.0137 | 0.0039 / 0.0020 | schematic | A | met |
| dc_transfer with suipa_int1 drawn (FS) | at most 0.02 | 0.0117 / 0.0156 | 0.0020 / 0.0059 | 0.0078 / 0.0039 | extracted int1, other blocks schematic | H | met |
| dc_transfer_mismatch, u_dc = +0.5 (FS) | at most 0.02, tt | 0.0156 / 0.0000 | | | schematic | A | met |
| power (mW) | at most 6, tt | 2.79 / 2.81 | 1.51 / 1.53 | 5.49 / 5.53 | schematic | A | met |
| opamp_gain (dB) | at least 50 | 58.7 | 59.6 | 52.2 | schematic | A | met |
| opamp_psrr at 1 MHz (dB) | at least 35 | 59.3 | 62.6 | 48.6 | schematic | A | met |
| int1_ugf, four branches on (MHz) | at least 150 | 516 | 373 | 618 | schematic | A | met |
| int1_pm, three branches on (deg) | at least 60 | 61.7 | 68.4 | 61.1 | schematic | A | met |
| int2_pm, three branches on (deg) | at least 60 | 81.4 | 85.6 | 80.1 | schematic | A | met |
| comparator_delay at 1 mV (ns) | at most 1.2, ss_cold | 0.603 | 0.958 | 0.530 | schematic | F, A at ss_cold | met |
| bias_startup (us) | at most 5 | 0.037 | 0.032 | 0.032 | schematic | A | met |
| int1_settling, residue at the next strobe | at most 0.2 | 0.024 | 0.167 | 0.014 | schematic | A | met |
| int2_settling, residue at the next strobe | at most 0.2 | 0.072 | 0.173 | 0.041 | schematic | A | met |
| int1_departure (mV) | at most 0.5 | 0.002 | 0.472 | 0.008 | schematic | A | met |
| opamp_offset (mV) | -0.5 to 0.5 | 2.77 | 4.15 | -1.58 | schematic | A | missed, four attempts |
| opamp_offset_sigma, 30 samples (mV) | at most 1.2, tt | 1.44 | | | schematic | A | missed, best 1.13 not kept |
| comparator_offset_sigma, 30 samples (mV) | at most 2, tt | 2.84 | | | schematic | A | missed, three attempts |
| sndr at -6 dBFS, mean of eight records (dB) | at least 66 | 66.25 / 66.09 | 65.13 / 65.45 | 65.05 / 65.33 | model, calibrated | B | missed at ss_cold and ff_hot; stretch 72 unmet |
| supply_ripple (dB) | at least 25 | 55.7 / 56.3 | 61.5 / 56.3 | 47.6 / 46.8 | model, op-amp path alone | B | met |
| model_calibration_low, model_calibration_high (model over packet deck) | 1 to 1.15 | 1.00, 1.15 | 1.00, 1.21 / 1.18 | 1.00, 1.15 | model against schematic decks | B | high missed at ss_cold, three attempts |
| model_agreement, x1 (mV RMS) | at most 10 | 1.97 | 10.53 | 3.08 | calibrated model against schematic | G | missed at ss_cold, on the pending list |
| published_sndr (dB) | 72.7 to 74.7 | 72.82 | | | model, ideal op-amps | D | met |
| published_umax (FS) | 0.85 to 0.95 | 0.97 | | | model, ideal op-amps | D | out of reach after three attempts, printed as unmet |
| adder_bench, adder_reset | no failure, no unknown output | 0 of 175, 0 | | | logic, Icarus | E | met |
| adder_routed, adder_setup, adder_hold | no violation, slack at least 0 | 0, 1.82 ns, 0.17 ns | | | logic, OpenROAD | E | met |
| int1_extracted_ugf (MHz) | at least 150 | 378 | 288 | 467 | extracted | A | open, judged on the schematic |
| int1_extracted_pm (deg) | at least 60 | 57.9 | 63.0 | 57.5 | extracted | A | missed, four attempts |
| int1_extracted_dc_error, int1_charge (mV) | -7 to 7 | 5.30 | 7.91 | -2.77 | extracted | H | missed at ss_cold, where the drawn modulator meets dc_transfer |
| lvs of suipa_int1 | match | | | | extracted | A | fails on the cells' wire loads |

Runs:

- A: `.ci/run` on a clean clone of f9b6f87, which runs `signoff run signoff/suipa.toml` (schematic cells with their estimated wire loads) and `signoff run signoff/int1.toml` (suipa_int1 extracted, the other blocks of its bench from their schematics). The clean-clone `.ci/run` of 18f6720 printed the same figures for every row, and the release run of 40bfcc7 printed them again for every locked row.
- B: `signoff sim signoff/suipa.toml model --corner CORNER --samples 2 -j 2` at 33bce67 at each corner, the model on block runs and packet decks of the schematic cells, calibrated against the decks (design notes, Model calibration). The uncalibrated model of the third release read 65.86 / 66.02, 64.46 / 64.55 and 64.83 / 65.48 dB from one record a sample.
- H: `signoff sim signoff/int1.toml int1_charge --corner tt,ss_cold,ff_hot` and `signoff sim layout/trial/int1_drawn.toml modulator_dc --corner tt,ss_cold,ff_hot --at u_dc=0.5,-0.5` on the drawing of 98f08de (suipa_int1 extracted, the other blocks from their schematics).
- G: `.ci/run` on a clean clone of 9e2bf0e (`signoff run signoff/suipa.toml`, its model_match bench on the calibrated model). Its model bench printed the figures of B's runs at 1572a02, before the int2 packet deck's other paths took fixed DAC levels.
- D: the model_ideal bench (`python3 -m suipa.model.ideal`), commit not recorded (figures recorded in c8d9c4d), printed again by the release run of 40bfcc7.
- E: `signoff sim signoff/suipa.toml adder_sim adder_flow --corner tt`, commit not recorded (figures recorded in c8d9c4d), printed again by the release run of 40bfcc7.
- F: the comparator bench of the first release at tt and ff_hot, commit not recorded (figures recorded in f3967f6). The row judges ss_cold alone, so later runs do not print the other corners.

The design notes hold the attempts on every missed row, the figures printed without a row, the release runs and the CPU time of one modulator run.

## Set-up

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 and the sign-off tool `signoff`, which judges every row of the configurations in signoff/ against the locked limits. The layout needs KLayout, Magic and netgen, and the path adder needs Icarus Verilog, Yosys and the stock OpenROAD flow for ihp-sg13g2 under `$FLOW_HOME` (default `/opt/orfs/flow`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the verdict of this release.

On a fresh machine:

```
make modulator      # the whole modulator at tt on u_dc = 0.5 (U_DC=-0.5 for the other input)
make test           # unit tests, signoff run on each configuration, and the open items
```

Both install numpy, scipy, control, pytest and gdstk from requirements.txt first. The open items are kept in signoff/pending, each with its cause, and `make test` prints them before and after the runs, so CI (`.ci/run`, which calls `make test`) prints them too. The last timed `.ci/run`, on a clean clone of 2d20dec, took 84.9 min (5092 s) on 8 cores with no other run on the machine and exited 0, with `SIGNOFF OPEN` on both configurations, every failure on the pending list and all four planted faults caught: the signoff/suipa.toml spec items in 3426 s and its faults in 1562 s, with signoff/int1.toml run beside those faults. The clean-clone run of c478070, with int1 run first and the step benches' rows last, took 106.8 min; that of 14ebc0c, before the model bench simulated its decks without mismatch once a corner, took 178.2 min on a slower day of the same machine, and the CI run of f02382b did not end within CI's 120 min limit. The eight modulator_dc runs hold all eight cores for their first 34 to 40 min of the spec items (design notes, CPU time of one run).

Other targets are `make layout` (GDS of the drawn first integrator under build/gds), `make layout-trial` (DRC and LVS of every drawn cell against the schematic cells less their wire loads), `make layout-png`, `make crossings` and `make tables`.

## Documents

| document | content |
|---|---|
| doc/datasheet.rst | pins, levels, timing, reset, adder latency and performance by corner |
| doc/design_notes.rst | tables, sizing, every design failure with its cause and fix, layout, model, release runs and CPU time |
| doc/design_review.rst | findings of the design reviews with their status |
| doc/crossings.rst | the block benches at the crossings of the specification's ranges |
