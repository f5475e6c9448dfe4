"""Known answers for the S-parameter deck's band figures"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import runner  # noqa: E402

SP = ROOT / "benches" / "sp.sp"
Z0 = 50.0
C_SERIES = 0.5e-12
VDD = 1.2
# conductance added between the ports at code 15, per volt on code0
G_PER_VOLT = 0.01

BAND = [3.1e9 + index * 0.1e9 for index in range(40)]


def s21_db(freq, conductance):
    """S21 of a series element of admittance conductance + j*omega*C between two 50 ohm ports."""
    admittance = conductance + 2j * math.pi * freq * C_SERIES
    return 20 * math.log10(abs(2 * Z0 / (2 * Z0 + 1 / admittance)))


def synthetic_deck(network):
    """The deck with the LNA replaced by a passive network between the ports."""
    lines = []
    for line in SP.read_text().splitlines():
        if line.startswith("Xlna"):
            lines.append(network)
        elif not line.startswith(".include"):
            lines.append(line)
    lines.insert(1, f".param vdd={VDD}")
    return "\n".join(lines) + "\n"


def run(tmp_path, network):
    return runner.figures(runner.run(synthetic_deck(network), tmp_path, name="synthetic"))


# Series capacitor at code 8, with a code-driven conductance beside it at code 15
NETWORK = (f"Cseries rfin rfout {C_SERIES}\n"
           f"Bcode rfin rfout I = {G_PER_VOLT}*v(code0)*v(rfin,rfout)\n"
           "Rcode code0 0 1Meg")


def expected(code):
    # the 1k pin resistor and the 1 Meg to ground divide the code level
    conductance = 0.0 if code == 8 else G_PER_VOLT * VDD * 1e6 / (1e6 + 1e3)
    band = [s21_db(freq, conductance) for freq in BAND]
    return min(band), max(band), s21_db(5e9, conductance)


def test_flatness_known_answer(tmp_path):
    values = run(tmp_path, NETWORK)
    print(f"sp on a series capacitor: {values}")
    for code in (8, 15):
        low, high, at_5g = expected(code)
        print(f"code {code}: expected minimum {low:.4f}, maximum {high:.4f}, ripple "
              f"{high - low:.4f} dB")
        assert values[f"s21_min_db_code{code}"] == pytest.approx(low, abs=1e-3)
        assert values[f"s21_max_db_code{code}"] == pytest.approx(high, abs=1e-3)
        assert values[f"s21_5g_db_code{code}"] == pytest.approx(at_5g, abs=1e-3)
        assert values[f"s21_flatness_db_code{code}"] == pytest.approx(high - low, abs=1e-3)

    # the series capacitor alone rises 2.3 dB across the band; the conductance flattens it
    ripple_8 = expected(8)[1] - expected(8)[0]
    ripple_15 = expected(15)[1] - expected(15)[0]
    assert ripple_8 == pytest.approx(2.31, abs=0.01)
    assert ripple_15 < ripple_8 - 0.2
    assert values["s21_flatness_db"] == pytest.approx(max(ripple_8, ripple_15), abs=1e-3)


def test_flatness_takes_the_larger_code(tmp_path):
    # Feed a high-passed copy of the input forward at code 15, so that its S21 rises faster
    network = (f"Cseries rfin rfout {C_SERIES}\n"
               "Chigh rfin high 0.2p\n"
               "Rhigh high 0 50\n"
               "Bcode 0 rfout I = 0.02*v(code0)*v(high)\n"
               "Rcode code0 0 1Meg")
    values = run(tmp_path, network)
    print(f"sp with code 15 less flat: {values}")
    assert values["s21_flatness_db_code15"] > values["s21_flatness_db_code8"]
    assert values["s21_flatness_db"] == pytest.approx(values["s21_flatness_db_code15"], abs=1e-6)


def test_spread_and_minimum_keep_their_meaning(tmp_path):
    values = run(tmp_path, NETWORK)
    low_8, _, _ = expected(8)
    low_15, _, at_5g_15 = expected(15)
    print(f"sp spread: {values['gain_spread_db']:.4f} dB, least S21 {values['s21_min_db']:.4f} dB")
    assert values["s21_min_db"] == pytest.approx(min(low_8, low_15), abs=1e-3)
    assert values["gain_spread_db"] == pytest.approx(at_5g_15 - min(low_8, low_15), abs=1e-3)
