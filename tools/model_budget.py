#!/usr/bin/env python3
"""SNDR budget of model bench runs: each error of the model taken out in turn, eight records a case.

| case | taken out |
|---|---|
| settling | both integrators' residues (infinite loop frequency), so every packet lands whole within its slice; the departure goes with it, since a departing path keeps a share of the unsettled charge |
| departure | the charge kept by a departing path (departure_share1 and 2 at 0), settling otherwise as measured |
| int1_settling | int1's residues and its departure, int2 as measured |
| decision_time | the comparator's delay (t_comparator and tau_comparator 0), so the DACs move at the strobe or the enable |
| noise | kT/C and op-amp noise |
| ci1_mismatch | CI1 differences between paths (each path at the mean) |
| comparator_offsets | the eight comparator offsets |
| opamp_offsets | both op-amps' offsets (offset1, offset2) |
| distortion | the sampler's HD2 and HD3 |
| finite_gain | finite op-amp gain in both integrators |
| timing_b | nothing: the DACs move at the later of the decision and an enable 1.05 ns after the strobe |
| everything | all of the above, which leaves the loop's own quantization |

The residues are part of the loop filter, so the settling, int1_settling and everything cases also move
the loop's own quantization (the loop without residues is the delayed-integrator loop of the paper's
Eq. 7 with alpha0 = gamma0 = 0).

Each case runs the records of the model bench (same seeds and tone phases), so a case and the measured
parameters are compared record by record. The term of a case is its share of the in-band error against
the signal, 10 log10(P_err(measured) - P_err(case)). It is printed as 'under X' when the mean difference
is within two standard errors of the eight paired differences, X being the mean plus two standard errors,
as 'adds X' when taking the case out raises the error beyond that spread, and as 'none' when the case
leaves every record as measured.
"""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from suipa.model import blocks
from suipa.model.loop import PATHS
from suipa.model.records import RECORDS, records_sndr
from suipa.model.runs import RunError, read_run

ENABLE_B = 1.05e-9
SPREAD = 2.0


def settled(params):
    return replace(params, f_loop1=math.inf, f_loop2=math.inf)


def without_departure(params):
    return replace(params, departure_share1=0.0, departure_share2=0.0)


def int1_settled(params):
    return replace(params, f_loop1=math.inf)


def decision_at_strobe(params):
    return replace(params, t_comparator=0.0, tau_comparator=0.0)


def without_noise(params):
    return replace(params, noise_rms=0.0)


def equal_ci1(params):
    return replace(params, ci1=(sum(params.ci1) / PATHS,) * PATHS)


def without_comparator_offsets(params):
    return replace(params, comparator_offset=(0.0,) * PATHS)


def without_opamp_offsets(params):
    return replace(params, offset1=0.0, offset2=0.0)


def without_distortion(params):
    return replace(params, hd2_dbc=-math.inf, hd3_dbc=-math.inf)


def infinite_gain(params):
    return replace(params, gain1=math.inf, gain2=math.inf)


def timing_b(params):
    return replace(params, t_enable=ENABLE_B)


REMOVALS = (settled, without_departure, decision_at_strobe, without_noise, equal_ci1,
            without_comparator_offsets, without_opamp_offsets, without_distortion, infinite_gain)


def everything_out(params):
    for removal in REMOVALS:
        params = removal(params)
    return params


CASES = {
    "settling": ("both residues, with the departure", settled),
    "departure": ("the departing charge alone", without_departure),
    "int1_settling": ("int1 residues, with its departure", int1_settled),
    "decision_time": ("decision at the strobe", decision_at_strobe),
    "noise": ("kT/C and op-amp noise", without_noise),
    "ci1_mismatch": ("CI1 mismatch (equal CI1)", equal_ci1),
    "comparator_offsets": ("the eight comparator offsets", without_comparator_offsets),
    "opamp_offsets": ("op-amp offsets (offset1, offset2)", without_opamp_offsets),
    "distortion": ("sampler HD2 and HD3", without_distortion),
    "finite_gain": ("finite op-amp gain", infinite_gain),
    "timing_b": ("nothing, enable at 1.05 ns (timing B)", timing_b),
    "everything": ("all errors, leaving quantization", everything_out),
}


def cases(params):
    return {name: change(params) for name, (_, change) in CASES.items()}


def term(measured, case, spread=SPREAD):
    """Share of the in-band error against the signal that the case takes out, as text in dB."""
    difference = numpy.asarray(measured) - numpy.asarray(case)
    mean = float(numpy.mean(difference))
    error = float(numpy.std(difference, ddof=1) / math.sqrt(len(difference))) if len(difference) > 1 else 0.0
    if abs(mean) <= spread * error:
        bound = max(mean, 0.0) + spread * error
        return f"under {10 * math.log10(bound):.1f}" if bound > 0 else "none"
    if mean < 0:
        return f"adds {10 * math.log10(-mean):.1f}"
    return f"{10 * math.log10(mean):.1f}"


def budget(params, records=RECORDS, run=None):
    """Rows of (case, taken out, SNDR, gain, error against the signal, term), the measured case first."""
    keywords = {} if run is None else {"run": run}
    measured = records_sndr(params, records, **keywords)
    rows = [("measured", "nothing", measured.mean_db, 0.0, -measured.mean_db, "")]
    for name, case in cases(params).items():
        result = records_sndr(case, records, **keywords)
        rows.append((name, CASES[name][0], result.mean_db, result.mean_db - measured.mean_db, -result.mean_db,
                     term(measured.error, result.error)))
    return rows


def table(rows, corner, sample, logged):
    point = corner if sample is None else f"{corner} sample {sample}"
    lines = [f"| case | taken out | {point} ({logged:.2f} dB logged), SNDR (dB) | gain (dB) | "
             f"error (dB against the signal) | term (dB against the signal) |",
             "|---|---|---|---|---|---|"]
    for name, removes, sndr, gain, error, share in rows:
        lines.append(f"| {name} | {removes} | {sndr:.2f} | {gain:+.2f} | {error:.1f} | {share} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folders", type=Path, nargs="+", help="run folders of the model bench, such as "
                        "build/signoff/suipa.sim.model/spec/model/ss_cold_sample_1")
    arguments = parser.parse_args()
    status = 0
    for folder in arguments.folders:
        try:
            params, logged, corner, sample, seed = read_run(folder.resolve())
            rows = budget(params)
        except (RunError, blocks.BlockError, ValueError) as error:
            print(f"model_budget: {folder}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{folder} (seed {seed}, {RECORDS} records a case)\n")
        print(table(rows, corner, sample, logged), end="\n\n", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
