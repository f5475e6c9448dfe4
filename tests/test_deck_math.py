"""Known answers for the DFT lines of the transient decks"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import runner  # noqa: E402

TWOTONE = ROOT / "benches" / "twotone.sp"
TWOTONE_LG = ROOT / "benches" / "twotone_lg.sp"
COMPRESSION = ROOT / "benches" / "compression.sp"
TRAN = ROOT / "benches" / "tran.sp"


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def emf(tone_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10))


def sine_chain(tones):
    """Series sine sources from rfout to ground: (amplitude, frequency, phase in degrees)."""
    lines = []
    for index, (amplitude, freq, phase) in enumerate(tones):
        top = "rfout" if index == 0 else f"chain{index}"
        bottom = "0" if index == len(tones) - 1 else f"chain{index + 1}"
        lines.append(f"Vsynthetic{index} {top} {bottom} sin(0 {amplitude} {freq} 0 0 {phase})")
    return "\n".join(lines)


def synthetic_deck(path, signal, changes=()):
    """The deck with the LNA replaced by a known signal at rfout."""
    text = path.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    lines = []
    for line in text.splitlines():
        if line.startswith("Xlna"):
            lines.append(signal)
        elif not line.startswith(".include"):
            lines.append(line)
    lines.insert(1, ".param vdd=1.2")
    return "\n".join(lines) + "\n"


def run(tmp_path, deck):
    return runner.figures(runner.run(deck, tmp_path, name="synthetic"))


def two_tones(fund_low, fund_high, im3_low, im3_high):
    return sine_chain([(im3_low, 4.990e9, 30), (fund_low, 5.000e9, 70),
                       (fund_high, 5.010e9, -110), (im3_high, 5.020e9, 200)])


# Two-tone IIP3

@pytest.mark.parametrize("fund_low, fund_high, im3_low, im3_high", [
    (0.100, 0.090, 0.001, 0.002),
    (0.090, 0.100, 0.002, 0.001),
])
def test_twotone_known_answer_both_orders(tmp_path, fund_low, fund_high, im3_low, im3_high):
    values = run(tmp_path, synthetic_deck(TWOTONE, two_tones(fund_low, fund_high, im3_low,
                                                              im3_high)))
    print(f"twotone: {values}")
    # Levels read 0.03 dB low from the linear interpolation between 5 ps steps; the ratio holds
    assert values["pin_dbm"] == pytest.approx(-30.0, abs=1e-6)
    assert values["fund_low_dbm"] == pytest.approx(dbm(fund_low), abs=0.05)
    assert values["fund_high_dbm"] == pytest.approx(dbm(fund_high), abs=0.05)
    assert values["im3_low_dbm"] == pytest.approx(dbm(im3_low), abs=0.05)
    assert values["im3_high_dbm"] == pytest.approx(dbm(im3_high), abs=0.05)
    # weaker fundamental (0.09 V) against stronger IM3 side (2 mV)
    expected = -30 + (dbm(0.090) - dbm(0.002)) / 2
    assert expected == pytest.approx(-13.468, abs=1e-3)
    assert values["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert values["gain_db"] == pytest.approx(dbm(0.090) + 30, abs=0.05)


def test_twotone_input_power_follows_the_parameter(tmp_path):
    deck = synthetic_deck(TWOTONE, two_tones(0.05, 0.05, 0.0005, 0.0005),
                          [(".param tone_dbm = -30", ".param tone_dbm = -36")])
    values = run(tmp_path, deck)
    print(f"twotone at -36 dBm: {values}")
    assert values["pin_dbm"] == pytest.approx(-36.0, abs=1e-6)
    assert values["iip3_dbm"] == pytest.approx(-36 + 20 * math.log10(100) / 2, abs=0.02)


def test_twotone_ignores_tones_on_other_bins(tmp_path):
    # IM5 and the second harmonic have whole cycles in the beat, so they fall on no bin read
    signal = sine_chain([(0.1, 5.000e9, 0), (0.1, 5.010e9, 0), (0.001, 4.990e9, 0),
                         (0.001, 5.020e9, 0), (0.05, 4.980e9, 45), (0.05, 5.030e9, 90),
                         (0.05, 10.0e9, 10)])
    values = run(tmp_path, synthetic_deck(TWOTONE, signal))
    print(f"twotone with IM5 and a harmonic: {values}")
    assert values["im3_low_dbm"] == pytest.approx(dbm(0.001), abs=0.05)
    assert values["im3_high_dbm"] == pytest.approx(dbm(0.001), abs=0.05)
    assert values["iip3_dbm"] == pytest.approx(-30 + 20, abs=0.05)


def test_twotone_refuses_a_window_that_is_not_one_beat(tmp_path):
    deck = synthetic_deck(TWOTONE, two_tones(0.1, 0.1, 0.001, 0.001),
                          [("tran 5p 140n 40n 5p", "tran 5p 139n 40n 5p")])
    with pytest.raises(runner.SimulationError, match="not one 100 ns beat"):
        run(tmp_path, deck)


def test_twotone_refuses_a_missing_signal(tmp_path):
    with pytest.raises(runner.SimulationError, match="DFT bin is empty"):
        run(tmp_path, synthetic_deck(TWOTONE, "Rsilent rfout 0 1k"))


# Single-tone gain

@pytest.mark.parametrize("tone_dbm", [-30, -36])
def test_tran_gain_known_answer(tmp_path, tone_dbm):
    amplitude = 0.05
    deck = synthetic_deck(TRAN, sine_chain([(amplitude, 5e9, 40), (0.01, 10e9, 0)]),
                          [(".param tone_dbm = -30", f".param tone_dbm = {tone_dbm}")])
    values = run(tmp_path, deck)
    expected = 20 * math.log10(2 * amplitude / emf(tone_dbm))
    print(f"tran at {tone_dbm} dBm: gain {values['gain_db']:.4f} dB, expected {expected:.4f}")
    assert values["gain_db"] == pytest.approx(expected, abs=0.02)
    assert values["out_amplitude_mv"] == pytest.approx(1000 * amplitude, rel=2e-3)


# Low-gain two-tone

def test_twotone_lg_known_answer(tmp_path):
    values = run(tmp_path, synthetic_deck(TWOTONE_LG, two_tones(0.100, 0.090, 0.001, 0.002)))
    print(f"twotone_lg: {values}")
    assert values["pin_dbm"] == pytest.approx(-20.0, abs=1e-6)
    expected = -20 + (dbm(0.090) - dbm(0.002)) / 2
    assert values["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert values["gain_db"] == pytest.approx(dbm(0.090) + 20, abs=0.05)


def test_twotone_lg_drives_lg_high():
    text = TWOTONE_LG.read_text()
    assert "Rlg vdd lg 1k" in text
    assert "Rlg lg 0 1k" not in text


def test_twotone_lg_refuses_a_missing_signal(tmp_path):
    with pytest.raises(runner.SimulationError, match="DFT bin is empty"):
        run(tmp_path, synthetic_deck(TWOTONE_LG, "Rsilent rfout 0 1k"))


# Compression sweep

def test_compression_deck_writes_known_levels(tmp_path):
    from benches import compression
    # Every tone but the first scales with pair, so the one-tone sweep sees the first alone
    signal = sine_chain([("{pair*0.001}", 4.990e9, 30), (0.100, 5.000e9, 70),
                         ("{pair*0.090}", 5.010e9, -110), ("{pair*0.002}", 5.020e9, 200)])
    values = runner.figures(runner.run(synthetic_deck(COMPRESSION, signal), tmp_path,
                                       name="synthetic"))
    print(f"compression figures: {values}")
    assert values["gain_normal_db"] == pytest.approx(dbm(0.100) + 28, abs=0.05)
    assert values["gain_low_gain_db"] == pytest.approx(dbm(0.100) + 22, abs=0.05)
    twotone = compression.read_twotone(tmp_path / "compression_twotone.dat")
    single = compression.read_single(tmp_path / "compression_single.dat")
    print(f"compression rows: {twotone}, {single}")
    assert [row[0] for row in twotone[0]] == pytest.approx([-42, -36, -30, -24], abs=1e-4)
    assert [row[0] for row in twotone[1]] == pytest.approx([-32, -26, -20, -14], abs=1e-4)
    for mode in (0, 1):
        for _, fund, im3 in twotone[mode]:
            assert fund == pytest.approx(dbm(0.090), abs=0.05)
            assert im3 == pytest.approx(dbm(0.002), abs=0.05)
        assert len(single[mode]) == 11
        for _, out in single[mode]:
            assert out == pytest.approx(dbm(0.100), abs=0.05)


def test_compression_deck_refuses_a_missing_signal(tmp_path):
    with pytest.raises(runner.SimulationError, match="DFT bin is empty"):
        runner.run(synthetic_deck(COMPRESSION, "Rsilent rfout 0 1k"), tmp_path, name="synthetic")
