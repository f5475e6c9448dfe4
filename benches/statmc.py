"""Process statistics over fixed-seed samples"""

import argparse
import csv
import io
import json
import math
import os
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import runner
from benches.trim import (BAND_GRID, BAND_POINTS, NOISE_PORTS, PICK_FREQ, STIMULUS,
                          TESTER_GRID, TESTER_TEMP, TESTER_VDD, at_frequency, code_sweep,
                          match_and_gain, noise_figures, read_sweep, set_code, set_conditions,
                          write_tester_file)
from trim import procedure

COMMAND = "make statmc"
CONFIG = "signoff/lna.toml"
BENCH = "statmc"
CORNER = "typ"
WORK = runner.ROOT / "build" / "statmc"
GENERATED = "lna_statmc.toml"
DOC = runner.ROOT / "doc" / "statmc.rst"
TABLE = runner.ROOT / "doc" / "statmc_samples.csv"
RESULTS = "statmc.json"
FOLLOW_SECONDS = 5

SEEDS = tuple(range(1, 31))
# The first seed is run a second time, and must give the same figures; the second must differ
REPEAT_SEED = SEEDS[0]
OTHER_SEED = SEEDS[1]


@dataclass(frozen=True)
class Condition:
    name: str
    temp: float
    vdd: float


CONDITIONS = (Condition("hot_low", 85, 1.08), Condition("cold_high", -20, 1.32),
              Condition("room", 27, 1.2))
POWER_CONDITION = "room"
POWER_CODE = 15
JUDGED_CODES = (8, 15)

# Kit sections swapped for their global statistics, by library file
STAT_SECTIONS = {"cornerMOSlv.lib": ("mos_tt", "mos_tt_stat"),
                 "cornerRES.lib": ("res_typ", "res_typ_stat"),
                 "cornerCAP.lib": ("cap_typ", "cap_typ_stat")}

# Targets: the limits in 29 of 30 samples at each condition, NF 4.7 dB in 27 of 30 when hot
TARGET_COUNT = 29
NF_TARGET_DB = 4.7
NF_TARGET_COUNT = 27
NF_TARGET_CONDITION = "hot_low"
POWER_TARGET_MW = 19.5

# Two solves of one draw agree to the solver's tolerance, far below a new draw
SAME_REL = 1e-4
# A repeated seed must give the same figures to the digits written
REPEAT_REL = 1e-9

PROBES = """
* probes of the draw: one resistor of each family on its own source
Vprobe_rhigh probe_rhigh 0 1
XRprobe_rhigh probe_rhigh 0 0 rhigh w=1u l=10u
Vprobe_rppd probe_rppd 0 1
XRprobe_rppd probe_rppd 0 0 rppd w=1u l=10u
"""
PROBE_FIGURES = ("idd_ma", "rhigh_ohm", "rppd_ohm")
PROBE_POINTS = ("first",) + tuple(condition.name for condition in CONDITIONS) + ("last",)
# Figures of the draw itself, which two seeds must part
DRAW_FIGURES = ("rhigh_ohm", "rppd_ohm", "idd_code8_ma")


# Limits

def locked_limits(path=runner.LIMITS):
    """S21, S11, NF and power limits from the locked rows; a missing row fails."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    wanted = {"s21": ("sp.s21_min_db", "min"), "s11": ("sp.s11_max_db", "max"),
              "nf": ("trim.nf_max_db", "max"), "power": ("power.p_mw", "max")}
    limits = {}
    for key, (figure, sense) in wanted.items():
        found = [row[sense] for row in rows if row.get("figure") == figure and sense in row
                 and not row.get("stretch", False)]
        if not found:
            raise runner.SimulationError(f"{path} has no row with a {sense} on {figure}")
        limits[key] = float(found[0])
    return limits


# Header

def stat_header(text, seed):
    """signoff's header with the MOS lv, RES and CAP sections at their statistics and a seed."""
    lines, swapped, seeds = [], {name: 0 for name in STAT_SECTIONS}, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = Path(words[1].strip("'\"")).name
            if library in STAT_SECTIONS:
                plain, stat = STAT_SECTIONS[library]
                if words[2].lower() != plain:
                    raise runner.SimulationError(
                        f"the header loads {library} {words[2]}; the kit has global statistics "
                        f"for {plain} alone")
                lines.append(f"{words[0]} {words[1]} {stat}")
                swapped[library] += 1
                continue
        if words and words[0].lower() == ".option" and any(
                word.lower().startswith("seed=") for word in words[1:]):
            words = [f"seed={seed}" if word.lower().startswith("seed=") else word
                     for word in words]
            lines.append(" ".join(words))
            seeds += 1
            continue
        lines.append(line)
    for library, count in swapped.items():
        if count != 1:
            raise runner.SimulationError(f"the header loads {library} {count} times, not once")
    if seeds != 1:
        raise runner.SimulationError(f"the header sets the seed {seeds} times, not once")
    return "\n".join(lines) + "\n"


# One sample

def probe(point):
    """Control lines that print the draw's probes at code 8 under point's name."""
    lines = set_code(8) + "op\n"
    lines += f"let {point}_idd_ma = -1000*i(Vdd)\n"
    lines += f"let {point}_rhigh_ohm = -1/i(Vprobe_rhigh)\n"
    lines += f"let {point}_rppd_ohm = -1/i(Vprobe_rppd)\n"
    for name in PROBE_FIGURES:
        lines += f"echo \"{point}_{name} = $&{point}_{name}\"\n"
    return lines


def sample_control():
    """Tester pass, the three judged passes and power, then the tester probe after a reset."""
    control = set_conditions(TESTER_TEMP, TESTER_VDD) + probe("first")
    control += code_sweep("tester_", TESTER_GRID, TESTER_GRID)
    for condition in CONDITIONS:
        control += set_conditions(condition.temp, condition.vdd) + probe(condition.name)
        control += code_sweep(f"{condition.name}_", BAND_GRID, BAND_GRID)
    power = [condition for condition in CONDITIONS if condition.name == POWER_CONDITION][0]
    control += set_conditions(power.temp, power.vdd) + set_code(POWER_CODE)
    control += "op\nlet power_mw = -1000*i(Vdd)*v(vdd)\necho \"power_mw = $&power_mw\"\n"

    # A reset must keep the draw, so the last probe follows one
    control += "reset\n" + set_conditions(TESTER_TEMP, TESTER_VDD) + probe("last")
    return control


def sample_deck(header, netlist, control):
    return (f"statmc sample\n.include {header}\n.include {netlist}\n"
            f".include {runner.ROOT}/circuits/lna.spice\n{STIMULUS}{NOISE_PORTS}{PROBES}\n"
            f".options sparse\n.control\nset noaskquit\n{control}.endc\n.end\n")


def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise runner.SimulationError(f"{what} is {value!r}, not a number")
    return float(value)


def draw_checks(values):
    """Problems with the probes: a draw that moved, or a condition that did not take effect."""
    problems = []
    first = {name: values[f"first_{name}"] for name in PROBE_FIGURES}
    for point in PROBE_POINTS[1:]:
        condition = [item for item in CONDITIONS if item.name == point]
        at_tester = not condition or (condition[0].temp, condition[0].vdd) == (TESTER_TEMP,
                                                                               TESTER_VDD)
        for name in PROBE_FIGURES:
            value = values[f"{point}_{name}"]
            moved = abs(value - first[name]) > SAME_REL * abs(first[name])
            if at_tester and moved:
                problems.append(f"{name} at {point} is {value:.6g}, not {first[name]:.6g} as at "
                                "the first tester probe, so the draw moved")
        if not at_tester:
            current = values[f"{point}_idd_ma"]
            if abs(current - first["idd_ma"]) <= SAME_REL * abs(first["idd_ma"]):
                problems.append(f"the supply current at {point} equals the tester's "
                                f"({current:.6g} mA), so its conditions did not take effect")
    return problems


def code_figures(sweep, code):
    """Least S21, largest S11, worst in-band NF and NF at 5 GHz of one code over the band."""
    ac_rows, noise_rows = sweep[code]
    s21, s11 = match_and_gain(ac_rows)
    nf = noise_figures(ac_rows, noise_rows)
    return {"s21_min_db": s21, "s11_max_db": s11, "nf_max_db": max(value for _, value in nf),
            "nf_5g_db": at_frequency(nf, PICK_FREQ)[1]}


def read_sample(folder, log, seed):
    """Figures of one sample from its log and data files; anything missing or garbled raises."""
    folder = Path(folder)
    values = runner.figures(log)
    names = [f"{point}_{name}" for point in PROBE_POINTS for name in PROBE_FIGURES]
    for name in names + ["power_mw"]:
        if name not in values:
            raise runner.SimulationError(f"seed {seed}: {name} not printed")
        finite(values[name], f"seed {seed}: {name}")
    problems = draw_checks(values)
    if problems:
        raise runner.SimulationError(f"seed {seed}: " + "; ".join(problems))

    try:
        tester = read_sweep(folder, "tester_")
        bands = {condition.name: read_sweep(folder, f"{condition.name}_", BAND_POINTS,
                                            BAND_POINTS) for condition in CONDITIONS}
    except (OSError, ValueError) as error:
        raise runner.SimulationError(f"seed {seed}: {error}") from None

    # Pick from tester data with the production procedure
    tester_file = folder / "tester.csv"
    write_tester_file(tester_file, tester, seed)
    pick = procedure.pick_code(procedure.read_tester_data(tester_file), PICK_FREQ)

    sample = {"seed": seed, "trim_code": pick.code, "trim_code_raw": pick.raw_code,
              "fit_residual_db": pick.residual_db, "power_mw": values["power_mw"],
              "rhigh_ohm": values["first_rhigh_ohm"], "rppd_ohm": values["first_rppd_ohm"],
              "idd_code8_ma": values["first_idd_ma"], "conditions": {}}
    for condition in CONDITIONS:
        codes = {code: code_figures(bands[condition.name], code)
                 for code in sorted(set(JUDGED_CODES + (pick.code,)))}
        judged = [codes[code] for code in JUDGED_CODES + (pick.code,)]
        figures = {"s21_min_db": min(item["s21_min_db"] for item in judged),
                   "s11_max_db": max(item["s11_max_db"] for item in judged),
                   "nf_max_db": codes[pick.code]["nf_max_db"],
                   "nf_5g_db": codes[pick.code]["nf_5g_db"],
                   "nf_code8_max_db": codes[8]["nf_max_db"],
                   "nf_code15_max_db": codes[15]["nf_max_db"]}
        for name, value in figures.items():
            finite(value, f"seed {seed}: {name} at {condition.name}")
        sample["conditions"][condition.name] = figures
    return sample


def run_sample(seed, header_text, netlist, folder):
    """One ngspice run of one seed: its figures, read back and checked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(stat_header(header_text, seed))
    started = time.time()
    log = runner.run(sample_deck(header, netlist, sample_control()), folder, name="sample")
    sample = read_sample(folder, log, seed)
    sample["seconds"] = time.time() - started
    return sample


def same_figures(first, second, rel=REPEAT_REL):
    """Names of the figures in which two samples differ by more than rel."""
    def flat(sample):
        values = {name: value for name, value in sample.items()
                  if name not in ("conditions", "seconds", "seed")}
        for condition, figures in sample["conditions"].items():
            values.update({f"{condition}.{name}": value for name, value in figures.items()})
        return values

    one, other = flat(first), flat(second)
    if set(one) != set(other):
        return sorted(set(one) ^ set(other))
    return [name for name in one
            if abs(one[name] - other[name]) > rel * max(abs(one[name]), abs(other[name]), 1e-30)]


def repeat_checks(samples, repeat):
    """Problems with the seed check: the repeat must match, and two seeds must differ."""
    problems = []
    first = samples.get(REPEAT_SEED)
    other = samples.get(OTHER_SEED)
    if first is None or repeat is None or other is None:
        return ["the seed check could not run, because a sample it needs is missing"]
    changed = same_figures(first, repeat)
    if changed:
        problems.append(f"seed {REPEAT_SEED} run twice differs in {', '.join(changed[:5])}")
    alike = [name for name in DRAW_FIGURES
             if abs(first[name] - other[name]) <= SAME_REL * abs(first[name])]
    if alike:
        problems.append(f"seeds {REPEAT_SEED} and {OTHER_SEED} draw the same {', '.join(alike)}")
    return problems


# Counts

def tally(samples, condition, limits, seeds=SEEDS):
    """Counts and worst samples at one condition; a seed without a sample counts as a miss."""
    by_seed = {}
    for sample in samples:
        if sample["seed"] in by_seed:
            raise runner.SimulationError(f"seed {sample['seed']} is given twice")
        by_seed[sample["seed"]] = sample
    counts = {"s21": 0, "s11": 0, "nf": 0, "all": 0, "nf_target": 0}
    worst = {}
    missing = []
    for seed in sorted(seeds):
        sample = by_seed.get(seed)
        if sample is None or condition not in sample["conditions"]:
            missing.append(seed)
            continue
        figures = sample["conditions"][condition]
        verdicts = {"s21": figures["s21_min_db"] >= limits["s21"],
                    "s11": figures["s11_max_db"] <= limits["s11"],
                    "nf": figures["nf_max_db"] <= limits["nf"]}
        for key, met in verdicts.items():
            counts[key] += met
        counts["all"] += all(verdicts.values())
        counts["nf_target"] += figures["nf_max_db"] <= NF_TARGET_DB

        # Worst of each figure, the lower seed on a tie
        for key, name, sense in (("s21", "s21_min_db", -1), ("s11", "s11_max_db", 1),
                                 ("nf", "nf_max_db", 1)):
            rank = (-sense * figures[name], seed)
            if key not in worst or rank < worst[key][0]:
                worst[key] = (rank, figures[name], seed)
    return {"condition": condition, "samples": len(seeds), "missing": missing,
            "counts": counts,
            "worst": {key: {"value": value, "seed": seed}
                      for key, (_, value, seed) in worst.items()}}


def targets_met(result):
    """Whether one condition's counts meet the targets (every limit together, and NF when hot)."""
    counts = result["counts"]
    if counts["all"] < TARGET_COUNT:
        return False
    return result["condition"] != NF_TARGET_CONDITION or counts["nf_target"] >= NF_TARGET_COUNT


def power_summary(samples, limits, seeds=SEEDS):
    by_seed = {sample["seed"]: sample for sample in samples}
    values = [(by_seed[seed]["power_mw"], seed) for seed in sorted(seeds) if seed in by_seed]
    if not values:
        return {"samples": len(seeds), "missing": list(seeds)}
    return {"samples": len(seeds), "missing": [seed for seed in seeds if seed not in by_seed],
            "least": min(values), "most": max(values),
            "within_limit": sum(value <= limits["power"] for value, _ in values),
            "within_target": sum(value <= POWER_TARGET_MW for value, _ in values)}


def trim_gains(samples, condition):
    """NF after the pick less NF at code 8 and at code 15, each as (least, most)."""
    gains = {}
    for code in (8, 15):
        values = [sample["conditions"][condition]["nf_max_db"]
                  - sample["conditions"][condition][f"nf_code{code}_max_db"]
                  for sample in samples if condition in sample["conditions"]]
        gains[code] = (min(values), max(values)) if values else None
    return gains


def summary_lines(samples, limits):
    lines = []
    for condition in CONDITIONS:
        result = tally(samples, condition.name, limits)
        counts, worst, total = result["counts"], result["worst"], result["samples"]
        lines.append(f"{condition.name} ({condition.temp:g} C, {condition.vdd:g} V):")
        lines.append(f"  S21 >= {limits['s21']:g} dB at codes 8, 15 and the pick: "
                     f"{counts['s21']} of {total}")
        lines.append(f"  S11 <= {limits['s11']:g} dB at the same codes: {counts['s11']} of {total}")
        lines.append(f"  NF after the pick <= {limits['nf']:g} dB: {counts['nf']} of {total}")
        lines.append(f"  all three: {counts['all']} of {total}, target {TARGET_COUNT} of {total}")
        target = (f", target {NF_TARGET_COUNT} of {total}"
                  if condition.name == NF_TARGET_CONDITION else "")
        lines.append(f"  NF after the pick <= {NF_TARGET_DB:g} dB: {counts['nf_target']} of "
                     f"{total}{target}")
        lines.append(f"  targets {'met' if targets_met(result) else 'missed'}")
        for key, label, unit in (("s21", "least S21", "dB"), ("s11", "largest S11", "dB"),
                                 ("nf", "largest NF after the pick", "dB")):
            if key in worst:
                lines.append(f"  {label}: {worst[key]['value']:.3f} {unit} (seed "
                             f"{worst[key]['seed']})")
        if result["missing"]:
            lines.append(f"  missing, counted as misses: seeds "
                         f"{', '.join(str(seed) for seed in result['missing'])}")
    power = power_summary(samples, limits)
    if "least" in power:
        lines.append(f"power at {POWER_CONDITION}, code {POWER_CODE}: {power['least'][0]:.3f} mW "
                     f"(seed {power['least'][1]}) to {power['most'][0]:.3f} mW (seed "
                     f"{power['most'][1]}), {power['within_limit']} of {power['samples']} at "
                     f"most {limits['power']:g} mW, {power['within_target']} at most "
                     f"{POWER_TARGET_MW:g} mW")
    return lines


# Bench, under signoff sim

def bench(args):
    sources = runner.signoff_sources()
    if sources is None:
        raise runner.SimulationError("the statmc bench runs under signoff sim; use make statmc")
    header_path, netlist = sources
    header_text = Path(header_path).read_text()
    limits = locked_limits()
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK / "bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # Refuse a header that cannot be swapped before any run starts
    stat_header(header_text, REPEAT_SEED)
    print(f"statmc: {len(SEEDS)} samples of mos_tt_stat, res_typ_stat and cap_typ_stat with "
          f"seed {SEEDS[0]} to {SEEDS[-1]}, seed {REPEAT_SEED} twice, {args.jobs} at a time, "
          f"work in {folder}", flush=True)

    runs = [(seed, folder / f"seed_{seed}") for seed in SEEDS]
    runs.append((REPEAT_SEED, folder / f"seed_{REPEAT_SEED}_repeat"))
    samples, repeat, failures = {}, None, []

    def work(item):
        seed, path = item
        try:
            return item, run_sample(seed, header_text, netlist, path), None
        except (runner.SimulationError, procedure.TesterDataError) as error:
            return item, None, str(error)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (seed, path), sample, error in pool.map(work, runs):
            if error:
                failures.append(error)
                print(f"seed {seed}: failed: {error}", flush=True)
                continue
            hot = sample["conditions"][NF_TARGET_CONDITION]
            print(f"seed {seed}{' again' if path.name.endswith('repeat') else ''}: code "
                  f"{sample['trim_code']}, rhigh {sample['rhigh_ohm']:.0f} ohm, rppd "
                  f"{sample['rppd_ohm']:.0f} ohm, power {sample['power_mw']:.3f} mW; hot S21 "
                  f"{hot['s21_min_db']:.3f} dB, S11 {hot['s11_max_db']:.3f} dB, NF "
                  f"{hot['nf_max_db']:.3f} dB ({sample['seconds']:.0f} s)", flush=True)
            if path.name.endswith("repeat"):
                repeat = sample
            else:
                samples[seed] = sample

    # Check the seeds, then count
    problems = repeat_checks(samples, repeat)
    if not problems:
        print(f"seed {REPEAT_SEED} run twice gives the same figures; seeds {REPEAT_SEED} and "
              f"{OTHER_SEED} draw different sheets and currents", flush=True)
    failures += problems
    ordered = [samples[seed] for seed in SEEDS if seed in samples]
    for line in summary_lines(ordered, limits):
        print(line, flush=True)
    for condition in CONDITIONS:
        counts = tally(ordered, condition.name, limits)["counts"]
        print(f"{condition.name}_all_pass = {counts['all']}")
        print(f"{condition.name}_nf_target_pass = {counts['nf_target']}")
    power = power_summary(ordered, limits)
    if "least" in power:
        print(f"power_least_mw = {power['least'][0]:.4f}")
        print(f"power_most_mw = {power['most'][0]:.4f}")

    (folder / RESULTS).write_text(json.dumps(
        {"seeds": list(SEEDS), "repeat_seed": REPEAT_SEED, "other_seed": OTHER_SEED,
         "samples": ordered, "repeat": repeat, "failures": failures}, indent=1))
    print(f"wrote {folder / RESULTS}", flush=True)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


# Driver, for make statmc

def generated_config(jobs, minutes, config=CONFIG):
    """A configuration with the cells, layout and [spice] of config and the statmc bench at typ."""
    from benches.crossings import toml_table, toml_value
    with open(runner.ROOT / config, "rb") as handle:
        source = tomllib.load(handle)
    with open(runner.ROOT / source["include"], "rb") as handle:
        limits = tomllib.load(handle)
    parts = [f"# Generated by {COMMAND} (benches/statmc.py) from {config}\n"
             f"kind = {toml_value(limits['kind'])}\nkit = {toml_value(limits['kit'])}\n",
             toml_table("[models]", {"no_liberty": limits["models"]["no_liberty"]}),
             toml_table("[[corner]]", runner.corners()[CORNER]),
             toml_table("[library]", source["library"])]
    for cell in source.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    parts.append(toml_table("[spice]", source["spice"]))
    parts.append(toml_table("[[bench]]", {
        "name": BENCH, "command": f"python3 -m benches.statmc bench --jobs {jobs}",
        "cell": list(source["library"]["cells"]), "minutes": minutes}))
    return "\n".join(parts)


def read_results(path):
    """The bench's results file, checked for every seed; anything short or garbled raises."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise runner.SimulationError(f"cannot read {path}: {error}") from None
    if data.get("failures"):
        raise runner.SimulationError(f"{path}: the bench failed: {data['failures'][0]}")
    samples = data.get("samples")
    if not isinstance(samples, list) or sorted(item.get("seed") for item in samples) != list(
            SEEDS):
        raise runner.SimulationError(f"{path} does not hold exactly the seeds "
                                     f"{SEEDS[0]} to {SEEDS[-1]}")
    for sample in samples:
        for name in ("trim_code", "power_mw", "rhigh_ohm", "rppd_ohm", "idd_code8_ma"):
            finite(sample.get(name), f"seed {sample['seed']}: {name}")
        for condition in CONDITIONS:
            figures = sample.get("conditions", {}).get(condition.name)
            if not isinstance(figures, dict):
                raise runner.SimulationError(f"seed {sample['seed']} has no {condition.name}")
            for name in ("s21_min_db", "s11_max_db", "nf_max_db", "nf_5g_db",
                         "nf_code8_max_db", "nf_code15_max_db"):
                finite(figures.get(name), f"seed {sample['seed']}: {name} at {condition.name}")
    if data.get("repeat") is None:
        raise runner.SimulationError(f"{path} holds no repeated seed")
    return data


def circuit_commit():
    """Last commit of circuits/ and layout/, marked where either has local changes."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=runner.ROOT, capture_output=True, text=True,
                                check=False)
        if result.returncode != 0:
            raise runner.SimulationError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", "circuits", "layout")
    changed = git("status", "--porcelain", "--", "circuits", "layout")
    return commit + (" with local changes" if changed else "")


CSV_COLUMNS = ["seed", "condition", "trim_code", "s21_min_db", "s11_max_db", "nf_max_db",
               "nf_5g_db", "nf_code8_max_db", "nf_code15_max_db", "power_mw", "rhigh_ohm",
               "rppd_ohm"]


def samples_csv(samples, commit):
    handle = io.StringIO()
    handle.write(f"# Generated by {COMMAND} (benches/statmc.py) on the circuit at {commit}\n")
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for sample in samples:
        for condition in CONDITIONS:
            figures = sample["conditions"][condition.name]
            power = sample["power_mw"] if condition.name == POWER_CONDITION else ""
            row = [sample["seed"], condition.name, sample["trim_code"]]
            row += [f"{figures[name]:.4f}" for name in CSV_COLUMNS[3:9]]
            row += [f"{power:.4f}" if power != "" else "", f"{sample['rhigh_ohm']:.2f}",
                    f"{sample['rppd_ohm']:.2f}"]
            writer.writerow(row)
    return handle.getvalue()


def rst_table(headers, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def write_doc(data, limits, commit, jobs, seconds):
    samples = data["samples"]
    total = len(SEEDS)
    count_rows, worst_rows, gain_rows = [], [], []
    for condition in CONDITIONS:
        result = tally(samples, condition.name, limits)
        counts, worst = result["counts"], result["worst"]
        where = f"{condition.temp:g} C, {condition.vdd:g} V"
        nf_target = (f"{counts['nf_target']} (target {NF_TARGET_COUNT})"
                     if condition.name == NF_TARGET_CONDITION else f"{counts['nf_target']}")
        count_rows.append([where, f"{counts['s21']}", f"{counts['s11']}", f"{counts['nf']}",
                           f"{counts['all']}", nf_target,
                           "met" if targets_met(result) else "missed"])
        worst_rows.append([where] + [f"{worst[key]['value']:.3f} (seed {worst[key]['seed']})"
                                     for key in ("s21", "s11", "nf")])
        gains = trim_gains(samples, condition.name)
        gain_rows.append([where] + [f"{gains[code][0]:+.3f} to {gains[code][1]:+.3f}"
                                    for code in (8, 15)])
    power = power_summary(samples, limits)
    picks = {}
    for sample in samples:
        picks[sample["trim_code"]] = picks.get(sample["trim_code"], 0) + 1
    if len(picks) == 1:
        picked = f"code {next(iter(picks))} in every sample"
    else:
        parts = [f"code {code} in {count}" for code, count in
                 sorted(picks.items(), key=lambda item: (-item[1], item[0]))]
        picked = ", ".join(parts[:-1]) + f" and {parts[-1]} samples"
    rhigh = [sample["rhigh_ohm"] for sample in samples]
    rppd = [sample["rppd_ohm"] for sample in samples]
    minutes = seconds / 60

    text = f""".. Generated by {COMMAND} (benches/statmc.py) on the circuit at {commit}.

Process statistics
==================

The kit's global process statistics are its ``mos_tt_stat``, ``res_typ_stat`` and
``cap_typ_stat`` sections, which draw every model parameter once a run from a one-sigma Gaussian
(the rhigh sheet 8.3 %, rppd 3.3 %, rsil 4.7 %) with the run's ``.option seed``. They move rhigh
and rppd apart, which the kit's corner sections never do. There is no statistical section for ss
or ff, and none that adds mismatch. ``{COMMAND}`` draws {total} samples with the fixed seeds
{SEEDS[0]} to {SEEDS[-1]} and runs each through the production trim, with the core extracted
from its layout and the bias cell, the follower and the coils as schematics. This run took
{minutes:.1f} min of wall time with {jobs} simulators at a time.

Method
------

``{COMMAND}`` writes a configuration with the cells, layout and ``[spice]`` lines of
``signoff/lna.toml`` and one command bench, ``statmc``, and runs it through ``signoff sim`` at
typ. The bench takes the cells from ``$SIGNOFF_NETLIST`` and builds its own header from
``$SIGNOFF_HEADER``, with the MOS lv, RES and CAP sections swapped for their statistics and the
sample's seed. Each sample is one ngspice run:

#. the tester pass at {TESTER_TEMP:g} C and {TESTER_VDD:g} V, all 16 codes at 5 GHz with the
   tester's fixed-seed errors, from which ``trim/procedure.py`` picks the code;
#. the judged passes over 3.1 to 7 GHz at every code, at 85 C and 1.08 V, at -20 C and 1.32 V
   and at 27 C and 1.2 V, set by ``option temp`` and ``alter`` of the supply;
#. the supply power at 27 C, 1.2 V and code {POWER_CODE} from the operating point.

The draw must stay through all of it. The supply current at code 8 and one rhigh and one rppd
probe resistor are read at tester conditions before the first pass, at each judged pass and
again after a ``reset``, and a sample whose tester readings moved by more than
{100 * SAME_REL:g} %, or whose hot and cold readings did not move, is refused. Seed {REPEAT_SEED} is run
twice and must repeat every figure, and seeds {REPEAT_SEED} and {OTHER_SEED} must draw different
sheets and currents. A sample that is missing, short or garbled fails the run and is never
counted.

Counts
------

S21 and S11 are judged at codes 8 and 15 and at the picked code together, NF worst in band at
the picked code. The limits are those of the locked rows (S21 at least {limits['s21']:g} dB, S11
at most {limits['s11']:g} dB, NF at most {limits['nf']:g} dB). The targets are all three limits
together in at least {TARGET_COUNT} of {total} samples at each condition, and NF after the pick at
most {NF_TARGET_DB:g} dB in at least {NF_TARGET_COUNT} of {total} at 85 C and 1.08 V. A missed
target is reported here and does not fail ``{COMMAND}``.

{rst_table(["condition", "S21", "S11", "NF", "all three", f"NF <= {NF_TARGET_DB:g} dB",
            "targets"], count_rows)}
Worst sample of each figure:

{rst_table(["condition", "least S21 (dB)", "largest S11 (dB)", "largest NF after the pick (dB)"],
           worst_rows)}
The procedure picks {picked}. What the trim buys is the NF after the pick less the NF at
code 8 and at code 15, each worst in band, over the samples:

{rst_table(["condition", "NF pick less code 8 (dB)", "NF pick less code 15 (dB)"], gain_rows)}
Power and sheets
----------------

Power at 27 C, 1.2 V and code {POWER_CODE} ranges from {power['least'][0]:.2f} mW (seed
{power['least'][1]}) to {power['most'][0]:.2f} mW (seed {power['most'][1]}). {power['within_limit']}
of {total} samples draw at most {limits['power']:g} mW and {power['within_target']} at most
{POWER_TARGET_MW:g} mW. The probe resistors (w = 1 um, l = 10 um) read {min(rhigh):.0f} to
{max(rhigh):.0f} ohm in rhigh and {min(rppd):.0f} to {max(rppd):.0f} ohm in rppd at 27 C.

Every sample's figures are in ``doc/statmc_samples.csv``.
"""
    DOC.write_text(text)
    TABLE.write_text(samples_csv(samples, commit))
    print(f"wrote {DOC.relative_to(runner.ROOT)} and {TABLE.relative_to(runner.ROOT)}",
          flush=True)


def follow(path, position):
    """Print the whole lines that path gained after position, and return the new position."""
    try:
        with open(path, "rb") as handle:
            handle.seek(position)
            text = handle.read()
    except OSError:
        return position
    end = text.rfind(b"\n") + 1
    for line in text[:end].decode(errors="replace").splitlines():
        print(f"  | {line}", flush=True)
    return position + end


def drive(args):
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    limits = locked_limits()
    commit = circuit_commit()

    # Write the configuration and run the bench once at typ
    config = out / GENERATED
    minutes = math.ceil(30 + 4 * (len(SEEDS) + 1) / args.jobs)
    config.write_text(generated_config(args.jobs, minutes))
    print(f"wrote {config}", flush=True)
    run_folder = out / "run"
    command = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "-j", "1", "--out",
               str(run_folder)]
    print(f"running {' '.join(command)}", flush=True)
    bench_log = run_folder / "spec" / BENCH / CORNER / "command.log"
    # A log left by the previous run would be shown as this run's until signoff empties the folder
    if bench_log.exists():
        bench_log.unlink()
    output = []
    process = subprocess.Popen(command, cwd=runner.ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    reader = threading.Thread(target=lambda: output.extend(process.stdout), daemon=True)
    reader.start()

    # Show the bench's log as it grows, because signoff prints only at the end
    position = 0
    while process.poll() is None:
        position = follow(bench_log, position)
        time.sleep(FOLLOW_SECONDS)
    returncode = process.wait()
    reader.join()
    follow(bench_log, position)
    for line in output:
        print(f"  {line.rstrip()}", flush=True)
    if returncode != 0:
        print(f"error: signoff sim exited with {returncode}", file=sys.stderr)
        return 1

    # Read the samples back and write the document
    try:
        data = read_results(run_folder / "spec" / BENCH / CORNER / RESULTS)
    except runner.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    seconds = time.time() - started
    for line in summary_lines(data["samples"], limits):
        print(line, flush=True)
    write_doc(data, limits, commit, args.jobs, seconds)
    print(f"wall time {seconds:.0f} s with {args.jobs} simulators at a time", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.statmc",
                                     description="Process statistics over fixed-seed samples.")
    parser.add_argument("mode", choices=["run", "bench"],
                        help="run: the whole make statmc; bench: the command under signoff sim")
    parser.add_argument("--jobs", type=int, default=2, help="simulators at a time (default 2)")
    parser.add_argument("--out", type=Path, default=WORK,
                        help=f"folder of the runs (default {WORK.relative_to(runner.ROOT)})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 1
    try:
        return bench(args) if args.mode == "bench" else drive(args)
    except (runner.SimulationError, procedure.TesterDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
