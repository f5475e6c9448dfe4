"""Trim bench: 16 codes, tester data, pick, noise figures"""

import math
import os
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

STIMULUS = """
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

Xlna rfin rfout iref code3 code2 code1 code0 vdd 0 lna
"""

# Port resistors are noiseless, so .noise gives the LNA's own output noise alone
NOISE_PORTS = """
V1 src 0 dc 0 ac 1
Rsource src rfin 50 noisy=0
Rload rfout 0 50 noisy=0
"""

SP_PORTS = """
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
"""


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "build/trim"))


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typ")


def deck(ports, control):
    return (f"trim bench\n{runner.preamble(corner_name())}"
            f".include {runner.ROOT}/circuits/lna.spice\n{STIMULUS}{ports}\n"
            f".options sparse\n.control\nset noaskquit\n{control}.endc\n.end\n")


def set_code(code):
    lines = ["let vsupply = @Vdd[dc]"]
    for bit in range(4):
        level = "$&vsupply" if code >> bit & 1 else "0"
        lines.append(f"alter Vc{bit} dc = {level}")
    return "\n".join(lines) + "\n"


def noise_factor(noise_v, gain):
    """F referred to T0, from the device-only output noise and the gain from the source EMF."""
    return 1 + noise_v ** 2 / (gain ** 2 * 4 * BOLTZMANN * T0 * R_SOURCE)


def tester_row(code, freq, gain, noise_v):
    """Gain and output noise into 50 ohm, as a tester sees them with a source at T0."""
    total = noise_v ** 2 + gain ** 2 * 4 * BOLTZMANN * T0 * R_SOURCE
    gain_db = 20 * math.log10(2 * gain)
    noise_dbm_hz = 10 * math.log10(total / R_SOURCE / 1e-3)
    return f"{code},{freq:.6g},{gain_db:.4f},{noise_dbm_hz:.4f}\n"


def worst_in_band(nf_by_code):
    """Worst in-band NF of each code and the code whose worst is least (lower code on a tie)."""
    worst = {code: max(values) for code, values in nf_by_code.items()}
    best = min(sorted(worst), key=lambda code: worst[code])
    return worst, best


def code_sweep(points, start, stop):
    """Control lines for gain and device noise at every code, into gain_N.dat and noise_N.dat."""
    control = ""
    for code in CODES:
        control += set_code(code)
        control += f"ac lin {points} {start} {stop}\n"
        control += f"wrdata gain_{code}.dat mag(v(rfout))\n"
        control += f"noise v(rfout) V1 lin {points} {start} {stop}\n"
        control += "setplot previous\n"
        control += f"wrdata noise_{code}.dat onoise_spectrum\n"
    return control


def run_command(main):
    """Exit with the bench's status; a failed simulation or refused data exits 1."""
    try:
        sys.exit(main())
    except (runner.SimulationError, procedure.TesterDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def sweep_codes(folder):
    """Gain and device noise over the band at every code, in one ngspice run."""
    runner.run(deck(NOISE_PORTS, code_sweep(BAND_POINTS, BAND_START, BAND_STOP)), folder,
               name="codes")

    results = {}
    for code in CODES:
        gain = runner.read_table(folder / f"gain_{code}.dat")
        noise = runner.read_table(folder / f"noise_{code}.dat")
        if len(gain) != BAND_POINTS or len(noise) != BAND_POINTS:
            raise runner.SimulationError(f"code {code}: expected {BAND_POINTS} points")
        rows = []
        for (freq, magnitude), (noise_freq, density) in zip(
                [(row[0], row[1]) for row in gain], [(row[0], row[1]) for row in noise]):
            if abs(freq - noise_freq) > 1:
                raise runner.SimulationError(f"code {code}: ac and noise grids differ")
            rows.append((freq, magnitude, density))
        results[code] = rows
    return results


def picked_code_checks(folder, code):
    """S-parameters and per-device noise at the picked code."""
    control = set_code(code)
    control += f"sp lin {BAND_POINTS} {BAND_START} {BAND_STOP} 0\n"
    control += "let s21_min = vecmin(db(s_2_1))\nlet s11_max = vecmax(db(s_1_1))\n"
    control += 'echo "s21_min = $&s21_min"\necho "s11_max = $&s11_max"\n'
    runner_log = runner.run(deck(SP_PORTS, control), folder, name="picked_sp")
    values = runner.figures(runner_log)
    for name in ("s21_min", "s11_max"):
        if name not in values:
            raise runner.SimulationError(f"picked code: {name} not printed")

    control = set_code(code)
    control += f"noise v(rfout) V1 lin 1 {PICK_FREQ} {PICK_FREQ} 1\n"
    control += "setplot noise1\nset filetype=ascii\nwrite contributions.raw all\n"
    control += "ac lin 1 5e9 5e9\nwrdata gain_picked.dat mag(v(rfout))\n"
    runner.run(deck(NOISE_PORTS, control), folder, name="picked_noise")
    return values, runner.read_raw(folder / "contributions.raw"), \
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
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"trim bench at {corner_name()}, work in {folder}", flush=True)

    # Sweep all codes
    print("sweeping 16 codes: ac and noise from 3.1 to 7 GHz", flush=True)
    results = sweep_codes(folder)

    # Write tester data
    tester_file = folder / "tester.csv"
    with open(tester_file, "w") as handle:
        handle.write(",".join(procedure.HEADER) + "\n")
        for code, rows in results.items():
            for freq, gain, noise_v in rows:
                handle.write(tester_row(code, freq, gain, noise_v))
    print(f"wrote {tester_file}", flush=True)

    # Pick with the production procedure
    pick = procedure.pick_code(procedure.read_tester_data(tester_file), PICK_FREQ)
    print(f"procedure picks code {pick.code} at 5 GHz", flush=True)

    # Noise figures per code
    nf = {code: [10 * math.log10(noise_factor(noise_v, gain)) for _, gain, noise_v in rows]
          for code, rows in results.items()}
    freqs = [freq for freq, _, _ in results[0]]
    index_5g = min(range(len(freqs)), key=lambda i: abs(freqs[i] - PICK_FREQ))
    if abs(freqs[index_5g] - PICK_FREQ) > 1:
        raise runner.SimulationError("band grid misses 5 GHz")
    print("code  NF 5 GHz  NF worst in band  gain 5 GHz", flush=True)
    for code in CODES:
        gain_db = 20 * math.log10(2 * results[code][index_5g][1])
        print(f"{code:4d}  {nf[code][index_5g]:8.3f}  {max(nf[code]):16.3f}  {gain_db:10.2f}")
    worst, best_code = worst_in_band(nf)

    # Check the picked code
    values, vectors, gain_5g = picked_code_checks(folder, pick.code)
    parts, total = contribution_table(vectors, gain_5g)
    print(f"noise contributions at 5 GHz, code {pick.code} (share of F - 1 = {total:.3f})")
    for device, share in parts:
        if share >= 0.001:
            print(f"  {device:40s} {share:7.3f}")

    print(f"trim_code = {pick.code}")
    print(f"nf_max_db = {worst[pick.code]:.4f}")
    print(f"nf_5g_db = {nf[pick.code][index_5g]:.4f}")
    print(f"nf_best_max_db = {worst[best_code]:.4f}")
    print(f"nf_penalty_db = {worst[pick.code] - worst[best_code]:.4f}")
    print(f"s21_min_db = {values['s21_min']:.4f}")
    print(f"s11_max_db = {values['s11_max']:.4f}")
    return 0


if __name__ == "__main__":
    run_command(main)
