import math

import numpy
import pytest

from suipa.model import ideal, loop, spectrum


def integrator_loop():
    """One delaying integrator with no feedback, so the quantizer input is the running sum of u."""
    return (numpy.array([[1.0]]), numpy.array([[1.0, 0.0]]), numpy.array([[1.0]]), numpy.zeros((1, 2)))


# stability search

def test_unstable_once_the_quantizer_input_passes_seven():
    # the state before slice 99 holds 99 slices of input
    test_input = numpy.ones(100)
    assert not ideal.unstable(integrator_loop(), 7 / 99 * 0.999, test_input)
    assert ideal.unstable(integrator_loop(), 7 / 99 * 1.001, test_input)
    assert ideal.unstable(integrator_loop(), -7 / 99 * 1.001, test_input)


def test_stability_input_by_hand():
    slices = 50
    noise = 0.01 * numpy.random.default_rng(0).normal(size=slices + 10)
    level = ideal.stability_input(slices) - noise
    assert len(level) == 60
    assert level[0] == pytest.approx(0.0, abs=1e-12)
    assert level[5] == pytest.approx(0.5, abs=1e-12)
    assert level[9] == pytest.approx(0.5 * (1 - math.cos(0.9 * math.pi)), abs=1e-12)
    assert numpy.allclose(level[10:], 1.0, atol=1e-12)


def fake_edge(monkeypatch, edge, long_edge=None):
    lengths = []

    def unstable(abcd, amplitude, test_input):
        lengths.append(len(test_input))
        limit = edge if long_edge is None or len(test_input) < 10 ** 4 else long_edge
        return amplitude > limit

    monkeypatch.setattr(ideal, "unstable", unstable)
    return lengths


def test_umax_search_by_hand(monkeypatch):
    lengths = fake_edge(monkeypatch, 0.62)

    # coarse: first unstable at 0.7; fine: 0.49 to 0.7 in steps of 0.021 / 0.9, last stable 0.49 + 5 steps
    assert ideal.max_stable_amplitude(None) == pytest.approx(0.606667, abs=1e-6)
    assert lengths[:7] == [1010] * 7
    assert set(lengths[7:]) == {100010}
    assert len(lengths) == 7 + 7


def test_umax_search_of_a_loop_stable_to_full_scale(monkeypatch):
    fake_edge(monkeypatch, 2.0)
    assert ideal.max_stable_amplitude(None) == pytest.approx(1.0, abs=1e-12)


def test_umax_search_fails_when_nothing_is_stable(monkeypatch):
    fake_edge(monkeypatch, 0.05)
    with pytest.raises(RuntimeError, match="coarse"):
        ideal.max_stable_amplitude(None)
    fake_edge(monkeypatch, 0.62, long_edge=0.3)
    with pytest.raises(RuntimeError, match="fine"):
        ideal.max_stable_amplitude(None)


def test_umax_of_the_integrator_loop():
    # DC after the start: the running sum passes 7 at about 7 / (amplitude * slices), so every amplitude of
    # the coarse pass (1010 slices) is unstable
    with pytest.raises(RuntimeError):
        ideal.max_stable_amplitude(integrator_loop())


# peak search

def test_peak_sndr_by_hand(monkeypatch):
    slices = spectrum.SLICES
    probe = numpy.sin(2 * math.pi * 300 * numpy.arange(slices) / slices)

    # error 1 mV below 0.5 FS and growing by 100 times the excess above it
    def simulate_abcd(abcd, u):
        amplitude = numpy.max(numpy.abs(u))
        return u + 1e-3 * (1 + 100 * max(amplitude - 0.5, 0.0)) * probe, None

    monkeypatch.setattr(ideal, "simulate_abcd", simulate_abcd)

    # below 0.5 FS the SNDR is the level plus 60 dB, so the peak is at -6.5 dBFS
    sndr, level = ideal.peak_sndr(None)
    assert level == pytest.approx(-6.5)
    assert sndr == pytest.approx(53.5, abs=1e-3)


def test_peak_sndr_at_full_scale(monkeypatch):
    slices = spectrum.SLICES
    probe = 1e-3 * numpy.sin(2 * math.pi * 300 * numpy.arange(slices) / slices)
    monkeypatch.setattr(ideal, "simulate_abcd", lambda abcd, u: (u + probe, None))
    sndr, level = ideal.peak_sndr(None)
    assert level == 0.0
    assert sndr == pytest.approx(60.0, abs=1e-3)


# published loop

def test_published_loop_takes_eq3_at_150_mhz():
    alpha0 = math.exp(-3 * math.pi / 8)
    a, b, c, d = ideal.published_loop(0.00375)
    assert c[0] == pytest.approx([0.0, 0.0, 7.66 * (1 - alpha0), 7.66 * 0.75 * alpha0], abs=1e-12)
    assert b[:, 0] == pytest.approx([0.125, 0.0, 0.0, 0.0], abs=1e-12)
    assert a[0, 2] == pytest.approx(-0.00375 * (1 - alpha0), abs=1e-12)


def test_quantizer_input_is_c_times_the_states():
    abcd = ideal.published_loop(0.04, settling=(0.0, 0.0))
    states = numpy.array([[0.1, 0.2, 0.3, 0.4]])
    assert ideal.quantizer_input(abcd, states)[0] == pytest.approx(7.66 * 0.3, abs=1e-12)


def test_ideal_parameters_settle_as_eq3():
    params = loop.Parameters.ideal(f_loop=150e6)
    slices = 16
    vin = numpy.full(slices, 0.4)
    vin[0] += 0.01
    x1, _ = loop.replay(params, vin, numpy.ones(slices), 0.0, 0.0, previous=[1] * 8)
    assert x1[1] == pytest.approx(0.125 * 0.01 * (1 - math.exp(-3 * math.pi / 8)), rel=1e-9)
