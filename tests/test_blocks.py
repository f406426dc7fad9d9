import fcntl
import math
import subprocess
from pathlib import Path

import numpy
import pytest

from suipa.model import blocks
from suipa.model.blocks import BlockError


# log reading

def test_figures_keep_every_value_in_order():
    log = "decision_3 = 1\nnoise  =  2.5e-09 from=1\ndecision_3 = 0\nNote: no figure here\n"
    figures = blocks.read_figures(log)
    assert figures["decision_3"] == ["1", "0"]
    assert blocks.number(figures, "noise") == 2.5e-9


def test_missing_figure_raises():
    with pytest.raises(BlockError, match="not printed"):
        blocks.number(blocks.read_figures("ugf_mhz = 516\n"), "beta")


@pytest.mark.parametrize("word", ["nan", "inf", "1.2.3", "$&beta"])
def test_garbled_figure_raises(word):
    with pytest.raises(BlockError):
        blocks.number(blocks.read_figures(f"beta = {word}\n"), "beta")


@pytest.mark.parametrize("line", [
    "Error: measure  delay_pos  trig(TARG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "noise simulation(s) aborted",
])
def test_log_errors_raise(line):
    with pytest.raises(BlockError, match="line 2"):
        blocks.check_log(f"Circuit: deck\n{line}\n", "deck")


def test_transient_fallback_fails_only_with_latches():
    log = "Note: Transient op started\n"
    with pytest.raises(BlockError):
        blocks.check_log(log, "comparators")
    blocks.check_log(log, "branch", latches=False)


def test_kit_vmax_warning_passes():
    blocks.check_log("OSDI(debug) n.xbias.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n",
                     "loop")


def test_loop_figures_in_hertz():
    f_loop, beta = blocks.loop_figures(blocks.read_figures("ugf_mhz = 516.26\nbeta = 6.02e-01 \n"))
    assert f_loop == pytest.approx(516.26e6)
    assert beta == pytest.approx(0.602)


def test_feedback_factor_outside_range_raises():
    with pytest.raises(BlockError, match="feedback factor"):
        blocks.loop_figures(blocks.read_figures("ugf_mhz = 516\nbeta = 1.6\n"))


def test_replaced_line_must_be_unique(tmp_path):
    lines = [".param on=1m step=30m", "v1 a 0 1"]
    assert blocks.replaced(lines, r"^\.param on=", ".param on=0.01 step=30m")[0] == ".param on=0.01 step=30m"
    with pytest.raises(BlockError):
        blocks.replaced(lines, r"^\.param off=", "")


def test_expand_inlines_relative_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/leaf.sp").write_text("r1 a 0 1k\n")
    (tmp_path / "cells/top.sp").write_text(".include leaf.sp\nr2 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title line\n.include cells/top.sp\n.control\nop\n.endc\n.end\n")
    lines = blocks.expand(tmp_path / "deck.sp")
    assert lines == ["r1 a 0 1k", "r2 a b 1k", ".control", "op", ".endc"]
    assert blocks.without_control(lines) == ["r1 a 0 1k", "r2 a b 1k"]
    with pytest.raises(BlockError, match="missing"):
        blocks.expand(tmp_path / "none.sp")


# offset search

def bisect(threshold, steps=blocks.SEARCH_STEPS):
    low, high = -blocks.SEARCH_RANGE, blocks.SEARCH_RANGE
    decisions = []
    for _ in range(steps):
        middle = (low + high) / 2
        decisions.append(1 if middle >= threshold else 0)
        low, high = (low, middle) if decisions[-1] else (middle, high)
    return decisions


@pytest.mark.parametrize("known", [3.1e-3, -7.77e-3, 0.0, 19.5e-3])
def test_search_converges_on_known_threshold(known):
    resolution = 2 * blocks.SEARCH_RANGE / 2 ** blocks.SEARCH_STEPS
    assert blocks.threshold(bisect(known)) == pytest.approx(known, abs=resolution)


def test_offsets_have_the_model_sign():
    thresholds = [1e-3, -2e-3, 3e-3, 0.5e-3, -4e-3, 0.0, 2.5e-3, -1.5e-3]
    log = ""
    for step in range(blocks.SEARCH_STEPS):
        for k, known in enumerate(thresholds):
            log += f"decision_{k} = {bisect(known)[step]}\n"
    offsets = blocks.comparator_offsets(blocks.read_figures(log))
    resolution = 2 * blocks.SEARCH_RANGE / 2 ** blocks.SEARCH_STEPS
    # the decision is 1 for inp - inm above the threshold, so x2 - vcm + offset > 0 needs offset = -threshold
    assert offsets == pytest.approx([-t for t in thresholds], abs=resolution)


def test_search_at_the_range_edge_raises():
    with pytest.raises(BlockError, match="outside the search range"):
        blocks.threshold([1] * blocks.SEARCH_STEPS)


def test_short_or_garbled_search_raises():
    log = "".join(f"decision_{k} = 1\n" for k in range(blocks.PATHS))
    with pytest.raises(BlockError, match="decisions where"):
        blocks.comparator_offsets(blocks.read_figures(log))
    with pytest.raises(BlockError):
        blocks.threshold([1, 0, 2])


# delays

def test_comparator_fit_recovers_known_line():
    overdrives = numpy.array(blocks.OVERDRIVES)
    delays = 0.95e-9 + 80e-12 * numpy.log(1e-3 / overdrives)
    t1, tau = blocks.comparator_fit(overdrives, delays)
    assert t1 == pytest.approx(0.95e-9)
    assert tau == pytest.approx(80e-12)


def test_comparator_fit_needs_matching_points():
    with pytest.raises(BlockError):
        blocks.comparator_fit([1e-3], [1e-9])
    with pytest.raises(BlockError):
        blocks.comparator_fit([1e-3, 0.0], [1e-9, 1e-9])


def edge_and_plate(delay, tau, start, stop, vdd=1.2):
    time = numpy.linspace(28e-9, 32e-9, 40001)
    phase = numpy.clip((time - 30e-9) / 100e-12, 0, 1) * vdd
    turn_on = 30.05e-9 + delay
    plate = start + (stop - start) * (1 - numpy.exp(-numpy.clip(time - turn_on, 0, None) / tau))
    return time, phase, plate


@pytest.mark.parametrize("start,stop", [(0.96, 0.2), (0.24, 1.0)])
def test_plate_delay_from_known_edge(start, stop):
    time, phase, plate = edge_and_plate(0.25e-9, 0.1e-9, start, stop)
    # dead time after the 50 % point of the edge, plus one time constant of the switch
    assert blocks.plate_delay(time, phase, plate, 29e-9, 31.9e-9, 1.2) == pytest.approx(0.35e-9, abs=2e-12)


def test_plate_that_does_not_move_raises():
    time, phase, plate = edge_and_plate(0.25e-9, 0.1e-9, 0.6, 0.6)
    with pytest.raises(BlockError, match="too little"):
        blocks.plate_delay(time, phase, plate, 29e-9, 31.9e-9, 1.2)


def test_missing_edge_raises():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(BlockError, match="no rising crossing"):
        blocks.edge_time(time, numpy.zeros(11), 0.6, 0.0, rising=True)


@pytest.mark.parametrize("values", [(3e-10, 4e-10), (4e-10, 3e-10)])
def test_worst_delay_in_both_orders(values):
    assert blocks.worst(*values) == 4e-10


# distortion and noise

def test_harmonics_of_known_polynomial():
    phase = 2 * math.pi * numpy.arange(8) / 8 + 0.3
    x = 0.2 * numpy.sin(phase)
    samples = x + 0.01 * x ** 2 + 0.02 * x ** 3
    hd2, hd3 = blocks.harmonics_dbc(samples)
    fundamental = 0.2 + 0.75 * 0.02 * 0.2 ** 3
    assert hd2 == pytest.approx(20 * math.log10(0.5 * 0.01 * 0.2 ** 2 / fundamental), abs=1e-6)
    assert hd3 == pytest.approx(20 * math.log10(0.25 * 0.02 * 0.2 ** 3 / fundamental), abs=1e-6)


def test_harmonics_need_samples():
    with pytest.raises(BlockError):
        blocks.harmonics_dbc([0.1, 0.2, float("nan"), 0, 0, 0, 0, 0])
    with pytest.raises(BlockError):
        blocks.harmonics_dbc([0.1, 0.2])


def test_noise_of_known_spectrum():
    # a single pole of 1 GHz on 10 nV per root Hz holds (10 nV)^2 pi/2 1 GHz in all
    frequency = numpy.logspace(3, 13, 4001)
    density = 10e-9 / numpy.sqrt(1 + (frequency / 1e9) ** 2)
    assert blocks.noise_power(frequency, density) == pytest.approx((10e-9) ** 2 * math.pi / 2 * 1e9, rel=1e-3)


def test_garbled_noise_spectrum_raises():
    with pytest.raises(BlockError):
        blocks.noise_power([1e3, 1e3], [1e-9, 1e-9])
    with pytest.raises(BlockError):
        blocks.noise_power([1e3, 1e4], [1e-9, -1e-9])


def test_missing_noise_file_raises(tmp_path):
    with pytest.raises(Exception, match="missing"):
        blocks.read_spectrum(tmp_path / "noise_track.txt")


def test_supply_rejection_to_offset():
    assert blocks.supply_to_offset(60.0) == pytest.approx(1e-3)


# settings and parameters

def test_sample_needs_signoff(tmp_path):
    with pytest.raises(BlockError, match="not set"):
        blocks.sample_from({})


def test_figure_that_is_not_a_number_raises():
    with pytest.raises(BlockError, match="not a number"):
        blocks.parameters({"f_loop1": float("nan")}, 1)


# decks with no mismatch draw, shared between the samples of a corner

HEADER = """* tt sample {n}
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.option seed={n} method=gear reltol=1e-4
.temp 27
"""


def sample_of(root, n, header=HEADER):
    """Sample n of corner tt in the folder layout of a signoff run: spec/BENCH/POINT."""
    folder = root / "spec" / "model" / f"tt_sample_{n}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header.format(n=n))
    (folder / "cells.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    return blocks.Sample("tt", 1.2, 27.0, n, folder, folder / "header.spice", folder / "cells.spice")


class FakeNgspice:
    """Stands in for ngspice: prints the deck's figure and writes its wrdata files, or fails."""

    def __init__(self, fail=False, after=None):
        self.decks, self.fail, self.after = [], fail, after

    def __call__(self, argv, cwd, stdout, stderr):
        folder = Path(cwd)
        text = (folder / argv[-1]).read_text()
        self.decks.append((folder.name, argv[-1]))
        stdout.write(f"value = {len(text)}\n")
        for name in blocks.outputs(text):
            (folder / name).write_text("1e-9 0.5\n")
        if self.after:
            self.after(argv[-1])
        return subprocess.CompletedProcess(argv, 1 if self.fail else 0)


def deck(sample, body):
    return blocks.compose("model deck", sample, [body], nominal=True)


def test_nominal_header_is_the_same_for_every_sample(tmp_path):
    one, two = sample_of(tmp_path, 1), sample_of(tmp_path, 2)
    text = blocks.nominal_header(one).read_text()
    assert text == blocks.nominal_header(two).read_text()
    assert "_mismatch" not in text and "seed" not in text
    assert "cap_typ\n" in text and ".option method=gear reltol=1e-4" in text


def test_second_sample_copies_the_first_samples_run(tmp_path, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(blocks.subprocess, "run", fake)
    one, two = sample_of(tmp_path, 1), sample_of(tmp_path, 2)
    body = ".control\ntran 1p 1n\nwrdata packet_1.txt v(a)\n.endc"
    first = blocks.run_nominal_decks(one, {"packet": (deck(one, body), False)})
    second = blocks.run_nominal_decks(two, {"packet": (deck(two, body), False)})
    assert fake.decks == [("tt_sample_1", "packet.sp")]
    assert first == second
    assert (two.folder / "packet_1.txt").read_text() == "1e-9 0.5\n"
    assert (two.folder / "packet.copied_from").read_text().strip() == str(one.folder)


def test_a_different_deck_is_simulated_again(tmp_path, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(blocks.subprocess, "run", fake)
    one, two = sample_of(tmp_path, 1), sample_of(tmp_path, 2)
    blocks.run_nominal_decks(one, {"packet": (deck(one, "v1 a 0 0.5"), False)})
    blocks.run_nominal_decks(two, {"packet": (deck(two, "v1 a 0 0.6"), False)})
    assert [folder for folder, _ in fake.decks] == ["tt_sample_1", "tt_sample_2"]


def test_a_failed_deck_is_not_kept(tmp_path, monkeypatch):
    one, two = sample_of(tmp_path, 1), sample_of(tmp_path, 2)
    monkeypatch.setattr(blocks.subprocess, "run", FakeNgspice(fail=True))
    with pytest.raises(BlockError, match="exited with 1"):
        blocks.run_nominal_decks(one, {"packet": (deck(one, "v1 a 0 0.5"), False)})
    fake = FakeNgspice()
    monkeypatch.setattr(blocks.subprocess, "run", fake)
    blocks.run_nominal_decks(two, {"packet": (deck(two, "v1 a 0 0.5"), False)})
    assert fake.decks == [("tt_sample_2", "packet.sp")]


def test_a_deck_that_another_run_holds_is_left_until_the_end(tmp_path, monkeypatch):
    one = sample_of(tmp_path, 1)
    decks = {"first": (deck(one, "v1 a 0 0.5"), False), "second": (deck(one, "v1 a 0 0.6"), False)}
    folder = blocks.shared_folder(one)
    folder.mkdir(parents=True)
    held = open(folder / f"{blocks.deck_key(one, decks['first'][0])}.lock", "w")
    fcntl.flock(held, fcntl.LOCK_EX)

    def release(deck_name):
        if deck_name == "second.sp":
            held.close()

    fake = FakeNgspice(after=release)
    monkeypatch.setattr(blocks.subprocess, "run", fake)
    blocks.run_nominal_decks(one, decks)
    assert fake.decks == [("tt_sample_1", "second.sp"), ("tt_sample_1", "first.sp")]


def test_the_bench_named_in_the_netlist_does_not_part_the_decks(tmp_path):
    one, two = sample_of(tmp_path, 1), sample_of(tmp_path / "other", 2)
    two.netlist.write_text("* The cells of bench model_match\n" + two.netlist.read_text())
    assert blocks.deck_key(one, deck(one, "v1 a 0 0.5")) == blocks.deck_key(two, deck(two, "v1 a 0 0.5"))
    assert blocks.deck_key(one, deck(one, "v1 a 0 0.5")) != blocks.deck_key(two, deck(two, "v1 a 0 0.6"))
