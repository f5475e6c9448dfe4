"""Known envelopes for the modes deck's wake-up time"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import runner  # noqa: E402

MODES = ROOT / "benches" / "modes.sp"
VDD = 1.2
EDGE = 10e-9
TAU = 100e-9
GAIN = 4.0


def wake_deck(gain_expression):
    """The deck's stimulus and wake-up run, the LNA replaced by a gain of gain_expression."""
    text = MODES.read_text()
    netlist, control = text.split(".control", 1)
    lines = [line for line in netlist.splitlines()
             if not line.startswith((".include", "Xlna", "XMref", "+"))]
    lines.insert(1, f".param vdd={VDD}")
    wake = control[control.index("* wake-up"):control.index(".endc")]
    network = ("Rin rfin 0 50\n"
               "Ren_load en 0 1Meg\n"
               "Rsupply vdd_lna 0 1k\n"
               "Riref iref 0 1k\n"
               f"Bout rfout 0 v = v(rfin)*({gain_expression})\n")
    return ("\n".join(lines) + "\n" + network + ".control\nset noaskquit\n"
            "let vsupply = @Vdd[dc]\nop\n" + wake + ".endc\n.end\n")


def run(tmp_path, gain_expression):
    deck = wake_deck(gain_expression)
    log = runner.run(deck, tmp_path, name="wake")
    return runner.figures(log), tmp_path


def since_edge():
    return f"max(time - {EDGE}, 0)"


def test_rising_envelope_gives_its_one_db_time(tmp_path):
    # 1 - exp(-t/tau) reaches 10^(-1/20) at tau*ln(1/(1 - 10^(-1/20)))
    values, folder = run(tmp_path, f"{GAIN}*(1 - exp(-{since_edge()}/{TAU}))")
    expected = 1e9 * TAU * math.log(1 / (1 - 10 ** (-1 / 20)))
    print(f"rising envelope: wake {values['wake_ns']:.2f} ns, expected {expected:.2f} ns")
    assert values["wake_ns"] == pytest.approx(expected, abs=0.25)

    # the settled amplitude is the gain times half the EMF of -30 dBm into 50 ohm
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-3))
    assert values["wake_settled_mv"] == pytest.approx(1000 * GAIN * emf / 2, rel=2e-3)

    rows = runner.read_table(folder / "modes_wake_envelope.dat")
    print(f"envelope file: {len(rows)} rows from {rows[0][0]:.3g} to {rows[-1][0]:.3g} s")
    assert rows[-1][0] == pytest.approx(EDGE + 1.1e-6, abs=1e-11)
    # one window on ten steps a period reads within 1 % (0.09 dB)
    assert rows[-1][1] == pytest.approx(GAIN * emf / 2, rel=1e-2)


def test_overshoot_is_timed_from_above(tmp_path):
    # 1 + 0.3*exp(-t/tau) falls to 10^(1/20) at tau*ln(0.3/(10^(1/20) - 1))
    values, _ = run(tmp_path, f"{GAIN}*(1 + 0.3*exp(-{since_edge()}/{TAU}))")
    expected = 1e9 * TAU * math.log(0.3 / (10 ** (1 / 20) - 1))
    print(f"overshoot: wake {values['wake_ns']:.2f} ns, expected {expected:.2f} ns")
    assert values["wake_ns"] == pytest.approx(expected, abs=0.25)


def test_envelope_still_rising_at_the_end_fails(tmp_path):
    with pytest.raises(runner.SimulationError, match="not flat"):
        run(tmp_path, f"{GAIN}*{since_edge()}/1e-6")
    print("a ramp over the whole run is refused")


def test_constant_gain_is_settled_within_one_period(tmp_path):
    values, _ = run(tmp_path, f"{GAIN}")
    print(f"constant gain: wake {values['wake_ns']:.3f} ns")
    assert 0 < values["wake_ns"] <= 0.21
