"""Noise-figure arithmetic and data readers of the benches"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import runner  # noqa: E402
from trim import bench  # noqa: E402

KT0_DBM_HZ = 10 * math.log10(1.380649e-23 * 290 / 1e-3)


def source_noise(gain):
    return math.sqrt(gain ** 2 * 4 * 1.380649e-23 * 290 * 50)


def test_noise_factor_doubles_with_equal_added_noise():
    gain = 1.7
    factor = bench.noise_factor(source_noise(gain), gain)
    assert factor == pytest.approx(2.0, rel=1e-12)


def test_noise_factor_scales_with_square_of_noise():
    gain = 0.9
    factor = bench.noise_factor(2 * source_noise(gain), gain)
    assert factor == pytest.approx(5.0, rel=1e-12)


def test_noiseless_amplifier_has_unit_factor():
    assert bench.noise_factor(0.0, 3.0) == 1.0


def test_tester_row_refers_to_kt0_with_the_noise_figure():
    # 3 dB amplifier noise figure: input-referred noise is kT0 + 3.01 dB
    gain = 2.5
    code, freq, gain_db, noise_dbm_hz = bench.tester_row(7, 5e9, gain, source_noise(gain)).split(",")
    assert int(code) == 7
    assert float(freq) == 5e9
    assert float(gain_db) == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    input_noise = float(noise_dbm_hz) - float(gain_db)
    assert input_noise == pytest.approx(KT0_DBM_HZ + 10 * math.log10(2), abs=2e-4)


def test_tester_gain_is_transducer_gain_of_matched_ports():
    # a gain of 0.5 from the source EMF is a matched through line: 0 dB
    row = bench.tester_row(0, 5e9, 0.5, 0.0).split(",")
    assert float(row[2]) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("order", [range(16), reversed(range(16))])
def test_worst_in_band_picks_least_worst_in_both_orders(order):
    nf = {}
    for code in order:
        nf[code] = [3.5 + abs(code - 11) * 0.1, 2.0, 3.4 + 0.01 * code]
    worst, best = bench.worst_in_band(nf)
    assert best == 11
    assert worst[11] == pytest.approx(3.51)
    assert worst[0] == pytest.approx(4.6)


def test_worst_in_band_takes_the_worst_frequency():
    worst, best = bench.worst_in_band({0: [3.0, 6.0], 1: [5.0, 4.0]})
    assert worst == {0: 6.0, 1: 5.0}
    assert best == 1


def test_figures_reads_last_value_and_ignores_other_lines():
    log = "noise figure table\ns21_min = 12.5\nnot a = figure here\ns21_min = 11.25\nmu_min = 1.2e+00\n"
    assert runner.figures(log) == {"s21_min": 11.25, "mu_min": 1.2}


def test_read_table_refuses_an_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(runner.SimulationError):
        runner.read_table(path)


def test_read_table_refuses_garbled_numbers(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" 5.0e9  1.2\n 5.1e9  abc\n")
    with pytest.raises(ValueError):
        runner.read_table(path)


def test_read_raw_reads_real_and_complex_vectors(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_text(
        "Title: t\nPlotname: noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_r1\tvoltage\n"
        "Values:\n 0\t1e9\n\t2e-9\n 1\t2e9\n\t3e-9\n")
    vectors = runner.read_raw(path)
    assert vectors["frequency"] == [1e9, 2e9]
    assert vectors["onoise_r1"] == [2e-9, 3e-9]


def test_read_raw_refuses_a_file_with_no_plot(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: nothing here\n")
    with pytest.raises(runner.SimulationError):
        runner.read_raw(path)


def test_contribution_table_sorts_and_skips_sub_sources():
    gain = 1.0
    unit = source_noise(gain)
    vectors = {
        "onoise_spectrum": [math.sqrt(0.5) * unit],
        "onoise_n.xma.nsg13_lv_nmos": [math.sqrt(0.3) * unit],
        "onoise_n.xma.nsg13_lv_nmos_idid": [math.sqrt(0.3) * unit],
        "onoise_rl": [math.sqrt(0.2) * unit],
        "onoise_rl_thermal": [math.sqrt(0.2) * unit],
    }
    parts, total = bench.contribution_table(vectors, gain)
    assert [name for name, _ in parts] == ["n.xma.nsg13_lv_nmos", "rl"]
    assert parts[0][1] == pytest.approx(0.3)
    assert total == pytest.approx(0.5)
