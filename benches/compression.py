"""Compression and intermodulation at 5 GHz"""

import argparse
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches import runner

ROOT = runner.ROOT
CONFIG = ROOT / "build" / "compression" / "compression.toml"
DATA = ROOT / "build" / "compression"
RUNS = ROOT / "build" / "signoff" / "compression.sim.compression" / "spec" / "compression"
TABLE = ROOT / "doc" / "compression.rst"
PLOT = ROOT / "doc" / "figures" / "compression.png"
COMMAND = "make compression"
MODES = {0: "normal", 1: "low gain"}
SMALL_SIGNAL_POINTS = 3
FILES = ("compression_twotone.dat", "compression_single.dat")


class DataError(ValueError):
    pass


# Reading

def read_rows(path, columns):
    """Rows of numbers by mode, each mode's input power strictly rising."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    by_mode = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise DataError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: not finite: {line.strip()}")
        if values[0] not in MODES:
            raise DataError(f"{path}:{number}: unknown mode {words[0]}")
        rows = by_mode.setdefault(int(values[0]), [])
        if rows and values[1] <= rows[-1][0]:
            raise DataError(f"{path}:{number}: input power does not rise")
        rows.append(tuple(values[1:]))
    if set(by_mode) != set(MODES):
        raise DataError(f"{path}: modes {sorted(by_mode)}, expected {sorted(MODES)}")
    return by_mode


def read_twotone(path):
    """Per mode: (tone power, weaker fundamental, stronger IM3) in dBm."""
    table = read_rows(path, 6)
    return {mode: [(pin, min(low, high), max(im3_low, im3_high))
                   for pin, low, high, im3_low, im3_high in rows]
            for mode, rows in table.items()}


def read_single(path):
    """Per mode: (input power, output power) in dBm."""
    return read_rows(path, 3)


# Measures

def fit_line(points):
    """Least-squares slope and offset of (x, y) points."""
    if len(points) < 2:
        raise DataError(f"a line needs two points, got {len(points)}")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise DataError("every point has the same input power")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def twotone_fit(rows, points=SMALL_SIGNAL_POINTS):
    """Slopes of the fundamental and IM3 over the lowest levels, and IIP3 read at the lowest level
    as the twotone bench reads it."""
    if len(rows) < points:
        raise DataError(f"{len(rows)} two-tone levels, the fit needs {points}")
    low = rows[:points]
    fund_slope, _ = fit_line([(pin, fund) for pin, fund, _ in low])
    im3_slope, _ = fit_line([(pin, im3) for pin, _, im3 in low])
    # A null of IM3 can bend its slope, but IM3 that grows no faster than the fundamental is
    # no third-order product, so the columns are swapped or garbled
    if im3_slope <= fund_slope:
        raise DataError(f"IM3 slope {im3_slope:.2f} is not above the fundamental's "
                        f"{fund_slope:.2f}, so the lines do not meet")
    pin, fund, im3 = rows[0]
    iip3 = pin + (fund - im3) / 2
    return {"fund_slope": fund_slope, "im3_slope": im3_slope, "iip3_dbm": iip3}


def p1db(rows, drop_db=1.0):
    """Input power where the gain has fallen drop_db below the gain at the lowest level."""
    if len(rows) < 3:
        raise DataError(f"{len(rows)} single-tone levels, the sweep needs at least 3")
    gains = [(pin, pout - pin) for pin, pout in rows]
    small_signal = gains[0][1]
    if abs(gains[1][1] - small_signal) > 0.2:
        raise DataError("the two lowest levels differ by more than 0.2 dB of gain, so the sweep "
                        "does not start in the small-signal part")
    for (pin_before, gain_before), (pin, gain) in zip(gains, gains[1:]):
        if gain <= small_signal - drop_db:
            fraction = (small_signal - drop_db - gain_before) / (gain - gain_before)
            return pin_before + fraction * (pin - pin_before), small_signal
    raise DataError(f"the gain never falls by {drop_db} dB up to {gains[-1][0]:g} dBm")


def corner_results(folder):
    """Every figure of one corner's run folder, by mode."""
    twotone = read_twotone(Path(folder) / FILES[0])
    single = read_single(Path(folder) / FILES[1])
    results = {}
    for mode in MODES:
        figures = twotone_fit(twotone[mode])
        figures["p1db_dbm"], figures["gain_db"] = p1db(single[mode])
        results[mode] = figures
    return results, twotone, single


# Outputs

def table_rst(results, seconds):
    """Generated table of every corner and mode."""
    lines = [f".. Generated by {COMMAND} (python3 -m benches.compression report) from the compression "
             "runs; edit the script, not this file.", "",
             ".. list-table:: Compression at 5 GHz, code 15 (core extracted)",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Mode", "     - Gain (dB)", "     - Fundamental slope",
             "     - IM3 slope", "     - IIP3 at the lowest level (dBm)", "     - Input P1dB (dBm)"]
    for corner, by_mode in results.items():
        for mode, figures in by_mode.items():
            lines += [f"   * - {corner}", f"     - {MODES[mode]}",
                      f"     - {figures['gain_db']:.2f}", f"     - {figures['fund_slope']:.2f}",
                      f"     - {figures['im3_slope']:.2f}", f"     - {figures['iip3_dbm']:.2f}",
                      f"     - {figures['p1db_dbm']:.2f}"]
    if seconds:
        lines += ["", f"Run time of each corner (s): " +
                  ", ".join(f"{corner} {value:.0f}" for corner, value in seconds.items()) + "."]
    return "\n".join(lines) + "\n"


def plot(twotone, single, corner, path):
    """Fundamental and IM3 against tone power, both modes, with the single-tone output."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for mode, color in ((0, "tab:blue"), (1, "tab:orange")):
        rows = twotone[mode]
        axes.plot([row[0] for row in rows], [row[1] for row in rows], "o-", color=color,
                  label=f"{MODES[mode]}, fundamental")
        axes.plot([row[0] for row in rows], [row[2] for row in rows], "s--", color=color,
                  label=f"{MODES[mode]}, IM3")
        axes.plot([row[0] for row in single[mode]], [row[1] for row in single[mode]], ":",
                  color=color, label=f"{MODES[mode]}, one tone")
    axes.set_xlabel("input power a tone (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.set_title(f"5 GHz, code 15, {corner}, core extracted ({COMMAND})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


# Runs

def write_config():
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("# Generated by make compression (benches/compression.py)\n"
                      'include = "signoff/lna.toml"\n\n'
                      '[[bench]]\nname = "compression"\ndeck = "benches/compression.sp"\n'
                      "minutes = 60\n")


def run(corners, jobs):
    write_config()
    print(f"signoff sim compression at {', '.join(corners)}, {jobs} at a time", flush=True)
    start = time.monotonic()
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "compression",
                             "--corner", ",".join(corners), "-j", str(jobs)],
                            cwd=ROOT, capture_output=True, text=True)
    (DATA / "signoff.log").write_text(result.stdout + result.stderr)
    print(result.stdout + result.stderr, flush=True)
    if result.returncode != 0:
        raise runner.SimulationError(f"signoff sim exited with {result.returncode}")
    for corner in corners:
        folder = RUNS / corner
        target = DATA / corner
        target.mkdir(parents=True, exist_ok=True)
        for name in FILES:
            if not (folder / name).is_file():
                raise runner.SimulationError(f"{folder / name} is missing")
            shutil.copy(folder / name, target / name)
        log = (folder / "run.log").stat()
        seconds = log.st_mtime - (folder / "run.sp").stat().st_mtime
        (target / "seconds").write_text(f"{seconds:.0f}\n")
        print(f"{corner}: data in {target}, {seconds:.0f} s", flush=True)
    print(f"wall time {time.monotonic() - start:.0f} s", flush=True)


def report(corners, plot_corner):
    results, seconds, plotted = {}, {}, None
    for corner in corners:
        folder = DATA / corner
        if not folder.is_dir():
            print(f"{corner}: no run in {folder}, left out", flush=True)
            continue
        print(f"{corner}: reading {folder}", flush=True)
        results[corner], twotone, single = corner_results(folder)
        if (folder / "seconds").is_file():
            seconds[corner] = float((folder / "seconds").read_text())
        if corner == plot_corner:
            plotted = (twotone, single)
    if not results:
        raise DataError("no corner has been run")
    TABLE.write_text(table_rst(results, seconds))
    print(f"wrote {TABLE}", flush=True)
    if plotted is None:
        raise DataError(f"the plotted corner {plot_corner} has not been run")
    plot(*plotted, plot_corner, PLOT)
    print(f"wrote {PLOT}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("--corners", default=",".join(runner.corners()))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot-corner", default="typ")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        if args.step == "run":
            run(corners, args.jobs)
        else:
            report(corners, args.plot_corner)
    except (DataError, runner.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
