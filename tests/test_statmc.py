"""Process-statistics bench: header swap, sample reading and counts"""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import runner, statmc, trim  # noqa: E402

MODELS = runner.MODELS
HEADER = f"""* typ
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.include "{ROOT}/circuits/wiring_extracted.spice"
"""
LIMITS = {"s21": 10.0, "s11": -7.0, "nf": 5.0, "power": 20.0}


# Header swap

def test_header_takes_the_statistical_sections_and_the_seed():
    text = statmc.stat_header(HEADER, 17)
    print(text)
    lines = text.splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_tt_stat" in lines
    assert f".lib {MODELS}/cornerRES.lib res_typ_stat" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_typ_stat" in lines
    assert ".option seed=17 reltol=1e-4 method=gear" in lines

    # Everything else stays as signoff wrote it
    assert f".lib {MODELS}/cornerMOShv.lib mos_tt" in lines
    assert f".lib {MODELS}/cornerHBT.lib hbt_typ" in lines
    assert ".temp 27" in lines and ".param vdd=1.2" in lines
    assert lines[-1] == f'.include "{ROOT}/circuits/wiring_extracted.spice"'
    assert len(lines) == len(HEADER.splitlines())


@pytest.mark.parametrize("old, new, message", [
    ("cornerMOSlv.lib mos_tt\n", "cornerMOSlv.lib mos_ss\n", "mos_tt alone"),
    ("cornerRES.lib res_typ\n", "cornerRES.lib res_bcs\n", "res_typ alone"),
    ("cornerCAP.lib cap_typ\n", "cornerCAP.lib cap_typ_mismatch\n", "cap_typ alone"),
    ("cornerMOSlv.lib mos_tt\n", "cornerMOSlv.lib mos_tt_mismatch\n", "mos_tt alone"),
    (".option seed=1 reltol", ".option reltol", "seed 0 times"),
    (f".lib {MODELS}/cornerCAP.lib cap_typ\n", "", "cornerCAP.lib 0 times"),
    (".temp 27\n", f".temp 27\n.lib {MODELS}/cornerRES.lib res_typ\n", "cornerRES.lib 2 times"),
])
def test_a_header_that_cannot_be_swapped_is_refused(old, new, message):
    assert old in HEADER
    with pytest.raises(runner.SimulationError, match=message):
        statmc.stat_header(HEADER.replace(old, new, 1), 3)
    print(f"refused: {message}")


def test_limits_come_from_the_locked_rows():
    assert statmc.locked_limits() == LIMITS


# Sample files

def band(points, start, stop):
    step = (stop - start) / (points - 1)
    return [start + index * step for index in range(points)]


def nf_of(code, condition):
    """Known NF of a code: falls with code, highest when hot."""
    return 6.0 - 0.15 * code + {"hot_low": 0.6, "cold_high": -0.3, "room": 0.0}.get(condition, 0)


def write_sweep(folder, prefix, freqs, condition, s21_db=12.0, s11_db=-10.0):
    for code in range(16):
        gain = 10 ** (s21_db / 20) / 2
        v_in = (1 + 10 ** (s11_db / 20)) / 2
        factor = 10 ** (nf_of(code, condition) / 10)
        density = math.sqrt((factor - 1) * gain ** 2 * 4 * trim.BOLTZMANN * trim.T0
                            * trim.R_SOURCE)
        ac = [f"{freq:.9e} {v_in:.9e} {freq:.9e} 0 {freq:.9e} {gain:.9e} {freq:.9e} 0"
              for freq in freqs]
        noise = [f"{freq:.9e} {density:.9e}" for freq in freqs]
        (folder / f"{prefix}ac_{code}.dat").write_text("\n".join(ac) + "\n")
        (folder / f"{prefix}noise_{code}.dat").write_text("\n".join(noise) + "\n")


def probe_log(moved=None):
    lines = []
    for point in statmc.PROBE_POINTS:
        hot = {"hot_low": 1.2, "cold_high": 0.8}.get(point, 1.0)
        values = {"idd_ma": 15.0 * hot, "rhigh_ohm": 14000.0 * hot, "rppd_ohm": 2600.0}
        if moved and point == moved:
            values["idd_ma"] *= 1.01
        lines += [f"{point}_{name} = {value}" for name, value in values.items()]
    return "\n".join(lines + ["power_mw = 19.1"]) + "\n"


def sample_folder(path):
    path.mkdir(parents=True, exist_ok=True)
    write_sweep(path, "tester_", [trim.PICK_FREQ, trim.PICK_FREQ * 1.02], "room")
    for condition in statmc.CONDITIONS:
        write_sweep(path, f"{condition.name}_", band(*trim.BAND_GRID), condition.name)
    return path


def test_a_known_sample_is_read(tmp_path):
    sample = statmc.read_sample(sample_folder(tmp_path / "seed_4"), probe_log(), 4)
    print(json.dumps(sample, indent=1))
    assert sample["trim_code"] == 15 and sample["power_mw"] == 19.1
    hot = sample["conditions"]["hot_low"]
    assert hot["s21_min_db"] == pytest.approx(12.0, abs=1e-6)
    assert hot["s11_max_db"] == pytest.approx(-10.0, abs=1e-6)
    assert hot["nf_max_db"] == pytest.approx(nf_of(15, "hot_low"), abs=1e-6)
    assert hot["nf_code8_max_db"] == pytest.approx(nf_of(8, "hot_low"), abs=1e-6)
    assert sample["conditions"]["cold_high"]["nf_code15_max_db"] == pytest.approx(
        nf_of(15, "cold_high"), abs=1e-6)


def test_a_garbled_run_fails(tmp_path):
    folder = sample_folder(tmp_path / "seed_5")
    (folder / "cold_high_noise_3.dat").write_text("3.1e9 1.2e-9\n3.2e9 garbled\n")
    with pytest.raises(runner.SimulationError, match="seed 5"):
        statmc.read_sample(folder, probe_log(), 5)
    print("garbled data file refused")

    folder = sample_folder(tmp_path / "seed_6")
    with pytest.raises(runner.SimulationError, match="not a number"):
        statmc.read_sample(folder, probe_log().replace("power_mw = 19.1", "power_mw = nan"), 6)
    print("a figure that is not a number refused")


def test_a_short_or_missing_run_fails(tmp_path):
    folder = sample_folder(tmp_path / "seed_7")
    lines = (folder / "room_ac_15.dat").read_text().splitlines()
    (folder / "room_ac_15.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(runner.SimulationError, match="expected 40"):
        statmc.read_sample(folder, probe_log(), 7)

    folder = sample_folder(tmp_path / "seed_8")
    (folder / "hot_low_noise_8.dat").unlink()
    with pytest.raises(runner.SimulationError, match="seed 8"):
        statmc.read_sample(folder, probe_log(), 8)

    log = "\n".join(line for line in probe_log().splitlines() if not line.startswith("last_"))
    with pytest.raises(runner.SimulationError, match="last_idd_ma not printed"):
        statmc.read_sample(sample_folder(tmp_path / "seed_9"), log, 9)
    print("short, missing and unprinted runs refused")


def test_a_draw_that_moves_is_refused(tmp_path):
    folder = sample_folder(tmp_path / "seed_10")
    with pytest.raises(runner.SimulationError, match="draw moved"):
        statmc.read_sample(folder, probe_log(moved="last"), 10)
    with pytest.raises(runner.SimulationError, match="draw moved"):
        statmc.read_sample(folder, probe_log(moved="room"), 10)

    # A hot pass that reads the tester's current did not take its conditions
    flat = probe_log().replace("hot_low_idd_ma = 18.0", "hot_low_idd_ma = 15.0")
    with pytest.raises(runner.SimulationError, match="did not take effect"):
        statmc.read_sample(folder, flat, 10)


# Counts

def known_sample(seed, s21, s11, nf, power=19.0):
    figures = {"s21_min_db": s21, "s11_max_db": s11, "nf_max_db": nf, "nf_5g_db": nf - 0.5,
               "nf_code8_max_db": nf + 0.3, "nf_code15_max_db": nf}
    return {"seed": seed, "trim_code": 15, "trim_code_raw": 15, "fit_residual_db": 0.05,
            "power_mw": power, "rhigh_ohm": 14000.0 + 50 * seed, "rppd_ohm": 2600.0 + 10 * seed,
            "idd_code8_ma": 15.0 + 0.05 * seed,
            "conditions": {condition.name: dict(figures) for condition in statmc.CONDITIONS}}


def known_samples():
    samples = [known_sample(seed, 11.0, -8.0, 4.5) for seed in statmc.SEEDS]
    samples[3] = known_sample(4, 9.8, -8.0, 4.6)       # S21 misses
    samples[9] = known_sample(10, 10.4, -6.9, 4.8)     # S11 misses, NF above the target
    samples[16] = known_sample(17, 9.8, -8.1, 5.02)    # S21 ties seed 4, NF misses
    samples[22] = known_sample(23, 10.9, -8.0, 4.71, power=20.4)
    samples[27] = known_sample(28, 10.2, -6.9, 4.9, power=18.2)   # S11 ties seed 10
    return samples


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_counts_on_known_figures(order):
    samples = known_samples()
    if order == "reversed":
        samples = samples[::-1]
    result = statmc.tally(samples, "hot_low", LIMITS)
    print(order, result)
    assert result["counts"] == {"s21": 28, "s11": 28, "nf": 29, "all": 26, "nf_target": 26}
    assert result["worst"]["s21"] == {"value": 9.8, "seed": 4}
    assert result["worst"]["s11"] == {"value": -6.9, "seed": 10}
    assert result["worst"]["nf"] == {"value": 5.02, "seed": 17}
    assert result["missing"] == [] and result["samples"] == 30

    power = statmc.power_summary(samples, LIMITS)
    assert power["least"] == (18.2, 28) and power["most"] == (20.4, 23)
    assert power["within_limit"] == 29 and power["within_target"] == 29
    gains = statmc.trim_gains(samples, "room")
    assert gains[8] == pytest.approx((-0.3, -0.3)) and gains[15] == (0, 0)
    for line in statmc.summary_lines(samples, LIMITS):
        print(line)


def test_a_missing_sample_is_counted_as_a_miss():
    samples = [sample for sample in known_samples() if sample["seed"] != 12]
    result = statmc.tally(samples, "room", LIMITS)
    assert result["missing"] == [12]
    assert result["counts"]["all"] == 25 and result["samples"] == 30
    assert any("seeds 12" in line for line in statmc.summary_lines(samples, LIMITS))
    with pytest.raises(runner.SimulationError, match="given twice"):
        statmc.tally(known_samples() + [known_sample(3, 11, -8, 4.5)], "room", LIMITS)


def test_seed_repeat_and_seeds_apart():
    samples = {sample["seed"]: sample for sample in known_samples()}
    repeat = json.loads(json.dumps(samples[statmc.REPEAT_SEED]))
    assert statmc.repeat_checks(samples, repeat) == []

    changed = json.loads(json.dumps(repeat))
    changed["conditions"]["cold_high"]["nf_max_db"] += 1e-4
    problems = statmc.repeat_checks(samples, changed)
    assert len(problems) == 1 and "cold_high.nf_max_db" in problems[0]

    alike = dict(samples)
    alike[statmc.OTHER_SEED] = dict(alike[statmc.OTHER_SEED],
                                    rhigh_ohm=samples[statmc.REPEAT_SEED]["rhigh_ohm"])
    problems = statmc.repeat_checks(alike, repeat)
    assert len(problems) == 1 and "rhigh_ohm" in problems[0]
    assert statmc.repeat_checks(samples, None)


# Results file of the bench

def results_file(path, **changes):
    data = {"seeds": list(statmc.SEEDS), "samples": known_samples(),
            "repeat": known_sample(1, 11.0, -8.0, 4.5), "failures": []}
    data.update(changes)
    path.write_text(json.dumps(data))
    return path


def test_results_are_read_back_and_a_short_or_failed_run_fails(tmp_path):
    data = statmc.read_results(results_file(tmp_path / "good.json"))
    assert len(data["samples"]) == 30

    with pytest.raises(runner.SimulationError, match="exactly the seeds"):
        statmc.read_results(results_file(tmp_path / "short.json", samples=known_samples()[:29]))
    with pytest.raises(runner.SimulationError, match="the bench failed"):
        statmc.read_results(results_file(tmp_path / "failed.json", failures=["seed 3: x"]))
    with pytest.raises(runner.SimulationError, match="no repeated seed"):
        statmc.read_results(results_file(tmp_path / "norepeat.json", repeat=None))
    broken = known_samples()
    broken[5]["conditions"]["room"]["s21_min_db"] = None
    with pytest.raises(runner.SimulationError, match="not a number"):
        statmc.read_results(results_file(tmp_path / "garbled.json", samples=broken))
    (tmp_path / "truncated.json").write_text('{"seeds": [1, 2')
    with pytest.raises(runner.SimulationError, match="cannot read"):
        statmc.read_results(tmp_path / "truncated.json")
    with pytest.raises(runner.SimulationError, match="cannot read"):
        statmc.read_results(tmp_path / "missing.json")


def test_sample_table_says_it_is_generated():
    text = statmc.samples_csv(known_samples(), "abc1234")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by make statmc") and "abc1234" in lines[0]
    assert lines[1].split(",") == statmc.CSV_COLUMNS
    assert len(lines) == 2 + 30 * len(statmc.CONDITIONS)


def test_generated_configuration_runs_the_bench_on_the_extracted_core():
    import tomllib
    config = tomllib.loads(statmc.generated_config(2, 60))
    assert [corner["name"] for corner in config["corner"]] == ["typ"]
    assert config["bench"] == [{"name": "statmc",
                                "command": "python3 -m benches.statmc bench --jobs 2",
                                "cell": ["lna_core", "lna_bias", "lna_follower"],
                                "minutes": 60}]
    assert any(cell.get("layout") for cell in config["cell"] if cell["name"] == "lna_core")


def test_targets_need_every_limit_together_and_nf_when_hot():
    samples = known_samples()
    assert not statmc.targets_met(statmc.tally(samples, "room", LIMITS))
    good = [known_sample(seed, 11.0, -8.0, 4.5) for seed in statmc.SEEDS]
    good[4] = known_sample(5, 9.0, -8.0, 4.5)
    assert statmc.targets_met(statmc.tally(good, "hot_low", LIMITS))
    for seed in (7, 8, 9, 10):
        good[seed - 1] = known_sample(seed, 11.0, -8.0, 4.8)
    assert not statmc.targets_met(statmc.tally(good, "hot_low", LIMITS))
    assert statmc.targets_met(statmc.tally(good, "room", LIMITS))


def test_the_bench_log_is_followed_line_by_line(tmp_path, capsys):
    log = tmp_path / "command.log"
    assert statmc.follow(log, 0) == 0
    log.write_text("seed 1: code 15\nseed 2: co")
    position = statmc.follow(log, 0)
    assert capsys.readouterr().out == "  | seed 1: code 15\n"
    log.write_text("seed 1: code 15\nseed 2: code 13\n")
    statmc.follow(log, position)
    assert capsys.readouterr().out == "  | seed 2: code 13\n"
