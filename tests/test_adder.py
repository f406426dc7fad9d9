import json
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adder_flow
import adder_sim

CORNERS = """corner slow
worst slack max 1.8167
worst slack min 0.4165
corner fast
worst slack max 1.9292
worst slack min 0.1732
"""

DRC_TWO = """violation type: Short
	srcs: net1 net2
	bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal2.Spacing
	srcs: net3
	bbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal2
"""


def flow_reports(tmp_path, corners=CORNERS, drc="", violations=0, setup=1.8167, hold=0.1732, log="finish\n"):
    reports = tmp_path / "reports" / adder_flow.DESIGN
    logs = tmp_path / "logs" / adder_flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "6_corners.rpt").write_text(corners)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                    "finish__timing__hold__ws": hold}))
    (logs / "6_report.log").write_text(log)
    return tmp_path


def test_flow_takes_the_worst_corner_of_each_check(tmp_path):
    result = adder_flow.figures(flow_reports(tmp_path))
    assert result["setup_slack_ns"] == 1.8167
    assert result["hold_slack_ns"] == 0.1732
    assert result["hold_slack_slow_ns"] == 0.4165
    assert result["route_violations"] == 0


def test_flow_worst_does_not_depend_on_corner_order(tmp_path):
    swapped = "corner fast\nworst slack max -0.2\nworst slack min 0.3\ncorner slow\nworst slack max 0.5\nworst slack min -0.1\n"
    result = adder_flow.figures(flow_reports(tmp_path, corners=swapped, setup=-0.2, hold=-0.1))
    assert result["setup_slack_ns"] == -0.2
    assert result["hold_slack_ns"] == -0.1


def test_flow_counts_route_violations(tmp_path):
    assert adder_flow.figures(flow_reports(tmp_path, drc=DRC_TWO, violations=2))["route_violations"] == 2


def test_flow_fails_when_drc_report_and_metric_disagree(tmp_path):
    with pytest.raises(adder_flow.ReportError):
        adder_flow.figures(flow_reports(tmp_path, drc=DRC_TWO, violations=0))


@pytest.mark.parametrize("corners", [
    "",
    "corner slow\nworst slack max 1.8\nworst slack min 0.4\n",
    CORNERS.replace("worst slack min 0.1732", "worst slack min nan"),
    CORNERS + "corner slow\nworst slack max 1.0\nworst slack min 1.0\n",
    "worst slack max 1.0\n" + CORNERS,
])
def test_flow_fails_on_garbled_corner_report(tmp_path, corners):
    with pytest.raises(adder_flow.ReportError):
        adder_flow.figures(flow_reports(tmp_path, corners=corners))


def test_flow_fails_when_metric_disagrees_with_corners(tmp_path):
    with pytest.raises(adder_flow.ReportError):
        adder_flow.figures(flow_reports(tmp_path, hold=0.4165))


def test_flow_fails_on_unannotated_nets(tmp_path):
    log = "[WARNING STA-1650] 6_final.spef line 12, net clknet_0 not found.\n"
    with pytest.raises(adder_flow.ReportError):
        adder_flow.figures(flow_reports(tmp_path, log=log))


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_corners.rpt"])
def test_flow_fails_on_missing_report(tmp_path, name):
    work = flow_reports(tmp_path)
    (work / "reports" / adder_flow.DESIGN / name).unlink()
    with pytest.raises(adder_flow.ReportError):
        adder_flow.figures(work)


def test_flow_fails_on_garbled_metrics(tmp_path):
    work = flow_reports(tmp_path)
    (work / "logs" / adder_flow.DESIGN / "6_report.json").write_text("{finish")
    with pytest.raises(adder_flow.ReportError):
        adder_flow.figures(work)


def test_flow_main_exits_non_zero_on_empty_folder(tmp_path, capsys):
    assert adder_flow.main([str(tmp_path)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_stimulus_has_whole_cycles_and_decision_times_in_range():
    bits, delays = adder_sim.stimulus()
    assert len(bits) % 8 == 0 and len(bits) == len(delays)
    assert set(numpy.unique(bits)) <= {0, 1}
    assert delays.min() >= adder_sim.EARLIEST_PS and delays.max() == adder_sim.LATEST_PS


def test_stimulus_is_fixed_by_its_seed():
    first, _ = adder_sim.stimulus()
    second, _ = adder_sim.stimulus()
    other, _ = adder_sim.stimulus(seed=1)
    assert numpy.array_equal(first, second)
    assert not numpy.array_equal(first, other)


def test_edge_cases_hold_every_single_one_and_both_ends():
    bits = adder_sim.edge_bits()
    length = adder_sim.EDGE_CYCLES * 8
    assert not bits[:length].any() and bits[length:2 * length].all()
    single = bits[4 * length:].reshape(16, 16)
    assert numpy.array_equal(single, numpy.eye(16, dtype=int))


def test_vectors_pair_each_window_with_its_sum(tmp_path):
    bits = numpy.array([1, 1, 1, 1, 0, 0, 0, 0] + [0, 0, 0, 0, 1, 0, 1, 1] + [1] * 8)
    delays = numpy.full(len(bits), 900)
    checks = adder_sim.write_vectors(tmp_path, bits, delays)
    assert (tmp_path / "expected.txt").read_text().split() == ["-1", "0", "7"]
    assert checks == 2
    assert (tmp_path / "vectors.txt").read_text().splitlines()[12] == "1 900"


def test_vectors_refuse_a_partial_cycle(tmp_path):
    with pytest.raises(ValueError):
        adder_sim.write_vectors(tmp_path, numpy.ones(12, dtype=int), numpy.full(12, 900))


def test_judge_reads_the_bench_lines():
    result = adder_sim.judge("checks = 175\nfailures = 3\n", "samples = 10\nunknown_outputs = 0\n", 175)
    assert result == {"failures": 3, "checks": 175, "unknown_outputs": 0}


@pytest.mark.parametrize("main_log, reset_log", [
    ("checks = 175\n", "unknown_outputs = 0\n"),
    ("checks = 175\nfailures = 0\n", ""),
    ("checks = 175\nfailures = 0\nfailures = 0\n", "unknown_outputs = 0\n"),
    ("checks = 175\nfailures = x\n", "unknown_outputs = 0\n"),
    ("checks = 174\nfailures = 0\n", "unknown_outputs = 0\n"),
])
def test_judge_fails_on_missing_or_garbled_lines(main_log, reset_log):
    with pytest.raises(adder_sim.SimulationError):
        adder_sim.judge(main_log, reset_log, 175)
