"""Corner crossings and kick response, outside CI"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import runner
from benches.typical import load_config

COMMAND = "make crossings"
CONFIG = "signoff/lna.toml"
DOC = runner.ROOT / "doc" / "crossings.rst"
WORK = runner.ROOT / "build" / "crossings"
GENERATED = "lna_crossings.toml"
RES_LIBRARY = runner.MODELS / "cornerRES.lib"


def crossing(process, passives, temp, vdd, about):
    """A crossing named by its process, passives, temperature and supply."""
    heat = {85: "hot_", -20: "cold_"}.get(temp, "")
    supply = {1.08: "low", 1.32: "high"}[vdd]
    return {"name": f"{process}_{passives}_{heat}{supply}", "process": process, "res": passives,
            "cap": passives, "hbt": passives, "temp": temp, "vdd": vdd, "about": about}


# Gain and NF are worst with wcs resistors, the match with bcs passives, so both are run
CROSSINGS = [
    crossing("ss", "wcs", 85, 1.08, "the slow corner of the previous pairing"),
    crossing("ff", "bcs", -20, 1.32, "the fast corner of the previous pairing"),
    crossing("ff", "bcs", 85, 1.08, "fast devices, hot, low supply, worst match"),
    crossing("ff", "wcs", 85, 1.08, "fast devices, hot, low supply, least gain"),
    crossing("tt", "bcs", 85, 1.08, "typical devices, hot, low supply, worst match"),
    crossing("tt", "wcs", 85, 1.08, "typical devices, hot, low supply, least gain"),
    crossing("ff", "bcs", 85, 1.32, "fast devices, hot, high supply, worst match"),
    crossing("ff", "wcs", 85, 1.32, "fast devices, hot, high supply, least gain"),
    crossing("tt", "bcs", 27, 1.08, "typical process at the low supply end, worst match"),
    crossing("tt", "wcs", 27, 1.08, "typical process at the low supply end, least gain"),
    crossing("tt", "bcs", 27, 1.32, "typical process at the high supply end, worst match"),
    crossing("tt", "wcs", 27, 1.32, "typical process at the high supply end, least gain"),
]
KICK_CORNERS = ["fast", "slow_cold"]
BENCHES = ["sp", "op", "trim"]

# Resistor families and their sheet parameters in the kit's cornerRES.lib
FAMILIES = {"rhigh": "rsh_rhigh", "rppd": "rsh_rppd", "rsil": "rsh_rsil"}
SHARED_PARAMS = ("res_area", "res_rpara")
SECTIONS = ("bcs", "typ", "wcs")


def split(process, temp, vdd, passives, sheets, benches, about):
    """A crossing whose resistor families take their own kit corners through typed sheets.

    passives is the corner of the capacitors (and of the kit's resistor section that the typed
    sheets override); sheets gives each family that is not at that corner."""
    sheets = {family: sheets.get(family, passives.get("res", "typ")) for family in FAMILIES}
    heat = {85: "_hot", -20: "_cold"}.get(temp, "")
    supply = {1.08: "_low", 1.32: "_high", 1.2: ""}[vdd]
    moved = [f"{family}_{sheets[family]}" for family in FAMILIES
             if sheets[family] != passives.get("res", "typ")]
    rest = "" if passives.get("res", "typ") == "typ" else f"_{passives['res']}"
    item = {"name": f"{process}_{'_'.join(moved)}{rest}{heat}{supply}", "process": process,
            "temp": temp, "vdd": vdd, "sheets": sheets, "benches": benches, "about": about}
    item.update({key: value for key, value in passives.items() if value != "typ"})
    return item


SLOW = ("ss", 85, 1.08)
FAST = ("ff", -20, 1.32)
SLOW_COLD = ("ss", -20, 1.08)
TYPICAL = ("tt", 27, 1.2)

# rppd's capacitors follow it, as the kit's own corners pair them
SPLITS = [
    split(*SLOW, {}, {"rhigh": "bcs"}, BENCHES, "slow, rhigh low, most core current"),
    split(*SLOW, {}, {"rhigh": "wcs"}, BENCHES, "slow, rhigh high, least core current"),
    split(*SLOW, {"cap": "bcs"}, {"rppd": "bcs"}, BENCHES, "slow, rppd low"),
    split(*SLOW, {"cap": "wcs"}, {"rppd": "wcs"}, BENCHES, "slow, rppd high, least gain"),
    split(*FAST, {}, {"rhigh": "bcs"}, BENCHES, "fast, rhigh low, most core current"),
    split(*FAST, {}, {"rhigh": "wcs"}, BENCHES, "fast, rhigh high, least core current"),
    split(*FAST, {"cap": "bcs"}, {"rppd": "bcs"}, BENCHES, "fast, rppd low, worst match"),
    split(*FAST, {"cap": "wcs"}, {"rppd": "wcs"}, BENCHES, "fast, rppd high"),
    split(*SLOW_COLD, {"res": "wcs", "cap": "wcs", "hbt": "wcs"}, {"rhigh": "bcs"},
          ["twotone"], "slow_cold with rhigh low, most gain"),
    split(*TYPICAL, {}, {"rhigh": "bcs"}, ["power"], "typical, rhigh low"),
    split(*TYPICAL, {}, {"rppd": "bcs"}, ["power"], "typical, rppd low"),
    split(*TYPICAL, {}, {"rsil": "bcs"}, ["power"], "typical, rsil low"),
]
SHEETS_BENCH = "sheets"
# A typed sheet has taken effect when a resistor reads the kit section's value to this part
SHEET_REL = 1e-6

# Figures shown for each crossing, in table order
FIGURES = ["sp.s21_min_db", "sp.s11_max_db", "sp.mu_min", "sp.s21_5g_db", "sp.gain_spread_db",
           "op.i_cg_ma", "op.vds_margin_min_mv", "op.swing_out_mv", "trim.trim_code",
           "trim.nf_max_db", "trim.nf_5g_db", "trim.nf_penalty_db", "trim.s21_min_db",
           "trim.s11_max_db", "power.p_mw"]
SPLIT_FIGURES = FIGURES + ["twotone.iip3_dbm", "twotone.gain_db"]


@dataclass(frozen=True)
class Target:
    label: str
    figure: str
    sense: str
    target: float
    unit: str


# The plan's targets, each beside the row of the same figure
TARGETS = [
    Target("NF after the pick", "trim.nf_max_db", "max", 4.7, "dB"),
    Target("S21 at codes 8 and 15", "sp.s21_min_db", "min", 10.5, "dB"),
    Target("S21 at the pick", "trim.s21_min_db", "min", 10.5, "dB"),
    Target("S11 at codes 8 and 15", "sp.s11_max_db", "max", -7.5, "dB"),
    Target("S11 at the pick", "trim.s11_max_db", "max", -7.5, "dB"),
    Target("IIP3 of the two-tone", "twotone.iip3_dbm", "min", -9, "dBm"),
    Target("least V_DS - V_dsat", "op.vds_margin_min_mv", "min", 60, "mV"),
    Target("power at code 15", "power.p_mw", "max", 19.5, "mW"),
]
# Power is specified at 27 C and 1.2 V alone, so elsewhere it is printed and not judged
POWER_CONDITIONS = (27, 1.2)

# Kicks: net, node in the deck, time of the kick, and the time the next one starts
KICKS = [("out", "xlna.out", 0.70e-6, 0.72e-6), ("x", "xlna.xcore.x", 0.72e-6, 0.74e-6)]
KICK_BASELINE = 5e-9
# A response counts as decayed only if it then stays under 10 % for this long before the next kick
KICK_QUIET = 5e-9


def benches_for(crossing):
    if "benches" in crossing:
        return list(crossing["benches"])
    names = list(BENCHES)
    if crossing["process"] == "tt":
        names.append("power")
    return names


# Kit sheets

PARAM_LINE = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def kit_sheets(path=RES_LIBRARY):
    """Sheet and scale parameters of the kit's res_bcs, res_typ and res_wcs sections."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise runner.SimulationError(f"cannot read the kit's resistor corners: {error}") from None
    sections, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = words[1].lower()
            sections[current] = {}
        elif keyword == ".endl":
            current = None
        elif current is not None:
            match = PARAM_LINE.match(line)
            if match:
                sections[current][match.group(1).lower()] = match.group(2)

    # Read every needed number, or refuse
    sheets = {}
    for section in SECTIONS:
        params = sections.get(f"res_{section}")
        if params is None:
            raise runner.SimulationError(f"{path} has no section res_{section}")
        sheets[section] = {}
        for name in list(FAMILIES.values()) + list(SHARED_PARAMS):
            if name not in params:
                raise runner.SimulationError(f"{path}: res_{section} sets no {name}")
            try:
                value = float(params[name])
            except ValueError:
                raise runner.SimulationError(f"{path}: res_{section} sets {name} to "
                                             f"{params[name]!r}, not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise runner.SimulationError(f"{path}: res_{section} sets {name} to {value!r}")
            sheets[section][name] = value
    for name in SHARED_PARAMS:
        values = {sheets[section][name] for section in SECTIONS}
        if len(values) != 1:
            raise runner.SimulationError(f"{path}: {name} differs between the corners, so the "
                                         "families cannot be set apart by their sheets alone")
    return sheets


def sheet_params(item, sheets):
    """The .param values that set each family of a split crossing to its own kit corner."""
    params = {FAMILIES[family]: sheets[section][FAMILIES[family]]
              for family, section in item["sheets"].items()}
    params.update({name: sheets["typ"][name] for name in SHARED_PARAMS})
    return params


def reference_name(temp, vdd, section):
    heat = {85: "_hot", -20: "_cold"}.get(temp, "")
    supply = {1.08: "_low", 1.32: "_high", 1.2: ""}[vdd]
    return f"kit_res_{section}{heat}{supply}"


def references(splits):
    """Corners at each split crossing's temperature and supply with every kit resistor section."""
    corners = {}
    for item in splits:
        for section in SECTIONS:
            name = reference_name(item["temp"], item["vdd"], section)
            corner = {"name": name, "process": "tt", "vdd": item["vdd"], "temp": item["temp"]}
            if section != "typ":
                corner["res"] = section
            corners[name] = corner
    return list(corners.values())


def sheet_checks(results, splits):
    """Each family's resistor at each split crossing against the kit section it was typed from.

    Returns table lines (crossing, family, section, value, kit value, typical value, verdict)
    and the failures."""
    lines, failures = [], []
    for item in splits:
        values = results.get((item["name"], SHEETS_BENCH))
        for family, section in item["sheets"].items():
            key = f"r_{family}_ohm"
            kit = results.get((reference_name(item["temp"], item["vdd"], section), SHEETS_BENCH),
                              {})
            typical = results.get((reference_name(item["temp"], item["vdd"], "typ"),
                                   SHEETS_BENCH), {})
            if values is None or key not in values or key not in kit or key not in typical:
                failures.append(f"the {family} sheet at {item['name']} could not be checked")
                lines.append([item["name"], family, section, "not run", "", "", "not checked"])
                continue
            same = abs(values[key] - kit[key]) <= SHEET_REL * abs(kit[key])
            moved = section == "typ" or abs(values[key] - typical[key]) > SHEET_REL * abs(
                typical[key])
            verdict = "as the kit's section" if same and moved else "wrong"
            if verdict == "wrong":
                failures.append(f"the {family} resistor at {item['name']} reads {values[key]:.6g} "
                                f"ohm, not {kit[key]:.6g} ohm as with res_{section}")
            lines.append([item["name"], family, section, f"{values[key]:.6g}", f"{kit[key]:.6g}",
                          f"{typical[key]:.6g}", verdict])
    return lines, failures


# Generated configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"no TOML form for {value!r}")


def toml_table(header, table):
    lines = [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def corner_table(item, sheets=None):
    table = {key: item[key] for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt")
             if key in item}
    if "sheets" in item:
        table["params"] = sheet_params(item, sheets)
    return table


def generated_config(crossings, kick_corners, splits=(), config=CONFIG, sheets=None):
    """A configuration of the crossings as corners, with the cells, layout and benches of config.

    It holds no rows, so signoff sim prints every figure and judges none. The locked corners of
    the kick are copied from the limits file. A split crossing types the kit's sheets as corner
    parameters, which signoff writes after the kit's corner sections."""
    with open(runner.ROOT / config, "rb") as handle:
        source = tomllib.load(handle)
    with open(runner.ROOT / source["include"], "rb") as handle:
        limits = tomllib.load(handle)
    locked = runner.corners()
    benches = {bench["name"]: bench for bench in source.get("bench", [])}
    wanted = list(dict.fromkeys(BENCHES + ["power"] + [name for item in splits
                                                       for name in benches_for(item)]))
    missing = [name for name in wanted if name not in benches]
    if missing:
        raise runner.SimulationError(f"{config} has no bench {', '.join(missing)}")
    if splits and sheets is None:
        sheets = kit_sheets()

    parts = [f"# Generated by {COMMAND} (benches/crossings.py) from {config}\n"
             f"kind = {toml_value(limits['kind'])}\nkit = {toml_value(limits['kit'])}\n",
             toml_table("[models]", {"no_liberty": limits["models"]["no_liberty"]})]
    for name in kick_corners:
        corner = dict(locked[name])
        parts.append(toml_table("[[corner]]", corner))
    for item in list(crossings) + list(splits):
        parts.append(toml_table("[[corner]]", corner_table(item, sheets)))
    for corner in references(splits):
        parts.append(toml_table("[[corner]]", corner))
    parts.append(toml_table("[library]", source["library"]))
    for cell in source.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    parts.append(toml_table("[spice]", source["spice"]))
    for name in wanted:
        parts.append(toml_table("[[bench]]", benches[name]))
    parts.append(toml_table("[[bench]]", {"name": "kick", "deck": "benches/kick.sp"}))
    if splits:
        parts.append(toml_table("[[bench]]", {"name": SHEETS_BENCH,
                                              "deck": "benches/sheets.sp"}))
    return "\n".join(parts)


# Runs

def log_of(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return (folder / name).read_text()
    raise runner.SimulationError(f"{folder} holds no run log")


def run_signoff(config, benches, corners, jobs, out):
    """One signoff sim run; the figures of each bench at each corner, and what failed."""
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)]
    print(f"running {' '.join(command)}", flush=True)
    started = time.time()
    result = subprocess.run(command, cwd=runner.ROOT, capture_output=True, text=True, check=False)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "signoff.log").write_text(result.stdout + result.stderr)
    print(f"  {' '.join(benches)} at {','.join(corners)}: exit {result.returncode} after "
          f"{time.time() - started:.0f} s", flush=True)
    results, failures = {}, []
    if result.returncode != 0:
        detail = (result.stdout + result.stderr).strip().splitlines()[-1:]
        failures.append(f"signoff sim {' '.join(benches)} exited with {result.returncode}: "
                        f"{' '.join(detail)}")
    for bench in benches:
        for corner in corners:
            folder = Path(out) / "spec" / bench / corner
            try:
                values = runner.figures(log_of(folder))
            except runner.SimulationError as error:
                failures.append(f"{bench} at {corner} could not run: {error}")
                continue
            if bench != "kick" and not values:
                failures.append(f"{bench} at {corner} printed no figure")
                continue
            results[(corner, bench)] = values
    return results, failures


def run_plan(config, plan, jobs, out, run=run_signoff):
    """Every (label, benches, corners) of plan as its own signoff sim run, jobs runs at a time.

    Each run takes one simulator, and the plan is started in its own order, so list the long
    runs first."""
    results, failures = {}, []

    def work(step):
        label, benches, corners = step
        return run(config, benches, corners, 1, Path(out) / label)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for step_results, step_failures in pool.map(work, plan):
            results.update(step_results)
            failures += step_failures
    return results, failures


def run_steps(crossings, splits, kick_corners):
    """The signoff sim runs of make crossings, one a crossing, the two-tone first."""
    items = list(crossings) + list(splits)
    longest = [item for item in items if "twotone" in benches_for(item)]
    plan = [(item["name"], benches_for(item), [item["name"]]) for item in longest]
    plan += [(f"kick_{corner}", ["kick"], [corner]) for corner in kick_corners]
    plan += [(item["name"], benches_for(item), [item["name"]])
             for item in items if item not in longest]
    if splits:
        corners = [item["name"] for item in splits] + [corner["name"]
                                                       for corner in references(splits)]
        plan.append((SHEETS_BENCH, [SHEETS_BENCH], corners))
    return plan


def kick_results(out, corners):
    """Decay of each kick at each corner from the kick runs' data files."""
    kicks, failures = {}, []
    for corner in corners:
        path = Path(out) / f"kick_{corner}" / "spec" / "kick" / corner / "kick.dat"
        try:
            rows = runner.read_table(path)
            times = [row[0] for row in rows]
            kicks[corner] = {net: kick_decay(times, [row[2 * column + 1] for row in rows],
                                             start, stop)
                             for column, (net, _, start, stop) in enumerate(KICKS)}
        except (runner.SimulationError, OSError, ValueError, IndexError) as error:
            failures.append(f"kick at {corner} could not be read: {error}")
    return kicks, failures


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


# Limits and targets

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


def verdict(value, figure, rows, item):
    """meets(), with the power row also judged at a crossing at its own temperature and supply."""
    result = meets(value, figure, rows)
    if figure == "power.p_mw" and (item["temp"], item["vdd"]) == POWER_CONDITIONS:
        caps = [row["max"] for row in gating_rows(figure, rows) if "max" in row]
        if caps:
            result = value <= min(caps)
    return result


def target_limits(rows, targets=TARGETS):
    """The row limit beside each target, from the rows on its figure; a target without one fails."""
    limits = {}
    for target in targets:
        found = [row[target.sense] for row in gating_rows(target.figure, rows)
                 if target.sense in row]
        if not found:
            raise runner.SimulationError(f"no row puts a {target.sense} on {target.figure}, so "
                                         f"the target of {target.label} has no limit beside it")
        limits[target.figure] = min(found) if target.sense == "max" else max(found)
    return limits


def margin(value, bound, sense):
    """Room left to a bound, positive when the value meets it."""
    return bound - value if sense == "max" else value - bound


def judged(target, item):
    return target.figure != "power.p_mw" or (item["temp"], item["vdd"]) == POWER_CONDITIONS


def margins(item, results, limits, targets=TARGETS):
    """Every target row that a crossing ran, with its value and both margins."""
    lines = []
    for target in targets:
        bench, key = target.figure.split(".")
        if bench not in benches_for(item):
            continue
        value = results.get((item["name"], bench), {}).get(key)
        line = {"target": target, "value": value, "limit": limits[target.figure],
                "judged": judged(target, item), "to_target": None, "to_limit": None}
        if value is not None:
            line["to_target"] = margin(value, target.target, target.sense)
            line["to_limit"] = margin(value, limits[target.figure], target.sense)
        lines.append(line)
    return lines


def misses(lines):
    """Labels of the rows missed against the limit and against the target, and those not printed."""
    limit, target, absent = [], [], []
    for line in lines:
        label = line["target"].label
        if line["value"] is None:
            absent.append(label)
        elif not line["judged"]:
            continue
        elif line["to_limit"] < 0:
            limit.append(label)
        elif line["to_target"] < 0:
            target.append(label)
    return limit, target, absent


def sign(bound, sense):
    return (">=" if sense == "min" else "<=") + f" {bound:g}"


def print_margins(item, lines):
    print(f"{item['name']} ({describe(item)}):", flush=True)
    for line in lines:
        target = line["target"]
        head = f"  {target.label:27s} {target.figure:22s}"
        if line["value"] is None:
            print(f"{head} not printed", flush=True)
            continue
        text = (f"{head} {line['value']:9.4g} {target.unit:3s}  target "
                f"{sign(target.target, target.sense):8s} margin {line['to_target']:+8.3f}  limit "
                f"{sign(line['limit'], target.sense):8s} margin {line['to_limit']:+8.3f}")
        if not line["judged"]:
            text += "  (not judged here)"
        elif line["to_limit"] < 0:
            text += "  misses the limit"
        elif line["to_target"] < 0:
            text += "  misses the target"
        print(text, flush=True)


def describe(item):
    """Process, temperature, supply and passives of a crossing in words."""
    text = f"{item['process']}, {item['temp']:g} C, {item['vdd']:g} V"
    if "sheets" in item:
        sheets = ", ".join(f"{family} {section}" for family, section in item["sheets"].items())
        return f"{text}, {sheets}, caps {item.get('cap', 'typ')}"
    return f"{text}, passives {item['res']}"


# Document

def table(headers, body):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def figure_table(results, rows, crossings=CROSSINGS, figures=FIGURES):
    """Table rows of every figure at every crossing, and the figures that miss a limit."""
    lines, missed = [], []
    for figure in figures:
        bench, key = figure.split(".")
        line = [f"``{figure}``", limits_of(figure, rows) or "none"]
        for item in crossings:
            values = results.get((item["name"], bench))
            if values is None:
                line.append("not run" if bench in benches_for(item) else "")
                continue
            if key not in values:
                line.append("not printed")
                missed.append(f"``{figure}`` was not printed at {item['name']}")
                continue
            met = verdict(values[key], figure, rows, item)
            line.append(f"{values[key]:.5g}" + (" (missed)" if met is False else ""))
            if met is False:
                missed.append(f"``{figure}`` = {values[key]:.5g} at {item['name']} "
                              f"(limit {limits_of(figure, rows)})")
        lines.append(line)
    return lines, missed


def margin_table(results, limits, crossings):
    """One line a crossing: each target row's value with its margins, and what it misses."""
    body = []
    for item in crossings:
        lines = {line["target"].figure: line for line in margins(item, results, limits)}
        cells = [item["name"]]
        for target in TARGETS:
            line = lines.get(target.figure)
            if line is None:
                cells.append("")
            elif line["value"] is None:
                cells.append("not printed")
            elif not line["judged"]:
                cells.append(f"{line['value']:.4g} (not judged)")
            else:
                cells.append(f"{line['value']:.4g} ({line['to_target']:+.2f}, "
                             f"{line['to_limit']:+.2f})")
        limit, target, absent = misses(lines.values())
        words = [f"limit: {', '.join(limit)}"] if limit else []
        words += [f"target: {', '.join(target)}"] if target else []
        words += [f"not printed: {', '.join(absent)}"] if absent else []
        cells.append("; ".join(words) or "none")
        body.append(cells)
    return body


def pending_text(results, rows, crossings=None):
    """The crossings row of signoff/pending: every miss with its figure, or None."""
    crossings = CROSSINGS + SPLITS if crossings is None else crossings
    misses_by_name = {}
    for item in crossings:
        for figure in SPLIT_FIGURES:
            bench, key = figure.split(".")
            values = results.get((item["name"], bench), {})
            if key in values and verdict(values[key], figure, rows, item) is False:
                misses_by_name.setdefault(item["name"], []).append(f"{figure} {values[key]:.4g}")
    if not misses_by_name:
        return None
    return "; ".join(f"{name} misses {', '.join(items)}" for name, items in misses_by_name.items())


def write_doc(results, failures, kicks, rows, jobs, seconds, sheet_lines):
    definition = [[item["name"], item["process"], item["res"], f"{item['temp']:g}",
                   f"{item['vdd']:g}", item["about"]] for item in CROSSINGS]
    split_definition = [[item["name"], item["process"], f"{item['temp']:g}", f"{item['vdd']:g}",
                         *(item["sheets"][family] for family in FAMILIES),
                         item.get("cap", "typ"), ", ".join(benches_for(item)), item["about"]]
                        for item in SPLITS]
    figures, missed = figure_table(results, rows)
    split_figures, split_missed = figure_table(results, rows, SPLITS, SPLIT_FIGURES)
    limits = target_limits(rows)
    margin_lines = margin_table(results, limits, CROSSINGS + SPLITS)
    target_headers = [f"{target.label} ({sign(target.target, target.sense)}, limit "
                      f"{sign(limits[target.figure], target.sense)} {target.unit})"
                      for target in TARGETS]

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

    short = [line for line in margin_lines if line[-1] != "none"]
    text = f""".. Generated by {COMMAND} (benches/crossings.py); edit the script, not this file.

Corner crossings
================

Slow takes bcs passives and fast takes wcs. These are not this circuit's worst pairings. The gain
and the NF are worse at ss, 1.08 V and 85 C with wcs resistors, and the match is worse at ff,
1.32 V and -20 C with bcs passives. The crossings below are the other pairings of the
specification's ranges, and the resistor families set apart from one another. Each is run once,
outside CI, with the shortest bench of each figure and with the core extracted from its layout,
the bias cell, the follower and the coils as schematics, as ``signoff/lna.toml`` simulates them.
``{COMMAND}`` writes a configuration that holds the crossings as corners beside the cells,
layout and benches of ``signoff/lna.toml`` (and no rows), and runs ``signoff sim`` on it, one run
a crossing with {jobs} simulators at a time. You rerun it after any change to the circuit. This run
took {seconds / 60:.1f} min of wall time.

Crossings
---------

The two previous pairings (ss with wcs, ff with bcs) are run as they were. Every other crossing
is run with both passive corners, wcs for the least gain and the worst NF, bcs for the worst
match, because the short benches make both cheap. The passives column gives the resistor,
capacitor and HBT corner together.

{table(["crossing", "MOS", "passives", "temp (C)", "VDD (V)", "what it pairs"], definition)}
Resistor families set apart
---------------------------

The kit's corner sections move rhigh, rppd and rsil together, while the core's currents follow
an rhigh resistor and the gain follows rppd. The crossings below give each family its own kit
corner. A signoff corner cannot part the families, so each of these corners types the kit's
sheet parameters (``rsh_rhigh``, ``rsh_rppd``, ``rsh_rsil``, ``res_area`` and ``res_rpara``) as
its own ``params``, read from the kit's ``cornerRES.lib`` (bcs, typ and wcs sections) when the
configuration is written. signoff writes them after the kit's corner sections in the header
that every bench includes, decks and command benches alike, and ngspice keeps the last value
of a parameter, so the typed sheets replace those of the resistor section that the corner
names. The core stays extracted, because the cells, layout and benches are those of
``signoff/lna.toml``. The capacitors take rppd's corner where rppd is moved, as the kit's own
corners pair them. No HBT is used, and its corner is that of the named resistor section.

{table(["crossing", "MOS", "temp (C)", "VDD (V)", "rhigh", "rppd", "rsil", "caps", "benches",
        "what it sets apart"], split_definition)}
The ``sheets`` bench (benches/sheets.sp) reads one resistor of each family at every split
crossing and at the same temperature and supply with each of the kit's own resistor sections
(``kit_res_*`` corners). A typed sheet has taken effect when the resistor reads the value of
the kit section it was typed from, within {SHEET_REL:g} of it, and a family moved away from
typ must read a value apart from typ's. ``{COMMAND}`` fails otherwise.

{table(["crossing", "family", "typed from", "value (ohm)", "kit section (ohm)",
        "kit typ (ohm)", "check"], sheet_lines)}
Figures
-------

``sp`` gives the worst of trim codes 8 and 15 (``s21_5g_db`` and ``gain_spread_db`` are defined
in benches/sp.sp), ``op`` and ``power`` run at code 15, and ``trim`` picks the code from tester
data taken at 27 C and 1.2 V on the crossing's own process and sheets. The limits are those of
the rows in ``signoff/lna.toml`` and ``signoff/lna.limits.toml`` on the same figure, and a
figure is marked missed only against a row that holds at every corner, and power also at 27 C
and 1.2 V, where its row applies. Power is run at the typical process only.

{table(["figure", "limit"] + [item["name"] for item in CROSSINGS], figures)}
With the resistor families set apart:

{table(["figure", "limit"] + [item["name"] for item in SPLITS], split_figures)}"""
    if missed or split_missed or failures:
        text += "\nFigures missed at a crossing, and runs that failed:\n\n"
        text += "".join(f"- {item}\n" for item in missed + split_missed + failures)
    else:
        text += "\nEvery figure meets its limit at every crossing.\n"
    text += f"""
Margins
-------

Each cell gives the figure, then in parentheses its margin to the target and to the row's
limit, positive where it is met. Power is judged at {POWER_CONDITIONS[0]} C and
{POWER_CONDITIONS[1]:g} V only and is printed elsewhere. IIP3 is the transistor two-tone at
code 15 (its limit is the own row ``iip3_transistor``).

{table(["crossing"] + target_headers + ["misses"], margin_lines)}
"""
    if short:
        text += "\nCrossings that miss a target or a limit:\n\n"
        text += "".join(f"- {line[0]}: {line[-1]}\n" for line in short)
    else:
        text += "\nEvery crossing meets every target.\n"
    text += f"""
Kick response
-------------

A bench current source injects 1 mA for 50 ps into ``out`` at {1e6 * KICKS[0][2]:.2f} us and
into ``x`` at {1e6 * KICKS[1][2]:.2f} us, after power-up at code 15, at the locked corners
{" and ".join(KICK_CORNERS)} with the extracted core. The table gives the peak of the response,
the ringing period from its zero crossings down to 1 % of the peak (``no ringing`` where fewer
than three half cycles are seen), and the time from the kick until the response stays below
10 % of its peak.

{table(["corner", "net", "peak (mV)", "period (ps)", "half cycles", "10 % after (ns)"],
       kick_rows)}"""
    DOC.write_text(text)
    print(f"wrote {DOC.relative_to(runner.ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the corner crossings.")
    parser.add_argument("--jobs", type=int, default=2, help="simulators at a time (default 2)")
    parser.add_argument("--out", type=Path, default=WORK,
                        help=f"folder of the runs (default {WORK.relative_to(runner.ROOT)})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 1
    out = args.out.resolve()
    started = time.time()

    # Read the rows and the kit's sheets, then write the configuration
    try:
        _, rows = load_config(CONFIG)
        limits = target_limits(rows)
        sheets = kit_sheets()
    except runner.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for section in SECTIONS:
        typed = ", ".join(f"{name} {value:g}" for name, value in sheets[section].items())
        print(f"kit res_{section}: {typed}", flush=True)
    out.mkdir(parents=True, exist_ok=True)
    config = out / GENERATED
    config.write_text(generated_config(CROSSINGS, KICK_CORNERS, SPLITS, sheets=sheets))
    print(f"wrote {config}", flush=True)

    # Run every crossing, the kicks and the sheet check
    plan = run_steps(CROSSINGS, SPLITS, KICK_CORNERS)
    print(f"{len(plan)} signoff sim runs, {args.jobs} at a time", flush=True)
    results, failures = run_plan(config, plan, args.jobs, out)
    kicks, read_failures = kick_results(out, KICK_CORNERS)
    failures += read_failures

    # Check the typed sheets, then print every crossing's rows and margins
    sheet_lines, sheet_failures = sheet_checks(results, SPLITS)
    failures += sheet_failures
    print("typed sheets against the kit's sections:", flush=True)
    for line in sheet_lines:
        print(f"  {line[0]:28s} {line[1]:6s} {line[2]:4s} {line[3]:>12s} ohm, kit "
              f"{line[4]:>12s} ohm, typ {line[5]:>12s} ohm: {line[6]}", flush=True)
    for item in CROSSINGS + SPLITS:
        print_margins(item, margins(item, results, limits))

    seconds = time.time() - started
    write_doc(results, failures, kicks, rows, args.jobs, seconds, sheet_lines)
    row = pending_text(results, rows)
    print(f"crossings missed: {row}" if row else "every crossing meets every row", flush=True)
    print(f"wall time {seconds:.0f} s with {args.jobs} simulators at a time", flush=True)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
