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
