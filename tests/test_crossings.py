"""Kick decay and crossing headers"""

import math
import sys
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
    assert "mos_ss" in header and "res_bcs" in header and ".temp 85" in header


def test_crossing_without_a_supply_is_refused():
    with pytest.raises(runner.SimulationError, match="no vdd"):
        runner.corner_header({"name": "broken", "process": "tt", "temp": 27})


def test_every_crossing_lies_inside_the_ranges():
    for crossing in crossings.CROSSINGS:
        assert crossing["process"] in ("tt", "ss", "ff")
        assert -20 <= crossing["temp"] <= 85 and 1.08 <= crossing["vdd"] <= 1.32
        runner.corner_header(crossing)


def test_command_environment_sets_the_corner(tmp_path):
    corner = crossings.CROSSINGS[1]
    environment = runner.command_environment(corner, tmp_path)
    assert environment["SIGNOFF_TEMP"] == "85" and environment["SIGNOFF_VDD"] == "1.08"
    assert environment["SIGNOFF_SEED"] == ""
    assert "mos_ff" in Path(environment["SIGNOFF_HEADER"]).read_text()
    assert "lna_core.spice" in Path(environment["SIGNOFF_NETLIST"]).read_text()


def test_plain_deck_gets_the_corner_and_the_circuit_path():
    deck = runner.plain_deck(ROOT / "benches" / "sp.sp", crossings.CROSSINGS[4])
    lines = deck.splitlines()
    assert lines[0] == (ROOT / "benches" / "sp.sp").read_text().splitlines()[0]
    assert lines[1] == "* tt_low"
    assert f".include {ROOT}/circuits/lna.spice" in lines
    assert ".include circuits/lna.spice" not in lines
    assert ".param vdd=1.08" in lines
    assert any(line.startswith(".options") and "method=gear" in line for line in lines)
