"""Figures that the project computes from its own transient benches."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

PATHS = 8


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    period_ns: float = 20.0
    slice_ns: float = 2.5
    ph2_middle_ns: float = 14.8
    reset_cycles: int = 2
    first_cycle: int = 33
    last_cycle: int = 160

    def read_times(self, path):
        cycles = numpy.arange(self.first_cycle, self.last_cycle + 1) + self.reset_cycles - 1
        return (cycles * self.period_ns + path * self.slice_ns + self.ph2_middle_ns) * 1e-9


def read_wrdata(path, columns):
    """Time and the named number of vectors from an ngspice wrdata file (pairs of scale and value)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(words)} words where {2 * columns} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    data = numpy.array(rows)
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, data[:, 1::2].T


def sample_bits(time, wave, vdd, times):
    """Logic levels of one output at the given times; a level between 20 and 80 % of vdd is an error."""
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.2f} ns, before the last read at {times[-1] * 1e9:.2f} ns")
    level = numpy.interp(times, time, wave) / vdd
    undecided = (level > 0.2) & (level < 0.8)
    if numpy.any(undecided):
        where = times[numpy.argmax(undecided)] * 1e9
        raise MeasureError(f"an undecided bit ({level[numpy.argmax(undecided)]:.2f} vdd) at {where:.2f} ns")
    return (level >= 0.8).astype(int)


def dc_estimate(bits):
    """u_est = mean(S)/4 - 1, where S is the eight-path sum of each cycle and a 1 counts as +1."""
    bits = numpy.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != PATHS or bits.shape[0] == 0:
        raise MeasureError(f"bits must be cycles by {PATHS} paths, not {bits.shape}")
    if not numpy.isin(bits, (0, 1)).all():
        raise MeasureError("bits must be 0 or 1")
    return bits.sum(axis=1).mean() / 4 - 1


def dc_error(bits, u_dc):
    return abs(dc_estimate(bits) - u_dc)


def modulator_bits(path, timing=Timing()):
    """Bits of every path and cycle, u_dc and vdd from the modulator_dc bench's file."""
    time, vectors = read_wrdata(path, 2 + PATHS)
    vdd, u_dc = vectors[0][-1], vectors[1][-1]
    if not 0.9 < vdd < 1.5:
        raise MeasureError(f"a supply of {vdd} V is out of range")
    bits = numpy.array([sample_bits(time, vectors[2 + path], vdd, timing.read_times(path)) for path in range(PATHS)]).T
    return bits, u_dc


def main(argv=None):
    parser = argparse.ArgumentParser(description="prints dc_error from the modulator_dc bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        bits, u_dc = modulator_bits(Path(arguments.folder, "bits.txt"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"u_est = {dc_estimate(bits):.6f}")
    print(f"ones_pct = {100 * bits.mean():.3f}")
    print(f"dc_error = {dc_error(bits, u_dc):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
