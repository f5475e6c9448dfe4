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

    # Pick the least input-referred noise
    # Output noise alone would favour the lowest-gain code, so gain is taken off first.
    # A tie keeps the lower code because the codes are scanned upwards with a strict compare.
    table = {code: by_code[code].input_noise_dbm_hz for code in CODES}
    best = CODES.start
    for code in CODES:
        if table[code] < table[best]:
            best = code
    return Pick(best, table[best], table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.procedure",
                                     description="Pick the trim code from tester data.")
    parser.add_argument("file", help="tester data (code,freq_hz,gain_db,noise_dbm_hz)")
    parser.add_argument("--freq", type=float, required=True, help="trim frequency in Hz")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.file}")
        rows = read_tester_data(args.file)
        freqs = []
        for row in rows:
            if not any(same_freq(row.freq_hz, freq) for freq in freqs):
                freqs.append(row.freq_hz)
        print(f"read {len(rows)} rows at {', '.join(f'{freq:g}' for freq in freqs)} Hz")

        print(f"picking at {args.freq:g} Hz")
        pick = pick_code(rows, args.freq)
    except TesterDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Report the table and the pick
    print("code  input_noise_dbm_hz")
    for code, noise in pick.table.items():
        print(f"{code:4d}  {noise:.3f}")
    print(f"trim_code = {pick.code}")
    print(f"input_noise_dbm_hz = {pick.input_noise_dbm_hz:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
