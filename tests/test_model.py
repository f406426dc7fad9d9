import dataclasses
import math

import numpy
import pytest
from scipy import signal

from suipa.model import loop, match, spectrum
from suipa.model.loop import Parameters


def delayed_loop(g1=0.00375):
    return loop.kd1s_abcd(loop.cifb_abcd(g1=g1), loop.integrators_abcd([(0.0, 0.0), (0.0, 0.0)]))


def zero_mhz(abcd):
    poles = numpy.linalg.eigvals(abcd[0])
    return numpy.max(numpy.abs(numpy.angle(poles))) / (2 * math.pi) * loop.PATHS * loop.FS / 1e6


# settling

def test_no_residue_is_the_delayed_integrator():
    packets = numpy.random.default_rng(3).normal(size=200)
    assert numpy.allclose(loop.settling_response(packets, 0.0, 0.0), numpy.cumsum(packets), atol=1e-12)


@pytest.mark.parametrize("fraction, decay", [(0.3, 0.2), (0.15, 0.02), (0.6, 0.5)])
def test_settling_follows_w_of_z(fraction, decay):
    packets = numpy.random.default_rng(4).normal(size=500)
    numerator, denominator = loop.settling_filter(fraction, decay)
    expected = numpy.cumsum(signal.lfilter(numerator, denominator, packets))
    assert numpy.allclose(loop.settling_response(packets, fraction, decay), expected, atol=1e-12)


def test_swapped_residue_and_decay_is_noticed():
    packets = numpy.random.default_rng(5).normal(size=500)
    numerator, denominator = loop.settling_filter(0.3, 0.2)
    expected = numpy.cumsum(signal.lfilter(numerator, denominator, packets))
    assert not numpy.allclose(loop.settling_response(packets, 0.2, 0.3), expected, atol=1e-3)


def test_residue_of_a_packet():
    tau = 1 / (2 * math.pi * 250e6)
    assert loop.residue(2e-9, tau) == pytest.approx(math.exp(-math.pi), rel=1e-12)
    assert loop.residue(-1e-9, tau) == 1.0


def test_departure_keeps_beta_times_the_unsettled_part():
    # 1 mV still to come, beta 0.6, CI1/CF1 0.125: the final value drops 75 uV
    assert loop.departure(0.125, 0.6, 1e-3, 0.0, math.inf) == pytest.approx(-75e-6, rel=1e-12)
    # finite gain alone: x1 of 0.2 V over a gain of 1000 leaks 25 uV through the same path
    assert loop.departure(0.125, 0.6, 0.0, 0.2, 1000.0) == pytest.approx(-25e-6, rel=1e-12)


# block form

def test_resonator_zero_from_eq7():
    assert zero_mhz(delayed_loop()) == pytest.approx(1.84, abs=0.01)
    angle = math.sqrt(0.00375 * 0.223)
    assert zero_mhz(delayed_loop()) == pytest.approx(angle / (2 * math.pi) * 400, rel=1e-3)


def test_doubled_g1_moves_the_zero():
    assert abs(zero_mhz(delayed_loop(g1=2 * 0.00375)) - 1.84) > 0.5


def test_eq3_settling_factor():
    alpha0, gamma0 = loop.eq3_settling(150e6)
    assert alpha0 == pytest.approx(math.exp(-math.pi * 150 / 400), rel=1e-12)
    assert gamma0 == pytest.approx(0.75 * alpha0, rel=1e-12)


def test_lifted_loop_without_settling_is_the_delayed_cifb_loop():
    u = spectrum.tone(0.5, 163, 4096)
    params = Parameters.ideal(f_loop=math.inf)
    result = loop.simulate(params, u)
    v, states = loop.simulate_abcd(delayed_loop(), u)
    assert numpy.array_equal(result.v, v)
    assert numpy.allclose(result.x2, params.vfs * states[:, 2], atol=1e-9)


def sndr_of_loop(abcd, slices=2 ** 14):
    v, _ = loop.simulate_abcd(abcd, spectrum.tone(0.5, 41, slices))
    return spectrum.sndr_db(v, tone_bin=41, band_hz=3.125e6, slice_rate=400e6)


def test_swapped_feedback_sign_is_noticed():
    good = sndr_of_loop(delayed_loop())
    a, b, c, d = loop.cifb_abcd()
    b = b.copy()
    b[1, 1] = -b[1, 1]
    swapped = loop.kd1s_abcd((a, b, c, d), loop.integrators_abcd([(0.0, 0.0), (0.0, 0.0)]))
    assert good > 65
    assert sndr_of_loop(swapped) < good - 20


# spectrum

def test_sndr_of_a_tone_in_white_noise():
    slices = spectrum.SLICES
    amplitude = 0.5
    noise_bins = len(spectrum.band_bins(spectrum.BAND_HZ, spectrum.SLICE_RATE, slices)) - 9
    known = 60.0
    sigma = math.sqrt(amplitude ** 2 * slices / (4 * noise_bins * 10 ** (known / 10)))
    v = spectrum.tone(amplitude, 163, slices) + numpy.random.default_rng(6).normal(0, sigma, slices)
    assert spectrum.sndr_db(v) == pytest.approx(known, abs=0.5)
    assert spectrum.sndr_db(2 * v) == pytest.approx(known, abs=0.5)
    louder = spectrum.tone(amplitude, 163, slices) + numpy.random.default_rng(6).normal(0, 2 * sigma, slices)
    assert spectrum.sndr_db(louder) == pytest.approx(known - 6.02, abs=0.5)


def test_tone_amplitude():
    assert spectrum.tone_amplitude(spectrum.tone(0.3, 101), 101) == pytest.approx(0.3, rel=1e-9)


def test_ripple_rejection_follows_the_supply_transfer():
    params = Parameters(noise_rms=0.0)
    base = spectrum.ripple_rejection_db(params)
    doubled = spectrum.ripple_rejection_db(dataclasses.replace(params, supply_to_offset=2 * params.supply_to_offset))
    assert doubled == pytest.approx(base - 6.02, abs=0.5)


# replay

def test_replay_of_own_decisions_reproduces_the_loop():
    params = dataclasses.replace(Parameters.ideal(f_loop=math.inf), noise_rms=0.0)
    u = spectrum.tone(0.5, 163, 2048)
    result = loop.simulate(params, u)
    x1, x2 = loop.replay(params, u[256:] * params.vfs, result.v[256:], result.x1[256], result.x2[256],
                         previous=result.v[248:256])
    assert numpy.allclose(x1, result.x1[256:], atol=1e-12)
    assert numpy.allclose(x2, result.x2[256:], atol=1e-12)


def test_replay_notices_a_flipped_decision():
    params = Parameters.ideal(f_loop=math.inf)
    u = spectrum.tone(0.5, 163, 2048)
    result = loop.simulate(params, u)
    flipped = result.v[256:].copy()
    flipped[10] = -flipped[10]
    x1, _ = loop.replay(params, u[256:] * params.vfs, flipped, result.x1[256], result.x2[256],
                        previous=result.v[248:256])
    assert numpy.max(numpy.abs(x1 - result.x1[256:])) > 0.09


def test_match_reads_where_modulator_dc_reads():
    reads = match.slice_times(match.PH2_MIDDLE_NS, 33, 64)
    expected = numpy.concatenate([match.measure.Timing(last_cycle=64).read_times(k)[:, None] for k in range(8)], axis=1)
    assert numpy.allclose(reads, expected.ravel(), atol=1e-15)
    assert match.slice_times(match.STROBE_NS, 33, 33)[0] == pytest.approx(689.55e-9, abs=1e-15)


# path sum

def test_path_sum_takes_the_adder_window():
    v = -numpy.ones(32, dtype=int)
    v[4:12] = 1
    v[13] = 1
    sums = loop.path_sum(v, first=-4)
    assert sums.tolist() == [-1, 8, 1, 0]
    assert loop.path_sum(v, first=0).tolist() == [4, 5, 0, 0]


# garbled input

def test_short_input_fails():
    with pytest.raises(ValueError):
        loop.simulate(Parameters(), numpy.zeros(3))


def test_nan_input_fails():
    u = numpy.zeros(1024)
    u[100] = math.nan
    with pytest.raises(ValueError):
        loop.simulate(Parameters(), u)


def test_ripple_of_another_length_fails():
    with pytest.raises(ValueError):
        loop.simulate(Parameters(), numpy.zeros(1024), ripple=numpy.zeros(1000))


def test_missing_parameter_fails():
    values = dataclasses.asdict(Parameters())
    del values["gain1"]
    with pytest.raises(ValueError):
        Parameters.from_dict(values)


def test_garbled_parameters_fail():
    with pytest.raises(ValueError):
        loop.simulate(Parameters(ci1=(200e-15,) * 7), numpy.zeros(1024))
    with pytest.raises(ValueError):
        loop.simulate(Parameters(f_loop1=math.nan), numpy.zeros(1024))
    with pytest.raises(TypeError):
        loop.simulate({"vfs": 0.4}, numpy.zeros(1024))


def test_replay_needs_a_decision_per_slice():
    with pytest.raises(ValueError):
        loop.replay(Parameters(), numpy.zeros(64), numpy.ones(63), 0.0, 0.0)
    with pytest.raises(ValueError):
        loop.replay(Parameters(), numpy.zeros(64), numpy.zeros(64), 0.0, 0.0)


def test_sndr_of_nan_fails():
    v = spectrum.tone(0.5, 163)
    v[5] = math.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(v)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.6 0 0.6\n1e-9 0.6 1e-9 0.6\n")
    with pytest.raises(match.measure.MeasureError):
        match.read_waves(path, 1.2)


def test_short_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    rows = [" ".join(f"{t:.3e} 0.6" for _ in match.SIGNALS) for t in (0.0, 100e-9)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(match.MatchError):
        match.read_waves(path, 1.2)
