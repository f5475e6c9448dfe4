"""Trim procedure tests"""

import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import trim as bench  # noqa: E402
from trim.procedure import CODES, fit_curve, pick_code, read_tester_data  # noqa: E402
from trim.procedure import TesterDataError as DataError  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "tester_known.csv"
GAIN_TRAP = CASES / "tester_gain_trap.csv"
TWO_FREQS = CASES / "tester_two_freqs.csv"
GLITCH = CASES / "tester_glitch.csv"
TYP_CURVE = CASES / "nf_curve_typ.csv"
HEADER = "code,freq_hz,gain_db,noise_dbm_hz"


def run_cli(path, freq, *options):
    return subprocess.run(
        [sys.executable, "-m", "trim.procedure", str(path), "--freq", freq, *options],
        cwd=ROOT, capture_output=True, text=True, check=False)


def printed(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=", 1)[1])
    raise AssertionError(f"{name} not printed")


def data_lines(path):
    lines = path.read_text(encoding="utf-8").splitlines()
    assert lines[0] == HEADER, f"{path} does not start with the header"
    return lines[1:]


def write(tmp_path, lines):
    path = tmp_path / "tester.csv"
    path.write_text("".join(line + "\n" for line in lines), encoding="utf-8")
    return path


def flat_table(input_noise):
    return [f"{code},5e9,15.0,{input_noise(code) + 15.0:.2f}" for code in CODES]


def edit(lines, code, column, text):
    edited = []
    for line in lines:
        fields = line.split(",")
        if fields[0] == str(code):
            fields[column] = text
        edited.append(",".join(fields))
    return edited


def least(rows, score):
    return min(CODES, key=lambda code: (score(rows[code]), code))


# Known answer

def test_known_answer():
    rows = read_tester_data(KNOWN)
    pick = pick_code(rows, 5e9)
    print(f"known: code {pick.code}, {pick.input_noise_dbm_hz:.3f} dBm/Hz")
    assert pick.code == 9
    assert pick.raw_code == 9
    assert pick.input_noise_dbm_hz == pytest.approx(-172.4, abs=1e-9)
    assert pick.table[10] == pytest.approx(-172.35, abs=1e-9)
    assert sorted(pick.table) == list(CODES)
    assert sorted(pick.fitted) == list(CODES)
    assert pick.residual_db == pytest.approx(0.099, abs=1e-3)
    assert not pick.residual_too_high()


def test_known_file_catches_slips():
    # Check that each usual slip in the formula would move the pick away from code 9
    by_code = {row.code: row for row in read_tester_data(KNOWN)}
    slips = {
        "output noise": lambda row: row.noise_dbm_hz,
        "noise plus gain": lambda row: row.noise_dbm_hz + row.gain_db,
        "gain minus noise": lambda row: row.gain_db - row.noise_dbm_hz,
        "halved noise": lambda row: row.noise_dbm_hz / 2 - row.gain_db,
        "halved gain": lambda row: row.noise_dbm_hz - row.gain_db / 2,
        "doubled gain": lambda row: row.noise_dbm_hz - 2 * row.gain_db,
    }
    for name, score in slips.items():
        code = least(by_code, score)
        print(f"known with {name}: code {code}")
        assert code != 9, name


def test_known_answer_cli():
    result = run_cli(KNOWN, "5e9")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert "trim_code = 9" in lines
    assert "input_noise_dbm_hz = -172.400" in lines
    assert "trim_code_raw = 9" in lines
    assert "fit_residual_db = 0.099" in lines
    assert not any(line.startswith("warning:") for line in lines)


# Row order and code order

@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_best_row_position(tmp_path, position, seed):
    lines = data_lines(KNOWN)
    best = [line for line in lines if line.startswith("9,")]
    rest = [line for line in lines if not line.startswith("9,")]
    random.Random(seed).shuffle(rest)
    ordered = best + rest if position == "first" else rest + best
    pick = pick_code(read_tester_data(write(tmp_path, [HEADER] + ordered)), 5e9)
    print(f"best row {position}, seed {seed}: code {pick.code}")
    assert pick.code == 9


@pytest.mark.parametrize("expected, input_noise", [
    (0, lambda code: -172.0 + 0.1 * code),
    (15, lambda code: -172.0 - 0.1 * code),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_best_code_at_ends(tmp_path, expected, input_noise, reverse):
    lines = flat_table(input_noise)
    if reverse:
        lines.reverse()
    pick = pick_code(read_tester_data(write(tmp_path, [HEADER] + lines)), 5e9)
    print(f"best code {expected}, reversed {reverse}: code {pick.code}")
    assert pick.code == expected


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_keeps_lower_code(tmp_path, reverse):
    # Codes 3 and 12 tie in the data, and the fit is symmetric about 7.5, so 7 and 8 tie in it
    lines = flat_table(lambda code: -172.0 if code in (3, 12) else -171.0)
    if reverse:
        lines.reverse()
    pick = pick_code(read_tester_data(write(tmp_path, [HEADER] + lines)), 5e9)
    print(f"tie, reversed {reverse}: code {pick.code}, raw {pick.raw_code}")
    assert pick.fitted[7] == pytest.approx(pick.fitted[8], abs=1e-9)
    assert pick.code == 7
    assert pick.raw_code == 3


# Gain trap

def test_gain_trap():
    rows = read_tester_data(GAIN_TRAP)
    by_code = {row.code: row for row in rows}
    quietest_output = least(by_code, lambda row: row.noise_dbm_hz)
    pick = pick_code(rows, 5e9)
    print(f"gain trap: output noise picks {quietest_output}, procedure picks {pick.code}")
    assert quietest_output == 0
    assert pick.raw_code == 14
    assert pick.code == 15
    assert pick.input_noise_dbm_hz == pytest.approx(-172.4, abs=1e-9)


def test_gain_trap_cli():
    result = run_cli(GAIN_TRAP, "5e9")
    assert result.returncode == 0, result.stderr
    assert "trim_code = 15" in result.stdout.splitlines()
    assert "trim_code_raw = 14" in result.stdout.splitlines()


# Several frequencies

# The 2 GHz curve drops 2.5 dB to a sharp minimum at code 4 and climbs slowly after it, which a
# parabola does not follow: the fit lands at 7 and its residual is far above the tester's error.
@pytest.mark.parametrize("freq, expected, raw, rough", [
    (2e9, 7, 4, True),
    (5e9, 11, 11, False),
    (2.000001e9, 7, 4, True),
    (4.999999e9, 11, 11, False),
])
def test_two_frequencies(freq, expected, raw, rough):
    pick = pick_code(read_tester_data(TWO_FREQS), freq)
    print(f"two frequencies at {freq:g} Hz: code {pick.code}, raw {pick.raw_code}, "
          f"residual {pick.residual_db:.3f} dB")
    assert (pick.code, pick.raw_code) == (expected, raw)
    assert pick.residual_too_high() == rough


@pytest.mark.parametrize("freq, expected, raw", [("2e9", 7, 4), ("5e9", 11, 11)])
def test_two_frequencies_cli(freq, expected, raw):
    result = run_cli(TWO_FREQS, freq)
    assert result.returncode == 0, result.stderr
    assert f"trim_code = {expected}" in result.stdout.splitlines()
    assert f"trim_code_raw = {raw}" in result.stdout.splitlines()


def test_frequency_outside_tolerance():
    rows = read_tester_data(TWO_FREQS)
    with pytest.raises(DataError, match="no rows"):
        pick_code(rows, 5.00001e9)


# Refused files

def known_without_header():
    return data_lines(KNOWN)


def known_with(*changes, drop=None, extra=()):
    lines = [line for line in data_lines(KNOWN) if not line.startswith(f"{drop},")]
    for code, column, text in changes:
        lines = edit(lines, code, column, text)
    return [HEADER] + lines + list(extra)


def two_freqs_without_code_at_5ghz(code):
    lines = [line for line in data_lines(TWO_FREQS) if not line.startswith(f"{code},5.0e9,")]
    return [HEADER] + lines


BAD_FILES = {
    "empty file": (lambda: [], "empty file"),
    "header only": (lambda: [HEADER], "no data rows"),
    "wrong header": (lambda: ["code,freq,gain_db,noise_dbm_hz"] + data_lines(KNOWN), "header"),
    "missing header": (known_without_header, "header"),
    "extra column": (lambda: known_with(extra=["3,5e9,13.3,-157.3,0"]), "5 columns"),
    "short row": (lambda: known_with(extra=["3,5e9,13.3"]), "3 columns"),
    "blank line": (lambda: known_with(extra=["", "3,2e9,13.3,-157.3"]), "0 columns"),
    "bad number": (lambda: known_with((5, 2, "15.O")), "not a number"),
    "empty field": (lambda: known_with((5, 3, "")), "not a number"),
    "fractional code": (lambda: known_with((5, 0, "5.5")), "not an integer"),
    "code written as float": (lambda: known_with((5, 0, "5.0")), "not an integer"),
    "missing code": (lambda: known_with(drop=7), "missing.*7"),
    "duplicate row": (lambda: known_with(extra=["7,5e9,16.3,-155.7"]), "twice"),
    "duplicate within tolerance": (lambda: known_with(extra=["7,5.000000001e9,16.3,-155.7"]), "twice"),
    "nan gain": (lambda: known_with((4, 2, "nan")), "nan"),
    "nan noise": (lambda: known_with((4, 3, "NaN")), "NaN"),
    "nan freq": (lambda: known_with((4, 1, "nan")), "nan"),
    "inf noise": (lambda: known_with((4, 3, "inf")), "inf"),
    "minus inf gain": (lambda: known_with((4, 2, "-inf")), "-inf"),
    "code 16": (lambda: known_with(extra=["16,5e9,18.0,-153.0"]), "code 16 outside"),
    "code -1": (lambda: known_with(extra=["-1,5e9,10.0,-159.0"]), "code -1 outside"),
    "zero freq": (lambda: known_with(extra=["3,0,13.3,-157.3"]), "not positive"),
    "negative freq": (lambda: known_with(extra=["3,-5e9,13.3,-157.3"]), "not positive"),
    "gain too high": (lambda: known_with((15, 2, "61")), "gain_db 61 outside"),
    "gain too low": (lambda: known_with((0, 2, "-41")), "gain_db -41 outside"),
    "noise too high": (lambda: known_with((15, 3, "-99")), "noise_dbm_hz -99 outside"),
    "noise too low": (lambda: known_with((0, 3, "-201")), "noise_dbm_hz -201 outside"),
    "bad row at another frequency": (lambda: known_with(extra=["3,2e9,nan,-157.3"]), "nan"),
    "no rows at asked frequency": (lambda: [HEADER] + [line.replace(",5e9,", ",2e9,")
                                                       for line in data_lines(KNOWN)], "no rows"),
    "missing code at one of two frequencies": (lambda: two_freqs_without_code_at_5ghz(4), "missing.*4"),
}


@pytest.mark.parametrize("name", list(BAD_FILES))
def test_bad_file_refused(tmp_path, name):
    build, message = BAD_FILES[name]
    path = write(tmp_path, build())
    with pytest.raises(DataError, match=message) as caught:
        pick_code(read_tester_data(path), 5e9)
    print(f"{name}: refused, {caught.value}")


@pytest.mark.parametrize("name", list(BAD_FILES))
def test_bad_file_refused_cli(tmp_path, name):
    build, message = BAD_FILES[name]
    path = write(tmp_path, build())
    result = run_cli(path, "5e9")
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2
    assert "error:" in result.stderr
    assert "Traceback" not in result.stderr
    assert "trim_code" not in result.stdout


def test_missing_file_refused(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(DataError, match="cannot read"):
        read_tester_data(path)
    result = run_cli(path, "5e9")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "trim_code" not in result.stdout


@pytest.mark.parametrize("freq", ["0", "-5e9", "nan", "inf"])
def test_bad_frequency_refused_cli(freq):
    result = run_cli(KNOWN, freq)
    assert result.returncode == 2
    assert "trim_code" not in result.stdout


# Noisy data around a flat optimum

FLAT_CENTRE = 11
FLAT_CODES = range(8, 15)


def true_input_noise(code):
    # within 0.36 dB of the optimum over codes 8 to 14, 0.64 dB or more outside
    return -172.0 + 0.04 * (code - FLAT_CENTRE) ** 2


def noisy_table(seed, gain_error_db=0.05, noise_error_db=0.1):
    draw = random.Random(seed)
    lines = []
    for code in CODES:
        gain_db = 12.0 + 0.3 * code + draw.gauss(0, gain_error_db)
        noise_db = true_input_noise(code) + 12.0 + 0.3 * code + draw.gauss(0, noise_error_db)
        lines.append(f"{code},5e9,{gain_db:.4f},{noise_db:.4f}")
    return lines


def test_noisy_flat_optimum_stays_in_the_flat_region(tmp_path):
    picks, raw_picks = [], []
    for seed in range(200):
        pick = pick_code(read_tester_data(write(tmp_path, [HEADER] + noisy_table(seed))), 5e9)
        picks.append(pick.code)
        raw_picks.append(pick.raw_code)
        assert pick.code in FLAT_CODES, f"seed {seed} picked {pick.code}"
    counts = {code: picks.count(code) for code in sorted(set(picks))}
    raw_counts = {code: raw_picks.count(code) for code in sorted(set(raw_picks))}
    print(f"picks over 200 noisy tables: fitted {counts}, raw {raw_counts}")
    # The errors do move the raw minimum, so the test is not a clean table in disguise
    assert len(raw_counts) >= 3


@pytest.mark.parametrize("reverse", [False, True])
def test_noisy_flat_optimum_in_both_row_orders(tmp_path, reverse):
    lines = noisy_table(17)
    first = pick_code(read_tester_data(write(tmp_path, [HEADER] + lines)), 5e9)
    lines.reverse() if reverse else random.Random(5).shuffle(lines)
    second = pick_code(read_tester_data(write(tmp_path, [HEADER] + lines)), 5e9)
    print(f"seed 17: code {first.code}, reordered ({'reversed' if reverse else 'shuffled'}) "
          f"code {second.code}")
    assert second.code == first.code
    assert first.code in FLAT_CODES


def test_noisy_data_with_a_far_optimum_is_still_found(tmp_path):
    # the same errors on a table whose optimum is at code 3
    draw = random.Random(23)
    lines = [f"{code},5e9,15.0,{-157.0 + 0.05 * (code - 3) ** 2 + draw.gauss(0, 0.1):.4f}"
             for code in CODES]
    pick = pick_code(read_tester_data(write(tmp_path, [HEADER] + lines)), 5e9)
    print(f"optimum at 3: code {pick.code}, raw {pick.raw_code}, "
          f"residual {pick.residual_db:.3f} dB")
    assert pick.code == 3
    assert not pick.residual_too_high()


def test_sharp_far_optimum_is_missed_and_reported(tmp_path):
    # A V with 0.5 dB a code is no parabola: the fit misses code 3 and says so
    draw = random.Random(23)
    lines = [f"{code},5e9,15.0,{-157.0 + abs(code - 3) * 0.5 + draw.gauss(0, 0.1):.4f}"
             for code in CODES]
    path = write(tmp_path, [HEADER] + lines)
    pick = pick_code(read_tester_data(path), 5e9)
    print(f"sharp optimum at 3: code {pick.code}, raw {pick.raw_code}, "
          f"residual {pick.residual_db:.3f} dB")
    assert pick.raw_code == 3
    assert pick.code != 3
    assert pick.residual_too_high()
    result = run_cli(path, "5e9")
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("warning: fit residual") for line in result.stdout.splitlines())


# Seeded tester error on known curves

SEEDS = range(200)
NEAR_BEST_DB = 0.05


def typ_curve():
    # NF at 5 GHz against code at 27 C and 1.2 V, from the trim bench's tester pass at typ
    lines = TYP_CURVE.read_text(encoding="utf-8").splitlines()
    assert lines[0] == "code,nf_db"
    values = {int(code): float(nf) for code, nf in (line.split(",") for line in lines[1:])}
    assert sorted(values) == list(CODES)
    return values


KNOWN_CURVES = {
    "falling": typ_curve,
    "inside minimum": lambda: {code: 3.5 + 0.005 * (code - 6) ** 2 for code in CODES},
    "flat": lambda: {code: 3.5 for code in CODES},
}


def seeded_table(curve, seed):
    # The bench's own draw: 0.05 dB rms on gain and 0.1 dB rms on noise
    errors = bench.tester_errors(seed)
    lines = []
    for code in CODES:
        gain_error, noise_error = errors[code]
        gain_db = 12.0 + 0.3 * code
        noise_db = curve[code] - 174.0 + gain_db
        lines.append(f"{code},5e9,{gain_db + gain_error:.4f},{noise_db + noise_error:.4f}")
    return lines


def near_best_counts(tmp_path, curve):
    best = min(curve.values())
    fitted = raw = rough = 0
    worst_db = 0.0
    for seed in SEEDS:
        pick = pick_code(read_tester_data(write(tmp_path, [HEADER] + seeded_table(curve, seed))),
                         5e9)
        fitted += curve[pick.code] - best <= NEAR_BEST_DB
        raw += curve[pick.raw_code] - best <= NEAR_BEST_DB
        rough += pick.residual_too_high()
        worst_db = max(worst_db, curve[pick.code] - best)
    return fitted, raw, rough, worst_db


@pytest.mark.parametrize("name", list(KNOWN_CURVES))
def test_seeded_pick_lands_near_the_best(tmp_path, name):
    curve = KNOWN_CURVES[name]()
    fitted, raw, rough, worst_db = near_best_counts(tmp_path, curve)
    print(f"{name}: fitted pick within {NEAR_BEST_DB} dB of the best in {fitted} of "
          f"{len(SEEDS)} seeds, raw minimum in {raw}, worst {worst_db:.3f} dB, "
          f"{rough} residual warnings")
    assert fitted >= 0.8 * len(SEEDS)
    assert fitted >= raw
    assert rough <= 0.01 * len(SEEDS)


def test_fit_beats_the_raw_minimum_on_the_falling_curve(tmp_path):
    fitted, raw, _, _ = near_best_counts(tmp_path, typ_curve())
    print(f"falling: fitted {fitted}, raw {raw} of {len(SEEDS)}")
    assert fitted - raw >= 0.2 * len(SEEDS)


def order_counts(curve):
    best = min(curve.values())
    counts = {}
    for order in (1, 2, 3):
        counts[order] = 0
        for seed in SEEDS:
            errors = bench.tester_errors(seed)
            table = {code: curve[code] + noise - gain for code, (gain, noise) in errors.items()}
            fitted, _ = fit_curve(table, order)
            code = min(CODES, key=lambda code: (fitted[code], code))
            counts[order] += curve[code] - best <= NEAR_BEST_DB
    return counts


def test_order_two_against_one_and_three():
    # A line cannot hold an inside minimum, and a cubic spreads the error at the ends of the span
    falling = order_counts(KNOWN_CURVES["falling"]())
    inside = order_counts(KNOWN_CURVES["inside minimum"]())
    print(f"within {NEAR_BEST_DB} dB of the best over {len(SEEDS)} seeds, by order: "
          f"falling {falling}, inside minimum {inside}")
    assert inside[2] > inside[1]
    assert falling[2] >= falling[3]


@pytest.mark.parametrize("order, expected, residual_db", [
    (0, [1.75] * 4, (1.25 / 3) ** 0.5),
    (1, [1.0, 1.5, 2.0, 2.5], 0.0),
])
def test_fit_curve_known_answer(order, expected, residual_db):
    fitted, residual = fit_curve({0: 1.0, 1: 1.5, 2: 2.0, 3: 2.5}, order)
    print(f"order {order}: {fitted}, residual {residual:.3f} dB")
    assert [fitted[code] for code in range(4)] == pytest.approx(expected)
    assert residual == pytest.approx(residual_db, abs=1e-12)


def test_fit_curve_follows_a_parabola_exactly():
    table = {code: -172.0 + 0.04 * (code - 11) ** 2 for code in CODES}
    fitted, residual_db = fit_curve(table)
    assert [fitted[code] for code in CODES] == pytest.approx([table[code] for code in CODES])
    assert residual_db == pytest.approx(0.0, abs=1e-9)


# Residual far above the tester's error

def test_glitch_is_reported_without_refusing():
    # typ's curve with codes 4 to 6 read 1.5 dB noisier, as a fixture that lost contact would
    pick = pick_code(read_tester_data(GLITCH), 5e9)
    print(f"glitch: code {pick.code}, raw {pick.raw_code}, residual {pick.residual_db:.3f} dB")
    assert pick.residual_db > 0.3
    assert pick.residual_too_high()
    assert pick.code == 15

    result = run_cli(GLITCH, "5e9")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "trim_code = 15" in result.stdout.splitlines()
    assert printed(result, "fit_residual_db") == pytest.approx(pick.residual_db, abs=1e-3)
    warnings = [line for line in result.stdout.splitlines() if line.startswith("warning:")]
    assert len(warnings) == 1
    assert "above 0.300 dB" in warnings[0]


def test_tester_error_option_moves_the_threshold():
    result = run_cli(GLITCH, "5e9", "--tester-error", "0.25")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert not any(line.startswith("warning:") for line in result.stdout.splitlines())

    result = run_cli(KNOWN, "5e9", "--tester-error", "0.02")
    assert result.returncode == 0, result.stderr
    assert any("above 0.060 dB" in line for line in result.stdout.splitlines())


@pytest.mark.parametrize("text", ["0", "-0.1", "nan", "inf", "tenth"])
def test_bad_tester_error_refused_cli(text):
    result = run_cli(KNOWN, "5e9", "--tester-error", text)
    print(f"--tester-error {text}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2
    assert "trim_code" not in result.stdout


def test_dead_msb_is_below_the_threshold(tmp_path):
    # With code3 stuck low, codes 8 to 15 repeat 0 to 7: a step too small for the residual to show
    typ = typ_curve()
    dead = {code: typ[code % 8] for code in CODES}
    lines = [f"{code},5e9,15.0,{dead[code] - 174.0 + 15.0:.4f}" for code in CODES]
    pick = pick_code(read_tester_data(write(tmp_path, [HEADER] + lines)), 5e9)
    print(f"dead code3: code {pick.code}, raw {pick.raw_code}, residual {pick.residual_db:.3f} dB")
    assert pick.residual_db == pytest.approx(0.079, abs=0.002)
    assert not pick.residual_too_high()
