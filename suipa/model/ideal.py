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
| umax | on the single-path loop, Eq. 7 with alpha0 = gamma0 = 0, since Algorithm 1 applies the dynamic range scaling (step 2) before the K-path integrators are mapped in (step 4); the stable-range search of scaleABCD in R. Schreier's Delta-Sigma Toolbox, which the paper used for its dynamic range scaling: a DC input after a ten-slice raised-cosine start, plus Gaussian noise of 0.01 (seed 0), both scaled by the amplitude; an amplitude is unstable once the quantizer input c2 x2 exceeds nlev + 5 = 7; a coarse pass over 0.1 to 1.0 FS in 0.1 steps of 1000 slices finds the first unstable amplitude u0 (1.0 if none), and a fine pass of 10^5 slices over ten amplitudes from 0.7 u0 to u0 gives umax, the last one before the first unstable one |
"""

import sys

import numpy

from suipa.model.loop import FS, cifb_abcd, eq3_settling, integrators_abcd, kd1s_abcd, simulate_abcd
from suipa.model.spectrum import SLICES, sndr_db, tone

F_LOOP = 3 * FS
TONE_BIN = 61
LEVELS_DBFS = numpy.arange(-12.0, 0.25, 0.5)
START_SLICES = 10
DITHER = 0.01
COARSE_GRID = numpy.round(numpy.arange(0.1, 1.05, 0.1), 1)
COARSE_SLICES = 1000
FINE_POINTS = 10
FINE_SLICES = 10 ** 5
Y_MAX = 2 + 5
C2 = 7.66


def published_loop(g1, settling=None):
    settling = eq3_settling(F_LOOP) if settling is None else settling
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


def stability_input(slices, seed=0):
    start = 0.5 * (1 - numpy.cos(numpy.pi * numpy.arange(START_SLICES) / START_SLICES))
    level = numpy.concatenate([start, numpy.ones(slices)])
    return level + DITHER * numpy.random.default_rng(seed).normal(size=len(level))


def unstable(abcd, amplitude, test_input):
    _, states = simulate_abcd(abcd, amplitude * test_input)
    return numpy.max(numpy.abs(quantizer_input(abcd, states))) > Y_MAX


def max_stable_amplitude(abcd):
    coarse = stability_input(COARSE_SLICES)
    limit = 1.0
    for amplitude in COARSE_GRID:
        if unstable(abcd, amplitude, coarse):
            limit = amplitude
            break
    if limit == COARSE_GRID[0]:
        raise RuntimeError(f"the loop is unstable at {limit} FS, the first amplitude of the coarse pass")
    fine = stability_input(FINE_SLICES)
    stable = None
    for amplitude in numpy.linspace(0.7 * limit, limit, FINE_POINTS):
        if unstable(abcd, amplitude, fine):
            break
        stable = amplitude
    if stable is None:
        raise RuntimeError(f"the loop is unstable at {0.7 * limit:.2f} FS, the first amplitude of the fine pass")
    return stable


def main():
    for g1, suffix in ((0.00375, ""), (0.04, "_g1_0p04")):
        abcd = published_loop(g1)
        sndr, level = peak_sndr(abcd)
        umax = max_stable_amplitude(published_loop(g1, settling=(0.0, 0.0)))
        print(f"sndr_db{suffix} = {sndr:.2f}")
        print(f"peak_dbfs{suffix} = {level:.1f}")
        print(f"umax{suffix} = {umax:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
