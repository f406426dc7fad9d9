"""Spectrum of the decision sequence: four-term Blackman-Harris window, coherent tones."""

import math

import numpy

SLICES = 2 ** 16
SLICE_RATE = 400e6
BAND_HZ = 3.125e6
TONE_BIN = 163
RIPPLE_INPUT_BIN = 101
DC_BINS = 4
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# the window's spectrum is exactly zero past three bins, so four bins either side hold every tone
LEAKAGE_BINS = 4


def blackman_harris(length):
    phase = 2 * math.pi * numpy.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * numpy.cos(phase) + a2 * numpy.cos(2 * phase) - a3 * numpy.cos(3 * phase)


def tone(amplitude, bin, slices=SLICES, phase=0.0):
    return amplitude * numpy.sin(2 * math.pi * bin * numpy.arange(slices) / slices + phase)


def band_bins(band_hz, slice_rate, slices):
    last = int(math.floor(band_hz / (slice_rate / slices) + 1e-9))
    return numpy.arange(DC_BINS, last + 1)


def _power(v):
    v = numpy.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < 64:
        raise ValueError(f"a spectrum needs one sequence of at least 64 slices, not shape {v.shape}")
    if not numpy.all(numpy.isfinite(v)):
        raise ValueError("the sequence holds a value that is not finite")
    window = blackman_harris(len(v))
    spectrum = numpy.fft.rfft(v * window)
    return numpy.abs(spectrum) ** 2, window


def _tone_bins(tone_bin):
    return numpy.arange(tone_bin - LEAKAGE_BINS, tone_bin + LEAKAGE_BINS + 1)


def sndr_db(v, tone_bin=TONE_BIN, band_hz=BAND_HZ, slice_rate=SLICE_RATE):
    power, _ = _power(v)
    band = band_bins(band_hz, slice_rate, len(v))
    signal_bins = _tone_bins(tone_bin)
    if tone_bin - LEAKAGE_BINS < DC_BINS or tone_bin + LEAKAGE_BINS > band[-1]:
        raise ValueError(f"tone bin {tone_bin} and its leakage are not inside the band")
    noise_bins = numpy.setdiff1d(band, signal_bins)
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def tone_amplitude(v, tone_bin):
    """Amplitude of the tone at tone_bin from the power in its leakage bins."""
    power, window = _power(v)
    return 2 * math.sqrt(power[_tone_bins(tone_bin)].sum() / (len(v) * numpy.sum(window ** 2)))


def ripple_rejection_db(params, ripple_volts=0.02, ripple_bin=TONE_BIN, input_bin=RIPPLE_INPUT_BIN,
                        amplitude=0.5, slices=SLICES):
    """Supply ripple against its image in the decisions, referred to vin."""
    from suipa.model.loop import simulate

    ripple = tone(ripple_volts, ripple_bin, slices)
    result = simulate(params, tone(amplitude, input_bin, slices), ripple=ripple)
    referred = tone_amplitude(result.v, ripple_bin) * params.vfs
    if referred <= 0:
        raise ValueError("the ripple left nothing at its bin")
    return 20 * math.log10(ripple_volts / referred)
