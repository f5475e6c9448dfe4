"""Kick decay and crossing headers"""

import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import crossings, runner  # noqa: E402

START = 100e-9
STOP = 120e-9
STEP = 1e-12


def waveform(response, baseline=0.8):
    """Samples from 5 ns before the kick to the next one, with response(t) after the kick."""
    times, values = [], []
    time = START - 6e-9
    while time < STOP:
        times.append(time)
        values.append(baseline + (response(time - START) if time >= START else 0.0))
        time += STEP
    return times, values


@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_decay_known_answer(sign):
    tau = 300e-12
    times, values = waveform(lambda t: sign * 0.05 * math.exp(-t / tau))
    decay = crossings.kick_decay(times, values, START, STOP)
    print(f"exponential, sign {sign}: {decay}")
    assert decay["peak_mv"] == pytest.approx(sign * 50, rel=1e-3)
    assert decay["settle_ns"] == pytest.approx(1e9 * tau * math.log(10), abs=2e-3)
    assert decay["period_ps"] is None


@pytest.mark.parametrize("sign", [1, -1])
def test_damped_ringing_known_answer(sign):
    period, tau = 80e-12, 250e-12
    times, values = waveform(
        lambda t: sign * 0.03 * math.exp(-t / tau) * math.sin(2 * math.pi * t / period))
    decay = crossings.kick_decay(times, values, START, STOP)
    print(f"ringing, sign {sign}: {decay}")
    assert decay["period_ps"] == pytest.approx(80, abs=0.5)
    assert decay["half_cycles"] >= 3
    # the envelope falls to 10 % of the first peak within the last half cycle above it
    envelope = tau * math.log(0.03 / (0.1 * abs(decay["peak_mv"]) / 1000))
    assert 1e9 * (envelope - period / 2) < decay["settle_ns"] <= 1e9 * envelope
    assert sign * decay["peak_mv"] > 0


def test_a_response_that_does_not_settle_is_refused():
    times, values = waveform(lambda t: 0.02 * math.sin(2 * math.pi * t / 100e-12))
    with pytest.raises(ValueError, match="does not fall"):
        crossings.kick_decay(times, values, START, STOP)


def test_garbled_or_missing_samples_are_refused():
    times, values = waveform(lambda t: 0.05 * math.exp(-t / 300e-12))
    values[4000] = float("nan")
    with pytest.raises(ValueError, match="not a number"):
        crossings.kick_decay(times, values, START, STOP)
    with pytest.raises(ValueError, match="do not cover"):
        crossings.kick_decay(times[:3000], values[:3000], START, STOP)
    flat_times, flat_values = waveform(lambda t: 0.0)
    with pytest.raises(ValueError, match="moved nothing"):
        crossings.kick_decay(flat_times, flat_values, START, STOP)


# Headers of crossings

def test_crossing_header_names_the_kit_libraries():
    header = runner.corner_header({"name": "ss_bcs_hot_low", "process": "ss", "res": "bcs",
                                   "cap": "bcs", "temp": 85, "vdd": 1.08})
    lines = header.splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2].endswith("cornerRES.lib res_bcs")
    assert lines[3].endswith("cornerCAP.lib cap_bcs")
    assert ".temp 85" in lines and ".param vdd=1.08" in lines


def test_locked_corner_header_is_unchanged_by_name():
    header = runner.corner_header("slow")
    assert "mos_ss" in header and ".temp 85" in header
    assert "res_bcs" in header and "cap_bcs" in header


def test_crossing_without_a_supply_is_refused():
    with pytest.raises(runner.SimulationError, match="no vdd"):
        runner.corner_header({"name": "broken", "process": "tt", "temp": 27})


def test_every_crossing_lies_inside_the_ranges():
    for crossing in crossings.CROSSINGS:
        assert crossing["process"] in ("tt", "ss", "ff")
        assert -20 <= crossing["temp"] <= 85 and 1.08 <= crossing["vdd"] <= 1.32
        assert crossing["res"] == crossing["cap"] == crossing["hbt"]
        runner.corner_header(crossing)


def pairing(item):
    return (item["process"], item["res"], item["temp"], item["vdd"])


def test_crossings_are_the_other_pairings():
    pairings = [pairing(item) for item in crossings.CROSSINGS]
    assert len(set(pairings)) == len(pairings)
    assert len({item["name"] for item in crossings.CROSSINGS}) == len(pairings)

    # The previous slow and fast corners stay as crossings
    assert ("ss", "wcs", 85, 1.08) in pairings and ("ff", "bcs", -20, 1.32) in pairings

    # The locked corners are not crossings
    locked = {(corner["process"], corner.get("res", "typ"), corner["temp"], corner["vdd"])
              for corner in runner.corners().values()}
    assert not locked & set(pairings)

    # Both passive corners where the circuit's worst is split between them
    for process, temp, vdd in [("ff", 85, 1.08), ("tt", 85, 1.08), ("ff", 85, 1.32),
                               ("tt", 27, 1.08), ("tt", 27, 1.32)]:
        assert (process, "bcs", temp, vdd) in pairings
        assert (process, "wcs", temp, vdd) in pairings


def test_generated_configuration_holds_the_crossings_and_the_layout():
    text = crossings.generated_config(crossings.CROSSINGS, crossings.KICK_CORNERS)
    print(text)
    assert text.startswith("# Generated by make crossings")
    config = tomllib.loads(text)
    with open(ROOT / "signoff" / "lna.toml", "rb") as handle:
        source = tomllib.load(handle)
    names = [corner["name"] for corner in config["corner"]]
    assert names == crossings.KICK_CORNERS + [item["name"] for item in crossings.CROSSINGS]
    locked = runner.corners()
    for corner in config["corner"][:len(crossings.KICK_CORNERS)]:
        assert corner == locked[corner["name"]]
    assert config["cell"] == source["cell"]
    assert any(cell.get("layout") for cell in config["cell"] if cell["name"] == "lna_core")
    assert config["library"] == source["library"] and config["spice"] == source["spice"]
    assert "spec" not in config
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert set(benches) == {"sp", "op", "trim", "power", "kick"}
    assert benches["trim"] == [bench for bench in source["bench"] if bench["name"] == "trim"][0]


def test_generated_configuration_reads_back_a_quoted_value():
    value = 'say "x" at C:' + "\\"
    assert tomllib.loads("a = " + crossings.toml_value(value))["a"] == value


ROWS = {
    "s21_min": {"name": "s21_min", "figure": "sp.s21_min_db", "min": 10},
    "headroom": {"name": "headroom", "figure": "op.vds_margin_min_mv", "min": 50},
    "swing_out": {"name": "swing_out", "figure": "op.swing_out_mv", "min": 300,
                  "corners": ["slow_cold"]},
    "nf_5g_stretch": {"name": "nf_5g_stretch", "figure": "trim.nf_5g_db", "max": 3.5,
                      "stretch": True},
}


def test_figures_are_marked_only_against_every_corner_rows():
    first, second = (item["name"] for item in crossings.CROSSINGS[:2])
    results = {(first, "sp"): {"s21_min_db": 9.48}, (second, "sp"): {"s21_min_db": 12.1},
               (first, "op"): {"vds_margin_min_mv": 43.0, "swing_out_mv": 120.0},
               (first, "trim"): {"nf_5g_db": 4.2}}
    figures, missed = crossings.figure_table(results, ROWS)
    by_name = {line[0]: line for line in figures}
    print(missed)
    assert by_name["``sp.s21_min_db``"][2:4] == ["9.48 (missed)", "12.1"]
    assert by_name["``op.swing_out_mv``"][2] == "120"
    assert by_name["``trim.nf_5g_db``"][2] == "4.2"
    assert by_name["``sp.mu_min``"][2] == "not printed"
    assert by_name["``sp.s21_min_db``"][4] == "not run"
    assert f"``sp.s21_min_db`` = 9.48 at {first} (limit >= 10)" in missed
    text = crossings.pending_text(results, ROWS)
    assert text == f"{first} misses sp.s21_min_db 9.48, op.vds_margin_min_mv 43"
    assert crossings.pending_text({(second, "sp"): {"s21_min_db": 12.1}}, ROWS) is None


def test_run_logs_are_read_and_a_missing_one_fails(tmp_path, monkeypatch):
    class Finished:
        returncode = 0
        stdout = "Not a sign-off.\n"
        stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished())
    folder = tmp_path / "spec" / "sp" / "tt_bcs_low"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("s21_min_db = 11.5\nmu_min = 1.02\n")
    folder = tmp_path / "spec" / "trim" / "tt_bcs_low"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim_code = 11\n")
    results, failures = crossings.run_signoff(tmp_path / "x.toml", ["sp", "trim"],
                                              ["tt_bcs_low", "tt_wcs_low"], 2, tmp_path)
    print(failures)
    assert results[("tt_bcs_low", "sp")] == {"s21_min_db": 11.5, "mu_min": 1.02}
    assert results[("tt_bcs_low", "trim")] == {"trim_code": 11.0}
    assert len(failures) == 2 and all("tt_wcs_low" in item for item in failures)
    Finished.returncode = 1
    _, failures = crossings.run_signoff(tmp_path / "x.toml", ["sp"], ["tt_bcs_low"], 2,
                                        tmp_path)
    assert failures and "exited with 1" in failures[0]


# Resistor families set apart

KIT_SHEETS = {"bcs": (1020, 234, 6.02), "typ": (1360, 260, 7.0), "wcs": (1700, 286, 7.98)}


def test_kit_sheets_are_read_from_the_corner_library():
    sheets = crossings.kit_sheets()
    print(sheets)
    for section, (rhigh, rppd, rsil) in KIT_SHEETS.items():
        assert sheets[section]["rsh_rhigh"] == rhigh
        assert sheets[section]["rsh_rppd"] == rppd
        assert sheets[section]["rsh_rsil"] == rsil
        assert sheets[section]["res_area"] == sheets[section]["res_rpara"] == 1.0


def broken_library(tmp_path, old, new):
    text = crossings.RES_LIBRARY.read_text()
    assert old in text, old
    path = tmp_path / "cornerRES.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (".LIB res_wcs\n", ".LIB res_worst\n", "no section res_wcs"),
    ("  .param rsh_rppd  = 234.0\n", "", "res_bcs sets no rsh_rppd"),
    ("  .param rsh_rhigh = 1700\n", "  .param rsh_rhigh = 5*340\n", "not a number"),
    ("  .param res_rpara = 1.0\n\n.include resistors_mod.lib\n.ENDL res_bcs",
     "  .param res_rpara = 1.1\n\n.include resistors_mod.lib\n.ENDL res_bcs", "differs"),
])
def test_a_library_whose_sheets_cannot_be_read_is_refused(tmp_path, old, new, message):
    path = broken_library(tmp_path, old, new)
    with pytest.raises(runner.SimulationError, match=message):
        crossings.kit_sheets(path)
    print(f"refused: {message}")


def test_a_missing_library_is_refused(tmp_path):
    with pytest.raises(runner.SimulationError, match="cannot read"):
        crossings.kit_sheets(tmp_path / "nokit" / "cornerRES.lib")


def sheet_deck(lines):
    body = (ROOT / "benches" / "sheets.sp").read_text().split("\n", 1)[1]
    return "sheet check\n" + "\n".join(lines) + "\n.param vdd=1.2\n.temp 27\n" + body


def resistor_values(tmp_path, name, lines):
    return runner.figures(runner.run(sheet_deck(lines), tmp_path / name, name=name))


def test_typed_sheets_after_the_kit_section_take_effect(tmp_path):
    library = f".lib {runner.MODELS}/cornerRES.lib"
    typed = ".param rsh_rhigh=1020 rsh_rppd=286 rsh_rsil=6.02 res_area=1.0 res_rpara=1.0"
    bcs = resistor_values(tmp_path, "bcs", [f"{library} res_bcs"])
    wcs = resistor_values(tmp_path, "wcs", [f"{library} res_wcs"])
    after = resistor_values(tmp_path, "after", [f"{library} res_typ", typed])
    before = resistor_values(tmp_path, "before", [typed, f"{library} res_typ"])
    typical = resistor_values(tmp_path, "typical", [f"{library} res_typ"])
    print(f"bcs {bcs}\nwcs {wcs}\ntyped after res_typ {after}\ntyped before res_typ {before}")

    # The last value of each sheet is the one ngspice keeps
    assert after["r_rhigh_ohm"] == pytest.approx(bcs["r_rhigh_ohm"], rel=1e-9)
    assert after["r_rppd_ohm"] == pytest.approx(wcs["r_rppd_ohm"], rel=1e-9)
    assert after["r_rsil_ohm"] == pytest.approx(bcs["r_rsil_ohm"], rel=1e-9)
    assert before == pytest.approx(typical, rel=1e-9)
    assert after["r_rhigh_ohm"] < 0.8 * typical["r_rhigh_ohm"]


def test_split_crossings_type_the_kit_sheets_into_their_corners():
    sheets = crossings.kit_sheets()
    text = crossings.generated_config(crossings.CROSSINGS, crossings.KICK_CORNERS,
                                      crossings.SPLITS, sheets=sheets)
    config = tomllib.loads(text)
    corners = {corner["name"]: corner for corner in config["corner"]}
    for item in crossings.SPLITS:
        corner = corners[item["name"]]
        print(corner)
        for family, section in item["sheets"].items():
            assert corner["params"][crossings.FAMILIES[family]] == sheets[section][
                crossings.FAMILIES[family]]
        assert corner["params"]["res_area"] == corner["params"]["res_rpara"] == 1.0
        assert corner.get("res", "typ") in ("typ", "wcs") and corner["process"] == item["process"]
    for corner in crossings.references(crossings.SPLITS):
        assert corners[corner["name"]] == corner and "params" not in corner
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["sheets"]["deck"] == "benches/sheets.sp"
    assert "twotone" in benches and "spec" not in config


def test_split_crossings_are_the_cases_of_the_plan():
    cases = {(item["process"], item["temp"], item["vdd"], item.get("cap", "typ"),
              tuple(item["sheets"].values()), tuple(item["benches"]))
             for item in crossings.SPLITS}
    trio = ("sp", "op", "trim")
    for process, temp, vdd in [("ss", 85, 1.08), ("ff", -20, 1.32)]:
        for section in ("bcs", "wcs"):
            assert (process, temp, vdd, "typ", (section, "typ", "typ"), trio) in cases
            assert (process, temp, vdd, section, ("typ", section, "typ"), trio) in cases
    assert ("ss", -20, 1.08, "wcs", ("bcs", "wcs", "wcs"), ("twotone",)) in cases
    for sheets in [("bcs", "typ", "typ"), ("typ", "bcs", "typ"), ("typ", "typ", "bcs")]:
        assert ("tt", 27, 1.2, "typ", sheets, ("power",)) in cases
    assert len(cases) == len(crossings.SPLITS) == 12
    names = [item["name"] for item in crossings.CROSSINGS + crossings.SPLITS]
    assert len(set(names)) == len(names)


def test_every_crossing_runs_once_and_the_two_tone_first():
    plan = crossings.run_steps(crossings.CROSSINGS, crossings.SPLITS, crossings.KICK_CORNERS)
    print(plan[:3])
    assert plan[0][1] == ["twotone"]
    kicks = [step for step in plan if step[1] == ["kick"]]
    assert [step[2] for step in kicks] == [[corner] for corner in crossings.KICK_CORNERS]
    crossing_steps = [step for step in plan if step not in kicks and step[0] != "sheets"]
    assert sorted(step[2][0] for step in crossing_steps) == sorted(
        item["name"] for item in crossings.CROSSINGS + crossings.SPLITS)
    sheets = [step for step in plan if step[0] == "sheets"][0]
    assert len(sheets[2]) == len(crossings.SPLITS) + len(crossings.references(crossings.SPLITS))


def sheet_results(item, value):
    results = {}
    for section, factor in (("bcs", 0.75), ("typ", 1.0), ("wcs", 1.25)):
        results[(crossings.reference_name(item["temp"], item["vdd"], section), "sheets")] = {
            "r_rhigh_ohm": 1e4 * factor, "r_rppd_ohm": 2e3 * factor, "r_rsil_ohm": 70 * factor}
    results[(item["name"], "sheets")] = value
    return results


def test_sheet_check_passes_the_kit_values_and_refuses_others():
    item = crossings.SPLITS[0]
    assert item["sheets"] == {"rhigh": "bcs", "rppd": "typ", "rsil": "typ"}
    good = {"r_rhigh_ohm": 7.5e3, "r_rppd_ohm": 2e3, "r_rsil_ohm": 70}
    lines, failures = crossings.sheet_checks(sheet_results(item, good), [item])
    print(lines)
    assert not failures and all(line[-1] == "as the kit's section" for line in lines)

    # The typed sheet did not take: rhigh reads typ's value
    unchanged = dict(good, r_rhigh_ohm=1e4)
    _, failures = crossings.sheet_checks(sheet_results(item, unchanged), [item])
    assert len(failures) == 1 and "rhigh" in failures[0]

    # A run that printed nothing is a failure, not a pass
    missing = {"r_rhigh_ohm": 7.5e3}
    _, failures = crossings.sheet_checks(sheet_results(item, missing), [item])
    assert len(failures) == 2 and all("could not be checked" in item for item in failures)
    _, failures = crossings.sheet_checks({}, [item])
    assert len(failures) == 3


# Margins against the plan's targets

MARGIN_ROWS = {
    "nf_max": {"name": "nf_max", "figure": "trim.nf_max_db", "max": 5},
    "s21_min": {"name": "s21_min", "figure": "sp.s21_min_db", "min": 10},
    "s21_trimmed": {"name": "s21_trimmed", "figure": "trim.s21_min_db", "min": 10},
    "s11_max": {"name": "s11_max", "figure": "sp.s11_max_db", "max": -7},
    "s11_trimmed": {"name": "s11_trimmed", "figure": "trim.s11_max_db", "max": -7},
    "iip3_transistor": {"name": "iip3_transistor", "figure": "twotone.iip3_dbm", "min": -10},
    "headroom": {"name": "headroom", "figure": "op.vds_margin_min_mv", "min": 50},
    "power": {"name": "power", "figure": "power.p_mw", "max": 20, "corners": ["typ"]},
}


def test_target_limits_come_from_the_rows_and_a_missing_one_fails():
    limits = crossings.target_limits(MARGIN_ROWS)
    assert limits == {"trim.nf_max_db": 5, "sp.s21_min_db": 10, "trim.s21_min_db": 10,
                      "sp.s11_max_db": -7, "trim.s11_max_db": -7, "twotone.iip3_dbm": -10,
                      "op.vds_margin_min_mv": 50, "power.p_mw": 20}
    _, rows = crossings.load_config(crossings.CONFIG)
    assert crossings.target_limits(rows) == limits
    rows = {name: row for name, row in MARGIN_ROWS.items() if name != "headroom"}
    with pytest.raises(runner.SimulationError, match="vds_margin"):
        crossings.target_limits(rows)


def test_margins_against_targets_and_limits_known_answer():
    limits = crossings.target_limits(MARGIN_ROWS)
    item = [item for item in crossings.SPLITS if item["name"] == "ss_rppd_bcs_hot_low"][0]
    results = {(item["name"], "sp"): {"s21_min_db": 9.68, "s11_max_db": -8.1},
               (item["name"], "trim"): {"nf_max_db": 4.8, "s21_min_db": 10.6,
                                        "s11_max_db": -7.3},
               (item["name"], "op"): {}}
    lines = crossings.margins(item, results, limits)
    crossings.print_margins(item, lines)
    by_figure = {line["target"].figure: line for line in lines}
    assert set(by_figure) == {"trim.nf_max_db", "sp.s21_min_db", "trim.s21_min_db",
                              "sp.s11_max_db", "trim.s11_max_db", "op.vds_margin_min_mv"}
    assert by_figure["trim.nf_max_db"]["to_target"] == pytest.approx(-0.1)
    assert by_figure["trim.nf_max_db"]["to_limit"] == pytest.approx(0.2)
    assert by_figure["sp.s21_min_db"]["to_limit"] == pytest.approx(-0.32)
    assert by_figure["trim.s11_max_db"]["to_target"] == pytest.approx(-0.2)
    limit, target, absent = crossings.misses(lines)
    assert limit == ["S21 at codes 8 and 15"]
    assert target == ["NF after the pick", "S11 at the pick"]
    assert absent == ["least V_DS - V_dsat"]


def test_power_is_judged_at_27_c_and_1_2_v_alone():
    limits = crossings.target_limits(MARGIN_ROWS)
    typical = [item for item in crossings.SPLITS if item["name"] == "tt_rhigh_bcs"][0]
    high = [item for item in crossings.CROSSINGS if item["name"] == "tt_bcs_high"][0]
    results = {("tt_rhigh_bcs", "power"): {"p_mw": 19.8},
               ("tt_bcs_high", "power"): {"p_mw": 23.5}}
    lines = crossings.margins(typical, results, limits)
    assert [line["target"].figure for line in lines] == ["power.p_mw"]
    assert crossings.misses(lines)[1] == ["power at code 15"]
    lines = [line for line in crossings.margins(high, results, limits)
             if line["target"].figure == "power.p_mw"]
    assert not lines[0]["judged"] and crossings.misses(lines) == ([], [], [])
    body = crossings.margin_table(results, limits, [typical, high])
    print(body)
    assert body[0][-1] == "target: power at code 15"
    assert "23.5 (not judged)" in body[1]


def test_a_kick_run_without_its_data_fails(tmp_path):
    kicks, failures = crossings.kick_results(tmp_path, crossings.KICK_CORNERS)
    print(failures)
    assert kicks == {} and len(failures) == len(crossings.KICK_CORNERS)
    assert all("could not be read" in failure for failure in failures)


def test_power_at_27_c_and_1_2_v_is_marked_against_its_row():
    rows = dict(ROWS, power=MARGIN_ROWS["power"])
    typical = [item for item in crossings.SPLITS if item["name"] == "tt_rhigh_bcs"][0]
    results = {("tt_rhigh_bcs", "power"): {"p_mw": 21.3}, ("tt_bcs_high", "power"): {"p_mw": 23.5}}
    figures, missed = crossings.figure_table(results, rows, [typical], ["power.p_mw"])
    print(figures, missed)
    assert figures[0][2] == "21.3 (missed)" and len(missed) == 1
    figures, missed = crossings.figure_table(results, rows, crossings.CROSSINGS, ["power.p_mw"])
    assert not missed
    text = crossings.pending_text(results, rows)
    assert text == "tt_rhigh_bcs misses power.p_mw 21.3"
