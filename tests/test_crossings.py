import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings

FIGURES = "opamp_ac ss_cold: gain_db=52.1, psrr_db=48, offset_mv=0.7\n"
MISSED = "row opamp_offset, missed on the schematic: 0.7 mV (at most 0.5) at ss_cold\n"
MET = "row opamp_gain, met on the schematic: 52.1 dB (at least 50) at ss_cold\n"
UNMEASURED = "row opamp_gain, not measured: 1 of 1 runs gave no value: ngspice: exit code -15\n"


def test_met_run_keeps_figures():
    runs, rows = crossings.judge("opamp_ac", "ss_cold", FIGURES + MET, 0)
    assert runs[""]["gain_db"] == "52.1"
    assert rows == [MET.strip()]


def test_missed_row_keeps_figures():
    runs, rows = crossings.judge("opamp_ac", "ss_cold", FIGURES + MET + MISSED, 1)
    assert runs[""]["offset_mv"] == "0.7"
    assert MISSED.strip() in rows


def test_crash_after_some_figures_did_not_run():
    runs, rows = crossings.judge("opamp_ac", "ss_cold", FIGURES + "Traceback (most recent call last):\n", 1)
    assert runs == {}
    assert "did not run (exit 1)" in rows[0]


def test_unmeasured_row_did_not_run():
    runs, rows = crossings.judge("opamp_ac", "ss_cold", FIGURES + UNMEASURED, 1)
    assert runs == {}
    assert UNMEASURED.strip() in rows


def test_no_output_did_not_run():
    runs, rows = crossings.judge("opamp_ac", "ss_cold", "", 0)
    assert runs == {} and "no output" in rows[0]
