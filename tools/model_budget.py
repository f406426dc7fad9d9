#!/usr/bin/env python3
"""SNDR of one model bench run with each error of the model taken out in turn."""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from suipa.model import blocks
from suipa.model.loop import PATHS
from suipa.model.runs import RunError, read_run
from suipa.model.records import records_sndr

SETTLED_HZ = 1e12


def cases(params):
    mean_ci1 = sum(params.ci1) / PATHS
    return {
        "measured": params,
        "without_noise": replace(params, noise_rms=0.0),
        "without_distortion": replace(params, hd2_dbc=-math.inf, hd3_dbc=-math.inf),
        "infinite_gain": replace(params, gain1=math.inf, gain2=math.inf),
        "without_offsets": replace(params, offset1=0.0, offset2=0.0, comparator_offset=(0.0,) * PATHS),
        "equal_ci1": replace(params, ci1=(mean_ci1,) * PATHS),
        "int1_settled": replace(params, f_loop1=SETTLED_HZ),
        "int2_settled": replace(params, f_loop2=SETTLED_HZ),
        "int1_loop_1p2": replace(params, f_loop1=1.2 * params.f_loop1),
        "decision_0p15ns_earlier": replace(params, t_comparator=params.t_comparator - 0.15e-9),
        "state_0p2ns_longer": replace(params, t_state1=params.t_state1 + 0.2e-9,
                                      t_state2=params.t_state2 + 0.2e-9),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the model bench, such as "
                        "build/signoff/suipa.sim.model/spec/model/ss_cold_sample_1")
    arguments = parser.parse_args()
    try:
        params, logged, corner, sample, seed = read_run(arguments.folder.resolve())
        print(f"corner = {corner}")
        print(f"sample = {sample}")
        print(f"seed = {seed}")
        print(f"sndr_db_logged = {logged:.4f}")
        for name, case in cases(params).items():
            print(f"mean_sndr_db_{name} = {records_sndr(case).mean_db:.2f}", flush=True)
    except (RunError, blocks.BlockError, ValueError) as error:
        print(f"model_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
