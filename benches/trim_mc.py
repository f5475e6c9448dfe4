"""Trim bench for one mismatch sample"""

import sys
import tomllib

from benches import runner
from trim import procedure
from benches.trim import (BAND_GRID, CODES, NOISE_PORTS, PICK_FREQ, TESTER_GRID, TESTER_TEMP,
                        TESTER_VDD, at_frequency, code_sweep, corner_conditions, corner_name,
                        deck, match_and_gain, noise_figures, read_sweep, report_pick,
                        run_command, sample_seed, set_code, set_conditions, work_folder,
                        write_tester_file)

LIMITS = runner.ROOT / "signoff" / "lna.limits.toml"
# Two solves of the same circuit agree to the solver's tolerance, far below a new mismatch draw
SAME_CURRENT_REL = 1e-4
PROBE = "@n.xlna.xcore.xma.nsg13_lv_nmos[ids]"
NOISE_GRID = TESTER_GRID


def nf_limit_db():
    """The specification's NF limit, from the locked nf_max row; each sample meets it at 5 GHz."""
    for row in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if row.get("name") == "nf_max" and "max" in row:
            return float(row["max"])
    raise runner.SimulationError(f"{LIMITS} has no nf_max row with a max")


def code8_current(name):
    """Control lines that print M_A's current at code 8 in uA under name."""
    return (set_code(8) + f"op\nlet {name} = 1e6*{PROBE}\n"
            f"echo \"{name} = $&{name}\"\n")


def above_code8(nf_5g, code):
    """1 where NF at 5 GHz at code is above code 8's, else 0 (a tie is not above)."""
    return 1 if nf_5g[code] > nf_5g[8] else 0


def current_checks(first, corner, last, at_tester):
    """Problems with M_A's three code-8 currents; an empty list when the run is sound."""
    problems = []
    if abs(first - last) > SAME_CURRENT_REL * abs(first):
        problems.append(f"M_A current at code 8 moved from {first} to {last} uA at tester "
                        "conditions, so the codes did not all see one mismatch draw")
    moved = abs(corner - first) > SAME_CURRENT_REL * abs(first)
    if at_tester and moved:
        problems.append(f"the corner is at tester conditions, yet M_A's current moved from "
                        f"{first} to {corner} uA")
    if not at_tester and not moved:
        problems.append(f"M_A current at the corner equals the tester's ({corner} uA), so the "
                        "corner's temperature and supply did not take effect")
    return problems


def main():
    limit_db = nf_limit_db()
    temp, vdd = corner_conditions()
    seed = sample_seed()
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"trim_mc bench at {corner_name()} ({temp:g} C, {vdd:g} V), seed {seed}, work in "
          f"{folder}", flush=True)

    # Sweep in one run: tester pass, corner pass, tester conditions again
    # Codes change by alter with no reset, so every pass sees the same mismatch draw.
    control = set_conditions(TESTER_TEMP, TESTER_VDD) + code8_current("ia_first_ua")
    control += code_sweep("tester_", TESTER_GRID, TESTER_GRID)
    control += set_conditions(temp, vdd) + code8_current("ia_corner_ua")
    control += code_sweep("corner_", BAND_GRID, NOISE_GRID)
    control += set_conditions(TESTER_TEMP, TESTER_VDD) + code8_current("ia_last_ua")
    print("sweeping 16 codes at tester conditions and at the corner by alter, no reset",
          flush=True)
    # Mismatch is specified on the schematic, so the core stays a schematic here
    log = runner.run(deck(NOISE_PORTS, control, runner.core_schematic), folder, name="codes")
    values = runner.figures(log)
    for name in ("ia_first_ua", "ia_corner_ua", "ia_last_ua"):
        if name not in values:
            raise runner.SimulationError(f"{name} not printed")
    tester = read_sweep(folder, "tester_")
    corner = read_sweep(folder, "corner_", ac_points=BAND_GRID[0])

    # Pick from tester data
    tester_file = folder / "tester.csv"
    write_tester_file(tester_file, tester, seed)
    pick = procedure.pick_code(procedure.read_tester_data(tester_file), PICK_FREQ)
    print("code  NF 5 GHz  S21 min  S11 max")
    nf_5g = {}
    for code in CODES:
        nf_5g[code] = at_frequency(noise_figures(*corner[code]), PICK_FREQ)[1]
        s21_min, s11_max = match_and_gain(corner[code][0])
        print(f"{code:4d}  {nf_5g[code]:8.3f}  {s21_min:7.2f}  {s11_max:7.2f}")
    report_pick(pick)

    s21_min, s11_max = match_and_gain(corner[pick.code][0])
    first, last = values["ia_first_ua"], values["ia_last_ua"]
    print(f"trim_code = {pick.code}")
    print(f"trim_code_raw = {pick.raw_code}")
    print(f"fit_residual_db = {pick.residual_db:.4f}")
    print(f"nf_5g_db = {nf_5g[pick.code]:.4f}")
    print(f"nf_pass = {1 if nf_5g[pick.code] <= limit_db else 0}")
    print(f"ia_first_ua = {first:.6f}")
    print(f"ia_last_ua = {last:.6f}")
    print(f"ia_corner_ua = {values['ia_corner_ua']:.6f}")
    print(f"s21_min_db = {s21_min:.4f}")
    print(f"s11_max_db = {s11_max:.4f}")
    print(f"nf_code8_5g_db = {nf_5g[8]:.4f}")
    print(f"nf_picked_5g_db = {nf_5g[pick.code]:.4f}")
    print(f"nf_5g_code8_db = {nf_5g[8]:.4f}")
    print(f"nf_5g_code15_db = {nf_5g[15]:.4f}")
    print(f"above_code8 = {above_code8(nf_5g, pick.code)}")

    # Refuse a run with a new draw or a corner that did not take effect
    at_tester = temp == TESTER_TEMP and vdd == TESTER_VDD
    problems = current_checks(first, values["ia_corner_ua"], last, at_tester)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    run_command(main)
