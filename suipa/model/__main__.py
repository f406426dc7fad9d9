"""The model bench: block figures of this corner and sample, then SNDR and supply rejection of the model.

sndr_db is the SNDR of the in-band error power averaged over eight records, and sndr_lowest_db and
sndr_highest_db are the worst and best single record.
"""

import math
import sys

from suipa.model import blocks
from suipa.model.records import records_sndr
from suipa.model.spectrum import ripple_rejection_db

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
        records = records_sndr(params)
        sndr = (records.mean_db, records.lowest_db, records.highest_db)
        rejection = ripple_rejection_db(params)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in (*sndr, rejection)):
        print("model: the spectrum gave a figure that is not finite", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr[0]:.17g}")
    print(f"sndr_lowest_db = {sndr[1]:.4f}")
    print(f"sndr_highest_db = {sndr[2]:.4f}")
    print(f"ripple_rejection_db = {rejection:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
