import numpy
import pytest

from suipa import measure


def pattern(ones_per_cycle, cycles=128):
    bits = numpy.zeros((cycles, 8), dtype=int)
    bits[:, :ones_per_cycle] = 1
    return bits


def write_bench_file(path, bits, u_dc=0.5, vdd=1.2, timing=measure.Timing(), drop_path=None, stop_ns=None):
    """A modulator_dc file whose outputs hold each bit only inside its ph2 window, and the opposite level elsewhere."""
    stop = stop_ns * 1e-9 if stop_ns else (timing.reset_cycles + timing.last_cycle + 1) * timing.period_ns * 1e-9
    time = numpy.arange(0, stop, 0.05e-9)
    columns = [numpy.full_like(time, vdd), numpy.full_like(time, u_dc)]
    for lane in range(8):
        wave = numpy.zeros_like(time)
        for cycle, read in enumerate(timing.read_times(lane)):
            window = numpy.abs(time - read) < 4e-9
            wave[window] = vdd * bits[cycle, lane]
            near = (numpy.abs(time - read) >= 4e-9) & (numpy.abs(time - read) < 8e-9)
            wave[near] = vdd * (1 - bits[cycle, lane])
        columns.append(wave)
    if drop_path is not None:
        del columns[2 + drop_path]
    lines = [" ".join(f"{time[row]:.6e} {column[row]:.6e}" for column in columns) for row in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def test_three_quarters_ones_is_plus_half():
    assert measure.dc_error(pattern(6), 0.5) == pytest.approx(0.0, abs=1e-12)


def test_swapped_polarity_reads_one():
    assert measure.dc_error(pattern(2), 0.5) == pytest.approx(1.0)


def test_quarter_ones_is_minus_half():
    assert measure.dc_error(pattern(2), -0.5) == pytest.approx(0.0, abs=1e-12)
    assert measure.dc_estimate(pattern(2)) == pytest.approx(-0.5)


def test_factor_two_is_caught():
    bits = pattern(5)
    assert measure.dc_estimate(bits) == pytest.approx(0.25)
    assert measure.dc_error(bits, 0.5) == pytest.approx(0.25)


def test_one_flipped_bit_in_a_thousand():
    bits = pattern(6)
    bits[17, 7] = 1
    assert measure.dc_error(bits, 0.5) == pytest.approx(1 / 4 / 128)


def test_wrong_shape_fails():
    with pytest.raises(measure.MeasureError):
        measure.dc_estimate(numpy.ones((128, 7), dtype=int))
    with pytest.raises(measure.MeasureError):
        measure.dc_estimate(numpy.full((128, 8), 2))


def test_bench_file_reads_bits_at_ph2_middle(tmp_path):
    rng = numpy.random.default_rng(7)
    bits = (rng.random((128, 8)) < 0.75).astype(int)
    write_bench_file(tmp_path / "bits.txt", bits)
    read, u_dc = measure.modulator_bits(tmp_path / "bits.txt")
    assert u_dc == pytest.approx(0.5)
    assert (read == bits).all()


def test_edge_shifted_read_differs(tmp_path):
    bits = pattern(6)
    write_bench_file(tmp_path / "bits.txt", bits)
    late = measure.Timing(ph2_middle_ns=measure.Timing().ph2_middle_ns + 5)
    read, _ = measure.modulator_bits(tmp_path / "bits.txt", late)
    assert measure.dc_error(read, 0.5) == pytest.approx(1.0)


def test_cli_prints_dc_error(tmp_path, capsys):
    write_bench_file(tmp_path / "bits.txt", pattern(2), u_dc=-0.5)
    assert measure.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dc_error"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["ones_pct"]) == pytest.approx(25.0)


def test_missing_file_fails(tmp_path):
    assert measure.main(["--folder", str(tmp_path)]) == 1


def test_missing_path_fails(tmp_path):
    write_bench_file(tmp_path / "bits.txt", pattern(6), drop_path=3)
    assert measure.main(["--folder", str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    write_bench_file(tmp_path / "bits.txt", pattern(6), stop_ns=3000)
    with pytest.raises(measure.MeasureError, match="before the last read"):
        measure.modulator_bits(tmp_path / "bits.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("0 1.2 0 0.5 x\n")
    assert measure.main(["--folder", str(tmp_path)]) == 1


def test_undecided_level_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError, match="undecided"):
        measure.sample_bits(time, numpy.full(11, 0.6), 1.2, numpy.array([5e-9]))
