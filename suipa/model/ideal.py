"""The published loop under the published conditions, against Section IV of "Synthesis of Higher-Order
K-Delta-1-Sigma Modulators for Wideband ADCs" (V. Saxena and R. J. Baker).

| condition | value |
|---|---|
| loop | Eq. 7 from the CIFB loop of Fig. 4 and the integrators of Eq. 9 |
| coefficients | a1 = b1 = 0.125, a2 = 0.1, c1 = 0.223, c2 = 7.66, g1 = 0.00375 and 0.04 |
| integrators | Eq. 3's W(z), beta f_un = 3 fs (150 MHz at fs = 50 MHz), infinite gain, no noise or offset |
| record | 2^16 slices, four-term Blackman-Harris window, 3.125 MHz band |
| tone | bin 61, the lower of the two primes (61, 67) nearest fB/8 (bin 64) |
| sndr_db | peak over -12 to 0 dBFS in 0.5 dB steps |
| umax | sine at the tone bin, 0.50 to 1.00 FS in 0.01 steps; an amplitude is unstable once the quantizer input c2 x2 exceeds nlev + 5 = 7, the stability threshold of scaleABCD in R. Schreier's Delta-Sigma Toolbox, which the paper used for its dynamic range scaling; umax is the last amplitude below the first unstable one |
"""

import sys

import numpy

from suipa.model.loop import FS, cifb_abcd, eq3_settling, integrators_abcd, kd1s_abcd, simulate_abcd
from suipa.model.spectrum import SLICES, sndr_db, tone

F_LOOP = 3 * FS
TONE_BIN = 61
LEVELS_DBFS = numpy.arange(-12.0, 0.25, 0.5)
UMAX_GRID = numpy.round(numpy.arange(0.50, 1.005, 0.01), 2)
Y_MAX = 2 + 5
C2 = 7.66


def published_loop(g1):
    settling = eq3_settling(F_LOOP)
    loop = cifb_abcd(a1=0.125, a2=0.1, b1=0.125, c1=0.223, c2=C2, g1=g1)
    return kd1s_abcd(loop, integrators_abcd([settling, settling]))


def quantizer_input(abcd, states):
    return states @ abcd[2][0]


def peak_sndr(abcd, levels=LEVELS_DBFS, slices=SLICES):
    figures = []
    for level in levels:
        v, _ = simulate_abcd(abcd, tone(10 ** (level / 20), TONE_BIN, slices))
        figures.append(sndr_db(v, tone_bin=TONE_BIN))
    best = int(numpy.argmax(figures))
    return figures[best], levels[best]


def max_stable_amplitude(abcd, grid=UMAX_GRID, slices=SLICES):
    stable = None
    for amplitude in grid:
        _, states = simulate_abcd(abcd, tone(amplitude, TONE_BIN, slices))
        if numpy.max(numpy.abs(quantizer_input(abcd, states))) > Y_MAX:
            break
        stable = amplitude
    if stable is None:
        raise RuntimeError(f"the loop is unstable at {grid[0]} FS, the first amplitude of the grid")
    return stable


def main():
    for g1, suffix in ((0.00375, ""), (0.04, "_g1_0p04")):
        abcd = published_loop(g1)
        sndr, level = peak_sndr(abcd)
        umax = max_stable_amplitude(abcd)
        print(f"sndr_db{suffix} = {sndr:.2f}")
        print(f"peak_dbfs{suffix} = {level:.1f}")
        print(f"umax{suffix} = {umax:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
