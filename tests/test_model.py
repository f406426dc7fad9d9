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


# known answers through the loop

SLICE_S = 2.5e-9


def quiet(**changes):
    """Ideal loop, int1 cut off from x2, no departure, every packet settled unless changed."""
    base = dataclasses.replace(Parameters.ideal(f_loop=math.inf), cg1=0.0, departure_share1=0.0,
                               departure_share2=0.0)
    return dataclasses.replace(base, **changes)


def held_level(slices, level=0.4):
    """vin equal to the DAC level, so the state packets carry nothing of their own."""
    return numpy.full(slices, level), numpy.ones(slices), [1] * 8


def tau_of(f_loop):
    return 1 / (2 * math.pi * f_loop)


def test_lone_state_packet_of_int1_leaves_its_residue():
    params = quiet(f_loop1=250e6, t_state1=1.4e-9, delay_state1=0.3e-9)
    vin, decisions, previous = held_level(24)
    vin[0] += 0.01
    x1, _ = loop.replay(params, vin, decisions, 0.0, 0.0, previous=previous)
    packet = 0.125 * 0.01
    tau = tau_of(250e6)
    assert x1[0] == 0.0
    assert x1[1] == pytest.approx(packet * (1 - math.exp(-1.1e-9 / tau)), rel=1e-9)
    assert x1[2] == pytest.approx(packet * (1 - math.exp(-(1.1e-9 + SLICE_S) / tau)), rel=1e-9)
    assert x1[10] == pytest.approx(packet, rel=1e-9)


def test_state_packets_of_int2_leave_their_residue():
    params = quiet(f_loop2=200e6, t_state2=1.6e-9, delay_state2=0.2e-9)
    vin, decisions, previous = held_level(16)
    _, x2 = loop.replay(params, vin, decisions, 0.01, 0.0, previous=previous)

    # c1 x1 less a2 vfs every slice
    packet = 0.223 * 0.01 - 0.1 * 0.4
    residue = math.exp(-1.4e-9 / tau_of(200e6))
    decay = math.exp(-SLICE_S / tau_of(200e6))
    assert x2[1] == pytest.approx(packet * (1 - residue), rel=1e-9)
    assert x2[2] == pytest.approx(2 * packet - packet * residue * (1 + decay), rel=1e-9)


def test_departure_takes_beta_of_the_unsettled_part_of_the_leaving_path():
    ci1 = (200e-15,) * 5 + (400e-15,) + (200e-15,) * 2
    vin, decisions, previous = held_level(16)
    vin[0] += 0.01
    figures = {}
    for share in (0.0, 0.5, 1.0):
        params = quiet(f_loop1=250e6, t_state1=1.4e-9, beta1=0.6, ci1=ci1, departure_share1=share)
        figures[share], _ = loop.replay(params, vin, decisions, 0.0, 0.0, previous=previous)

    # at strobe 1 path 5 (CI1/CF1 0.25) leaves with 0.6 of the unsettled part, which settles in one slice
    packet = 0.125 * 0.01
    unsettled = packet * math.exp(-1.4e-9 / tau_of(250e6))
    decay = math.exp(-SLICE_S / tau_of(250e6))
    kept = -0.25 * 0.6 * unsettled * (1 - decay)
    assert figures[1.0][1] == figures[0.0][1]
    assert figures[1.0][2] - figures[0.0][2] == pytest.approx(kept, rel=1e-9)
    assert figures[0.5][2] - figures[0.0][2] == pytest.approx(kept / 2, rel=1e-9)
    assert kept < 0


def test_finite_gain_leaks_through_the_leaving_paths():
    vin, decisions, previous = held_level(16)
    x1, _ = loop.replay(quiet(gain1=1000.0), vin, decisions, 0.2, 0.0, previous=previous)
    assert x1[10] == pytest.approx(0.2 * (1 - 0.125 / 1000) ** 10, rel=1e-12)

    # x1 at a2 vfs / c1 leaves int2 nothing to integrate
    _, x2 = loop.replay(quiet(gain2=500.0), vin, decisions, 0.04 / 0.223, 0.1, previous=previous)
    assert x2[10] == pytest.approx(0.1 * (1 - 0.323 / 500) ** 10, rel=1e-9)


def test_coupling_between_the_integrators():
    vin, decisions, previous = held_level(8)
    x1, x2 = loop.replay(quiet(cg1=6e-15), vin, decisions, 0.1, 0.05, previous=previous)
    assert x1[1] == pytest.approx(0.1 - 0.00375 * 0.05, rel=1e-12)
    assert x2[1] == pytest.approx(0.05 + 0.223 * 0.1 - 0.1 * 0.4, rel=1e-12)


def test_opamp_offsets_enter_through_every_input_capacitor():
    vin, decisions, previous = held_level(8)
    x1, _ = loop.replay(quiet(cg1=6e-15, offset1=1e-3), vin, decisions, 0.0, 0.05, previous=previous)
    assert x1[1] == pytest.approx((0.125 + 0.00375) * 1e-3 - 0.00375 * 0.05, rel=1e-9)
    _, x2 = loop.replay(quiet(offset2=2e-3), vin, decisions, 0.04 / 0.223, 0.0, previous=previous)
    assert x2[1] == pytest.approx(0.323 * 2e-3, rel=1e-9)


@pytest.mark.parametrize("rms", [1e-3, 0.25e-3])
def test_noise_power_of_the_held_input(rms):
    slices = 2 ** 14
    vin, decisions, previous = held_level(slices)
    params = quiet(noise_rms=rms, seed=5)
    x1, _ = loop.replay(params, vin, decisions, 0.0, 0.0, previous=previous)
    held = numpy.diff(x1) / 0.125
    assert numpy.var(held) == pytest.approx(rms ** 2, rel=0.04)
    assert abs(numpy.mean(held)) < 4 * rms / math.sqrt(slices)
    if rms < 1e-3:
        return
    again, _ = loop.replay(params, vin, decisions, 0.0, 0.0, previous=previous)
    other, _ = loop.replay(dataclasses.replace(params, seed=6), vin, decisions, 0.0, 0.0, previous=previous)
    assert numpy.array_equal(again, x1)
    assert not numpy.allclose(other, x1)


def test_noise_is_added_after_the_sampler():
    # HD2 of -20 dBc makes the sampler's slope 1.8 at 0.4 V, which would scale noise taken before it
    slices = 2 ** 14
    vin, decisions, previous = held_level(slices)
    params = quiet(noise_rms=1e-3, seed=5, hd2_dbc=-20.0)
    x1, _ = loop.replay(params, vin, decisions, 0.0, 0.0, previous=previous)
    held = numpy.diff(x1) / 0.125
    assert numpy.var(held) == pytest.approx(1e-6, rel=0.04)
    assert numpy.mean(held) == pytest.approx(0.4 ** 2, rel=0.01)


def test_supply_ripple_enters_as_int1_offset():
    vin, decisions, previous = held_level(8)
    params = quiet(cg1=6e-15, supply_to_offset=0.01)
    ripple = numpy.full(8, 0.02)
    x1, _ = loop.replay(params, vin, decisions, 0.0, 0.0, previous=previous, ripple=ripple)
    assert x1[1] == pytest.approx((0.125 + 0.00375) * 0.01 * 0.02, rel=1e-9)


def test_positive_comparator_offset_decides_high_on_a_low_x2():
    vin = numpy.zeros(8)
    high = dataclasses.replace(quiet(), comparator_offset=(5e-3,) + (0.0,) * 7)
    v, _, _ = loop._run(high, vin, x2_start=-1e-3)
    assert v[0] == 1
    v, _, _ = loop._run(quiet(), vin, x2_start=-1e-3)
    assert v[0] == -1
    low = dataclasses.replace(quiet(), comparator_offset=(-5e-3,) + (0.0,) * 7)
    v, _, _ = loop._run(low, vin, x2_start=1e-3)
    assert v[0] == -1


def test_each_path_takes_its_own_comparator_offset():
    signs = (1, -1, -1, 1, -1, 1, 1, -1)
    params = dataclasses.replace(quiet(), comparator_offset=tuple(10.0 * sign for sign in signs))
    v, _, _ = loop._run(params, numpy.zeros(16))
    assert v.tolist() == list(signs) * 2


def test_decision_time_against_overdrive():
    params = Parameters(t_comparator=0.6e-9, tau_comparator=60e-12)
    assert loop.decision_time(1e-3, params) == pytest.approx(0.6e-9, rel=1e-12)
    assert loop.decision_time(1e-2, params) == pytest.approx(0.6e-9 - 60e-12 * 2.302585093, rel=1e-9)
    assert loop.decision_time(-1e-2, params) == loop.decision_time(1e-2, params)
    assert loop.decision_time(1e-4, params) == pytest.approx(0.6e-9 + 60e-12 * 2.302585093, rel=1e-9)
    assert loop.decision_time(1e9, params) == 0.0


TOGGLE = dict(f_loop1=150e6, f_loop2=300e6, t_state2=1.4e-9, t_comparator=0.6e-9, tau_comparator=60e-12,
              t_dac1=0.1e-9, t_dac2=0.15e-9, delay_toggle1=0.05e-9, delay_toggle2=0.1e-9)


def lone_toggle(x2_start, **changes):
    """Path 0 turns from -1 to +1 at the first strobe, with vin at the old DAC level."""
    params = quiet(**TOGGLE, **changes)
    decisions = numpy.array([1] + [-1] * 7)
    return loop.replay(params, numpy.full(8, -0.4), decisions, 0.0, x2_start, previous=[-1] * 8)


# decision at 1 mV 0.6 ns, at 100 mV 0.6 - 0.06 ln(100) = 0.32369 ns; toggles of int1 -0.1, int2 -0.08
@pytest.mark.parametrize("x2_start, t_enable, lead1, lead2", [
    (1e-3, 0.0, 1.75e-9, 1.65e-9),
    (0.1, 0.0, 2.02631e-9, 1.92631e-9),
    (1e-3, 0.4e-9, 1.75e-9, 1.65e-9),
    (1e-3, 1.0e-9, 1.35e-9, 1.25e-9),
    (0.1, 0.5e-9, 1.85e-9, 1.75e-9),
])
def test_toggle_lead_follows_the_later_of_decision_and_enable(x2_start, t_enable, lead1, lead2):
    x1, x2 = lone_toggle(x2_start, t_enable=t_enable)
    assert x1[1] == pytest.approx(-0.1 * (1 - math.exp(-lead1 / tau_of(150e6))), rel=1e-5)
    state2 = 0.04 * (1 - math.exp(-1.4e-9 / tau_of(300e6)))
    toggle2 = -0.08 * (1 - math.exp(-lead2 / tau_of(300e6)))
    assert x2[1] - x2_start == pytest.approx(state2 + toggle2, rel=1e-5)


def test_sampler_polynomial_by_hand():
    params = Parameters(vfs=0.4, hd2_dbc=-60.0, hd3_dbc=-70.0)
    # h2 = 2e-3 / 0.2 = 0.01, h3 = 4 * 10^-3.5 / 0.04 = 0.0316228
    assert loop.sampler(0.1, params) == pytest.approx(0.1 + 0.01 * 0.01 + 0.0316228 * 0.001, rel=1e-7)
    assert loop.sampler(-0.1, params) == pytest.approx(-0.1 + 0.01 * 0.01 - 0.0316228 * 0.001, rel=1e-7)


def test_sampler_gives_its_harmonics_back():
    from suipa.model import blocks

    params = Parameters(vfs=0.4, hd2_dbc=-60.0, hd3_dbc=-70.0)
    phases = 2 * math.pi * numpy.arange(64) / 64
    hd2, hd3 = blocks.harmonics_dbc(loop.sampler(0.2 * numpy.sin(phases), params))
    assert hd2 == pytest.approx(-60.0, abs=0.01)
    assert hd3 == pytest.approx(-70.0, abs=0.01)
    hd2, hd3 = blocks.harmonics_dbc(loop.sampler(0.1 * numpy.sin(phases), params))
    assert hd2 == pytest.approx(-66.02, abs=0.01)
    assert hd3 == pytest.approx(-82.04, abs=0.01)


# band and window, worked by hand: 400 MHz / 2^16 is 6103.515625 Hz, so 3.125 MHz is bin 512

BH_SINE_DB = 10 * math.log10(0.35875 ** 2 + (0.48829 ** 2 + 0.14128 ** 2 + 0.01168 ** 2) / 2)


def with_probes(probes, slices=2 ** 16):
    """Tone 0.5 at bin 163 plus lines whose windowed spectrum is exactly one bin each."""
    window = spectrum.blackman_harris(slices)
    phase = 2 * math.pi * numpy.arange(slices) / slices
    v = 0.5 * numpy.sin(163 * phase)
    for bin, amplitude in probes:
        v = v + amplitude * numpy.cos(bin * phase) / window
    return v


def test_band_bins_by_hand():
    band = spectrum.band_bins(3.125e6, 400e6, 2 ** 16)
    assert band[0] == 4 and band[-1] == 512 and len(band) == 509


def tone_gain_db(amplitude):
    return 10 * math.log10(1 + amplitude ** 2 / (0.5 ** 2 * 10 ** (BH_SINE_DB / 10)))


@pytest.mark.parametrize("bin, place", [(3, "out"), (4, "band"), (512, "band"), (513, "out"),
                                        (158, "band"), (159, "tone"), (167, "tone"), (168, "band")])
def test_band_edges_dc_bins_and_tone_bins(bin, place):
    floor = 1e-4
    reference = spectrum.sndr_db(with_probes([(300, floor)]))
    assert reference == pytest.approx(20 * math.log10(0.5 / floor) + BH_SINE_DB, abs=1e-6)
    probed = spectrum.sndr_db(with_probes([(300, floor), (bin, 3 * floor)]))
    louder = spectrum.sndr_db(with_probes([(300, floor), (bin, 0.1)]))
    if place == "band":
        assert probed == pytest.approx(reference - 10.0, abs=1e-6)
    elif place == "tone":
        assert probed == pytest.approx(reference + tone_gain_db(3 * floor), abs=1e-6)
        assert louder == pytest.approx(reference + tone_gain_db(0.1), abs=1e-6)
    else:
        assert probed == pytest.approx(reference, abs=1e-6)
        assert louder == pytest.approx(reference, abs=1e-6)


def test_simulate_sums_paths_from_slice_minus_four():
    u = numpy.random.default_rng(7).uniform(-0.9, 0.9, 512)
    result = loop.simulate(Parameters.ideal(), u)
    ones = (result.v > 0).astype(int)
    assert result.s[0] == -1
    assert result.s[1:].tolist() == [ones[8 * m - 4:8 * m + 4].sum() for m in range(1, 64)]


# records

def test_record_mean_is_the_power_mean(monkeypatch):
    from suipa.model import records

    seen = []
    figures = {5: 60.0, 6: 70.0, 7: 63.0}
    monkeypatch.setattr(records, "sndr_db", lambda v, tone_bin: figures[seen[-1][0]])

    def run(params, u):
        seen.append((params.seed, u))
        return loop.Result(v=u, x1=None, x2=None, s=None)

    result = records.records_sndr(Parameters(seed=5), records=3, slices=1024, tone_bin=11, run=run)

    # error 1e-6, 1e-7 and 5.0119e-7 against the signal
    assert result.mean_db == pytest.approx(-10 * math.log10((1e-6 + 1e-7 + 5.011872e-7) / 3), abs=1e-5)
    assert result.mean_db == pytest.approx(62.7268, abs=1e-3)
    assert (result.lowest_db, result.highest_db) == (pytest.approx(60.0), pytest.approx(70.0))
    assert [seed for seed, _ in seen] == [5, 6, 7]
    for record, (_, u) in enumerate(seen):
        assert u[0] == pytest.approx(0.5 * math.sin(0.7 * record), abs=1e-12)
        assert numpy.argmax(numpy.abs(numpy.fft.rfft(u))) == 11


def test_first_record_is_the_plain_record():
    from suipa.model import records

    params = Parameters(seed=3)
    single = spectrum.sndr_db(loop.simulate(params, spectrum.tone(0.5, 163)).v)
    assert records.records_sndr(params, records=1).mean_db == pytest.approx(single, abs=1e-12)
    with pytest.raises(ValueError):
        records.records_sndr(params, records=0)
