"""Trim bench for one mismatch sample at 5 GHz"""

import math
import sys
import tomllib

from benches import runner
from trim import procedure
from trim.bench import (CODES, NOISE_PORTS, PICK_FREQ, code_sweep, corner_name, deck,
                        noise_factor, run_command, set_code, tester_row, work_folder)

LIMITS = runner.ROOT / "signoff" / "lna.limits.toml"
# Two solves of the same circuit agree to the solver's tolerance, far below a new mismatch draw
SAME_CURRENT_REL = 1e-4
PROBE = "@n.xlna.xcore.xma.nsg13_lv_nmos[ids]"


def nf_limit_db():
    """The specification's NF limit, from the locked nf_max row; each sample meets it at 5 GHz."""
    for row in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if row.get("name") == "nf_max" and "max" in row:
            return float(row["max"])
    sys.exit(f"error: {LIMITS} has no nf_max row with a max")


def main():
    limit_db = nf_limit_db()
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"trim_mc bench at {corner_name()}, work in {folder}", flush=True)

    # Sweep codes in one run, M_A's current at code 8 before and after
    control = set_code(8) + f"op\nlet ia_first = {PROBE}\n"
    control += code_sweep(2, PICK_FREQ, PICK_FREQ * 1.02)
    control += set_code(8) + f"op\nlet ia_last = {PROBE}\n"
    control += 'let ia_first_ua = 1e6*op1.ia_first\nlet ia_last_ua = 1e6*ia_last\n'
    control += 'echo "ia_first_ua = $&ia_first_ua"\necho "ia_last_ua = $&ia_last_ua"\n'
    print("sweeping 16 codes at 5 GHz by alter, no reset", flush=True)
    log = runner.run(deck(NOISE_PORTS, control), folder, name="codes")
    values = runner.figures(log)
    for name in ("ia_first_ua", "ia_last_ua"):
        if name not in values:
            raise runner.SimulationError(f"{name} not printed")
    first, last = values["ia_first_ua"], values["ia_last_ua"]

    # Write tester data and pick
    tester_file = folder / "tester.csv"
    nf = {}
    with open(tester_file, "w") as handle:
        handle.write(",".join(procedure.HEADER) + "\n")
        for code in CODES:
            freq, gain = runner.read_table(folder / f"gain_{code}.dat")[0][:2]
            noise_freq, noise_v = runner.read_table(folder / f"noise_{code}.dat")[0][:2]
            if abs(freq - PICK_FREQ) > 1 or abs(noise_freq - PICK_FREQ) > 1:
                raise runner.SimulationError(f"code {code}: data not at 5 GHz")
            handle.write(tester_row(code, freq, gain, noise_v))
            nf[code] = 10 * math.log10(noise_factor(noise_v, gain))
    pick = procedure.pick_code(procedure.read_tester_data(tester_file), PICK_FREQ)
    print("code  NF 5 GHz")
    for code in CODES:
        print(f"{code:4d}  {nf[code]:8.3f}")
    print(f"procedure picks code {pick.code}", flush=True)

    nf_picked = nf[pick.code]
    print(f"trim_code = {pick.code}")
    print(f"nf_5g_db = {nf_picked:.4f}")
    print(f"nf_pass = {1 if nf_picked <= limit_db else 0}")
    print(f"ia_first_ua = {first:.6f}")
    print(f"ia_last_ua = {last:.6f}")

    # Refuse a run whose codes did not all see the same mismatch draw
    if abs(first - last) > SAME_CURRENT_REL * abs(first):
        print(f"error: M_A current at code 8 moved from {first} to {last} uA", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run_command(main)
