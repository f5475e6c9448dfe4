"""Compression and intercept arithmetic"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import compression  # noqa: E402

# Cubic y = A1*x - A3*x^3 between 50 ohm ports: IIP3 at 1.25 dBm, input P1dB at -8.39 dBm
A1 = 4.0
A3 = 40.0


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def amplitude(power_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def expected_iip3(a1=A1, a3=A3):
    return dbm(math.sqrt(4 / 3 * a1 / a3))


def expected_p1db(a1=A1, a3=A3):
    return dbm(math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * a1 / a3))


def twotone_line(mode, pin, a1=A1, a3=A3):
    level = amplitude(pin)
    fundamental = dbm(a1 * level - 9 / 4 * a3 * level ** 3)
    im3 = dbm(3 / 4 * abs(a3) * level ** 3)
    return f"{mode} {pin} {fundamental} {fundamental + 0.01} {im3} {im3 - 2}\n"


def single_line(mode, pin, a1=A1, a3=A3):
    level = amplitude(pin)
    return f"{mode} {pin} {dbm(a1 * level - 3 / 4 * a3 * level ** 3)}\n"


def write_run(folder, a3=A3):
    twotone = "".join(twotone_line(mode, pin, a3=a3) for mode in (0, 1) for pin in (-40, -35, -30))
    single = "".join(single_line(mode, pin, a3=a3) for mode in (0, 1) for pin in range(-30, 1))
    (folder / "compression_twotone.dat").write_text(twotone)
    (folder / "compression_single.dat").write_text(single)


def test_known_answers_are_what_the_cubic_gives():
    print("IIP3 and P1dB of the test cubic")
    assert expected_iip3() == pytest.approx(1.249, abs=1e-3)
    assert expected_p1db() == pytest.approx(-8.386, abs=1e-3)


def test_cubic_gives_its_intercept_and_slopes(tmp_path):
    write_run(tmp_path)
    results, _, _ = compression.corner_results(tmp_path)
    for mode in (0, 1):
        figures = results[mode]
        print(mode, figures)
        assert figures["iip3_dbm"] == pytest.approx(expected_iip3(), abs=0.05)
        assert figures["fund_slope"] == pytest.approx(1.0, abs=0.01)
        assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_cubic_gives_its_compression_point(tmp_path):
    write_run(tmp_path)
    results, _, _ = compression.corner_results(tmp_path)
    for mode in (0, 1):
        assert results[mode]["p1db_dbm"] == pytest.approx(expected_p1db(), abs=0.05)
        assert results[mode]["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)


def test_twice_the_cubic_term_moves_both_points_by_3_db(tmp_path):
    write_run(tmp_path, a3=2 * A3)
    results, _, _ = compression.corner_results(tmp_path)
    assert results[0]["iip3_dbm"] == pytest.approx(expected_iip3() - 3.01, abs=0.05)
    assert results[0]["p1db_dbm"] == pytest.approx(expected_p1db() - 3.01, abs=0.05)


def test_expanding_cubic_never_compresses():
    rows = [(pin, float(single_line(0, pin, a3=-A3).split()[2])) for pin in range(-30, 1)]
    with pytest.raises(compression.DataError, match="never falls"):
        compression.p1db(rows)


def test_swapped_columns_fail():
    rows = [(pin, im3, fund) for pin, fund, im3 in
            [(-40, -28.0, -110.0), (-35, -23.0, -95.0), (-30, -18.0, -80.0)]]
    with pytest.raises(compression.DataError, match="do not meet"):
        compression.twotone_fit(rows)


def test_sweep_that_starts_compressed_fails():
    rows = [(-10.0, 0.0), (-8.0, 1.5), (-6.0, 3.0)]
    with pytest.raises(compression.DataError, match="small-signal"):
        compression.p1db(rows)


def test_missing_file_fails(tmp_path):
    with pytest.raises(compression.DataError, match="missing"):
        compression.corner_results(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("0 -40 -28 -28 -110\n", "columns"),
    ("0 -40 -28 -28 -110 x\n", "not a number"),
    ("0 -40 -28 -28 -110 nan\n", "not finite"),
    ("2 -40 -28 -28 -110 -110\n", "unknown mode"),
    ("0 -40 -28 -28 -110 -110\n0 -40 -28 -28 -110 -110\n", "does not rise"),
    ("0 -40 -28 -28 -110 -110\n", "modes"),
    ("", "modes"),
])
def test_garbled_twotone_file_fails(tmp_path, text, message):
    path = tmp_path / "compression_twotone.dat"
    path.write_text(text)
    with pytest.raises(compression.DataError, match=message):
        compression.read_twotone(path)


def test_too_few_levels_fail():
    with pytest.raises(compression.DataError, match="needs 3"):
        compression.twotone_fit([(-40, -28.0, -110.0), (-35, -23.0, -95.0)])
    with pytest.raises(compression.DataError, match="at least 3"):
        compression.p1db([(-30, -18.0), (-28, -16.0)])
