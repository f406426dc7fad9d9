import math
import sys
import types
from dataclasses import fields
from pathlib import Path

import numpy
import pytest

from suipa.model.loop import Parameters
from suipa.model.runs import RunError, read_run

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_budget  # noqa: E402


def figures_of(params):
    figures = {}
    for item in fields(params):
        value = getattr(params, item.name)
        if item.name == "ci1":
            figures.update({f"ci1_{k}": c for k, c in enumerate(value)})
        elif item.name == "comparator_offset":
            figures.update({f"comparator_offset{k}": c for k, c in enumerate(value)})
        elif item.name not in ("vfs", "seed"):
            figures[item.name] = value
    return figures


def run_folder(tmp_path, lines, seed=3, sample=3):
    (tmp_path / "command.log").write_text("".join(f"{line}\n" for line in lines))
    (tmp_path / "header.spice").write_text(f"* ss_cold sample {sample}\n.option seed={seed}\n")
    return tmp_path


def test_run_rebuilds_its_parameters(tmp_path):
    params = Parameters(comparator_offset=tuple(1e-3 * k for k in range(8)))
    lines = [f"{name} = {value:.17g}" for name, value in figures_of(params).items()] + ["sndr_db = 64.5", "sndr_lowest_db = 64.1", "sndr_highest_db = 65.0"]
    rebuilt, logged, corner, sample, seed = read_run(run_folder(tmp_path, lines))
    assert (logged, corner, sample, seed) == (64.5, "ss_cold", "3", 3)
    assert rebuilt.comparator_offset == params.comparator_offset
    assert rebuilt.f_loop1 == params.f_loop1


SPREAD_LINES = ["sndr_lowest_db = 64.1", "sndr_highest_db = 65.0"]


@pytest.mark.parametrize("lines", [["f_loop1 = 4e8"], ["sndr_db = 64.5", "f_loop1 = fast"],
                                   ["sndr_db = 64.5", "sndr_db = 64.6"], ["sndr_db = 64.5"],
                                   ["sndr_db = 64.5", "sndr_lowest_db = 64.1"],
                                   ["sndr_db = 64.5", *SPREAD_LINES, "model: the spectrum gave nothing"],
                                   ["sndr_db = 64.5", *SPREAD_LINES, "f_loop1 = 4e8 MHz"],
                                   ["sndr_db = 64.5", *SPREAD_LINES, "f_loop1 = nan"],
                                   ["sndr_db = 64.5", *SPREAD_LINES]])
def test_garbled_or_short_run_fails(tmp_path, lines):
    with pytest.raises(RunError):
        read_run(run_folder(tmp_path, lines))


def test_missing_log_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_cold sample 3\n.option seed=3\n")
    with pytest.raises(RunError, match="command.log"):
        read_run(tmp_path)


def test_spread_does_not_reach_the_parameters(tmp_path):
    params = Parameters()
    lines = [f"{name} = {value:.17g}" for name, value in figures_of(params).items()]
    rebuilt, logged, *_ = read_run(run_folder(tmp_path, lines + ["sndr_db = 64.5", *SPREAD_LINES]))
    assert logged == 64.5 and rebuilt.f_loop2 == params.f_loop2


def test_missing_header_fails(tmp_path):
    (tmp_path / "command.log").write_text("sndr_db = 64.5\nsndr_lowest_db = 64.1\nsndr_highest_db = 65.0\n")
    with pytest.raises(RunError, match="seed"):
        read_run(tmp_path)


def test_each_case_takes_out_its_error():
    params = Parameters(ci1=tuple(200e-15 * (1 + 1e-3 * k) for k in range(8)), offset1=2e-3, offset2=-1e-3,
                        comparator_offset=tuple(1e-3 * k for k in range(8)), t_enable=0.3e-9)
    cases = model_budget.cases(params)
    assert cases["settling"].f_loop1 == cases["settling"].f_loop2 == math.inf
    assert cases["departure"].departure_share1 == cases["departure"].departure_share2 == 0
    assert cases["departure"].f_loop1 == params.f_loop1
    assert cases["int1_settling"].f_loop1 == math.inf and cases["int1_settling"].f_loop2 == params.f_loop2
    assert cases["decision_time"].t_comparator == cases["decision_time"].tau_comparator == 0
    assert cases["noise"].noise_rms == 0
    assert len(set(cases["ci1_mismatch"].ci1)) == 1
    assert sum(cases["ci1_mismatch"].ci1) == pytest.approx(sum(params.ci1), rel=1e-12)
    assert cases["comparator_offsets"].comparator_offset == (0.0,) * 8
    assert cases["opamp_offsets"].offset1 == cases["opamp_offsets"].offset2 == 0
    assert cases["distortion"].hd2_dbc == cases["distortion"].hd3_dbc == -math.inf
    assert cases["finite_gain"].gain1 == cases["finite_gain"].gain2 == math.inf
    assert cases["timing_b"].t_enable == pytest.approx(1.05e-9)
    everything = cases["everything"]
    assert everything.f_loop1 == everything.f_loop2 == everything.gain1 == math.inf
    assert everything.noise_rms == everything.offset1 == everything.t_comparator == 0
    assert everything.comparator_offset == (0.0,) * 8 and len(set(everything.ci1)) == 1
    assert everything.hd2_dbc == -math.inf and everything.t_enable == params.t_enable


def test_each_case_changes_only_its_own_fields():
    params = Parameters(ci1=tuple(200e-15 * (1 + 1e-3 * k) for k in range(8)))
    for name, case in model_budget.cases(params).items():
        changed = {item.name for item in fields(params) if getattr(case, item.name) != getattr(params, item.name)}
        if name != "everything":
            assert len(changed) <= 2, name


def test_term_against_hand_figures():
    measured = [2e-7, 2e-7, 2e-7, 2e-7]
    # 1e-7 taken out of 2e-7 in every record: -70 dB, no spread
    assert model_budget.term(measured, [1e-7] * 4) == "-70.0"
    assert model_budget.term(measured, measured) == "none"
    assert model_budget.term(measured, [3e-7] * 4) == "adds -70.0"
    # differences of +-1e-8 average to nothing
    noisy = [1.9e-7, 2.1e-7, 1.9e-7, 2.1e-7]
    standard_error = numpy.std([1e-8, -1e-8, 1e-8, -1e-8], ddof=1) / 2
    assert model_budget.term(measured, noisy) == f"under {10 * math.log10(2 * standard_error):.1f}"


def test_budget_rows_follow_the_records(monkeypatch):
    from suipa.model import records

    # each record's error is 1e-7 plus noise_rms, so the measured case reads 2e-7
    current = [None]
    monkeypatch.setattr(records, "sndr_db", lambda v, tone_bin: -10 * math.log10(1e-7 + current[0].noise_rms))

    def run(params, u):
        current[0] = params
        return types.SimpleNamespace(v=u)

    rows = {row[0]: row for row in model_budget.budget(Parameters(noise_rms=1e-7), records=3, run=run)}
    assert rows["measured"][2] == pytest.approx(66.99, abs=0.005)
    assert rows["noise"][2] == pytest.approx(70.0, abs=1e-3)
    assert rows["noise"][3] == pytest.approx(3.01, abs=0.01)
    assert rows["noise"][5] == "-70.0"
