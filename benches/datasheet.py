"""Datasheet figures from the sign-off runs"""

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from benches import runner, typical
from benches import trim as trim_bench

ROOT = runner.ROOT
CONFIG = "signoff/lna.toml"
RUNS = ROOT / "build" / "signoff"
RUN_RECORD = ROOT / "build" / "datasheet" / "runs.json"
DOC = ROOT / "doc"
FIGURES = DOC / "figures"
# Two simulators at a time unless told otherwise, as the machine is shared
CORES = 2

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BAND_POINTS = 40
BAND_START = 3.1e9
BAND_STOP = 7.0e9
PICK_FREQ = 5.0e9
SP_CODES = (8, 15)
# IIP3 is least where the gain is most, S21 is judged where it is least
SPREAD_HIGH = "slow_cold"
SPREAD_LOW = "slow"
# Printed figures carry four decimals, the data files ten digits
PRINTED_TOLERANCE = 2e-3
# A window of one 10 MHz beat, in 10 MHz bins around the two tones
BEAT = 100e-9
SPECTRUM_BINS = [4.95e9 + 10e6 * step for step in range(12)]
DECK_BINS = {"im3_low_dbm": 4.990e9, "fund_low_dbm": 5.000e9, "fund_high_dbm": 5.010e9,
             "im3_high_dbm": 5.020e9}
LOAD = 50.0


class DataError(RuntimeError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    statistic: str | None
    value: float
    unit: str
    netlist: str

    @property
    def where(self):
        if self.sample is not None:
            return f"{self.corner}, sample {self.sample}"
        if self.statistic:
            return f"{self.corner}, {self.statistic}"
        return self.corner


@dataclass(frozen=True)
class Summary:
    least: Value
    greatest: Value
    typical: Value | None
    netlists: tuple
    count: int


def corner_names():
    return list(runner.corners())


def spec_folder(bench, runs=RUNS):
    return Path(runs) / f"lna.sim.{bench}" / "spec"


def bench_command(bench, jobs=CORES):
    return ["signoff", "sim", CONFIG, bench, "-j", str(jobs)]


# Values written by signoff

def parse_where(text, corners):
    """Corner, sample and statistic of a values.csv 'where' field."""
    patterns = (
        (r"(\w+)", lambda match: (match[1], None, None)),
        (r"(\w+) sample (\d+)", lambda match: (match[1], int(match[2]), None)),
        (r"(\w+), (mean of \d+ samples)", lambda match: (match[1], None, match[2])),
    )
    for pattern, build in patterns:
        match = re.fullmatch(pattern, text.strip())
        if match:
            corner, sample, statistic = build(match)
            if corner not in corners:
                raise DataError(f"unknown corner {corner!r} in {text!r}")
            return corner, sample, statistic
    raise DataError(f"cannot read where {text!r}")


def read_values(path, corners=None):
    """Every line of a values.csv; a missing, empty or garbled file raises."""
    corners = corners or corner_names()
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DataError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DataError(f"{path} line {number}: {len(fields)} fields")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path} line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path} line {number}: value is {text}")
        if not row or not netlist:
            raise DataError(f"{path} line {number}: empty row or netlist")
        try:
            corner, sample, statistic = parse_where(where, corners)
        except DataError as error:
            raise DataError(f"{path} line {number}: {error}") from None
        values.append(Value(row, corner, sample, statistic, value, unit, netlist))
    if not values:
        raise DataError(f"{path}: no values")
    return values


def summarize(values, corners=None):
    """Least, greatest and typical value of one row; ties go to the earlier corner."""
    corners = corners or corner_names()
    if not values:
        raise DataError("no values to summarize")
    ordered = sorted(values, key=lambda item: (corners.index(item.corner), item.sample or 0))
    least = min(ordered, key=lambda item: item.value)
    greatest = max(ordered, key=lambda item: item.value)
    typical_values = [item for item in ordered if item.corner == "typ" and item.sample is None]
    netlists = tuple(sorted({item.netlist for item in ordered}))
    return Summary(least, greatest, typical_values[0] if typical_values else None, netlists,
                   len(ordered))


def expected_places(row, corners):
    """Corners (and sample count) at which signoff runs a row by default."""
    return list(row.get("corners", corners)), row.get("samples")


def check_complete(name, row, values, corners):
    """Refuse a row that lacks a corner or a sample of its default run."""
    places, samples = expected_places(row, corners)
    for corner in places:
        here = [item for item in values if item.corner == corner]
        if not here:
            raise DataError(f"row {name} has no value at {corner}")
        if not samples:
            continue
        if row.get("statistic"):
            if [item.statistic for item in here] != [f"{row['statistic']} of {samples} samples"]:
                raise DataError(f"row {name} at {corner} is not the {row['statistic']} of "
                                f"{samples} samples")
            continue
        found = sorted(item.sample for item in here if item.sample is not None)
        if found != list(range(1, samples + 1)):
            raise DataError(f"row {name} at {corner} has samples {found}, "
                            f"expected 1 to {samples}")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return f"{value:#.4g}".rstrip(".")


# Run record

def record_run(bench, started, finished, returncode, record=None):
    record = Path(record or RUN_RECORD)
    record.parent.mkdir(parents=True, exist_ok=True)
    runs = json.loads(record.read_text()) if record.is_file() else {}
    runs[bench] = {"command": " ".join(bench_command(bench)), "started": started,
                   "finished": finished, "returncode": returncode}
    record.write_text(json.dumps(runs, indent=1) + "\n")


def recorded(bench, record=None):
    record = Path(record or RUN_RECORD)
    return record.is_file() and bench in json.loads(record.read_text())


def run_of(bench, runs=RUNS, record=None):
    """The recorded command of a bench whose values.csv that very run wrote."""
    record = Path(record or RUN_RECORD)
    entry = json.loads(record.read_text()).get(bench) if record.is_file() else None
    if entry is None:
        raise DataError(f"{bench} has no recorded run in {record}")
    written = (spec_folder(bench, runs) / "values.csv").stat().st_mtime
    if not entry["started"] <= written <= entry["finished"] + 1:
        raise DataError(f"{bench}: values.csv was not written by the recorded run "
                        f"({entry['command']})")
    return entry


def run_benches(benches, jobs=CORES):
    """Run each bench through signoff; a missed row is kept, a run that fails is not."""
    failed = []
    for bench in benches:
        command = bench_command(bench, jobs)
        print(f"running {' '.join(command)}", flush=True)
        started = time.time()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
        finished = time.time()
        output = result.stdout + result.stderr
        RUN_RECORD.parent.mkdir(parents=True, exist_ok=True)
        (RUN_RECORD.parent / f"{bench}.log").write_text(output)
        for line in output.splitlines():
            if line.startswith(("row ", f"{bench} ")):
                print(f"  {line}", flush=True)
        print(f"  exit {result.returncode} after {finished - started:.0f} s", flush=True)
        # signoff sim exits 1 for a missed row as well, so values.csv is checked later
        if result.returncode not in (0, 1):
            failed.append(bench)
            continue
        record_run(bench, started, finished, result.returncode)
    return failed


# Characteristics table

def own_rows():
    """Rows that the configuration adds beside the locked ones."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return {row["name"] for row in config.get("spec", [])}


def characteristics(runs=RUNS, record=None):
    """One entry a row: the row, its summary or None where its bench was not run, the command."""
    benches, rows = typical.load_config(CONFIG)
    corners = corner_names()
    entries = []
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        path = spec_folder(bench, runs) / "values.csv"
        # A bench that the configuration does not hold yet counts only when this script ran it
        if bench not in benches and not (path.is_file() and recorded(bench, record)):
            entries.append((name, row, None, None))
            continue
        values = [item for item in read_values(path, corners) if item.row == name]
        if not values:
            raise DataError(f"{path} has no value of row {name}")
        check_complete(name, row, values, corners)
        entry = run_of(bench, runs, record)
        summary = summarize(values, corners)
        if summary.netlists == ("schematic",):
            summary = replace(summary, netlists=(core_view(bench, runs),))
        entries.append((name, row, summary, entry["command"]))
    return entries


def characteristics_rst(entries, generator, own=()):
    lines = [f".. Generated by {generator} from build/signoff/*/spec/values.csv; edit the "
             "script, not this file.", "",
             ".. list-table:: Rows of the specification and own rows, over the corners",
             "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Netlist", "     - Command"]
    for name, row, summary, command in entries:
        # Escape a bare % so that docutils does not take the cell for a section line
        unit = row.get("unit", "").replace("%", "\\%")
        lines.append(f"   * - ``{name}``: {row.get('about') or row.get('reason', '')}")
        lines.append(f"     - {limit_text(row)}" + (" (own row)" if name in own else ""))
        if summary is None:
            lines += ["     - not run", "     - not run", "     - not run", f"     - {unit}",
                      "     - none, its bench is not in the configuration", "     - none"]
            continue
        typical_text = number(summary.typical.value) if summary.typical else "not run at typ"
        lines.append(f"     - {number(summary.least.value)} ({summary.least.where})")
        lines.append(f"     - {typical_text}")
        lines.append(f"     - {number(summary.greatest.value)} ({summary.greatest.where})")
        lines.append(f"     - {unit}")
        lines.append(f"     - {', '.join(summary.netlists)}")
        lines.append(f"     - ``{command}``")
    return "\n".join(lines) + "\n"


CORE_INCLUDE = re.compile(r"^\.include\s+\S*circuits/lna_core\.spice\s*$", re.MULTILINE)


def core_view(bench, runs=RUNS):
    """How a run simulated lna_core, from the cell netlists that signoff gave it.

    signoff's values.csv says schematic for every run of a configuration of kind models, also
    where lna_core is simulated from its extracted layout, so the run's own netlists decide."""
    folder = Path(runs) / f"lna.sim.{bench}"
    extracted = folder / "netlists" / "lna_core.spice"
    schematic = folder / "netlists" / "lna_core.schematic.spice"
    if extracted.is_file():
        if "extracted" not in extracted.read_text().splitlines()[0]:
            raise DataError(f"{extracted} does not say that it is an extraction")
        return "core extracted"
    if schematic.is_file():
        return "schematic"

    # A bench that keeps the core's schematic includes it in its own decks
    decks = sorted((folder / "spec").rglob("*.sp"))
    if decks and all(CORE_INCLUDE.search(deck.read_text()) for deck in decks):
        return "schematic, core added by the bench"
    raise DataError(f"{folder}: cannot tell how lna_core was simulated")


def netlist_of(bench, runs=RUNS):
    """The netlist words of a bench's values.csv, for titles."""
    values = read_values(spec_folder(bench, runs) / "values.csv")
    words = {item.netlist for item in values}
    if words == {"schematic"}:
        return core_view(bench, runs)
    return ", ".join(sorted(words))


# Data files of the benches

def read_columns(path, columns):
    """Rows of floats from a wrdata file, each of exactly columns fields."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise DataError(f"{path} line {number}: {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number}: not a number") from None
        if not all(map(math.isfinite, row)):
            raise DataError(f"{path} line {number}: not finite")
        rows.append(row)
    if not rows:
        raise DataError(f"{path} is empty")
    return rows


def printed_figures(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return runner.figures(path.read_text())


def agree(name, printed, computed, where, tolerance=PRINTED_TOLERANCE):
    if name not in printed:
        raise DataError(f"{where}: {name} was not printed")
    if abs(printed[name] - computed) > tolerance:
        raise DataError(f"{where}: {name} printed {printed[name]:.4f}, data give {computed:.4f}")


def read_band(path):
    """S21, S11 and S22 in dB over the band from sp's wrdata file: (freq, s21, s11, s22) rows."""
    rows = read_columns(path, 6)
    if len(rows) != BAND_POINTS:
        raise DataError(f"{path}: {len(rows)} points, expected {BAND_POINTS}")
    band = []
    for row in rows:
        if not row[0] == row[2] == row[4]:
            raise DataError(f"{path}: frequency columns disagree at {row[0]:g} Hz")
        band.append((row[0], row[1], row[3], row[5]))
    if abs(band[0][0] - BAND_START) > 1 or abs(band[-1][0] - BAND_STOP) > 1:
        raise DataError(f"{path}: sweep is not {BAND_START:g} to {BAND_STOP:g} Hz")
    return band


def at_freq(rows, freq):
    for row in rows:
        if abs(row[0] - freq) <= 1:
            return row
    raise DataError(f"no point at {freq:g} Hz")


RUN_CORNER = re.compile(r"^\* run at (\w+), ([-+0-9.]+) V, ([-+0-9.]+) C(?:, res (\w+))?")


def check_run_corner(deck, corner, corners=None):
    """Refuse a run whose deck was made at other conditions than the locked corner's."""
    corners = corners or runner.corners()
    deck = Path(deck)
    if not deck.is_file():
        raise DataError(f"{deck} is missing")
    match = RUN_CORNER.match(deck.read_text().splitlines()[0])
    if not match:
        raise DataError(f"{deck}: first line does not give the run's corner")
    expected = corners[corner]
    found = (match[1], float(match[2]), float(match[3]), match[4] or "typ")
    wanted = (expected["process"], float(expected["vdd"]), float(expected["temp"]),
              expected.get("res", "typ"))
    if found != wanted:
        raise DataError(f"{deck}: run at {found}, but {corner} is {wanted}")


def sp_curves(corner, runs=RUNS, corners=None):
    """Band curves of both codes at a corner, checked against the figures the deck printed."""
    folder = spec_folder("sp", runs) / "sp" / corner
    check_run_corner(folder / "run.sp", corner, corners)
    printed = printed_figures(folder / "run.log")
    curves = {}
    for code in SP_CODES:
        band = read_band(folder / f"sp_band_code{code}.dat")
        agree(f"s21_min_db_code{code}", printed, min(row[1] for row in band), folder)
        agree(f"s11_max_db_code{code}", printed, max(row[2] for row in band), folder)
        agree(f"s21_5g_db_code{code}", printed, at_freq(band, PICK_FREQ)[1], folder)
        agree(f"s22_5g_db_code{code}", printed, at_freq(band, PICK_FREQ)[3], folder)
        curves[code] = band
    agree("gain_spread_db", printed, spread_figures(curves)[2], folder)
    return curves


def spread_figures(curves):
    """S21 at 5 GHz at code 15, the least in-band S21 of both codes, and their difference."""
    at_5g = at_freq(curves[max(SP_CODES)], PICK_FREQ)[1]
    least = min(row[1] for band in curves.values() for row in band)
    return at_5g, least, at_5g - least


@dataclass(frozen=True)
class TrimCurve:
    corner: str
    picked: int
    nf_by_code: dict
    worst: dict
    at_5g: dict
    best: int
    raw: int
    residual_db: float

    def optimum_text(self):
        """Where the least worst-in-band NF lies against the span of the DAC."""
        codes = sorted(self.worst)
        top, bottom = codes[-1], codes[0]
        if self.best == top and self.worst[top] < self.worst[top - 1]:
            return f"beyond code {top}"
        if self.best == bottom and self.worst[bottom] < self.worst[bottom + 1]:
            return f"below code {bottom}"
        return f"at code {self.best}"


def trim_curve(folder, corner):
    """NF of every code at a corner from the trim bench's corner sweep and its picked code."""
    folder = Path(folder)
    printed = printed_figures(folder / "command.log")
    picked = printed_code("trim_code", printed, folder)
    raw = printed_code("trim_code_raw", printed, folder)
    if "fit_residual_db" not in printed:
        raise DataError(f"{folder}: fit_residual_db was not printed")
    residual = printed["fit_residual_db"]
    if not residual >= 0:
        raise DataError(f"{folder}: fit_residual_db is {residual}")
    try:
        sweep = trim_bench.read_sweep(folder, "corner_", BAND_POINTS, BAND_POINTS)
    except (runner.SimulationError, ValueError, OSError) as error:
        raise DataError(f"{folder}: {error}") from None
    nf_by_code = {code: trim_bench.noise_figures(*sweep[code]) for code in trim_bench.CODES}
    worst, best = trim_bench.worst_in_band(
        {code: [value for _, value in rows] for code, rows in nf_by_code.items()})
    at_5g = {code: at_freq(rows, PICK_FREQ)[1] for code, rows in nf_by_code.items()}
    agree("nf_max_db", printed, worst[picked], folder)
    agree("nf_5g_db", printed, at_5g[picked], folder)
    agree("nf_best_max_db", printed, worst[best], folder)
    return TrimCurve(corner, picked, nf_by_code, worst, at_5g, best, raw, residual)


def printed_code(name, printed, where):
    """A trim code that a bench printed: present, whole and inside the span."""
    if name not in printed:
        raise DataError(f"{where}: {name} was not printed")
    value = printed[name]
    if value != int(value) or int(value) not in trim_bench.CODES:
        raise DataError(f"{where}: {name} is {value:g}, not a code")
    return int(value)


def short_name(device):
    """Instance path of a noise source below the LNA, without its model suffix."""
    name = re.sub(r"^[a-z]\.", "", device)
    name = re.sub(r"^xlna\.", "", name)
    return re.sub(r"\.(nsg13_lv_nmos|nsg13_lv_pmos|nr1|r1)$", "", name)


def noise_shares(folder):
    """Share of F - 1 of each source at 5 GHz at the picked code, checked against the NF."""
    folder = Path(folder)
    printed = printed_figures(folder / "command.log")
    try:
        vectors = runner.read_raw(folder / "contributions.raw")
        gain = runner.read_table(folder / "gain_picked.dat")[0][1]
        parts, total = trim_bench.contribution_table(vectors, gain)
    except (runner.SimulationError, OSError, ValueError, IndexError, KeyError) as error:
        raise DataError(f"{folder}: noise contributions unreadable ({error})") from None
    agree("nf_5g_db", printed, 10 * math.log10(1 + total), folder, tolerance=0.01)
    shares = {}
    for device, share in parts:
        name = short_name(device)
        shares[name] = shares.get(name, 0.0) + share
    return shares, total


def trim_curves(corners, runs=RUNS):
    return {corner: trim_curve(spec_folder("trim", runs) / "trim" / corner, corner)
            for corner in corners}


def mismatch_samples(corner, samples, runs=RUNS):
    """NF at 5 GHz at code 8, at the picked code and at code 15, and the pick, for every sample:
    (sample, NF code 8, NF picked, picked code, above_code8, NF code 15)."""
    folder = spec_folder("trim_mc", runs) / "trim_mc"
    found = sorted(folder.glob(f"{corner}_sample_*")) if folder.is_dir() else []
    if len(found) != samples:
        raise DataError(f"{folder}: {len(found)} samples at {corner}, expected {samples}")
    table = []
    for index in range(1, samples + 1):
        sample = folder / f"{corner}_sample_{index}"
        printed = printed_figures(sample / "command.log")
        for name in ("nf_5g_db", "nf_5g_code8_db", "nf_5g_code15_db", "above_code8"):
            if name not in printed:
                raise DataError(f"{sample}: {name} was not printed")
        code = printed_code("trim_code", printed, sample)
        above = printed["above_code8"]
        if above not in (0, 1):
            raise DataError(f"{sample}: above_code8 is {above:g}, not 0 or 1")

        # The flag must follow the two NF figures unless they differ by rounding alone
        difference = printed["nf_5g_db"] - printed["nf_5g_code8_db"]
        if abs(difference) > PRINTED_TOLERANCE and (difference > 0) != (above == 1):
            raise DataError(f"{sample}: above_code8 is {above:g}, but NF at the pick less NF "
                            f"at code 8 is {difference:+.4f} dB")
        at_15 = printed["nf_5g_db"] - printed["nf_5g_code15_db"]
        if code == 15 and abs(at_15) > PRINTED_TOLERANCE:
            raise DataError(f"{sample}: the pick is code 15, but NF at the pick and at code 15 "
                            "differ")
        table.append((index, printed["nf_5g_code8_db"], printed["nf_5g_db"], code, int(above),
                      printed["nf_5g_code15_db"]))
    return table


def tone_amplitudes(times, wave, freqs, window=BEAT):
    """Amplitudes at freqs over one window of uniform samples whose last repeats the first."""
    if len(times) != len(wave) or len(times) < 3:
        raise DataError("waveform is too short or its columns differ")
    step = times[1] - times[0]
    if step <= 0:
        raise DataError("waveform time does not rise")
    for index in range(1, len(times)):
        if abs(times[index] - times[index - 1] - step) > 1e-3 * step:
            raise DataError(f"waveform step changes at {times[index]:g} s")
    span = times[-1] - times[0]
    if abs(span - window) > 1e-12:
        raise DataError(f"window is {span:g} s, not {window:g} s")
    count = len(times) - 1
    amplitudes = []
    for freq in freqs:
        in_phase = quadrature = 0.0
        for index in range(count):
            phase = 2 * math.pi * freq * (times[index] - times[0])
            in_phase += wave[index] * math.cos(phase)
            quadrature += wave[index] * math.sin(phase)
        amplitudes.append(2 * math.hypot(in_phase, quadrature) / count)
    return amplitudes


def dbm(amplitude, load=LOAD):
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def twotone_spectrum(corner, runs=RUNS):
    """Output power in the 10 MHz bins around the tones, checked against the deck's four bins."""
    folder = spec_folder("twotone", runs) / "twotone" / corner
    printed = printed_figures(folder / "run.log")
    rows = read_columns(folder / "twotone_rfout.dat", 2)
    times = [row[0] for row in rows]
    wave = [row[1] for row in rows]
    levels = [dbm(amplitude) for amplitude in tone_amplitudes(times, wave, SPECTRUM_BINS)]
    spectrum = list(zip(SPECTRUM_BINS, levels))
    for name, freq in DECK_BINS.items():
        agree(name, printed, at_freq(spectrum, freq)[1], folder, tolerance=0.01)
    return spectrum, printed


def twotone_results(corners, runs=RUNS):
    """The deck's printed two-tone figures at each corner."""
    results = {}
    for corner in corners:
        folder = spec_folder("twotone", runs) / "twotone" / corner
        printed = printed_figures(folder / "run.log")
        for name in ("pin_dbm", "iip3_dbm", *DECK_BINS):
            if name not in printed:
                raise DataError(f"{folder}: {name} was not printed")
        results[corner] = printed
    return results


MODEL_FIGURES = ("iip3_dbm", "s21_model_db", "s21_transistor_db", "s21_error_db")


def model_results(corners, runs=RUNS):
    """The model bench's printed figures at each corner."""
    results = {}
    for corner in corners:
        folder = spec_folder("model", runs) / "model" / corner
        printed = printed_figures(folder / "command.log")
        for name in MODEL_FIGURES:
            if name not in printed:
                raise DataError(f"{folder}: {name} was not printed")
        results[corner] = printed
    return results


MODEL_PARAMETERS = (
    ("g_in_ms", "g_in (mS)"), ("b_in_ms", "b_in (mS)"), ("gm1_ms", "gm1 (mS)"),
    ("gm1_deg", "gm1 phase (degrees)"), ("gm3_ma_v3", "gm3 (mA/V³)"),
    ("gm3_deg", "gm3 phase (degrees)"), ("r_l_ohm", "R_L (ohm)"), ("l_pk_nh", "L_pk (nH)"),
    ("r_d_ohm", "R_D (ohm)"), ("c_out_ff", "C_out (fF)"), ("a_f", "A_F"),
    ("a_f_deg", "A_F phase (degrees)"), ("a_f3_v2", "A_F3 (1/V²)"),
    ("a_f3_deg", "A_F3 phase (degrees)"), ("r_o_ohm", "R_o (ohm)"))


def model_parameters_rst(model, generator, netlist):
    """The fitted model parameters at each corner."""
    corners = list(model)
    lines = [f".. Generated by {generator} from the model runs; edit the script, not this file.",
             "", f".. list-table:: Fitted model parameters ({netlist})", "   :header-rows: 1", "",
             "   * - Parameter"] + [f"     - {corner}" for corner in corners]
    for name, label in MODEL_PARAMETERS:
        missing = [corner for corner in corners if name not in model[corner]]
        if missing:
            raise DataError(f"model run at {missing[0]}: {name} was not printed")
        lines.append(f"   * - {label}")
        lines += [f"     - {model[corner][name]:.4g}" for corner in corners]
    return "\n".join(lines) + "\n"


def linearity_rst(model, twotone, generator, netlists):
    """Model IIP3 beside the transistor two-tone, and the model's S21 error, at each corner."""
    if set(model) != set(twotone):
        raise DataError("the model and twotone runs cover different corners")
    lines = [f".. Generated by {generator} from the model and twotone runs; edit the script, "
             "not this file.", "",
             f".. list-table:: IIP3 at 5 GHz, code 15, model ({netlists['model']}) against "
             f"transistors ({netlists['twotone']})", "   :header-rows: 1", "",
             "   * - Corner", "     - Model IIP3 (dBm)", "     - Transistor IIP3 (dBm)",
             "     - Model less transistors (dB)", "     - Model S21 (dB)",
             "     - Transistor S21 (dB)", "     - S21 error (dB)"]
    for corner in model:
        figures = model[corner]
        transistor = twotone[corner]["iip3_dbm"]
        lines += [f"   * - {corner}", f"     - {figures['iip3_dbm']:.2f}",
                  f"     - {transistor:.2f}", f"     - {figures['iip3_dbm'] - transistor:+.2f}",
                  f"     - {figures['s21_model_db']:.2f}",
                  f"     - {figures['s21_transistor_db']:.2f}",
                  f"     - {figures['s21_error_db']:.3f}"]
    return "\n".join(lines) + "\n"


MODES_FIGURES = ("off_current_ua", "v_iref_pd_v", "i_iref_pd_ua", "off_reference_feet_ua",
                 "off_dividers_ua", "off_follower_ua", "off_rest_ua", "wake_ns", "powerup_ns",
                 "lg_s21_step_db", "lg_s21_5g_db", "lg_s11_max_db", "lg_nf_max_db",
                 "lg_power_delta_mw")


def modes_results(corners, runs=RUNS):
    """The modes and twotone_lg benches' printed figures at each corner."""
    results = {}
    for corner in corners:
        folder = spec_folder("modes", runs) / "modes" / corner
        printed = printed_figures(folder / "run.log")
        lowgain = printed_figures(spec_folder("twotone_lg", runs) / "twotone_lg" / corner
                                  / "run.log")
        for name in MODES_FIGURES:
            if name not in printed:
                raise DataError(f"{folder}: {name} was not printed")
        if "iip3_dbm" not in lowgain:
            raise DataError(f"twotone_lg at {corner}: iip3_dbm was not printed")
        results[corner] = dict(printed, lg_iip3_dbm=lowgain["iip3_dbm"])
    return results


def wake_envelope(corner, printed, runs=RUNS):
    """Time after en rises (ns) and the 5 GHz envelope against its settled amplitude (dB)."""
    folder = spec_folder("modes", runs) / "modes" / corner
    rows = read_columns(folder / "modes_wake_envelope.dat", 2)
    settled = printed["wake_settled_mv"] / 1000 if "wake_settled_mv" in printed else None
    if not settled or settled <= 0:
        raise DataError(f"{folder}: no settled wake-up amplitude was printed")
    # en rises 10 ns into the run; the envelope is floored so that the tone's first
    # windows, before any output, stay on the plot
    times = [1e9 * row[0] - 10.0 for row in rows]
    relative = [20 * math.log10(max(row[1], 1e-6 * settled) / settled) for row in rows]
    return times, relative, printed["wake_ns"]


def modes_rst(results, generator, netlist):
    """Power-down and low-gain figures at each corner."""
    corners = list(results)
    rows = [("Power-down supply current (uA)", "off_current_ua", "{:.3f}"),
            ("V(iref) in power-down (V)", "v_iref_pd_v", "{:.2f}"),
            ("I(iref) in power-down (nA)", "i_iref_pd_ua", "{:.2f}", 1000),
            ("  reference feet (nA)", "off_reference_feet_ua", "{:.2f}", 1000),
            ("  CG loop dividers (nA)", "off_dividers_ua", "{:.3f}", 1000),
            ("  follower sink (nA)", "off_follower_ua", "{:.2f}", 1000),
            ("  the rest (nA)", "off_rest_ua", "{:.1f}", 1000),
            ("Wake-up to within 1 dB (ns)", "wake_ns", "{:.0f}"),
            ("Power-up, slowest bias node (ns)", "powerup_ns", "{:.0f}"),
            ("Low gain: S21 at 5 GHz (dB)", "lg_s21_5g_db", "{:.2f}"),
            ("Low gain: step from normal at 5 GHz (dB)", "lg_s21_step_db", "{:.2f}"),
            ("Low gain: S11, 3.1 to 7 GHz (dB)", "lg_s11_max_db", "{:.2f}"),
            ("Low gain: NF worst in band (dB)", "lg_nf_max_db", "{:.2f}"),
            ("Low gain: IIP3 at 5 GHz, two-tone (dBm)", "lg_iip3_dbm", "{:+.2f}"),
            ("Low gain: power less normal (mW)", "lg_power_delta_mw", "{:+.2f}")]
    lines = [f".. Generated by {generator} from the modes and twotone_lg runs; edit the script, "
             "not this file.", "",
             f".. list-table:: Modes at code 15 ({netlist})", "   :header-rows: 1", "",
             "   * - Figure"] + [f"     - {corner}" for corner in corners]
    for label, name, form, *scale in rows:
        factor = scale[0] if scale else 1
        lines.append(f"   * - {label.strip()}")
        lines += [f"     - {form.format(results[corner][name] * factor)}" for corner in corners]
    return "\n".join(lines) + "\n"


# Generated text of the trim section

def optimum_sentence(curves):
    """Where the noise optimum lies, said once for the corners that agree."""
    places = {}
    for corner, curve in curves.items():
        places.setdefault(curve.optimum_text(), []).append(corner)
    parts = []
    for place, corners in places.items():
        which = "every corner" if len(corners) == len(curves) else ", ".join(corners)
        parts.append(f"At {which} the least worst-in-band NF lies {place}")
    sentence = ". ".join(parts) + "."
    if list(places) == [f"beyond code {max(trim_bench.CODES)}"]:
        sentence += (" NF still falls from code 14 to code 15, so the noise optimum lies above"
                     " the span of the DAC.")
    return sentence


def worse_sentence(samples):
    """How many samples the trim left noisier than code 8 (above_code8), with their picks."""
    worse = [item for item in samples if item[4] == 1]
    if not worse:
        return "NF after trim is at most its code-8 value in every sample (above_code8 is 0)."
    largest = max(item[2] - item[1] for item in worse)
    picks = ", ".join(str(code) for code in sorted({item[3] for item in worse}))
    return (f"In {len(worse)} of {len(samples)} samples NF after trim is higher than at code 8"
            f" (above_code8 = 1),"
            f" by up to {largest:.2f} dB. There the pick from the tester data, taken at"
            f" {trim_bench.TESTER_TEMP:g} C and {trim_bench.TESTER_VDD:g} V with the tester's"
            f" error, fell to code{'s' if ',' in picks else ''} {picks}.")


def trim_rst(curves, generator, netlist):
    lines = [f".. Generated by {generator} from the trim runs; edit the script, not this file.",
             "", optimum_sentence(curves), "",
             f".. list-table:: NF against code at each corner (trim bench, {netlist})",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Picked code", "     - Raw minimum code",
             "     - Fit rms residual (dB)", "     - NF worst in band at the pick (dB)",
             "     - NF at 5 GHz at the pick (dB)", "     - Least worst-in-band NF (dB)",
             "     - Noise optimum"]
    for corner, curve in curves.items():
        lines += [f"   * - {corner}", f"     - {curve.picked}", f"     - {curve.raw}",
                  f"     - {curve.residual_db:.3f}",
                  f"     - {curve.worst[curve.picked]:.2f}",
                  f"     - {curve.at_5g[curve.picked]:.2f}",
                  f"     - {curve.worst[curve.best]:.2f} (code {curve.best})",
                  f"     - {curve.optimum_text()}"]
    return "\n".join(lines) + "\n"


def mismatch_rst(samples, corner, limit_db, generator, netlist):
    code8 = [item[1] for item in samples]
    picked = [item[2] for item in samples]
    codes = sorted({item[3] for item in samples})
    lines = [f".. Generated by {generator} from the trim_mc run; edit the script, not this file.",
             "", f".. list-table:: NF at 5 GHz over the mismatch samples at {corner} (trim_mc "
             f"bench, {netlist})", "   :header-rows: 1", "",
             "   * - Code", "     - Least (dB)", "     - Median (dB)", "     - Greatest (dB)",
             f"     - Samples at or below {limit_db:g} dB"]
    code15 = [item[5] for item in samples]
    for label, column in (("8", code8), ("15", code15), ("picked", picked)):
        lines += [f"   * - {label}", f"     - {min(column):.2f}",
                  f"     - {statistics.median(column):.2f}", f"     - {max(column):.2f}",
                  f"     - {sum(value <= limit_db for value in column)} of {len(column)}"]
    above = sum(item[4] for item in samples)
    lines += ["   * - samples with above_code8 = 1", "     - ", "     - ", "     - ",
              f"     - {above} of {len(samples)}"]
    lines += ["", f"The procedure picked codes {', '.join(map(str, codes))} in the "
              f"{len(samples)} samples. {worse_sentence(samples)}", "",
              trim_buys_sentence(samples)]
    return "\n".join(lines) + "\n"


def trim_buys_sentence(samples):
    """NF at the pick less NF at codes 8 and 15 over the samples, and how often the pick is 15."""
    less8 = [item[2] - item[1] for item in samples]
    less15 = [item[2] - item[5] for item in samples]
    at15 = sum(item[3] == 15 for item in samples)
    return (f"What the trim buys: NF at 5 GHz at the pick less NF at code 8 is "
            f"{min(less8):+.2f} to {max(less8):+.2f} dB (median "
            f"{statistics.median(less8):+.2f} dB), and less NF at code 15 {min(less15):+.2f} to "
            f"{max(less15):+.2f} dB (median "
            f"{statistics.median(less15):+.2f} dB). The pick is code 15 in {at15} of "
            f"{len(samples)} samples, where it buys nothing over a fixed code 15.")


def gain_spread_rst(sp, generator, netlist, high=SPREAD_HIGH, low=SPREAD_LOW):
    """Each corner's gain spread, and the spread between the corners of IIP3 and of S21."""
    for corner in (high, low):
        if corner not in sp:
            raise DataError(f"no sp run at {corner} for the gain spread")
    figures = {corner: spread_figures(curves) for corner, curves in sp.items()}
    across = figures[high][0] - figures[low][1]
    lines = [f".. Generated by {generator} from the sp runs; edit the script, not this file.",
             "", f".. list-table:: Gain spread of the sp bench ({netlist})", "   :header-rows: 1",
             "", "   * - Corner", "     - S21 at 5 GHz, code 15 (dB)",
             "     - Least S21, 3.1 to 7 GHz, codes 8 and 15 (dB)", "     - Spread (dB)"]
    for corner, (at_5g, least, spread) in figures.items():
        lines += [f"   * - {corner}", f"     - {at_5g:.2f}", f"     - {least:.2f}",
                  f"     - {spread:.2f}"]
    lines += [f"   * - {high} at 5 GHz less {low}'s least", f"     - {figures[high][0]:.2f}",
              f"     - {figures[low][1]:.2f}", f"     - {across:.2f}"]
    lines += ["", f"S21 at 5 GHz at {high} and code 15 less the least in-band S21 at {low} is "
              f"{across:.2f} dB (``{' '.join(bench_command('sp')[:4])}``, {netlist})."]
    return "\n".join(lines) + "\n"


def noise_rst(shares_by_corner, generator, netlist, least=0.01):
    """Sources of at least least of F - 1 at some corner, largest at typ first."""
    corners = list(shares_by_corner)
    names = {name for shares, _ in shares_by_corner.values()
             for name, share in shares.items() if share >= least}
    first = corners[0]
    ordered = sorted(names, key=lambda name: (-shares_by_corner[first][0].get(name, 0.0), name))
    lines = [f".. Generated by {generator} from the trim runs; edit the script, not this file.",
             "", f".. list-table:: Share of F - 1 at 5 GHz at the picked code (trim bench, "
             f"{netlist})", "   :header-rows: 1", "", "   * - Source"]
    lines += [f"     - {corner}" for corner in corners]
    for name in ordered:
        lines.append(f"   * - ``{name}``")
        lines += [f"     - {shares_by_corner[corner][0].get(name, 0.0):.3f}"
                  for corner in corners]
    lines.append(f"   * - other sources, each under {least:g}")
    for corner in corners:
        shares, total = shares_by_corner[corner]
        lines.append(f"     - {total - sum(shares.get(name, 0.0) for name in ordered):.3f}")
    lines.append("   * - F - 1")
    lines += [f"     - {shares_by_corner[corner][1]:.3f}" for corner in corners]
    lines.append("   * - NF (dB)")
    lines += [f"     - {10 * math.log10(1 + shares_by_corner[corner][1]):.2f}"
              for corner in corners]
    return "\n".join(lines) + "\n"


def s22_rst(curves_by_corner, generator, netlist):
    lines = [f".. Generated by {generator} from the sp runs; edit the script, not this file.",
             "", f".. list-table:: S22 of the sp bench ({netlist})", "   :header-rows: 1", "",
             "   * - Corner", "     - Code", "     - S22 at 5 GHz (dB)",
             "     - Largest S22, 3.1 to 7 GHz (dB)"]
    for corner, curves in curves_by_corner.items():
        for code, band in curves.items():
            lines += [f"   * - {corner}", f"     - {code}",
                      f"     - {at_freq(band, PICK_FREQ)[3]:.2f}",
                      f"     - {max(row[3] for row in band):.2f}"]
    return "\n".join(lines) + "\n"


# Command line

def limits_value(name, key):
    rows = typical.load_config(CONFIG)[1]
    if name not in rows or key not in rows[name]:
        raise DataError(f"row {name} has no {key}")
    return float(rows[name][key])


def make_trimcurve(corners, generator):
    from benches import plots
    curves = trim_curves(corners)
    netlist = netlist_of("trim")
    path = plots.trim_curve(curves, limits_value("nf_max", "max"), netlist, FIGURES)
    (DOC / "trim_results.rst").write_text(trim_rst(curves, generator, netlist))
    print("wrote doc/trim_results.rst", flush=True)
    for corner, curve in curves.items():
        print(f"{corner}: picked code {curve.picked}, worst in band "
              f"{curve.worst[curve.picked]:.3f} dB, least {curve.worst[curve.best]:.3f} dB at "
              f"code {curve.best}, optimum {curve.optimum_text()}", flush=True)
    return [path]


def make_gainspread(corners, generator, runs=RUNS):
    """The gain-spread table from the sp runs alone, with its figures printed."""
    sp = {corner: sp_curves(corner, runs) for corner in corners}
    netlist = netlist_of("sp", runs)
    (DOC / "gain_spread.rst").write_text(gain_spread_rst(sp, generator, netlist))
    print("wrote doc/gain_spread.rst", flush=True)
    for corner, curves in sp.items():
        at_5g, least, spread = spread_figures(curves)
        print(f"{corner}: S21 at 5 GHz, code 15 {at_5g:.3f} dB, least in band {least:.3f} dB, "
              f"spread {spread:.3f} dB", flush=True)
    across = spread_figures(sp[SPREAD_HIGH])[0] - spread_figures(sp[SPREAD_LOW])[1]
    print(f"{SPREAD_HIGH} at 5 GHz less {SPREAD_LOW}'s least: {across:.3f} dB ({netlist})",
          flush=True)
    return []


def make_datasheet(corners, generator):
    from benches import plots

    # Read and check every run before anything is drawn
    netlists = {bench: netlist_of(bench)
                for bench in ("sp", "trim", "trim_mc", "twotone", "model")}
    limit_nf = limits_value("nf_max", "max")
    entries = characteristics()
    curves = trim_curves(corners)
    sp = {corner: sp_curves(corner) for corner in corners}
    rows = typical.load_config(CONFIG)[1]
    corner = rows["nf_yield"]["corners"][0]
    samples = mismatch_samples(corner, rows["nf_yield"]["samples"])
    spectrum, printed = twotone_spectrum("typ")
    twotone = twotone_results(corners)
    model = model_results(corners)
    noise = {corner: noise_shares(spec_folder("trim") / "trim" / corner) for corner in corners}
    modes = modes_results(corners)
    envelopes = {corner: wake_envelope(corner, printed_figures(
        spec_folder("modes") / "modes" / corner / "run.log")) for corner in corners}
    netlists["modes"] = netlist_of("modes")

    # Draw the plots
    paths = make_trimcurve(corners, generator)
    paths += plots.s_parameters(sp, limits_value("s21_min", "min"),
                                limits_value("s11_max", "max"), netlists["sp"], FIGURES)
    paths.append(plots.nf_band(curves, limit_nf, netlists["trim"], FIGURES))
    paths.append(plots.mismatch_spread(samples, corner, limit_nf, netlists["trim_mc"], FIGURES))
    paths.append(plots.twotone_spectrum(spectrum, printed, "typ", netlists["twotone"], FIGURES))
    paths.append(plots.iip3(twotone, limits_value("iip3_transistor", "min"), netlists["twotone"],
                            FIGURES))
    paths.append(plots.wake_up(envelopes, limits_value("wake", "max"), netlists["modes"], FIGURES))

    # Write the tables
    tables = {
        "characteristics.rst": characteristics_rst(entries, generator, own_rows()),
        "mismatch_results.rst": mismatch_rst(samples, corner, limit_nf, generator,
                                             netlists["trim_mc"]),
        "sp_results.rst": s22_rst(sp, generator, netlists["sp"]),
        "gain_spread.rst": gain_spread_rst(sp, generator, netlists["sp"]),
        "noise_results.rst": noise_rst(noise, generator, netlists["trim"]),
        "linearity_results.rst": linearity_rst(model, twotone, generator, netlists),
        "model_parameters.rst": model_parameters_rst(model, generator, netlists["model"]),
        "modes_results.rst": modes_rst(modes, generator, netlists["modes"]),
    }
    for name, content in tables.items():
        (DOC / name).write_text(content)
        print(f"wrote doc/{name}", flush=True)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.datasheet",
                                     description="Run the benches and draw the datasheet.")
    parser.add_argument("action", choices=["run", "trimcurve", "gainspread", "datasheet"])
    parser.add_argument("benches", nargs="*", help="benches to run (default: every bench)")
    parser.add_argument("--jobs", type=int, default=CORES,
                        help=f"simulators at a time for each bench (default {CORES})")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of the sp runs that gainspread reads")
    args = parser.parse_args(argv)
    corners = corner_names()
    generator = f"make {args.action} (python3 -m benches.datasheet {args.action})"

    try:
        if args.action == "run":
            benches = args.benches or typical.load_config(CONFIG)[0]
            if args.jobs < 1:
                print("error: --jobs must be at least 1", file=sys.stderr)
                return 1
            failed = run_benches(benches, args.jobs)
            if failed:
                print(f"error: could not run {', '.join(failed)}", file=sys.stderr)
                return 1
            return 0
        if args.action == "trimcurve":
            paths = make_trimcurve(corners, generator)
        elif args.action == "gainspread":
            paths = make_gainspread(corners, generator, args.runs)
        else:
            paths = make_datasheet(corners, generator)
    except (DataError, runner.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
