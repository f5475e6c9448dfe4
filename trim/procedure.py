"""Production trim procedure"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

HEADER = ["code", "freq_hz", "gain_db", "noise_dbm_hz"]
CODES = range(16)

# Frequencies are written by the tester with limited digits, so they are
# matched with a relative tolerance rather than exactly.
FREQ_REL_TOL = 1e-6

# Gain outside these bounds means a broken fixture or swapped columns, not the LNA.
GAIN_DB_MIN = -40.0
GAIN_DB_MAX = 60.0

# Output noise into 50 ohm cannot lie far below the thermal floor (-174 dBm/Hz),
# and above -100 dBm/Hz it would need the largest gain with a 14 dB noise figure.
# Values outside point to wrong units or a wrong column.
NOISE_DBM_HZ_MIN = -200.0
NOISE_DBM_HZ_MAX = -100.0

# Curve through the 16 codes
FIT_ORDER = 2
TESTER_ERROR_DB = 0.1
RESIDUAL_WARN_RATIO = 3.0

# Fitted values closer than this count as a tie, so rounding in the fit cannot decide a pick.
TIE_DB = 1e-9


class TesterDataError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    code: int
    freq_hz: float
    gain_db: float
    noise_dbm_hz: float

    @property
    def input_noise_dbm_hz(self):
        return self.noise_dbm_hz - self.gain_db


@dataclass(frozen=True)
class Pick:
    code: int
    input_noise_dbm_hz: float
    table: dict
    fitted: dict
    raw_code: int
    residual_db: float
    fit_noise_dbm_hz: float

    def residual_too_high(self, tester_error_db=TESTER_ERROR_DB):
        return self.residual_db > RESIDUAL_WARN_RATIO * tester_error_db


def same_freq(first, second):
    return abs(first - second) <= FREQ_REL_TOL * max(abs(first), abs(second))


def parse_row(fields, where):
    if len(fields) != len(HEADER):
        raise TesterDataError(f"{where}: {len(fields)} columns, expected {len(HEADER)}")

    try:
        code = int(fields[0])
    except ValueError:
        raise TesterDataError(f"{where}: code {fields[0]!r} is not an integer") from None

    values = []
    for name, text in zip(HEADER[1:], fields[1:]):
        try:
            value = float(text)
        except ValueError:
            raise TesterDataError(f"{where}: {name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TesterDataError(f"{where}: {name} is {text.strip()}")
        values.append(value)
    freq_hz, gain_db, noise_dbm_hz = values

    # Check ranges
    if code not in CODES:
        raise TesterDataError(f"{where}: code {code} outside {CODES.start}..{CODES.stop - 1}")
    if freq_hz <= 0:
        raise TesterDataError(f"{where}: freq_hz {freq_hz:g} is not positive")
    if not GAIN_DB_MIN <= gain_db <= GAIN_DB_MAX:
        raise TesterDataError(
            f"{where}: gain_db {gain_db:g} outside {GAIN_DB_MIN:g}..{GAIN_DB_MAX:g} dB")
    if not NOISE_DBM_HZ_MIN <= noise_dbm_hz <= NOISE_DBM_HZ_MAX:
        raise TesterDataError(
            f"{where}: noise_dbm_hz {noise_dbm_hz:g} outside "
            f"{NOISE_DBM_HZ_MIN:g}..{NOISE_DBM_HZ_MAX:g} dBm/Hz")

    return Row(code, freq_hz, gain_db, noise_dbm_hz)


def read_tester_data(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TesterDataError(f"{path}: cannot read ({error})") from None

    # Check header
    if not lines:
        raise TesterDataError(f"{path}: empty file")
    if [field.strip() for field in lines[0]] != HEADER:
        raise TesterDataError(f"{path}: header is {','.join(lines[0])!r}, expected {','.join(HEADER)!r}")
    if len(lines) == 1:
        raise TesterDataError(f"{path}: no data rows")

    # Parse rows and refuse repeats
    rows = []
    seen = []
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        row = parse_row(fields, where)
        for code, freq_hz in seen:
            if code == row.code and same_freq(freq_hz, row.freq_hz):
                raise TesterDataError(f"{where}: code {row.code} at {row.freq_hz:g} Hz given twice")
        seen.append((row.code, row.freq_hz))
        rows.append(row)
    return rows


def pick_code(rows, freq_hz):
    if not (math.isfinite(freq_hz) and freq_hz > 0):
        raise TesterDataError(f"asked frequency {freq_hz:g} Hz is not positive and finite")

    # Collect the rows at the asked frequency
    by_code = {}
    for row in rows:
        if not same_freq(row.freq_hz, freq_hz):
            continue
        if row.code in by_code:
            raise TesterDataError(f"code {row.code} at {freq_hz:g} Hz given twice")
        by_code[row.code] = row
    if not by_code:
        raise TesterDataError(f"no rows at {freq_hz:g} Hz")
    missing = [code for code in CODES if code not in by_code]
    if missing:
        raise TesterDataError(
            f"codes missing at {freq_hz:g} Hz: {', '.join(str(code) for code in missing)}")

    # Fit input-referred noise against code and pick the fitted minimum
    # Output noise alone would favour the lowest-gain code, so gain is taken off first.
    table = {code: by_code[code].input_noise_dbm_hz for code in CODES}
    fitted, residual_db = fit_curve(table)
    best = least_code(fitted)
    return Pick(best, table[best], table, fitted, least_code(table), residual_db, fitted[best])


def least_code(values):
    """Code of the least value; codes within TIE_DB of it go to the lowest."""
    least = min(values.values())
    return min(code for code, value in values.items() if value - least <= TIE_DB)


def fit_curve(table, order=FIT_ORDER):
    """Least-squares polynomial through {code: dB}, its value at each code and its rms residual.

    The residual is taken over the degrees of freedom left by the fit, so that it estimates the
    tester's rms error directly."""
    codes = sorted(table)
    if len(codes) <= order + 1:
        raise TesterDataError(f"{len(codes)} codes cannot be fitted with order {order}")
    centre = sum(codes) / len(codes)

    # Orthogonalise the powers of the code over the measured codes, then project
    basis = []
    for power in range(order + 1):
        vector = [(code - centre) ** power for code in codes]
        for other in basis:
            scale = dot(vector, other) / dot(other, other)
            vector = [value - scale * part for value, part in zip(vector, other)]
        basis.append(vector)
    measured = [table[code] for code in codes]
    curve = [0.0] * len(codes)
    for vector in basis:
        weight = dot(measured, vector) / dot(vector, vector)
        curve = [value + weight * part for value, part in zip(curve, vector)]

    squares = sum((value - fit) ** 2 for value, fit in zip(measured, curve))
    residual_db = math.sqrt(squares / (len(codes) - order - 1))
    return dict(zip(codes, curve)), residual_db


def dot(first, second):
    return sum(a * b for a, b in zip(first, second))


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.procedure",
                                     description="Pick the trim code from tester data.")
    parser.add_argument("file", help="tester data (code,freq_hz,gain_db,noise_dbm_hz)")
    parser.add_argument("--freq", type=float, required=True, help="trim frequency in Hz")
    parser.add_argument("--tester-error", type=positive_number, default=TESTER_ERROR_DB,
                        metavar="DB", help="rms error of the tester's noise reading in dB "
                        f"(default {TESTER_ERROR_DB:g})")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.file}")
        rows = read_tester_data(args.file)
        freqs = []
        for row in rows:
            if not any(same_freq(row.freq_hz, freq) for freq in freqs):
                freqs.append(row.freq_hz)
        print(f"read {len(rows)} rows at {', '.join(f'{freq:g}' for freq in freqs)} Hz")

        print(f"picking at {args.freq:g} Hz from a fit of order {FIT_ORDER}")
        pick = pick_code(rows, args.freq)
    except TesterDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Report the table, the fit and the pick
    print("code  input_noise_dbm_hz  fitted")
    for code, noise in pick.table.items():
        print(f"{code:4d}  {noise:18.3f}  {pick.fitted[code]:.3f}")
    print(f"trim_code = {pick.code}")
    print(f"input_noise_dbm_hz = {pick.input_noise_dbm_hz:.3f}")
    print(f"fit_noise_dbm_hz = {pick.fit_noise_dbm_hz:.3f}")
    print(f"trim_code_raw = {pick.raw_code}")
    print(f"fit_residual_db = {pick.residual_db:.3f}")

    # Warn where the part does not follow a smooth curve
    # The data are well formed, so the pick stands and the exit status stays 0.
    limit_db = RESIDUAL_WARN_RATIO * args.tester_error
    if pick.residual_too_high(args.tester_error):
        print(f"warning: fit residual {pick.residual_db:.3f} dB is above {limit_db:.3f} dB "
              f"({RESIDUAL_WARN_RATIO:g} times the tester error of {args.tester_error:g} dB), so "
              f"the curve of order {FIT_ORDER} does not describe this part and the pick may miss "
              "its best code; check the fixture and the DAC before you program the code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
