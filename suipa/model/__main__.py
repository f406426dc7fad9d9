"""The model bench: block figures of this corner and sample, then SNDR and supply rejection of the model."""

import math
import sys

from suipa.model import blocks
from suipa.model.loop import simulate
from suipa.model.spectrum import SLICES, TONE_BIN, ripple_rejection_db, sndr_db, tone

# every field of Parameters is measured at each run, so a run leaves out no figure


def main():
    try:
        params, figures = blocks.measure()
    except (blocks.BlockError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    blocks.print_figures(figures)

    # -6 dBFS tone at the prime bin nearest 1 MHz
    try:
        result = simulate(params, tone(0.5, TONE_BIN, SLICES))
        sndr = sndr_db(result.v, TONE_BIN)
        rejection = ripple_rejection_db(params)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not (math.isfinite(sndr) and math.isfinite(rejection)):
        print("model: the spectrum gave a figure that is not finite", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.17g}")
    print(f"ripple_rejection_db = {rejection:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
