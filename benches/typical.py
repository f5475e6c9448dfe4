"""Every bench at the typical corner"""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
CORNER = "typ"
OUT = ROOT / "build" / "typical"
# Simulators at a time over all benches; 4 leaves half of an 8-core machine free
JOBS = 4
# Started first, longest first (trim_mc 235 s on one simulator, model about 210 s, twotone_lg
# and twotone about 110 and 100 s, tran about 35 s at typ), so that the short benches fill in
# beside them
LONG_BENCHES = ["trim_mc", "model", "twotone_lg", "twotone", "tran"]

ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")
FIGURE = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
FIGURE_PAIR = re.compile(rf"^\w+={NUMBER}(?:\.\.{NUMBER}\(sigma {NUMBER}\))?$")


@dataclass
class Outcome:
    bench: str
    ran: bool = False
    figures: str = ""
    met: list = field(default_factory=list)
    missed: list = field(default_factory=list)
    stretch: list = field(default_factory=list)
    elsewhere: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    cores: int = 1
    wall_s: float = 0.0
    cpu_s: float = 0.0


def load_config(path):
    """Benches in order, and the rows of the configuration and its includes by name."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    rows = {}
    included = config.get("include")
    if included:
        rows.update(load_config(included)[1])
    rows.update({row["name"]: row for row in config.get("spec", [])})
    return [bench["name"] for bench in config.get("bench", [])], rows


def pending_rows(path=ROOT / "signoff" / "pending"):
    """Row names that signoff/pending lists under lna:spec."""
    names = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key.startswith("lna:spec:"):
            names.add(key.split(":", 2)[2])
    return names


def judged_here(row, corner):
    """Whether a row gates at this corner: not a stretch row, and the corner is one of its own."""
    return not row.get("stretch", False) and corner in row.get("corners", [corner])


def classify(bench, returncode, output, rows, corner=CORNER):
    """Outcome of one signoff sim run from its exit code and printed lines."""
    # signoff sim exits 1 both for a missed row and for a row that it could not measure, and 2
    # for a bench or configuration that it cannot read, so the row lines decide which it was.
    # A missed stretch row leaves the exit code at 0.
    outcome = Outcome(bench)
    lines = output.splitlines()
    statuses = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            statuses[match.group(1)] = match.group(2)
    figure_lines = [match.group(3) for match in map(FIGURE.match, lines)
                    if match and match.group(1) == bench and match.group(2) == corner]
    if figure_lines and all(FIGURE_PAIR.match(item.strip())
                            for item in figure_lines[0].split(",")):
        outcome.figures = figure_lines[0]

    # Sort rows: gating here, stretch, or judged only at other corners
    for name, status in statuses.items():
        if name not in rows:
            outcome.problems.append(f"row {name} is not in the configuration")
        elif status == "not measured":
            outcome.problems.append(f"row {name} was not measured")
        elif status == "met":
            if judged_here(rows[name], corner):
                outcome.met.append(name)
        elif rows[name].get("stretch", False):
            outcome.stretch.append(name)
        elif not judged_here(rows[name], corner):
            outcome.elsewhere.append(name)
        else:
            outcome.missed.append(name)

    # Refuse a run whose exit code and lines disagree
    counted_miss = bool(outcome.missed or outcome.elsewhere)
    if not outcome.figures:
        outcome.problems.append("no figures were printed")
    if returncode not in (0, 1):
        outcome.problems.append(f"signoff sim exited with {returncode}")
    elif returncode == 1 and not counted_miss:
        outcome.problems.append("signoff sim exited with 1 and no row was missed")
    elif returncode == 0 and counted_miss:
        outcome.problems.append("signoff sim exited with 0 and a row was missed")
    outcome.ran = not outcome.problems
    return outcome


def sampled_benches(rows):
    """Benches with a mismatch row, whose samples signoff runs side by side."""
    return {row["figure"].split(".")[0] for row in rows.values() if row.get("samples")}


def cores_for(bench, sampled, jobs):
    """Simulators that one bench may use: half of them for a mismatch bench, else one."""
    return max(1, jobs // 2) if bench in sampled else 1


def schedule(benches, sampled):
    """The long benches first, then mismatch benches, then the rest in the configuration's order."""
    first = [bench for bench in LONG_BENCHES if bench in benches]
    first += [bench for bench in benches if bench in sampled and bench not in first]
    return first + [bench for bench in benches if bench not in first]


def run_bench(bench, rows, cores, out):
    """One signoff sim run in its own folder, with its wall and CPU time."""
    folder = Path(out) / bench
    log = Path(out) / f"{bench}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", str(cores),
               "--out", str(folder)]
    started = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   text=True)
        # wait4 gives this child's own CPU time, which the other benches' threads do not share
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text()
    outcome = classify(bench, process.returncode, output, rows)
    outcome.cores = cores
    outcome.wall_s = time.time() - started
    outcome.cpu_s = usage.ru_utime + usage.ru_stime
    return outcome, output


def run_all(benches, rows, jobs, out, run=run_bench):
    """Every bench, side by side within jobs simulators; outcomes in the configuration's order."""
    sampled = sampled_benches(rows)
    state = {"free": jobs}
    condition = threading.Condition()
    printing = threading.Lock()
    outcomes = {}

    def work(bench, cores):
        # A bench whose run raises is reported, so that the others still finish
        try:
            outcome, output = run(bench, rows, cores, out)
        except Exception as error:  # noqa: BLE001
            outcome, output = Outcome(bench, problems=[f"the run raised {error!r}"]), ""
        with printing:
            print(f"== {bench} at {CORNER} ({outcome.wall_s:.0f} s)", flush=True)
            if output.strip():
                print(output.rstrip(), flush=True)
        with condition:
            outcomes[bench] = outcome
            state["free"] += cores
            condition.notify_all()

    threads = []
    for bench in schedule(benches, sampled):
        cores = cores_for(bench, sampled, jobs)
        with condition:
            condition.wait_for(lambda: state["free"] >= cores)
            state["free"] -= cores
        with printing:
            print(f"started {bench} with {cores} simulator{'s' if cores > 1 else ''}", flush=True)
        thread = threading.Thread(target=work, args=(bench, cores))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    return [outcomes[bench] for bench in benches]


def summary(outcomes, pending, wall_s, jobs):
    """Summary lines and the exit status: 2 if a bench could not run, 1 for a gating miss."""
    lines = [f"summary at {CORNER} (signoff sim {CONFIG} BENCH --corner {CORNER}), "
             f"{jobs} simulators at a time"]
    unmet, broken = [], []
    for outcome in outcomes:
        notes = []
        if not outcome.ran:
            notes.append("could not run: " + "; ".join(outcome.problems))
            broken.append(outcome.bench)
        if outcome.missed:
            notes.append("missed " + ", ".join(
                name + (" (pending)" if name in pending else "") for name in outcome.missed))
            unmet += [name for name in outcome.missed if name not in pending]
        if outcome.stretch:
            notes.append("missed " + ", ".join(outcome.stretch) + " (stretch, gates nothing)")
        if outcome.elsewhere:
            notes.append("missed " + ", ".join(outcome.elsewhere)
                         + f" (judged at other corners, not at {CORNER})")
        if outcome.ran and not outcome.missed:
            count = len(outcome.met)
            notes.insert(0, f"{count} row{'s' if count != 1 else ''} met" if count
                         else "no row gates here")
        lines.append(f"{outcome.bench:10s} {outcome.wall_s:7.1f} s wall {outcome.cpu_s:7.1f} s "
                     f"CPU  {'; '.join(notes)}")
    lines.append(f"wall time {wall_s:.0f} s ({wall_s / 60:.1f} min)")
    if broken:
        lines.append(f"benches that could not run: {', '.join(broken)}")
    if unmet:
        lines.append(f"rows missed and not pending: {', '.join(unmet)}")
    if not broken and not unmet:
        lines.append("every bench ran and every row that gates at this corner is met or pending")
    return lines, 2 if broken else 1 if unmet else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make typical",
                                     description="Run every bench at the typical corner.")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"simulators at a time over all benches (default {JOBS})")
    parser.add_argument("--out", type=Path, default=OUT,
                        help="folder that holds one run folder a bench")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 2
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    benches, rows = load_config(CONFIG)
    pending = pending_rows()
    started = time.time()
    outcomes = run_all(benches, rows, args.jobs, out)
    lines, status = summary(outcomes, pending, time.time() - started, args.jobs)
    print("\n" + "\n".join(lines), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
