"""Every bench at the typical corner"""

import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
CORNER = "typ"
# signoff runs the samples of a mismatch bench side by side; keep to three simulators
CORES = 3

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
    problems: list = field(default_factory=list)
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

    # Sort rows, ignoring those that do not gate at this corner
    for name, status in statuses.items():
        if name not in rows:
            outcome.problems.append(f"row {name} is not in the configuration")
        elif status == "not measured":
            outcome.problems.append(f"row {name} was not measured")
        elif not judged_here(rows[name], corner):
            continue
        elif status == "met":
            outcome.met.append(name)
        else:
            outcome.missed.append(name)

    # Refuse a run whose exit code and lines disagree
    if not outcome.figures:
        outcome.problems.append("no figures were printed")
    if returncode not in (0, 1):
        outcome.problems.append(f"signoff sim exited with {returncode}")
    elif returncode == 1 and "missed" not in statuses.values():
        outcome.problems.append("signoff sim exited with 1 and no row was missed")
    elif returncode == 0 and "missed" in statuses.values():
        outcome.problems.append("signoff sim exited with 0 and a row was missed")
    outcome.ran = not outcome.problems
    return outcome


def run_bench(bench, rows):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER,
                             "-j", str(CORES)], cwd=ROOT, capture_output=True, text=True,
                            check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    print(output.rstrip(), flush=True)
    outcome = classify(bench, result.returncode, output, rows)
    outcome.cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return outcome


def main():
    benches, rows = load_config(CONFIG)
    pending = pending_rows()
    outcomes = []
    for bench in benches:
        print(f"== {bench} at {CORNER}", flush=True)
        outcomes.append(run_bench(bench, rows))

    # Summarise every bench
    print(f"\nsummary at {CORNER} (signoff sim {CONFIG} BENCH --corner {CORNER})")
    unmet, broken = [], []
    for outcome in outcomes:
        if not outcome.ran:
            status = "could not run: " + "; ".join(outcome.problems)
            broken.append(outcome.bench)
        elif outcome.missed:
            notes = [name + (" (pending)" if name in pending else "") for name in outcome.missed]
            status = "missed " + ", ".join(notes)
            unmet += [name for name in outcome.missed if name not in pending]
        else:
            count = len(outcome.met)
            status = f"{count} row{'s' if count != 1 else ''} met" if count else "no row gates here"
        print(f"{outcome.bench:10s} {outcome.cpu_s:7.1f} s CPU  {status}")
    if broken:
        print(f"benches that could not run: {', '.join(broken)}")
        return 2
    if unmet:
        print(f"rows missed and not pending: {', '.join(unmet)}")
        return 1
    print("every bench ran and every row that gates at this corner is met or pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
