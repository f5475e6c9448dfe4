"""Datasheet readers and summaries"""

import csv
import json
import math
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import datasheet, runner  # noqa: E402
from benches.datasheet import DataError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VALUES = CASES / "datasheet_values.csv"
SAMPLES = CASES / "datasheet_values_samples.csv"
TRIM_PICKS = CASES / "datasheet_trim_picks.csv"
TRIM_MC = CASES / "datasheet_trim_mc_samples.csv"
CORNERS = ["typ", "slow", "slow_cold", "fast"]
KT0R = 4 * 1.380649e-23 * 290 * 50


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))
    return path


def case_lines(path=VALUES):
    return path.read_text().splitlines()


def reordered(tmp_path, reverse):
    lines = case_lines()
    body = lines[1:][::-1] if reverse else lines[1:]
    return write_lines(tmp_path / "values.csv", [lines[0]] + body)


# Values of a run

def test_corners_are_the_locked_ones():
    assert datasheet.corner_names() == CORNERS


def test_read_values_known():
    values = datasheet.read_values(VALUES)
    print(f"read {len(values)} values")
    assert len(values) == 8
    assert values[1].row == "s21_min"
    assert values[1].corner == "slow"
    assert values[1].value == pytest.approx(10.6052)
    assert values[1].netlist == "schematic"
    assert values[1].sample is None


def test_read_values_with_samples():
    values = datasheet.read_values(SAMPLES)
    assert values[0].statistic == "mean of 3 samples"
    assert values[0].where == "slow, mean of 3 samples"
    assert [item.sample for item in values[1:]] == [1, 2, 3]
    assert values[2].where == "slow, sample 2"


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_picks_least_and_greatest_corner_in_both_orders(tmp_path, reverse):
    values = [item for item in datasheet.read_values(reordered(tmp_path, reverse))
              if item.row == "s21_min"]
    summary = datasheet.summarize(values)
    print(f"reversed {reverse}: least {summary.least.where}, greatest {summary.greatest.where}")
    assert (summary.least.corner, summary.least.value) == ("slow", 10.6052)
    assert (summary.greatest.corner, summary.greatest.value) == ("fast", 12.412)
    assert summary.typical.value == pytest.approx(11.9014)
    assert summary.count == 4


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_of_negative_figures_in_both_orders(tmp_path, reverse):
    values = [item for item in datasheet.read_values(reordered(tmp_path, reverse))
              if item.row == "s11_max"]
    summary = datasheet.summarize(values)
    assert summary.least.corner == "slow"
    assert summary.greatest.corner == "fast"
    assert summary.greatest.value == pytest.approx(-7.331)


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_of_samples_in_both_orders(reverse):
    values = [item for item in datasheet.read_values(SAMPLES) if item.row == "s21_trimmed_mc"]
    if reverse:
        values.reverse()
    summary = datasheet.summarize(values)
    assert summary.least.sample == 2
    assert summary.greatest.sample == 3
    assert summary.typical is None


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_tie_goes_to_the_earlier_corner(reverse):
    values = [datasheet.Value("row", corner, None, None, 1.0, "", "schematic")
              for corner in CORNERS]
    if reverse:
        values.reverse()
    summary = datasheet.summarize(values)
    assert summary.least.corner == "typ"
    assert summary.greatest.corner == "typ"


def test_summary_keeps_every_netlist():
    values = [datasheet.Value("row", "typ", None, None, 1.0, "", "extracted"),
              datasheet.Value("row", "slow", None, None, 2.0, "", "schematic")]
    assert datasheet.summarize(values).netlists == ("extracted", "schematic")


def garbled(lines):
    return lambda: lines


BAD_VALUES = {
    "empty file": ([], "header"),
    "header only": (["row,where,value,unit,netlist"], "no values"),
    "wrong header": (["row,corner,value,unit,netlist"] + case_lines()[1:], "header"),
    "short line": (case_lines() + ["s21_min,typ,11.9,dB"], "4 fields"),
    "not a number": (case_lines() + ["s21_min,typ,11.9x,dB,schematic"], "not a number"),
    "empty value": (case_lines() + ["s21_min,typ,,dB,schematic"], "not a number"),
    "nan value": (case_lines() + ["s21_min,typ,nan,dB,schematic"], "nan"),
    "unknown corner": (case_lines() + ["s21_min,hot,11.9,dB,schematic"], "unknown corner"),
    "unknown where": (case_lines() + ["s21_min,typ at vdd=1.0,11.9,dB,schematic"],
                      "cannot read where"),
    "empty netlist": (case_lines() + ["s21_min,typ,11.9,dB,"], "empty row or netlist"),
}


@pytest.mark.parametrize("name", list(BAD_VALUES))
def test_garbled_values_refused(tmp_path, name):
    lines, message = BAD_VALUES[name]
    path = write_lines(tmp_path / "values.csv", lines)
    with pytest.raises(DataError, match=message) as caught:
        datasheet.read_values(path)
    print(f"{name}: {caught.value}")


def test_missing_values_refused(tmp_path):
    with pytest.raises(DataError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# Completeness against the rows' corners and samples

def test_complete_row_passes():
    values = [item for item in datasheet.read_values(VALUES) if item.row == "s21_min"]
    datasheet.check_complete("s21_min", {}, values, CORNERS)


def test_missing_corner_refused():
    values = [item for item in datasheet.read_values(VALUES)
              if item.row == "s21_min" and item.corner != "slow_cold"]
    with pytest.raises(DataError, match="no value at slow_cold"):
        datasheet.check_complete("s21_min", {}, values, CORNERS)


def test_row_corners_are_honoured():
    values = [datasheet.Value("power", "typ", None, None, 18.4, "mW", "schematic")]
    datasheet.check_complete("power", {"corners": ["typ"]}, values, CORNERS)
    with pytest.raises(DataError, match="no value at slow"):
        datasheet.check_complete("power", {}, values, CORNERS)


def test_samples_must_all_be_there():
    values = [item for item in datasheet.read_values(SAMPLES) if item.row == "s21_trimmed_mc"]
    row = {"corners": ["slow"], "samples": 3}
    datasheet.check_complete("s21_trimmed_mc", row, values, CORNERS)
    with pytest.raises(DataError, match="samples"):
        datasheet.check_complete("s21_trimmed_mc", row, values[:2], CORNERS)
    with pytest.raises(DataError, match="samples"):
        datasheet.check_complete("s21_trimmed_mc", dict(row, samples=30), values, CORNERS)


def test_statistic_must_cover_every_sample():
    values = [item for item in datasheet.read_values(SAMPLES) if item.row == "nf_yield"]
    row = {"corners": ["slow"], "samples": 3, "statistic": "mean"}
    datasheet.check_complete("nf_yield", row, values, CORNERS)
    with pytest.raises(DataError, match="mean of 30 samples"):
        datasheet.check_complete("nf_yield", dict(row, samples=30), values, CORNERS)


def test_limit_text():
    assert datasheet.limit_text({"min": 10}) == "at least 10"
    assert datasheet.limit_text({"max": -7}) == "at most -7"
    assert datasheet.limit_text({"min": -28, "max": -22}) == "at least -28 and at most -22"
    assert datasheet.limit_text({"max": 3.5, "stretch": True}) == "at most 3.5 (stretch)"


# Characteristics table

def fake_runs(tmp_path, benches):
    """A runs folder with the case values under sp and a run record around them."""
    runs = tmp_path / "runs"
    record = tmp_path / "runs.json"
    started = time.time() - 5
    for bench, source in benches.items():
        folder = datasheet.spec_folder(bench, runs)
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(source.read_text())
        netlists = runs / f"lna.sim.{bench}" / "netlists"
        netlists.mkdir(parents=True)
        (netlists / "lna_core.spice").write_text("* lna_core, extracted by Magic\n")
        datasheet.record_run(bench, started, time.time(), 0, record)
    return runs, record


def test_core_view_from_the_run_netlists(tmp_path):
    netlists = tmp_path / "lna.sim.sp" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "lna_core.schematic.spice").write_text("* lna_core\n")
    assert datasheet.core_view("sp", tmp_path) == "schematic"
    (netlists / "lna_core.spice").write_text("* lna_core, extracted by Magic\n")
    assert datasheet.core_view("sp", tmp_path) == "core extracted"
    (netlists / "lna_core.spice").write_text("* lna_core\n")
    with pytest.raises(DataError, match="does not say"):
        datasheet.core_view("sp", tmp_path)


def test_core_view_of_a_bench_that_adds_the_core(tmp_path):
    sample = tmp_path / "lna.sim.trim_mc" / "spec" / "trim_mc" / "slow_sample_1"
    sample.mkdir(parents=True)
    (sample / "codes.sp").write_text("trim bench\n.include /x/circuits/lna_core.spice\n")
    assert datasheet.core_view("trim_mc", tmp_path) == "schematic, core added by the bench"
    (sample / "picked.sp").write_text("trim bench\n.include /x/circuits/lna.spice\n")
    with pytest.raises(DataError, match="cannot tell"):
        datasheet.core_view("trim_mc", tmp_path)


ROWS = {
    "s21_min": {"name": "s21_min", "figure": "sp.s21_min_db", "min": 10, "unit": "dB",
                "about": "least S21"},
    "iip3": {"name": "iip3", "figure": "model.iip3_dbm", "min": -10, "unit": "dBm",
             "about": "IIP3 on the model"},
}


def test_model_row_not_run_when_its_bench_is_absent(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.typical, "load_config", lambda path: (["sp"], ROWS))
    runs, record = fake_runs(tmp_path, {"sp": VALUES})
    entries = datasheet.characteristics(runs, record)
    model = [entry for entry in entries if entry[0] == "iip3"][0]
    assert model[2] is None
    text = datasheet.characteristics_rst(entries, "test")
    print(text)
    block = text.split("``iip3``")[1]
    assert block.count("not run") == 3
    assert " 0" not in block
    assert "signoff sim signoff/lna.toml sp -j 2" in text
    assert "10.61 (slow)" in text and "12.41 (fast)" in text and "11.9" in text


def test_model_row_taken_when_its_values_exist(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.typical, "load_config", lambda path: (["sp"], ROWS))
    model = write_lines(tmp_path / "model.csv", [
        "row,where,value,unit,netlist", "iip3,typ,-7.5,dBm,model", "iip3,slow,-9.1,dBm,model",
        "iip3,slow_cold,-9.8,dBm,model", "iip3,fast,-6.2,dBm,model"])
    runs, record = fake_runs(tmp_path, {"sp": VALUES, "model": model})
    entries = datasheet.characteristics(runs, record)
    summary = [entry for entry in entries if entry[0] == "iip3"][0][2]
    assert summary.least.corner == "slow_cold"
    assert summary.netlists == ("model",)


def test_model_values_without_a_recorded_run_not_taken(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.typical, "load_config", lambda path: (["sp"], ROWS))
    runs, record = fake_runs(tmp_path, {"sp": VALUES})
    folder = datasheet.spec_folder("model", runs)
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\niip3,typ,-7.5,dBm,model\n")
    entries = datasheet.characteristics(runs, record)
    assert [entry for entry in entries if entry[0] == "iip3"][0][2] is None


def test_bench_in_the_configuration_must_have_values(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.typical, "load_config", lambda path: (["sp", "model"], ROWS))
    runs, record = fake_runs(tmp_path, {"sp": VALUES})
    with pytest.raises(DataError, match="missing"):
        datasheet.characteristics(runs, record)


def test_values_from_another_run_refused(tmp_path):
    runs, record = fake_runs(tmp_path, {"sp": VALUES})
    path = datasheet.spec_folder("sp", runs) / "values.csv"
    later = time.time() + 100
    os.utime(path, (later, later))
    with pytest.raises(DataError, match="not written by the recorded run"):
        datasheet.run_of("sp", runs, record)
    with pytest.raises(DataError, match="no recorded run"):
        datasheet.run_of("trim", runs, record)
    assert json.loads(record.read_text())["sp"]["returncode"] == 0


# S-parameter band files

def band_lines(points=40, s21=lambda index: 12.0 + 0.01 * index, shift=0.0):
    lines = []
    for index in range(points):
        freq = 3.1e9 + index * (7e9 - 3.1e9) / (points - 1)
        lines.append(f"{freq:.10e} {s21(index):.6f} {freq + shift:.10e} -8.0 {freq:.10e} -6.5")
    return lines


RUN_LINES = {"typ": "* run at tt, 1.2 V, 27 C", "slow": "* run at ss, 1.08 V, 85 C, res bcs",
             "slow_cold": "* run at ss, 1.08 V, -20 C, res wcs",
             "fast": "* run at ff, 1.32 V, -20 C, res wcs"}


def sp_folder(tmp_path, printed_s21=12.0, lines=None, corner="typ", run_line=None,
              printed=None, runs=None):
    """An sp run at a corner whose band S21 rises 0.01 dB a point from 12 dB (0.19 dB at 5 GHz)."""
    runs = runs or tmp_path / "runs"
    folder = datasheet.spec_folder("sp", runs) / "sp" / corner
    for code in (8, 15):
        write_lines(folder / f"sp_band_code{code}.dat", lines or band_lines())
    write_lines(folder / "run.sp", [run_line or RUN_LINES[corner], "Vdd vdd 0 {vdd}"])
    figures = {}
    for code in (8, 15):
        figures.update({f"s21_min_db_code{code}": printed_s21, f"s11_max_db_code{code}": -8.0,
                        f"s21_5g_db_code{code}": 12.19, f"s22_5g_db_code{code}": -6.5})
    figures["gain_spread_db"] = 0.19
    figures.update(printed or {})
    write_lines(folder / "run.log", [f"{name} = {value}" for name, value in figures.items()
                                     if value is not None])
    return runs


def test_band_known_answer(tmp_path):
    curves = datasheet.sp_curves("typ", sp_folder(tmp_path))
    band = curves[8]
    assert len(band) == 40
    assert band[19][0] == pytest.approx(5e9)
    assert band[39][1] == pytest.approx(12.39)
    assert band[0][2] == -8.0 and band[0][3] == -6.5


def test_band_disagreeing_with_the_printed_figure_refused(tmp_path):
    with pytest.raises(DataError, match="s21_min_db_code8 printed"):
        datasheet.sp_curves("typ", sp_folder(tmp_path, printed_s21=11.0))


@pytest.mark.parametrize("name, lines, message", [
    ("short sweep", band_lines(points=39), "39 points"),
    ("frequency columns", band_lines(shift=1e6), "frequency columns disagree"),
    ("missing column", [line.rsplit(" ", 1)[0] for line in band_lines()], "5 fields"),
    ("text", band_lines()[:-1] + ["7e9 nan 7e9 -8 7e9 -6.5"], "not finite"),
])
def test_garbled_band_refused(tmp_path, name, lines, message):
    with pytest.raises(DataError, match=message):
        datasheet.sp_curves("typ", sp_folder(tmp_path, lines=lines))


def test_gain_spread_known_answer(tmp_path):
    curves = datasheet.sp_curves("typ", sp_folder(tmp_path))
    assert datasheet.spread_figures(curves) == (pytest.approx(12.19), pytest.approx(12.0),
                                                pytest.approx(0.19))


@pytest.mark.parametrize("printed, message", [
    ({"gain_spread_db": None}, "gain_spread_db was not printed"),
    ({"gain_spread_db": 0.0}, "gain_spread_db printed"),
    ({"s21_5g_db_code15": None}, "s21_5g_db_code15 was not printed"),
])
def test_gain_spread_missing_or_disagreeing_refused(tmp_path, printed, message):
    with pytest.raises(DataError, match=message):
        datasheet.sp_curves("typ", sp_folder(tmp_path, printed=printed))


def test_sp_run_at_another_corner_refused(tmp_path):
    runs = sp_folder(tmp_path, corner="slow", run_line="* run at ss, 1.08 V, 85 C, res wcs")
    with pytest.raises(DataError, match="but slow is"):
        datasheet.sp_curves("slow", runs)
    runs = sp_folder(tmp_path / "b", corner="fast", run_line="* fast")
    with pytest.raises(DataError, match="does not give the run's corner"):
        datasheet.sp_curves("fast", runs)


def test_gain_spread_table_across_the_corners(tmp_path):
    runs = tmp_path / "runs"
    sp_folder(tmp_path, corner="slow", runs=runs,
              lines=band_lines(s21=lambda index: 10.4 + 0.01 * index),
              printed={"s21_min_db_code8": 10.4, "s21_min_db_code15": 10.4,
                       "s21_5g_db_code8": 10.59, "s21_5g_db_code15": 10.59,
                       "gain_spread_db": 0.19})
    sp_folder(tmp_path, corner="slow_cold", runs=runs,
              lines=band_lines(s21=lambda index: 14.0 + 0.05 * index),
              printed={"s21_min_db_code8": 14.0, "s21_min_db_code15": 14.0,
                       "s21_5g_db_code8": 14.95, "s21_5g_db_code15": 14.95,
                       "gain_spread_db": 0.95})
    sp = {corner: datasheet.sp_curves(corner, runs) for corner in ("slow", "slow_cold")}
    text = datasheet.gain_spread_rst(sp, "test", "core extracted")
    print(text)
    assert text.startswith(".. Generated by test")
    assert "(core extracted)" in text
    assert "   * - slow_cold\n     - 14.95\n     - 14.00\n     - 0.95\n" in text
    assert ("   * - slow_cold at 5 GHz less slow's least\n     - 14.95\n     - 10.40\n"
            "     - 4.55\n") in text
    with pytest.raises(DataError, match="no sp run at slow"):
        datasheet.gain_spread_rst({"slow_cold": sp["slow_cold"]}, "test", "core extracted")


def test_missing_band_refused(tmp_path):
    runs = sp_folder(tmp_path)
    (datasheet.spec_folder("sp", runs) / "sp" / "typ" / "sp_band_code15.dat").unlink()
    with pytest.raises(DataError, match="missing"):
        datasheet.sp_curves("typ", runs)


# Trim sweep

def nf_db(excess):
    return 10 * math.log10(1 + excess)


def trim_folder(tmp_path, excess, printed=None, drop=None, corner="typ"):
    """Corner sweep files with F - 1 = excess(code, index); S21 is 6 dB (gain 1 from the EMF)."""
    folder = tmp_path / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    worst = {}
    for code in range(16):
        ac, noise = [], []
        for index in range(40):
            freq = 3.1e9 + index * 1e8
            ac.append(f"{freq:.6e} 0.5 {freq:.6e} 0.0 {freq:.6e} 1.0 {freq:.6e} 0.0")
            noise.append(f"{freq:.6e} {math.sqrt(excess(code, index) * KT0R):.10e}")
        worst[code] = max(nf_db(excess(code, index)) for index in range(40))
        if code != drop:
            write_lines(folder / f"corner_ac_{code}.dat", ac)
            write_lines(folder / f"corner_noise_{code}.dat", noise)
    best = min(range(16), key=lambda code: (worst[code], code))
    pick = trim_picks()[corner]
    code = int(pick["trim_code"])
    figures = dict(pick, nf_max_db=worst[code], nf_5g_db=nf_db(excess(code, 19)),
                   nf_best_max_db=worst[best])
    figures.update(printed or {})
    write_lines(folder / "command.log", [f"procedure picks code {code} at 5 GHz"]
                + [f"{name} = {value:.4f}" for name, value in figures.items()
                   if value is not None])
    return folder


def trim_picks():
    """The trim bench's printed pick figures at each corner, from the case file."""
    with open(TRIM_PICKS, newline="") as handle:
        return {row.pop("corner"): {name: float(value) for name, value in row.items()}
                for row in csv.DictReader(handle)}


def falling(code, index):
    # F - 1 of 1 at 5 GHz for code 15, falling with code; worst at the band's low end
    return (1.0 + 0.02 * (15 - code)) * (1 + 0.5 * (19 - index) / 19 if index < 19 else 1.0)


def test_trim_known_answer(tmp_path):
    curve = datasheet.trim_curve(trim_folder(tmp_path, falling), "typ")
    print(f"picked {curve.picked}, best {curve.best}, optimum {curve.optimum_text()}")
    assert curve.at_5g[15] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert curve.at_5g[11] == pytest.approx(nf_db(1.08), abs=1e-6)
    assert curve.worst[15] == pytest.approx(nf_db(1.5), abs=1e-6)
    assert (curve.picked, curve.raw, curve.residual_db) == (15, 11, pytest.approx(0.047))
    assert curve.best == 15
    assert curve.optimum_text() == "beyond code 15"


def test_trim_optimum_inside_the_span(tmp_path):
    curve = datasheet.trim_curve(
        trim_folder(tmp_path, lambda code, index: 1.0 + 0.01 * (code - 6) ** 2), "typ")
    assert curve.best == 6
    assert curve.optimum_text() == "at code 6"


def test_trim_optimum_below_the_span(tmp_path):
    curve = datasheet.trim_curve(trim_folder(tmp_path, lambda code, index: 1.0 + 0.02 * code),
                                 "typ")
    assert curve.best == 0
    assert curve.optimum_text() == "below code 0"


def test_trim_disagreeing_with_the_printed_figure_refused(tmp_path):
    with pytest.raises(DataError, match="nf_max_db printed"):
        datasheet.trim_curve(trim_folder(tmp_path, falling, {"nf_max_db": 3.0}), "typ")


@pytest.mark.parametrize("name", ["trim_code", "trim_code_raw", "fit_residual_db"])
def test_trim_without_a_pick_figure_refused(tmp_path, name):
    folder = trim_folder(tmp_path, falling, {name: None})
    with pytest.raises(DataError, match=f"{name} was not printed"):
        datasheet.trim_curve(folder, "typ")


@pytest.mark.parametrize("printed, message", [
    ({"trim_code_raw": 16}, "trim_code_raw is 16, not a code"),
    ({"trim_code_raw": 11.5}, "trim_code_raw is 11.5, not a code"),
    ({"fit_residual_db": -0.01}, "fit_residual_db is"),
])
def test_trim_pick_figures_out_of_range_refused(tmp_path, printed, message):
    with pytest.raises(DataError, match=message):
        datasheet.trim_curve(trim_folder(tmp_path, falling, printed), "typ")


@pytest.mark.parametrize("corner", CORNERS)
def test_trim_pick_of_every_case_corner(tmp_path, corner):
    curve = datasheet.trim_curve(trim_folder(tmp_path, falling, corner=corner), corner)
    pick = trim_picks()[corner]
    assert (curve.picked, curve.raw) == (pick["trim_code"], pick["trim_code_raw"])
    assert curve.residual_db == pytest.approx(pick["fit_residual_db"])


def test_trim_missing_code_refused(tmp_path):
    with pytest.raises(DataError, match="corner_ac_4"):
        datasheet.trim_curve(trim_folder(tmp_path, falling, drop=4), "typ")


# Mismatch samples

def mc_cases():
    with open(TRIM_MC, newline="") as handle:
        return [{name: float(value) for name, value in row.items() if name != "sample"}
                for row in csv.DictReader(handle)]


def mc_runs(tmp_path, count=30, changed=None):
    """trim_mc sample folders at slow from the case file; changed maps a sample to new figures."""
    runs = tmp_path / "runs"
    folder = datasheet.spec_folder("trim_mc", runs) / "trim_mc"
    for index, figures in enumerate(mc_cases()[:count], start=1):
        figures = dict(figures, **(changed or {}).get(index, {}))
        lines = [f"{name} = {value:.4f}" for name, value in figures.items() if value is not None]
        write_lines(folder / f"slow_sample_{index}" / "command.log", lines)
    return runs


def test_mismatch_samples_known(tmp_path):
    table = datasheet.mismatch_samples("slow", 30, mc_runs(tmp_path))
    assert table[0] == (1, pytest.approx(4.377), pytest.approx(4.233), 15, 0, pytest.approx(4.233))
    assert table[8] == (9, pytest.approx(4.421), pytest.approx(4.456), 12, 1, pytest.approx(4.486))
    assert len(table) == 30
    assert sum(item[4] for item in table) == 2


def test_mismatch_sample_count_must_match(tmp_path):
    with pytest.raises(DataError, match="29 samples at slow, expected 30"):
        datasheet.mismatch_samples("slow", 30, mc_runs(tmp_path, 29))


@pytest.mark.parametrize("name", ["nf_5g_code8_db", "above_code8", "nf_5g_db", "trim_code",
                                  "nf_5g_code15_db"])
def test_mismatch_sample_without_a_figure_refused(tmp_path, name):
    # A missing flag must never read as 0
    with pytest.raises(DataError, match=f"{name} was not printed"):
        datasheet.mismatch_samples("slow", 30, mc_runs(tmp_path, changed={2: {name: None}}))


@pytest.mark.parametrize("changed, message", [
    ({"above_code8": 1}, "above_code8 is 1, but NF at the pick"),
    ({"above_code8": 0.5}, "above_code8 is 0.5, not 0 or 1"),
    ({"nf_5g_db": 4.5}, "above_code8 is 0, but NF at the pick"),
    ({"nf_5g_code15_db": 4.3, "trim_code": 15},
     "the pick is code 15, but NF at the pick and at code 15 differ"),
    ({"trim_code": 16}, "trim_code is 16, not a code"),
])
def test_mismatch_sample_disagreeing_refused(tmp_path, changed, message):
    with pytest.raises(DataError, match=message):
        datasheet.mismatch_samples("slow", 30, mc_runs(tmp_path, changed={3: changed}))


# Two-tone spectrum

def beat(tones, step=5e-12, window=100e-9, phase_offset=0.0):
    count = round(window / step)
    times = [0.7e-6 + index * step for index in range(count + 1)]
    wave = [sum(amplitude * math.sin(2 * math.pi * freq * (time - times[0]) + phase
                                     + phase_offset)
                for amplitude, freq, phase in tones) for time in times]
    return times, wave


TONES = [(0.001, 4.990e9, 0.5), (0.100, 5.000e9, 1.2), (0.090, 5.010e9, -1.9),
         (0.002, 5.020e9, 3.5)]


@pytest.mark.parametrize("phase_offset", [0.0, 1.3])
def test_tone_amplitudes_known_answer(phase_offset):
    times, wave = beat(TONES, step=50e-12, phase_offset=phase_offset)
    amplitudes = datasheet.tone_amplitudes(times, wave, [4.99e9, 5.0e9, 5.01e9, 5.02e9,
                                                         5.03e9])
    print(f"amplitudes {amplitudes}")
    for found, (amplitude, _, _) in zip(amplitudes, TONES):
        assert found == pytest.approx(amplitude, rel=1e-6)
    assert amplitudes[4] < 1e-12


def test_dbm_of_a_known_amplitude():
    # 0.1 V peak into 50 ohm is 0.1 mW
    assert datasheet.dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert datasheet.dbm(0.0) == -math.inf


def test_tone_amplitudes_refuse_a_short_window():
    times, wave = beat(TONES, step=50e-12, window=90e-9)
    with pytest.raises(DataError, match="not 1e-07"):
        datasheet.tone_amplitudes(times, wave, [5e9])


def test_tone_amplitudes_refuse_an_uneven_step():
    times, wave = beat(TONES, step=50e-12)
    times[100] += 10e-12
    with pytest.raises(DataError, match="step changes"):
        datasheet.tone_amplitudes(times, wave, [5e9])


def test_twotone_spectrum_agrees_with_the_deck(tmp_path):
    # Run the two-tone deck with a known signal in place of the LNA
    sys.path.insert(0, str(ROOT / "tests"))
    import test_deck_math as decks
    signal = decks.sine_chain([(0.001, 4.990e9, 30), (0.100, 5.000e9, 70),
                               (0.090, 5.010e9, -110), (0.002, 5.020e9, 200)])
    folder = datasheet.spec_folder("twotone", tmp_path) / "twotone" / "typ"
    runner.run(decks.synthetic_deck(decks.TWOTONE, signal), folder, name="run")
    spectrum, printed = datasheet.twotone_spectrum("typ", tmp_path)
    levels = dict(spectrum)
    print(f"spectrum {spectrum}")
    assert levels[5.0e9] == pytest.approx(datasheet.dbm(0.100), abs=0.05)
    assert levels[5.02e9] == pytest.approx(datasheet.dbm(0.002), abs=0.05)
    assert levels[5.03e9] < levels[5.02e9] - 40
    assert printed["iip3_dbm"] == pytest.approx(-30 + (datasheet.dbm(0.09)
                                                       - datasheet.dbm(0.002)) / 2, abs=0.02)


def test_twotone_spectrum_without_data_refused(tmp_path):
    folder = datasheet.spec_folder("twotone", tmp_path) / "twotone" / "typ"
    write_lines(folder / "run.log", ["iip3_dbm = -7.5"])
    with pytest.raises(DataError, match="twotone_rfout.dat is missing"):
        datasheet.twotone_spectrum("typ", tmp_path)


def test_twotone_results_need_every_figure(tmp_path):
    folder = datasheet.spec_folder("twotone", tmp_path) / "twotone" / "typ"
    write_lines(folder / "run.log", ["pin_dbm = -30", "iip3_dbm = -7.5"])
    with pytest.raises(DataError, match="im3_low_dbm was not printed"):
        datasheet.twotone_results(["typ"], tmp_path)


def test_model_results_need_every_figure(tmp_path):
    folder = datasheet.spec_folder("model", tmp_path) / "model" / "typ"
    write_lines(folder / "command.log", ["iip3_dbm = -7.6", "s21_model_db = 16.0",
                                         "s21_transistor_db = 15.9"])
    with pytest.raises(DataError, match="s21_error_db was not printed"):
        datasheet.model_results(["typ"], tmp_path)


def test_model_results_without_a_run_refused(tmp_path):
    with pytest.raises(DataError, match="command.log is missing"):
        datasheet.model_results(["slow"], tmp_path)


def test_linearity_table_puts_the_model_beside_the_transistors():
    model = {"typ": {"iip3_dbm": -7.63, "s21_model_db": 16.01, "s21_transistor_db": 15.98,
                     "s21_error_db": 0.025},
             "slow": {"iip3_dbm": -8.56, "s21_model_db": 14.74, "s21_transistor_db": 14.72,
                      "s21_error_db": 0.018}}
    twotone = {"typ": {"iip3_dbm": -7.49}, "slow": {"iip3_dbm": -8.50}}
    text = datasheet.linearity_rst(model, twotone, "test",
                                   {"model": "schematic", "twotone": "schematic"})
    assert "   * - typ\n     - -7.63\n     - -7.49\n     - -0.14\n" in text
    assert "   * - slow\n     - -8.56\n     - -8.50\n     - -0.06\n" in text
    with pytest.raises(DataError, match="different corners"):
        datasheet.linearity_rst(model, {"typ": {"iip3_dbm": -7.49}}, "test", {})


def test_model_parameter_table_needs_every_parameter():
    figures = {name: 1.0 + index for index, (name, _) in enumerate(datasheet.MODEL_PARAMETERS)}
    text = datasheet.model_parameters_rst({"typ": figures, "slow": dict(figures, gm1_ms=72.98)},
                                          "test", "extracted")
    assert "   * - gm1 (mS)\n     - 3\n     - 72.98\n" in text
    broken = dict(figures)
    del broken["r_o_ohm"]
    with pytest.raises(DataError, match="r_o_ohm was not printed"):
        datasheet.model_parameters_rst({"typ": figures, "fast": broken}, "test", "extracted")


# Generated text

def test_trim_text_says_where_the_optimum_lies(tmp_path):
    curve = datasheet.trim_curve(trim_folder(tmp_path, falling), "typ")
    text = datasheet.trim_rst({"typ": curve}, "test", "schematic")
    print(text)
    assert text.startswith(".. Generated by test")
    assert "beyond code 15" in text
    assert "   * - typ\n     - 15\n     - 11\n     - 0.047\n" in text


def test_mismatch_text_counts_samples_against_the_limit():
    samples = [(1, 5.2, 4.8, 15, 0, 4.8), (2, 4.9, 4.6, 14, 0, 4.7), (3, 5.1, 4.95, 15, 0, 4.95)]
    text = datasheet.mismatch_rst(samples, "slow", 5.0, "test", "schematic")
    print(text)
    assert text.startswith(".. Generated by test")
    assert "samples at slow" in text
    assert "1 of 3" in text and "3 of 3" in text
    assert "codes 14, 15" in text
    assert "     - 4.90\n     - 5.10\n     - 5.20" in text
    assert "   * - samples with above_code8 = 1\n     - \n     - \n     - \n     - 0 of 3" in text
    assert "less NF at code 8 is -0.40 to -0.15 dB (median -0.30 dB)" in text
    assert "code 15 -0.10 to +0.00 dB (median +0.00 dB)" in text
    assert "The pick is code 15 in 2 of 3 samples" in text


def test_mismatch_text_of_the_case_samples(tmp_path):
    samples = datasheet.mismatch_samples("slow", 30, mc_runs(tmp_path))
    text = datasheet.mismatch_rst(samples, "slow", 5.0, "test", "schematic, core added by the "
                                  "bench")
    print(text)
    assert "     - 2 of 30" in text
    assert "In 2 of 30 samples NF after trim is higher than at code 8 (above_code8 = 1)" in text
    assert "by up to 0.04 dB" in text and "codes 12, 13" in text


def test_optimum_sentence_names_the_corners_that_differ(tmp_path):
    beyond = datasheet.trim_curve(trim_folder(tmp_path / "a", falling), "typ")
    inside = datasheet.trim_curve(
        trim_folder(tmp_path / "b", lambda code, index: 1.0 + 0.01 * (code - 6) ** 2), "slow")
    both = datasheet.optimum_sentence({"typ": beyond, "slow": inside})
    print(both)
    assert "At typ the least worst-in-band NF lies beyond code 15" in both
    assert "At slow the least worst-in-band NF lies at code 6" in both
    assert "above the span" not in both
    alone = datasheet.optimum_sentence({"typ": beyond, "fast": beyond})
    assert alone.startswith("At every corner the least worst-in-band NF lies beyond code 15")
    assert "above the span" in alone


def test_s22_text_gives_5ghz_and_the_band_maximum(tmp_path):
    lines = band_lines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " -4.25"
    curves = datasheet.sp_curves("typ", sp_folder(tmp_path, lines=lines))
    text = datasheet.s22_rst({"typ": curves}, "test", "schematic")
    print(text)
    assert "     - -6.50\n     - -4.25" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_sentence_counts_samples_that_the_trim_made_noisier(reverse):
    samples = [(1, 4.30, 4.20, 15, 0), (2, 4.30, 4.45, 4, 1), (3, 4.40, 4.42, 7, 1),
               (4, 4.3, 4.3, 8, 0)]
    if reverse:
        samples.reverse()
    sentence = datasheet.worse_sentence(samples)
    print(sentence)
    assert sentence.startswith("In 2 of 4 samples")
    assert "by up to 0.15 dB" in sentence
    assert "codes 4, 7" in sentence
    assert datasheet.worse_sentence(samples[:1]).startswith("NF after trim is at most")


class Finished:
    def __init__(self, returncode):
        self.returncode = returncode
        self.stdout = "row s21_min, met\n"
        self.stderr = ""


@pytest.mark.parametrize("returncode, failed", [(0, []), (1, []), (2, ["sp"])])
def test_run_keeps_missed_rows_and_refuses_a_broken_run(tmp_path, monkeypatch, returncode, failed):
    monkeypatch.setattr(datasheet, "RUN_RECORD", tmp_path / "runs.json")
    monkeypatch.setattr(datasheet.subprocess, "run", lambda *args, **kwargs: Finished(returncode))
    assert datasheet.run_benches(["sp"]) == failed
    assert datasheet.recorded("sp", tmp_path / "runs.json") == (not failed)


# Noise contributions

def contributions_folder(tmp_path, nf_printed=None):
    """A raw file with M_A at F - 1 = 0.6 and R_CG at 0.4 (gain 2 from the EMF), NF 3.01 dB."""
    folder = tmp_path / "trim"
    reference = 2.0 ** 2 * KT0R
    vectors = {"frequency": 5e9,
               "onoise_spectrum": math.sqrt(1.0 * reference),
               "onoise_n.xlna.xcore.xma.nsg13_lv_nmos": math.sqrt(0.6 * reference),
               "onoise_n.xlna.xcore.xma.nsg13_lv_nmos_flicker": math.sqrt(0.01 * reference),
               "onoise_n.xlna.xcore.xrcg.nr1": math.sqrt(0.4 * reference)}
    lines = ["Title: trim bench", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.10e}" for value in vectors.values())]
    write_lines(folder / "contributions.raw", lines)
    write_lines(folder / "gain_picked.dat", [" 5.0e+09  2.0"])
    nf = 10 * math.log10(2) if nf_printed is None else nf_printed
    write_lines(folder / "command.log", [f"nf_5g_db = {nf:.4f}"])
    return folder


def test_short_names():
    assert datasheet.short_name("n.xlna.xcore.xma.nsg13_lv_nmos") == "xcore.xma"
    assert datasheet.short_name("n.xlna.xcore.xmbl.nsg13_lv_pmos") == "xcore.xmbl"
    assert datasheet.short_name("n.xlna.xcore.xrcg.nr1") == "xcore.xrcg"
    assert datasheet.short_name("r.xlna.xlin.r1") == "xlin"


def test_noise_shares_known_answer(tmp_path):
    shares, total = datasheet.noise_shares(contributions_folder(tmp_path))
    print(shares, total)
    assert total == pytest.approx(1.0, rel=1e-6)
    assert shares["xcore.xma"] == pytest.approx(0.6, rel=1e-6)
    assert shares["xcore.xrcg"] == pytest.approx(0.4, rel=1e-6)
    assert len(shares) == 2


def test_noise_shares_disagreeing_with_the_nf_refused(tmp_path):
    with pytest.raises(DataError, match="nf_5g_db printed"):
        datasheet.noise_shares(contributions_folder(tmp_path, nf_printed=3.5))


def test_noise_shares_without_the_raw_file_refused(tmp_path):
    folder = contributions_folder(tmp_path)
    (folder / "contributions.raw").unlink()
    with pytest.raises(DataError, match="unreadable"):
        datasheet.noise_shares(folder)


@pytest.mark.parametrize("reverse", [False, True])
def test_noise_table_orders_by_the_first_corner(reverse):
    shares = {"typ": ({"xcore.xma": 0.5, "xcore.xrcg": 0.2, "xlin": 0.005}, 0.8),
              "slow": ({"xcore.xma": 0.6, "xcore.xrcg": 0.7, "xlin": 0.02}, 1.4)}
    if reverse:
        shares = {corner: (dict(reversed(list(parts.items()))), total)
                  for corner, (parts, total) in shares.items()}
    text = datasheet.noise_rst(shares, "test", "schematic")
    print(text)
    assert text.index("xcore.xma") < text.index("xcore.xrcg") < text.index("``xlin``")
    assert "     - 0.095\n     - 0.080" in text
    assert "     - 2.55\n     - 3.80" in text


# Modes section

def modes_run(tmp_path, corner, printed, envelope_rows=None):
    folder = datasheet.spec_folder("modes", tmp_path) / "modes" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
    if envelope_rows is not None:
        write_lines(folder / "modes_wake_envelope.dat", envelope_rows)
    lowgain = datasheet.spec_folder("twotone_lg", tmp_path) / "twotone_lg" / corner
    lowgain.mkdir(parents=True, exist_ok=True)
    (lowgain / "run.log").write_text("iip3_dbm = 2.5\n")
    return folder


MODES_PRINTED = {name: 0.5 for name in datasheet.MODES_FIGURES}


def test_wake_envelope_known_answer(tmp_path):
    # settled 20 mV: 2 mV reads -20 dB, 20 mV reads 0 dB; en rises 10 ns into the run
    rows = ["1.1e-08 0.002", "5.1e-07 0.02"]
    printed = dict(MODES_PRINTED, wake_settled_mv=20.0, wake_ns=400.0)
    modes_run(tmp_path, "typ", printed, rows)
    times, relative, wake = datasheet.wake_envelope("typ", printed, tmp_path)
    print(f"wake envelope: {times}, {relative}, {wake}")
    assert times == pytest.approx([1.0, 500.0])
    assert relative == pytest.approx([-20.0, 0.0])
    assert wake == 400.0


def test_wake_envelope_without_settled_amplitude_refused(tmp_path):
    modes_run(tmp_path, "typ", MODES_PRINTED, ["1e-08 0.01"])
    with pytest.raises(DataError):
        datasheet.wake_envelope("typ", dict(MODES_PRINTED, wake_ns=1.0), tmp_path)


def test_garbled_wake_envelope_refused(tmp_path):
    printed = dict(MODES_PRINTED, wake_settled_mv=20.0, wake_ns=400.0)
    modes_run(tmp_path, "typ", printed, ["1e-08 zero"])
    with pytest.raises(DataError):
        datasheet.wake_envelope("typ", printed, tmp_path)


def test_modes_table_scales_currents_to_nanoamperes(tmp_path):
    printed = dict(MODES_PRINTED, i_iref_pd_ua=0.00111, off_current_ua=0.0587)
    modes_run(tmp_path, "typ", printed)
    results = datasheet.modes_results(["typ"], tmp_path)
    text = datasheet.modes_rst(results, "test", "core extracted")
    print(text)
    assert "     - 1.11" in text
    assert "     - 0.059" in text
    assert "     - +2.50" in text


def test_modes_figure_missing_refused(tmp_path):
    printed = dict(MODES_PRINTED)
    del printed["wake_ns"]
    modes_run(tmp_path, "typ", printed)
    with pytest.raises(DataError):
        datasheet.modes_results(["typ"], tmp_path)
