import math
import sys
from dataclasses import fields
from pathlib import Path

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


@pytest.mark.parametrize("lines", [["f_loop1 = 4e8"], ["sndr_db = 64.5", "f_loop1 = fast"],
                                   ["sndr_db = 64.5", "sndr_db = 64.6"], ["sndr_db = 64.5"]])
def test_garbled_or_short_run_fails(tmp_path, lines):
    with pytest.raises(RunError):
        read_run(run_folder(tmp_path, lines))


def test_missing_header_fails(tmp_path):
    (tmp_path / "command.log").write_text("sndr_db = 64.5\nsndr_lowest_db = 64.1\nsndr_highest_db = 65.0\n")
    with pytest.raises(RunError, match="seed"):
        read_run(tmp_path)


def test_each_case_takes_out_its_error():
    params = Parameters(ci1=tuple(200e-15 * (1 + 1e-3 * k) for k in range(8)), offset1=2e-3)
    cases = model_budget.cases(params)
    assert cases["without_noise"].noise_rms == 0
    assert cases["infinite_gain"].gain1 == math.inf and cases["infinite_gain"].gain2 == math.inf
    assert cases["without_offsets"].offset1 == 0
    assert len(set(cases["equal_ci1"].ci1)) == 1
    assert cases["int1_settled"].f_loop2 == params.f_loop2
    assert cases["measured"] == params
