"""Noise-figure arithmetic and data readers of the benches"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import runner  # noqa: E402
from benches import trim as bench, trim_mc as bench_mc  # noqa: E402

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


# S-parameters from the port voltages

@pytest.mark.parametrize("load_ohm", [25.0, 50.0, 150.0])
def test_s_parameters_of_a_shunt_resistor(load_ohm):
    # a shunt resistor R across a through line, driven by 1 V behind 50 ohm into 50 ohm
    shunt = load_ohm * 50 / (load_ohm + 50)
    v_port = shunt / (50 + shunt)
    s11_db, s21_db = bench.s_parameters(complex(v_port, 0), complex(v_port, 0))
    gamma = (shunt - 50) / (shunt + 50)
    assert s11_db == pytest.approx(20 * math.log10(abs(gamma)), abs=1e-9)
    assert s21_db == pytest.approx(20 * math.log10(2 * v_port), abs=1e-9)


def test_s_parameters_of_an_amplifier_keep_phase():
    # matched input (v_in = 0.5) and a gain of 4 from EMF with a phase turn: 12.04 dB
    s11_db, s21_db = bench.s_parameters(complex(0.5, 1e-6), 2 * complex(0, -1))
    assert s21_db == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert s11_db < -100
    # a reflected wave of 0.3 in antiphase: v_in = (1 + S11)/2
    s11_db, _ = bench.s_parameters(complex(0.35, 0), 1)
    assert s11_db == pytest.approx(20 * math.log10(0.3), abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_match_and_gain_take_the_worst_in_both_orders(reverse):
    rows = [(3.1e9, 0, complex(0.5 + 0.1, 0), 2.0),   # S11 -14 dB, S21 12.04 dB
            (5.0e9, 0, complex(0.5 + 0.2, 0), 1.5),   # S11 -7.96 dB, S21 9.54 dB
            (7.0e9, 0, complex(0.5 - 0.05, 0), 3.0)]  # S11 -20 dB, S21 15.56 dB
    if reverse:
        rows.reverse()
    s21_min, s11_max = bench.match_and_gain(rows)
    assert s21_min == pytest.approx(20 * math.log10(3.0), abs=1e-9)
    assert s11_max == pytest.approx(20 * math.log10(0.4), abs=1e-9)


# Tester conditions and error

def test_tester_errors_are_fixed_by_the_seed_and_of_the_stated_size():
    assert bench.tester_errors(3) == bench.tester_errors(3)
    assert bench.tester_errors(3) != bench.tester_errors(4)
    assert bench.tester_errors("nominal") != bench.tester_errors(1)
    gains, noises = [], []
    for seed in range(400):
        for gain_error, noise_error in bench.tester_errors(seed).values():
            gains.append(gain_error)
            noises.append(noise_error)
    rms = lambda values: math.sqrt(sum(value ** 2 for value in values) / len(values))
    print(f"tester error rms: gain {rms(gains):.4f} dB, noise {rms(noises):.4f} dB")
    assert rms(gains) == pytest.approx(bench.GAIN_ERROR_DB, rel=0.05)
    assert rms(noises) == pytest.approx(bench.NOISE_ERROR_DB, rel=0.05)


def test_tester_row_adds_the_errors_with_their_sign():
    gain = 2.5
    clean = bench.tester_row(7, 5e9, gain, source_noise(gain)).split(",")
    shifted = bench.tester_row(7, 5e9, gain, source_noise(gain), 0.05, -0.1).split(",")
    assert float(shifted[2]) - float(clean[2]) == pytest.approx(0.05, abs=2e-4)
    assert float(shifted[3]) - float(clean[3]) == pytest.approx(-0.1, abs=2e-4)


def test_set_conditions_moves_temperature_then_supply():
    lines = bench.set_conditions(27.0, 1.2).splitlines()
    assert lines == ["option temp=27", "alter Vdd dc = 1.2"]
    assert bench.set_conditions(-20.0, 1.08).splitlines()[0] == "option temp=-20"


def test_set_code_drives_pins_at_the_present_supply():
    lines = bench.set_code(9).splitlines()
    assert lines[0] == "let vsupply = @Vdd[dc]"
    assert lines[1:] == ["alter Vc0 dc = $&vsupply", "alter Vc1 dc = 0", "alter Vc2 dc = 0",
                         "alter Vc3 dc = $&vsupply"]


@pytest.mark.parametrize("temp, vdd, problem", [
    (None, "1.08", "SIGNOFF_TEMP is not set"),
    ("85", None, "SIGNOFF_VDD is not set"),
    ("hot", "1.08", "not a number"),
    ("85", "", "not a number"),
    ("85", "nan", "not a number"),
])
def test_corner_conditions_refuse_missing_or_garbled(monkeypatch, temp, vdd, problem):
    for key, value in (("SIGNOFF_TEMP", temp), ("SIGNOFF_VDD", vdd)):
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)
    with pytest.raises(runner.SimulationError, match=problem):
        bench.corner_conditions()


def test_corner_conditions_read_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert bench.corner_conditions() == (-20.0, 1.32)


@pytest.mark.parametrize("text, expected", [("", "nominal"), ("7", 7)])
def test_sample_seed(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    assert bench.sample_seed() == expected


@pytest.mark.parametrize("text", [None, "x1", "-3", "1.5"])
def test_sample_seed_refuses_missing_or_garbled(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", text)
    with pytest.raises(runner.SimulationError):
        bench.sample_seed()


# Sweep files

def write_sweep(folder, prefix, code, ac_lines, noise_lines):
    (folder / f"{prefix}ac_{code}.dat").write_text("".join(line + "\n" for line in ac_lines))
    (folder / f"{prefix}noise_{code}.dat").write_text("".join(line + "\n" for line in noise_lines))


def ac_line(freq, v_in, v_out):
    return (f" {freq:e} {v_in.real:e} {freq:e} {v_in.imag:e} {freq:e} {v_out.real:e}"
            f" {freq:e} {v_out.imag:e}")


def test_read_sweep_and_noise_figures_known_answer(tmp_path):
    gain = complex(0, -2.0)
    for code in bench.CODES:
        write_sweep(tmp_path, "corner_", code,
                    [ac_line(5e9, complex(0.51, 0), gain), ac_line(6e9, complex(0.6, 0), gain / 2)],
                    [f" 5e9 {source_noise(2.0):e}", f" 6e9 {2 * source_noise(1.0):e}"])
    sweep = bench.read_sweep(tmp_path, "corner_", ac_points=2, noise_points=2)
    ac_rows, noise_rows = sweep[4]
    assert ac_rows[0][1] == pytest.approx(2.0)
    nf = bench.noise_figures(ac_rows, noise_rows)
    assert nf[0] == (5e9, pytest.approx(10 * math.log10(2)))
    assert nf[1] == (6e9, pytest.approx(10 * math.log10(5)))
    s21_min, s11_max = bench.match_and_gain(ac_rows)
    assert s21_min == pytest.approx(20 * math.log10(2.0))
    assert s11_max == pytest.approx(20 * math.log10(0.2))


@pytest.mark.parametrize("damage", ["missing code", "short row", "wrong count", "no 5 GHz"])
def test_read_sweep_refuses_damaged_files(tmp_path, damage):
    for code in bench.CODES:
        write_sweep(tmp_path, "tester_", code, [ac_line(5e9, 0.5, 2.0)], [" 5e9 1e-9"])
    if damage == "missing code":
        (tmp_path / "tester_ac_9.dat").unlink()
    elif damage == "short row":
        (tmp_path / "tester_ac_9.dat").write_text(" 5e9 0.5 5e9 0 5e9 2.0\n")
    elif damage == "wrong count":
        with pytest.raises(runner.SimulationError):
            bench.read_sweep(tmp_path, "tester_", ac_points=2)
        return
    else:
        (tmp_path / "tester_noise_9.dat").write_text(" 5.1e9 1e-9\n")
    with pytest.raises((runner.SimulationError, OSError)):
        sweep = bench.read_sweep(tmp_path, "tester_")
        bench.write_tester_file(tmp_path / "tester.csv", sweep, 1)


# Pick against code 8 in trim_mc

@pytest.mark.parametrize("picked_db, code8_db, expected", [
    (4.31, 4.29, 1),
    (4.29, 4.31, 0),
    (4.30, 4.30, 0),
])
def test_above_code8_in_both_orders(picked_db, code8_db, expected):
    nf_5g = {code: 9.0 for code in bench.CODES}
    nf_5g[8] = code8_db
    nf_5g[11] = picked_db
    assert bench_mc.above_code8(nf_5g, 11) == expected
    assert bench_mc.above_code8(nf_5g, 8) == 0


def test_above_code8_reads_the_picked_code_not_its_neighbours():
    nf_5g = {code: 4.0 + 0.01 * code for code in bench.CODES}
    assert bench_mc.above_code8(nf_5g, 7) == 0
    assert bench_mc.above_code8(nf_5g, 9) == 1
    nf_5g = {code: 4.2 - 0.01 * code for code in bench.CODES}
    assert bench_mc.above_code8(nf_5g, 7) == 1
    assert bench_mc.above_code8(nf_5g, 9) == 0


# Mismatch-draw guard of trim_mc

def test_current_checks_pass_a_sound_run():
    assert bench_mc.current_checks(4200.0, 4141.0, 4200.2, at_tester=False) == []
    assert bench_mc.current_checks(4200.0, 4200.1, 4200.2, at_tester=True) == []


@pytest.mark.parametrize("first, last", [(4200.0, 4243.0), (4243.0, 4200.0)])
def test_current_checks_refuse_a_new_draw_in_both_orders(first, last):
    problems = bench_mc.current_checks(first, 4100.0, last, at_tester=False)
    assert len(problems) == 1 and "one mismatch draw" in problems[0]


def test_current_checks_refuse_a_corner_that_did_not_take_effect():
    problems = bench_mc.current_checks(4200.0, 4200.1, 4200.0, at_tester=False)
    assert len(problems) == 1 and "did not take effect" in problems[0]


def test_current_checks_refuse_a_move_at_tester_conditions():
    problems = bench_mc.current_checks(4200.0, 4100.0, 4200.0, at_tester=True)
    assert len(problems) == 1 and "tester conditions" in problems[0]


def signoff_files(tmp_path, monkeypatch, netlist_text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_core_schematic_added_where_the_netlist_leaves_the_core_out(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch, ".subckt lna_bias a b\n.ends\n")
    text = runner.core_schematic()
    assert text.index("cells.spice") < text.index("circuits/lna_core.spice")
    assert text.index("circuits/lna_core.spice") < text.index("wiring_schematic.spice")


def test_core_schematic_not_doubled_where_the_netlist_has_the_core(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch, ".SUBCKT lna_core vdd vss\n.ends\n")
    text = runner.core_schematic()
    assert "circuits/lna_core.spice" not in text
    assert "wiring_schematic.spice" not in text


def test_core_schematic_fails_without_the_netlist(tmp_path, monkeypatch):
    signoff_files(tmp_path, monkeypatch, "")
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(runner.SimulationError):
        runner.core_schematic()
