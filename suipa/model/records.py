"""SNDR of several records, each with its own noise seed and tone phase."""

import math
from dataclasses import dataclass, replace

import numpy

from suipa.model.loop import simulate
from suipa.model.spectrum import SLICES, TONE_BIN, sndr_db, tone

RECORDS = 8
PHASE_STEP = 0.7
AMPLITUDE = 0.5


@dataclass
class Records:
    """In-band error power against the signal of each record, and the SNDR of their mean."""

    error: numpy.ndarray

    @property
    def mean_db(self):
        return -10 * math.log10(numpy.mean(self.error))

    @property
    def lowest_db(self):
        return -10 * math.log10(numpy.max(self.error))

    @property
    def highest_db(self):
        return -10 * math.log10(numpy.min(self.error))


def record_input(record, slices=SLICES, tone_bin=TONE_BIN, amplitude=AMPLITUDE):
    return tone(amplitude, tone_bin, slices, phase=PHASE_STEP * record)


def records_sndr(params, records=RECORDS, slices=SLICES, tone_bin=TONE_BIN, run=simulate):
    """Record r takes noise seed params.seed + r and the tone's phase r times PHASE_STEP."""
    if records < 1:
        raise ValueError(f"records must be at least 1, not {records}")
    error = numpy.empty(records)
    for record in range(records):
        result = run(replace(params, seed=params.seed + record), record_input(record, slices, tone_bin))
        error[record] = 10 ** (-sndr_db(result.v, tone_bin) / 10)
    return Records(error=error)
