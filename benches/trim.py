"""Trim bench at tester conditions and at the corner"""

import math
import os
import random
import sys
from pathlib import Path

from benches import runner
from trim import procedure

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
BAND_POINTS = 40
BAND_START = 3.1e9
BAND_STOP = 7.0e9
PICK_FREQ = 5.0e9
CODES = range(16)

# Tester conditions and repeatability (rms error in dB)
TESTER_TEMP = 27.0
TESTER_VDD = 1.2
NOISE_ERROR_DB = 0.1
GAIN_ERROR_DB = 0.05
ERROR_SEED = "lna tester"

# Sweep grids: 5 GHz for the tester, the band at the corner
TESTER_GRID = (2, PICK_FREQ, PICK_FREQ * 1.02)
BAND_GRID = (BAND_POINTS, BAND_START, BAND_STOP)

CODE_PINS = """
* supply, bench current and code pins
Vdd vdd 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 10Meg
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Rc3 c3 code3 1k
Rc2 c2 code2 1k
Rc1 c1 code1 1k
Rc0 c0 code0 1k
"""

STIMULUS = CODE_PINS + """
* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
"""

# Port resistors are noiseless, so .noise gives the LNA's own output noise alone
NOISE_PORTS = """
V1 src 0 dc 0 ac 1
Rsource src rfin 50 noisy=0
Rload rfout 0 50 noisy=0
"""


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "build/trim"))


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typ")


def environment_number(key):
    text = os.environ.get(key)
    if text is None:
        raise runner.SimulationError(f"{key} is not set")
    try:
        value = float(text)
    except ValueError:
        raise runner.SimulationError(f"{key} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise runner.SimulationError(f"{key} is {text!r}, not a number")
    return value


def corner_conditions():
    """Temperature and supply of the corner, as signoff sets them."""
    return environment_number("SIGNOFF_TEMP"), environment_number("SIGNOFF_VDD")


def deck(ports, control, preamble=runner.preamble):
    return (f"trim bench\n{preamble(corner_name())}"
            f".include {runner.ROOT}/circuits/lna.spice\n{STIMULUS}{ports}\n"
            f".options sparse\n.control\nset noaskquit\n{control}.endc\n.end\n")


def set_conditions(temp, vdd):
    """Move the next analyses to temp and vdd; the code pins follow at the next set_code."""
    return f"option temp={temp:g}\nalter Vdd dc = {vdd:g}\n"


def set_code(code):
    # Drive the code pins at the present supply level, so call it after every supply change
    lines = ["let vsupply = @Vdd[dc]"]
    for bit in range(4):
        level = "$&vsupply" if code >> bit & 1 else "0"
        lines.append(f"alter Vc{bit} dc = {level}")
    return "\n".join(lines) + "\n"


def noise_factor(noise_v, gain):
    """F referred to T0, from the device-only output noise and the gain from the source EMF."""
    return 1 + noise_v ** 2 / (gain ** 2 * 4 * BOLTZMANN * T0 * R_SOURCE)


def s_parameters(v_in, v_out):
    """S11 and S21 in dB from the port voltages of a 1 V source EMF behind 50 ohm into 50 ohm."""
    s11 = 2 * v_in - 1
    s21 = 2 * v_out
    return 20 * math.log10(abs(s11)), 20 * math.log10(abs(s21))


def tester_errors(seed):
    """Fixed-seed gain and noise errors of the tester, one pair for each code."""
    draw = random.Random(f"{ERROR_SEED} {seed}")
    return {code: (draw.gauss(0, GAIN_ERROR_DB), draw.gauss(0, NOISE_ERROR_DB)) for code in CODES}


def tester_row(code, freq, gain, noise_v, gain_error_db=0.0, noise_error_db=0.0):
    """Gain and output noise into 50 ohm, as a tester reads them with a source at T0."""
    total = noise_v ** 2 + gain ** 2 * 4 * BOLTZMANN * T0 * R_SOURCE
    gain_db = 20 * math.log10(2 * gain) + gain_error_db
    noise_dbm_hz = 10 * math.log10(total / R_SOURCE / 1e-3) + noise_error_db
    return f"{code},{freq:.6g},{gain_db:.4f},{noise_dbm_hz:.4f}\n"


def worst_in_band(nf_by_code):
    """Worst in-band NF of each code and the code whose worst is least (lower code on a tie)."""
    worst = {code: max(values) for code, values in nf_by_code.items()}
    best = min(sorted(worst), key=lambda code: worst[code])
    return worst, best


def code_sweep(prefix, ac_grid, noise_grid):
    """Control lines for port voltages and device noise at every code, into PREFIX files."""
    control = ""
    for code in CODES:
        control += set_code(code)
        control += "ac lin {} {} {}\n".format(*ac_grid)
        control += (f"wrdata {prefix}ac_{code}.dat real(v(rfin)) imag(v(rfin))"
                    " real(v(rfout)) imag(v(rfout))\n")
        control += "noise v(rfout) V1 lin {} {} {}\n".format(*noise_grid)
        control += "setplot previous\n"
        control += f"wrdata {prefix}noise_{code}.dat onoise_spectrum\n"
    return control


def read_sweep(folder, prefix, ac_points=None, noise_points=None):
    """Per code: ac rows (freq, gain, v_in, v_out) and noise rows (freq, density)."""
    sweep = {}
    for code in CODES:
        ac = runner.read_table(folder / f"{prefix}ac_{code}.dat")
        noise = runner.read_table(folder / f"{prefix}noise_{code}.dat")
        if ac_points and len(ac) != ac_points or noise_points and len(noise) != noise_points:
            raise runner.SimulationError(
                f"{prefix}code {code}: expected {ac_points} ac and {noise_points} noise points")
        if any(len(row) != 8 for row in ac) or any(len(row) != 2 for row in noise):
            raise runner.SimulationError(f"{prefix}code {code}: unexpected columns")
        ac_rows = []
        for row in ac:
            v_out = complex(row[5], row[7])
            ac_rows.append((row[0], abs(v_out), complex(row[1], row[3]), v_out))
        noise_rows = [(row[0], row[1]) for row in noise]
        sweep[code] = (ac_rows, noise_rows)
    return sweep


def at_frequency(rows, freq):
    """The row at freq from rows that start with their frequency."""
    for row in rows:
        if abs(row[0] - freq) <= 1:
            return row
    raise runner.SimulationError(f"no point at {freq:g} Hz")


def noise_figures(ac_rows, noise_rows):
    """NF in dB at each noise point, with the gain of the ac point at the same frequency."""
    return [(freq, 10 * math.log10(noise_factor(density, at_frequency(ac_rows, freq)[1])))
            for freq, density in noise_rows]


def match_and_gain(ac_rows):
    """Least S21 and largest S11 in dB over the ac points."""
    pairs = [s_parameters(v_in, v_out) for _, _, v_in, v_out in ac_rows]
    return min(s21 for _, s21 in pairs), max(s11 for s11, _ in pairs)


def write_tester_file(path, sweep, seed):
    """Tester data at 5 GHz from the tester pass, with the tester's fixed-seed errors."""
    errors = tester_errors(seed)
    with open(path, "w") as handle:
        handle.write(",".join(procedure.HEADER) + "\n")
        for code in CODES:
            ac_rows, noise_rows = sweep[code]
            freq, density = at_frequency(noise_rows, PICK_FREQ)
            gain = at_frequency(ac_rows, PICK_FREQ)[1]
            handle.write(tester_row(code, freq, gain, density, *errors[code]))


def sample_seed():
    """The mismatch sample's seed, or 'nominal' where signoff runs no sample (an empty seed)."""
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise runner.SimulationError("SIGNOFF_SEED is not set")
    if text == "":
        return "nominal"
    if not text.isdigit():
        raise runner.SimulationError(f"SIGNOFF_SEED is {text!r}, not a whole number")
    return int(text)


def run_command(main):
    """Exit with the bench's status; a failed simulation or refused data exits 1."""
    try:
        sys.exit(main())
    except (runner.SimulationError, procedure.TesterDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def report_pick(pick):
    """Say which code the fit picks, beside the raw minimum and the fit's residual."""
    print(f"procedure picks code {pick.code} at 5 GHz (raw minimum at code {pick.raw_code}, fit "
          f"residual {pick.residual_db:.3f} dB)", flush=True)
    if pick.residual_too_high(NOISE_ERROR_DB):
        print(f"warning: the fit residual is above {procedure.RESIDUAL_WARN_RATIO:g} times the "
              f"tester's {NOISE_ERROR_DB} dB", flush=True)


def picked_contributions(folder, code, temp, vdd):
    """Per-device noise at 5 GHz at the picked code, at the corner."""
    control = set_conditions(temp, vdd) + set_code(code)
    control += f"noise v(rfout) V1 lin 1 {PICK_FREQ} {PICK_FREQ} 1\n"
    control += "setplot noise1\nset filetype=ascii\nwrite contributions.raw all\n"
    control += f"ac lin 1 {PICK_FREQ} {PICK_FREQ}\nwrdata gain_picked.dat mag(v(rfout))\n"
    runner.run(deck(NOISE_PORTS, control), folder, name="picked_noise")
    return runner.read_raw(folder / "contributions.raw"), \
        runner.read_table(folder / "gain_picked.dat")[0][1]


def contribution_table(vectors, gain):
    """Share of F - 1 of each device at 5 GHz, largest first."""
    reference = gain ** 2 * 4 * BOLTZMANN * T0 * R_SOURCE
    parts = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.endswith("_thermal") or device.rsplit("_", 1)[-1] in (
                "flicker", "ibd", "ibs", "idid", "igd", "igs", "igig", "rbulk", "rgate",
                "rdrain", "rsource", "rwell", "rjund", "rjuns", "ididedge", "body", "end"):
            continue
        parts[device] = values[0] ** 2 / reference
    total = vectors["onoise_spectrum"][0] ** 2 / reference
    return sorted(parts.items(), key=lambda item: -item[1]), total


def main():
    temp, vdd = corner_conditions()
    seed = sample_seed()
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"trim bench at {corner_name()} ({temp:g} C, {vdd:g} V), work in {folder}", flush=True)

    # Sweep all codes at tester conditions, then over the band at the corner
    print(f"sweeping 16 codes at {TESTER_TEMP:g} C and {TESTER_VDD:g} V, then at the corner",
          flush=True)
    control = set_conditions(TESTER_TEMP, TESTER_VDD) + code_sweep("tester_", TESTER_GRID,
                                                                   TESTER_GRID)
    control += set_conditions(temp, vdd) + code_sweep("corner_", BAND_GRID, BAND_GRID)
    runner.run(deck(NOISE_PORTS, control), folder, name="codes")
    tester = read_sweep(folder, "tester_")
    corner = read_sweep(folder, "corner_", BAND_POINTS, BAND_POINTS)

    # Pick from tester data with the production procedure
    tester_file = folder / "tester.csv"
    write_tester_file(tester_file, tester, seed)
    print(f"wrote {tester_file} (errors {GAIN_ERROR_DB} dB rms on gain, {NOISE_ERROR_DB} dB rms"
          f" on noise, seed {seed})", flush=True)
    pick = procedure.pick_code(procedure.read_tester_data(tester_file), PICK_FREQ)
    report_pick(pick)

    # Judge every code at the corner
    nf = {code: noise_figures(*corner[code]) for code in CODES}
    nf_5g = {code: at_frequency(nf[code], PICK_FREQ)[1] for code in CODES}
    worst, best_code = worst_in_band({code: [value for _, value in nf[code]] for code in CODES})
    print("code  NF 5 GHz  NF worst in band  S21 5 GHz")
    for code in CODES:
        s21_5g = s_parameters(*at_frequency(corner[code][0], PICK_FREQ)[2:])[1]
        print(f"{code:4d}  {nf_5g[code]:8.3f}  {worst[code]:16.3f}  {s21_5g:9.2f}")
    s21_min, s11_max = match_and_gain(corner[pick.code][0])

    # Show noise contributions at the picked code
    vectors, gain_5g = picked_contributions(folder, pick.code, temp, vdd)
    parts, total = contribution_table(vectors, gain_5g)
    print(f"noise contributions at 5 GHz, code {pick.code} (share of F - 1 = {total:.3f})")
    for device, share in parts:
        if share >= 0.001:
            print(f"  {device:40s} {share:7.3f}")

    print(f"trim_code = {pick.code}")
    print(f"trim_code_raw = {pick.raw_code}")
    print(f"fit_residual_db = {pick.residual_db:.4f}")
    print(f"nf_max_db = {worst[pick.code]:.4f}")
    print(f"nf_5g_db = {nf_5g[pick.code]:.4f}")
    print(f"nf_best_max_db = {worst[best_code]:.4f}")
    print(f"nf_penalty_db = {worst[pick.code] - worst[best_code]:.4f}")
    print(f"s21_min_db = {s21_min:.4f}")
    print(f"s11_max_db = {s11_max:.4f}")
    return 0


if __name__ == "__main__":
    run_command(main)
