"""Corner crossings and kick response, outside CI"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import runner
from benches.typical import load_config

COMMAND = "make crossings"
DOC = runner.ROOT / "doc" / "crossings.rst"
WORK = runner.ROOT / "build" / "crossings"

CROSSINGS = [
    {"name": "ss_cold_high", "process": "ss", "res": "wcs", "cap": "wcs", "temp": -20,
     "vdd": 1.32, "about": "slow devices, cold, high supply"},
    {"name": "ff_hot_low", "process": "ff", "res": "bcs", "cap": "bcs", "temp": 85,
     "vdd": 1.08, "about": "fast devices, hot, low supply"},
    {"name": "ss_bcs_hot_low", "process": "ss", "res": "bcs", "cap": "bcs", "temp": 85,
     "vdd": 1.08, "about": "slow devices against fast passives"},
    {"name": "ff_wcs_cold_high", "process": "ff", "res": "wcs", "cap": "wcs", "temp": -20,
     "vdd": 1.32, "about": "fast devices against slow passives"},
    {"name": "tt_low", "process": "tt", "temp": 27, "vdd": 1.08,
     "about": "typical process at the low supply end"},
    {"name": "tt_high", "process": "tt", "temp": 27, "vdd": 1.32,
     "about": "typical process at the high supply end"},
]
KICK_CORNERS = ["fast", "slow_cold"]

# Figures shown for each crossing, in table order
FIGURES = ["sp.s21_min_db", "sp.s11_max_db", "sp.mu_min", "op.i_cg_ma",
           "op.vds_margin_min_mv", "op.swing_out_mv", "trim.trim_code", "trim.nf_max_db",
           "trim.nf_5g_db", "trim.nf_penalty_db", "trim.s21_min_db", "trim.s11_max_db",
           "power.p_mw"]

# Kicks: net, node in the deck, time of the kick, and the time the next one starts
KICKS = [("out", "xlna.out", 0.70e-6, 0.72e-6), ("x", "xlna.xcore.x", 0.72e-6, 0.74e-6)]
KICK_BASELINE = 5e-9
# A response counts as decayed only if it then stays under 10 % for this long before the next kick
KICK_QUIET = 5e-9


def benches_for(crossing):
    names = ["sp", "op", "trim"]
    if crossing["process"] == "tt":
        names.append("power")
    return names


def run_deck(bench, corner, folder):
    deck = runner.plain_deck(runner.ROOT / "benches" / f"{bench}.sp", corner)
    return runner.figures(runner.run(deck, folder, name=bench))


COMMAND_BENCHES = ("op", "trim")


def run_command(bench, corner, folder):
    environment = runner.command_environment(corner, folder)
    result = subprocess.run([sys.executable, "-m", f"benches.{bench}"], cwd=runner.ROOT,
                            env=environment, capture_output=True, text=True, check=False)
    (Path(folder) / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise runner.SimulationError(f"{bench} at {corner['name']} exited with "
                                     f"{result.returncode}: {result.stderr.strip()[-300:]}")
    return runner.figures(result.stdout)


def run_job(job):
    """One bench at one crossing; a failure is kept as its message."""
    corner, bench = job
    folder = WORK / corner["name"] / bench
    print(f"running {bench} at {corner['name']}", flush=True)
    try:
        if bench in COMMAND_BENCHES:
            values = run_command(bench, corner, folder)
        else:
            values = run_deck(bench, corner, folder)
    except runner.SimulationError as error:
        print(f"failed: {bench} at {corner['name']}: {error}", flush=True)
        return corner["name"], bench, None, str(error)
    print(f"done: {bench} at {corner['name']}", flush=True)
    return corner["name"], bench, values, None


def run_kick(corner_name):
    folder = WORK / f"kick_{corner_name}"
    print(f"running kick at {corner_name}", flush=True)
    try:
        runner.run(runner.plain_deck(runner.ROOT / "benches" / "kick.sp", corner_name), folder,
                   name="kick")
        rows = runner.read_table(folder / "kick.dat")
        results = {}
        for column, (net, _, start, stop) in enumerate(KICKS):
            times = [row[0] for row in rows]
            values = [row[2 * column + 1] for row in rows]
            results[net] = kick_decay(times, values, start, stop)
    except (runner.SimulationError, ValueError, IndexError) as error:
        print(f"failed: kick at {corner_name}: {error}", flush=True)
        return corner_name, None, str(error)
    print(f"done: kick at {corner_name}", flush=True)
    return corner_name, results, None


def kick_decay(times, values, start, stop):
    """Peak, ringing period and time to fall to 10 % of the response to a kick at start."""
    if len(times) != len(values) or len(times) < 10:
        raise ValueError("too few samples")
    if any(not math.isfinite(value) for value in values):
        raise ValueError("a sample is not a number")
    before = [value for time, value in zip(times, values) if start - KICK_BASELINE <= time < start]
    after = [(time - start, value) for time, value in zip(times, values) if start <= time < stop]
    if len(before) < 5 or len(after) < 10:
        raise ValueError(f"samples do not cover the kick at {start:g} s")
    baseline = sum(before) / len(before)
    response = [(time, value - baseline) for time, value in after]
    peak_time, peak = max(response, key=lambda item: abs(item[1]))
    if abs(peak) < 1e-6:
        raise ValueError("the kick moved nothing")

    # Time to fall to 10 %: the last sample above 10 % of the peak
    above = [time for time, value in response if abs(value) > 0.1 * abs(peak)]
    settle = above[-1]
    if settle > stop - start - KICK_QUIET:
        raise ValueError("the response does not fall to 10 % before the next kick")

    # Ringing period from the sign changes after the peak, down to 1 % of the peak
    crossings = []
    for (time_a, value_a), (time_b, value_b) in zip(response, response[1:]):
        if time_a < peak_time or max(abs(value_a), abs(value_b)) < 0.01 * abs(peak):
            continue
        if value_a * value_b < 0:
            crossings.append(time_a + (time_b - time_a) * value_a / (value_a - value_b))
    period = None
    if len(crossings) >= 3:
        period = 2 * (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    return {"peak_mv": 1000 * peak, "peak_ns": 1e9 * peak_time, "settle_ns": 1e9 * settle,
            "period_ps": None if period is None else 1e12 * period,
            "half_cycles": len(crossings)}


def gating_rows(figure, rows):
    return [row for row in rows.values()
            if row.get("figure") == figure and not row.get("stretch", False)]


def limits_of(figure, rows):
    """Limits that the configuration puts on a figure, as text, with any corners they keep to."""
    parts = []
    for row in gating_rows(figure, rows):
        where = f" at {', '.join(row['corners'])}" if "corners" in row else ""
        if "min" in row:
            parts.append(f">= {row['min']:g}{where}")
        if "max" in row:
            parts.append(f"<= {row['max']:g}{where}")
    return ", ".join(dict.fromkeys(parts))


def meets(value, figure, rows):
    """Whether a value meets the limits of the every-corner rows on its figure (None: no row)."""
    verdicts = []
    for row in gating_rows(figure, rows):
        if "corners" in row:
            continue
        if "min" in row:
            verdicts.append(value >= row["min"])
        if "max" in row:
            verdicts.append(value <= row["max"])
    return all(verdicts) if verdicts else None


def table(headers, body):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def write_doc(results, failures, kicks, rows):
    names = [crossing["name"] for crossing in CROSSINGS]
    definition = [[crossing["name"], crossing["process"],
                   f"{crossing.get('res', 'typ')}, {crossing.get('cap', 'typ')}",
                   f"{crossing['temp']:g}", f"{crossing['vdd']:g}", crossing["about"]]
                  for crossing in CROSSINGS]
    figures, missed = [], []
    for figure in FIGURES:
        line = [f"``{figure}``", limits_of(figure, rows) or "none"]
        for name in names:
            bench, key = figure.split(".")
            values = results.get((name, bench))
            if values is None:
                line.append("not run" if bench in benches_for(
                    next(c for c in CROSSINGS if c["name"] == name)) else "")
                continue
            if key not in values:
                line.append("not printed")
                missed.append(f"``{figure}`` was not printed at {name}")
                continue
            verdict = meets(values[key], figure, rows)
            line.append(f"{values[key]:.5g}" + (" (missed)" if verdict is False else ""))
            if verdict is False:
                missed.append(f"``{figure}`` = {values[key]:.5g} at {name} "
                              f"(limit {limits_of(figure, rows)})")
        figures.append(line)

    kick_rows = []
    for corner_name in KICK_CORNERS:
        result = kicks.get(corner_name)
        for net, *_ in KICKS:
            if result is None:
                kick_rows.append([corner_name, net, "not run", "", "", ""])
                continue
            decay = result[net]
            period = "no ringing" if decay["period_ps"] is None else f"{decay['period_ps']:.0f}"
            kick_rows.append([corner_name, net, f"{decay['peak_mv']:.1f}", period,
                              f"{decay['half_cycles']}", f"{decay['settle_ns']:.2f}"])

    text = f""".. Generated by {COMMAND} (benches/crossings.py); edit the script, not this file.

Corner crossings
================

The locked corners pair slow devices with a low supply and fast devices with a high supply.
The crossings below combine the ends of the specification's ranges the other way round, and set
slow devices against fast passives and fast devices against slow ones. Each is run once with the
shortest bench of each figure, outside CI, on the schematic of every block. The figures on this
page come from ``{COMMAND}``, and you rerun it after any change to the circuit.

Crossings
---------

{table(["crossing", "MOS", "res, cap", "temp (C)", "VDD (V)", "what it pairs"], definition)}
Figures
-------

``sp`` gives the worst of trim codes 8 and 15, ``op`` and ``power`` run at code 15, and ``trim``
picks the code from tester data taken at 27 C and 1.2 V on the crossing's own process. The limits are those of the rows in
``signoff/lna.toml`` and ``signoff/lna.limits.toml`` on the same figure, and a figure is marked
missed only against a row that holds at every corner. Power is run at the typical process only.

{table(["figure", "limit"] + names, figures)}
"""
    if missed or failures:
        text += "\nFigures missed at a crossing, and runs that failed:\n\n"
        text += "".join(f"- {item}\n" for item in missed + failures)
    else:
        text += "\nEvery figure meets its limit at every crossing.\n"
    text += f"""
Kick response
-------------

A bench current source injects 1 mA for 50 ps into ``out`` at {1e6 * KICKS[0][2]:.2f} us and
into ``x`` at {1e6 * KICKS[1][2]:.2f} us, after power-up at code 15. The table gives the peak of
the response, the ringing period from its zero crossings down to 1 % of the peak (``no ringing``
where fewer than three half cycles are seen), and the time from the kick until the response
stays below 10 % of its peak.

{table(["corner", "net", "peak (mV)", "period (ps)", "half cycles", "10 % after (ns)"],
       kick_rows)}"""
    DOC.write_text(text)
    print(f"wrote {DOC}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the corner crossings.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once (at most 3)")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 3))

    _, rows = load_config("signoff/lna.toml")
    work = [(crossing, bench) for crossing in CROSSINGS for bench in benches_for(crossing)]
    print(f"{len(work)} crossing runs and {len(KICK_CORNERS)} kicks, {jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        kick_futures = [pool.submit(run_kick, name) for name in KICK_CORNERS]
        outcomes = list(pool.map(run_job, work))
        kick_outcomes = [future.result() for future in kick_futures]

    results = {(name, bench): values for name, bench, values, _ in outcomes if values is not None}
    failures = [f"{bench} at {name} could not run: {error}"
                for name, bench, values, error in outcomes if values is None]
    failures += [f"kick at {name} could not run: {error}"
                 for name, result, error in kick_outcomes if result is None]
    kicks = {name: result for name, result, _ in kick_outcomes if result is not None}
    write_doc(results, failures, kicks, rows)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
