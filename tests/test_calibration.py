import math
from dataclasses import replace

import numpy
import pytest

from suipa.model import blocks, loop
from suipa.model.loop import SLICE, Parameters
from suipa.model.runs import RunError, read_run

VDD = 1.2


def quiet(**values):
    """One loop whose departing paths keep nothing, so that every residue is exp(-lead/tau)."""
    return Parameters(gain1=math.inf, gain2=math.inf, departure_share1=0.0, departure_share2=0.0, **values)


def tau(f_loop):
    return 1 / (2 * math.pi * f_loop)


# plate timing of the toggle

def toggle_waves(start, time_constant, still_move=0.3):
    time = numpy.arange(0, 21e-9, 5e-12)
    decision = numpy.where(time > 14.0e-9, VDD, 0.0)
    still = 0.2 + still_move * numpy.exp(-numpy.clip(time - 13.9e-9, 0, None) / 0.3e-9)
    toggle = 0.8 * (1 - numpy.exp(-numpy.clip(time - start, 0, None) / time_constant))
    return time, decision, still + toggle, still


def test_toggle_is_timed_at_the_plate_from_the_decision():
    time, decision, plate, still = toggle_waves(14.1e-9, 0.1e-9)
    delay = blocks.toggle_plate_delay(time, decision, plate, time, still, VDD)
    assert delay == pytest.approx(0.2e-9, abs=5e-12)


def test_slower_plate_gives_a_later_toggle():
    time, decision, plate, still = toggle_waves(14.1e-9, 0.2e-9)
    assert blocks.toggle_plate_delay(time, decision, plate, time, still, VDD) == pytest.approx(0.3e-9, abs=5e-12)


def test_the_state_packets_move_is_taken_off():
    time, decision, plate, still = toggle_waves(14.1e-9, 0.1e-9, still_move=-0.5)
    assert blocks.toggle_plate_delay(time, decision, plate, time, still, VDD) == pytest.approx(0.2e-9, abs=5e-12)


def test_toggle_lead_counts_the_plate_and_the_start_delay():
    params = Parameters(t_comparator=0.7e-9, tau_comparator=0.0, t_dac1=0.2e-9, delay_toggle1=0.1e-9)
    assert loop.toggle_lead(10e-3, params, 1) == pytest.approx(SLICE - 1.0e-9)
    assert loop.toggle_lead(10e-3, replace(params, t_enable=0.9e-9), 1) == pytest.approx(SLICE - 1.2e-9)


def test_a_dac_that_moves_before_the_plate_switch_waits_for_it():
    params = Parameters(t_comparator=0.9e-9, tau_comparator=65e-12, t_dac1=0.6e-9, t_plate1=0.8e-9)
    assert loop.toggle_lead(100e-3, params, 1) == pytest.approx(SLICE - 1.4e-9)
    assert loop.toggle_lead(1e-3, params, 1) == pytest.approx(SLICE - 1.5e-9)
    assert loop.toggle_lead(1e-3, params, 2) == pytest.approx(SLICE - 0.9e-9 - params.t_dac2)


def test_a_toggle_that_barely_moves_fails():
    time, decision, plate, still = toggle_waves(14.1e-9, 0.1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.toggle_plate_delay(time, decision, still + 0.01 * (plate - still), time, still, VDD)


def test_a_decision_between_levels_fails():
    time = numpy.arange(0, 21e-9, 5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.check_decision(time, numpy.where(time > 14e-9, 0.5 * VDD, 0.0), VDD, True, "run 1")
    with pytest.raises(blocks.BlockError):
        blocks.check_decision(time, numpy.where(time > 14e-9, VDD, 0.0), VDD, False, "run 3")


# the sequence through the model's own loop

def test_sequence_residue_is_exp_of_lead_over_tau():
    params = quiet(f_loop1=400e6, t_state1=1.4e-9, delay_state1=0.2e-9, t_comparator=0.8e-9,
                   tau_comparator=65e-12, t_dac1=0.15e-9, delay_toggle1=0.05e-9)
    figures = loop.sequence(params, 1)
    assert figures["state_residue"] == pytest.approx(math.exp(-1.2e-9 / tau(400e6)), rel=1e-4)
    lead = SLICE - (0.8e-9 + 65e-12 * math.log(0.1)) - 0.15e-9 - 0.05e-9
    assert figures["toggle_residue"] == pytest.approx(math.exp(-lead / tau(400e6)), rel=1e-4)
    lead_1mv = SLICE - 0.8e-9 - 0.15e-9 - 0.05e-9
    assert figures["toggle_residue_1mv"] == pytest.approx(math.exp(-lead_1mv / tau(400e6)), rel=1e-4)


def test_sequence_of_the_second_integrator():
    params = quiet(f_loop2=280e6, t_state2=1.5e-9)
    assert loop.sequence(params, 2)["state_residue"] == pytest.approx(math.exp(-1.5e-9 / tau(280e6)), rel=1e-3)


def test_sequence_runs_the_loops_own_code(monkeypatch):
    calls = []
    original = loop._run

    def counted(*args, **kwargs):
        calls.append(kwargs)
        return original(*args, **kwargs)

    monkeypatch.setattr(loop, "_run", counted)
    loop.sequence(Parameters(), 1)
    assert len(calls) == len(loop.DECK_RUNS)
    assert all(call["x2_held"] is not None for call in calls)


def test_no_deck_for_a_third_integrator():
    with pytest.raises(ValueError):
        loop.sequence(Parameters(), 3)


# start delays

def test_state_delay_solves_for_the_middle_of_the_window():
    params = quiet(f_loop1=400e6, t_state1=1.4e-9)
    deck = {"state_residue": 0.16, "toggle_residue": 0.1, "toggle_residue_1mv": 0.15, "departure_mv": 0.4}
    delay = loop.start_delay(params, 1, "state", deck)
    assert delay == pytest.approx(1.4e-9 + tau(400e6) * math.log(1.075 * 0.16), abs=2e-13)
    model = loop.sequence(replace(params, delay_state1=delay), 1)
    assert model["state_residue"] / 0.16 == pytest.approx(1.075, rel=1e-3)


def test_toggle_delay_keeps_both_decisions_at_or_above_the_deck():
    params = quiet(f_loop1=400e6, t_comparator=0.9e-9, tau_comparator=65e-12, t_dac1=0.15e-9)
    bare = loop.sequence(params, 1)
    # the deck's 1 mV toggle is much slower than the model's, so the floor decides
    deck = {"state_residue": 0.16, "toggle_residue": 0.1, "toggle_residue_1mv": 0.1 * 3 * bare["toggle_residue_1mv"]
            / bare["toggle_residue"], "departure_mv": 0.4}
    delay = loop.start_delay(params, 1, "toggle", deck)
    model = loop.sequence(replace(params, delay_toggle1=delay), 1)
    ratios = [model[name] / deck[name] for name in ("toggle_residue", "toggle_residue_1mv")]
    assert min(ratios) == pytest.approx(1.0, rel=1e-6)


def test_a_residue_out_of_reach_fails():
    deck = {"state_residue": 1.5, "toggle_residue": 0.1, "toggle_residue_1mv": 0.15, "departure_mv": 0.4}
    with pytest.raises(ValueError):
        loop.start_delay(Parameters(), 1, "state", deck)


def test_an_overshooting_deck_is_read_at_the_floor():
    params = quiet(f_loop1=400e6, t_state1=1.4e-9)
    deck = {"state_residue": -0.001, "toggle_residue": 0.1, "toggle_residue_1mv": 0.15, "departure_mv": 0.4}
    delay = loop.start_delay(params, 1, "state", deck)
    model = loop.sequence(replace(params, delay_state1=delay), 1)
    assert model["state_residue"] == pytest.approx(1.075 * loop.RESIDUE_FLOOR, rel=1e-3)


def test_a_deck_residue_that_is_not_a_number_fails():
    deck = {"state_residue": math.nan, "toggle_residue": 0.1, "toggle_residue_1mv": 0.15, "departure_mv": 0.4}
    with pytest.raises(ValueError):
        loop.start_delay(Parameters(), 1, "state", deck)


# departure

def test_departure_keeps_its_share_of_beta_e_with_the_sign_of_a_rising_output():
    assert loop.departure(0.125, 0.6, 0.01, 0.0, math.inf, share=0.5) == pytest.approx(-3.75e-4)
    assert loop.departure(0.125, 0.6, -0.01, 0.0, math.inf) == pytest.approx(7.5e-4)


def test_sequence_departure_by_hand():
    params = Parameters(gain1=math.inf, f_loop1=400e6, beta1=0.6, t_comparator=0.8e-9, tau_comparator=65e-12,
                        t_dac1=0.15e-9, departure_share1=0.5)
    figures = loop.sequence(params, 1)
    lead_slow = SLICE - 0.8e-9 - 0.15e-9
    lead_fast = SLICE - (0.8e-9 + 65e-12 * math.log(0.01)) - 0.15e-9
    toggle = 0.125 * 0.4 * 2
    unsettled = toggle * (math.exp(-lead_slow / tau(400e6)) - math.exp(-lead_fast / tau(400e6)))
    leaving = 0.125 + 6 / 1600
    expected = 1e3 * leaving * 0.5 * 0.6 * unsettled / 0.125
    assert figures["departure_mv"] == pytest.approx(expected, rel=0.02)
    doubled = loop.sequence(replace(params, departure_share1=1.0), 1)
    assert doubled["departure_mv"] == pytest.approx(2 * figures["departure_mv"], rel=1e-3)


def test_departure_ratio_floor():
    assert blocks.ratio(0.02, 0.03, loop.DEPARTURE_FLOOR) == 1.0
    assert blocks.ratio(0.2, 0.1, loop.DEPARTURE_FLOOR) == pytest.approx(2.0)
    assert blocks.ratio(0.0107, -0.001, loop.RESIDUE_FLOOR) == pytest.approx(1.07)
    with pytest.raises(blocks.BlockError):
        blocks.ratio(0.1, 0.0)


# deck figures

def test_missing_deck_figure_fails():
    with pytest.raises(blocks.BlockError, match="state_residue"):
        blocks.number({"toggle_residue": ["0.1"]}, "state_residue")


def test_garbled_deck_figure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.number(blocks.read_figures("state_residue = nan\n"), "state_residue")
    with pytest.raises(blocks.BlockError):
        blocks.number(blocks.read_figures("state_residue = 0.1x\n"), "state_residue")


def test_missing_deck_waves_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.packet_waves(tmp_path, "int1", 1)


def test_deck_figures_read_as_the_step_bench_does():
    start = {name: 0.5 for name in loop.DECK_RUNS}
    final = {"high": 0.6, "low": 0.4, "still": 0.7, "slow": 0.6002, "fast": 0.6}
    strobe = {"high": 0.59, "low": 0.41, "still": 0.7, "slow": 0.59, "fast": 0.6}
    figures = loop.deck_figures(start, strobe, final, 0.125)
    assert figures["state_residue"] == pytest.approx(0.01 / 0.2 * 2)
    assert figures["toggle_residue"] == pytest.approx(0.01 / 0.1 * -1)
    assert figures["departure_mv"] == pytest.approx(1.6)


# runs rebuilt from their logs

def test_run_with_calibration_figures_rebuilds(tmp_path):
    params = Parameters(delay_state1=0.3e-9, departure_share1=0.4)
    lines = []
    for name, value in vars(params).items():
        if name == "ci1":
            lines += [f"ci1_{k} = {c!r}" for k, c in enumerate(value)]
        elif name == "comparator_offset":
            lines += [f"comparator_offset{k} = {c!r}" for k, c in enumerate(value)]
        elif name not in ("vfs", "seed", "t_enable"):
            lines.append(f"{name} = {value!r}")
    lines += [f"{name} = 1.05" for name in blocks.CALIBRATION_REPORT]
    lines += ["sndr_db = 66.1", "sndr_lowest_db = 65.8", "sndr_highest_db = 66.4"]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    (tmp_path / "header.spice").write_text("* ss_cold sample 1\n.option seed=1\n")
    rebuilt, logged, *_ = read_run(tmp_path)
    assert (rebuilt.delay_state1, rebuilt.departure_share1, logged) == (0.3e-9, 0.4, 66.1)
    (tmp_path / "command.log").write_text("\n".join(lines + ["calibration_ratio_min: 1.05"]) + "\n")
    with pytest.raises(RunError):
        read_run(tmp_path)
