"""Model bench: block fits, Verilog-A model and transistor S21"""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

from benches import runner
from model import fit

F0 = 5.0e9
SPACING = 10e6
WINDOW = 1 / SPACING
BINS = (F0 - SPACING, F0, F0 + SPACING, F0 + 2 * SPACING)
TONE_DBM = -30.0
STEP = "5p"
# The blocks start from their operating point, not from a supply ramp. The tones shift the
# gate bias of M_A through its 6 kohm feed (about 50 ns), so the core's window opens 100 ns
# after the tones; at slow_cold IIP3 read 0.04 dB higher after 20 ns, and the same after
# 200 ns. The follower's own gate feed settles within 20 ns.
CORE_SETTLE = 100e-9
FOLLOWER_SETTLE = 20e-9
MODEL_SETTLE = 20e-9
# load fit: start, stop and points of the AC sweep at out
LOAD_SWEEP = (3.5e9, 6.5e9, 7)
R_PORT = fit.R_PORT
LOAD_START = (25.0, 4.4e-9, 260.0, 0.2e-12)
OSDI = runner.ROOT / "build" / "model" / "lna.osdi"
SOURCE = runner.ROOT / "model" / "lna.va"
TOP = runner.ROOT / "circuits" / "lna.spice"

SUPPLY = """
* supply, bench current and trim code 15
Vdd vdd 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 10Meg
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k
"""

TONES = """
* two tones of {dbm:g} dBm available each from 50 ohm
Vtone1 tone1 0 dc 0 ac 1 sin(0 {amplitude:.9g} {f1:.9g} 0)
Vtone2 source tone1 dc 0 sin(0 {amplitude:.9g} {f2:.9g} 0)
Rsource source rfin 50
"""


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "build/model/run"))


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typ")


def probe_cell(text, name="lna_probe", without_core=False):
    """The top cell lna as a subcircuit that also brings out its node out.

    without_core leaves out the instance Xcore, and gives the CG drain net, which then holds
    only capacitors, a DC path so that the operating point can be solved."""
    match = re.search(r"^\.subckt\s+lna\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise runner.SimulationError("circuits/lna.spice holds no subcircuit lna")
    ports = match.group(1).split()
    if "out" in ports:
        raise runner.SimulationError("lna already has a port out")
    body = match.group(2)
    if without_core:
        lines = body.splitlines(keepends=True)
        found = [i for i, line in enumerate(lines) if line.split()[:1] == ["Xcore"]]
        if len(found) != 1:
            raise runner.SimulationError(f"lna holds {len(found)} instances Xcore, not one")
        end = found[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        body = "".join(lines[:found[0]] + lines[end:]) + "Rkeep cgd vss 1G\n"
    return f".subckt {name} {' '.join(ports)} out\n{body}.ends {name}\n"


def preamble():
    """Models, cells and the configuration's simulator options, also outside signoff."""
    options = runner.spice_options()
    return runner.preamble(corner_name()) + (f".options {options}\n" if options else "")


def block_deck(title, circuit, control, without_core=False):
    return (f"{title}\n{preamble()}.include {TOP}\n"
            f"{probe_cell(TOP.read_text(), without_core=without_core)}{SUPPLY}{circuit}\n"
            f".control\nset noaskquit\n{control}.endc\n.end\n")


def read_columns(path, count):
    """x and count y columns of a wrdata file, which writes each vector as an x, y pair."""
    path = Path(path)
    if not path.is_file():
        raise runner.SimulationError(f"missing simulation output: {path}")
    xs, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise runner.SimulationError(f"{path.name} line {number} is not numbers") from None
        if len(values) != 2 * count:
            raise runner.SimulationError(
                f"{path.name} line {number} has {len(values)} columns, not {2 * count}")
        if any(not math.isfinite(value) for value in values):
            raise runner.SimulationError(f"{path.name} line {number} is not finite")
        if any(values[2 * k] != values[0] for k in range(count)):
            raise runner.SimulationError(f"{path.name} line {number}: x columns differ")
        xs.append(values[0])
        for k in range(count):
            columns[k].append(values[2 * k + 1])
    if not xs:
        raise runner.SimulationError(f"empty simulation output: {path}")
    return xs, columns


def read_phasors(path, count, points):
    """Complex columns written as real, imaginary pairs, with their frequencies."""
    freqs, columns = read_columns(path, 2 * count)
    if len(freqs) != points:
        raise runner.SimulationError(f"{Path(path).name} has {len(freqs)} points, not {points}")
    values = [[complex(columns[2 * k][i], columns[2 * k + 1][i]) for i in range(points)]
              for k in range(count)]
    return freqs, values


def read_tones(path, count):
    """Phasors of count waveforms at 2f1 - f2, f1, f2 and 2f2 - f1, over one beat."""
    times, columns = read_columns(path, count)
    try:
        return [fit.phasors(times, column, BINS, WINDOW) for column in columns]
    except fit.FitError as error:
        raise runner.SimulationError(f"{Path(path).name}: {error}") from None


def complex_pairs(*names):
    return " ".join(f"real({name}) imag({name})" for name in names)


def transient(names, data, settle):
    stop = settle + WINDOW
    return (f"save {' '.join(names)}\ntran {STEP} {stop:.6g} {settle:.6g} {STEP}\n"
            f"linearize {' '.join(names)}\nwrdata {data} {' '.join(names)}\n")


def figure(log, name):
    values = runner.figures(log)
    if name not in values or not math.isfinite(values[name]):
        raise runner.SimulationError(f"no figure {name} in the log")
    return values[name]


def tone_sources(amplitude, dbm):
    return TONES.format(dbm=dbm, amplitude=amplitude, f1=BINS[1], f2=BINS[2])


def core_blocks(folder, amplitude):
    """Input admittance, load and transconductance of the core in the whole top cell."""
    circuit = tone_sources(amplitude, TONE_DBM) + (
        "Rload rfout 0 50\n"
        "Iout 0 out dc 0 ac 0\n"
        "Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 out lna_probe\n")
    start, stop, points = LOAD_SWEEP
    control = (
        "op\nlet out_dc = v(out)\necho \"out_dc = $&out_dc\"\n"
        f"ac lin 1 {F0:g} {F0:g}\nwrdata core_input.dat {complex_pairs('v(rfin)')}\n"
        "alter @Vtone1[acmag] = 0\nalter @Iout[acmag] = 1\n"
        f"ac lin {points} {start:g} {stop:g}\nwrdata core_output.dat {complex_pairs('v(out)')}\n")
    log = runner.run(block_deck("model bench: core in its top cell", circuit, control),
                     folder, name="core_ac")

    # two tones, in a deck of their own
    control = transient(("v(rfin)", "v(out)"), "core_tones.dat", CORE_SETTLE)
    runner.run(block_deck("model bench: core in its top cell, two tones", circuit, control),
               folder, name="core_tones")
    out_dc = figure(log, "out_dc")
    _, (v_rfin,) = read_phasors(folder / "core_input.dat", 1, 1)
    freqs, (z_out,) = read_phasors(folder / "core_output.dat", 1, points)
    tones_in, tones_out = read_tones(folder / "core_tones.dat", 2)
    return out_dc, v_rfin[0], freqs, z_out, tones_in, tones_out


def follower_block(folder, out_dc, amplitude):
    """Gain, cubic term and output impedance of the follower, driven at out."""
    circuit = (
        "Rsource rfin 0 50\nRload rfout 0 50\n"
        f"Vdrive1 drive 0 dc {out_dc:.9g} ac 0 sin({out_dc:.9g} {amplitude:.9g} {BINS[1]:.9g} 0)\n"
        f"Vdrive2 out drive dc 0 sin(0 {amplitude:.9g} {BINS[2]:.9g} 0)\n"
        "Iinject 0 rfout dc 0 ac 1\n"
        "Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 out lna_probe\n")
    control = (f"ac lin 1 {F0:g} {F0:g}\nwrdata follower_output.dat {complex_pairs('v(rfout)')}\n"
               + transient(("v(out)", "v(rfout)"), "follower_tones.dat", FOLLOWER_SETTLE))
    runner.run(block_deck("model bench: follower driven at out", circuit, control,
                          without_core=True), folder, name="follower")
    _, (v_rfout,) = read_phasors(folder / "follower_output.dat", 1, 1)
    tones_in, tones_out = read_tones(folder / "follower_tones.dat", 2)
    return v_rfout[0], tones_in, tones_out


def transistor_s21(folder):
    """S21 of the whole LNA at 5 GHz, code 15, between 50 ohm ports."""
    deck = (f"model bench: transistor S21\n{preamble()}.include {TOP}\n"
            f"{SUPPLY}Vsource source 0 dc 0 ac 1\nRsource source rfin 50\nRload rfout 0 50\n"
            "Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna\n"
            f".control\nset noaskquit\nac lin 1 {F0:g} {F0:g}\n"
            f"wrdata transistor_s21.dat {complex_pairs('v(rfout)')}\n.endc\n.end\n")
    runner.run(deck, folder, name="transistor_s21")
    _, (v_rfout,) = read_phasors(folder / "transistor_s21.dat", 1, 1)
    return 20 * math.log10(abs(2 * v_rfout[0]))


def fit_parameters(core, follower):
    """Model parameters from the block simulations, and the blocks' own figures."""
    out_dc, v_rfin, freqs, z_out, core_in, core_out = core
    v_follower, follower_in, follower_out = follower

    # input admittance from the source divider at f0
    y_in = (1 - v_rfin) / R_PORT / fit.complex_gain(v_rfin, 1)

    # load at out
    try:
        load, load_rms = fit.fit_load(freqs, [1 / z for z in z_out], LOAD_START)
    except fit.FitError as error:
        raise runner.SimulationError(f"load fit: {error}") from None

    # core current drawn from out, against the model's own load at each bin
    drawn = [-v * fit.load_admittance(load, f) for v, f in zip(core_out, BINS)]
    gm1, gm3, gm3_low, gm3_high = fit.two_tone_cubic(core_in[1:3], drawn)

    # follower, loaded by 50 ohm, then its Thevenin form
    z_follower = 1 / (1 / v_follower - 1 / R_PORT)
    gain, cubic, cubic_low, cubic_high = fit.two_tone_cubic(follower_in[1:3], follower_out)
    a_f = fit.thevenin(gain, z_follower)
    a_f3 = fit.thevenin(cubic, z_follower)

    params = {"g_in": y_in.real, "b_in": y_in.imag}
    params["gm1"], params["gm1_deg"] = fit.polar(gm1)
    params["gm3"], params["gm3_deg"] = fit.polar(gm3)
    params["r_l"], params["l_pk"], params["r_d"], params["c_out"] = load
    params["a_f"], params["a_f_deg"] = fit.polar(a_f)
    params["a_f3"], params["a_f3_deg"] = fit.polar(a_f3)
    params["r_o"] = z_follower.real
    if params["r_o"] <= 0:
        raise runner.SimulationError(f"follower output resistance {params['r_o']:g} ohm")
    blocks = {
        "out_dc": out_dc, "load_rms": load_rms, "gm3_low": gm3_low, "gm3_high": gm3_high,
        "cubic_low": cubic_low, "cubic_high": cubic_high,
    }
    return params, blocks


def model_card(params):
    lines = [".model lna_fit lna_model"]
    for name, value in params.items():
        lines.append(f"+ {name}={value:.9g}")
    return "\n".join(lines) + "\n"


def check_osdi():
    if not OSDI.is_file():
        raise runner.SimulationError(f"{OSDI} is missing: run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise runner.SimulationError(f"{OSDI} is older than {SOURCE}: run make model")


def model_run(folder, params, amplitude):
    """S21 at f0 and the two-tone on the model."""
    card = folder / "model_card.spice"
    card.write_text("* LNA model parameters, written by model/bench.py\n" + model_card(params))
    deck = (f"model bench: Verilog-A model\n.include {card}\n"
            + tone_sources(amplitude, TONE_DBM)
            + "Rload rfout 0 50\nNlna rfin rfout 0 lna_fit\n"
            f".control\npre_osdi {OSDI}\nset noaskquit\n"
            f"ac lin 1 {F0:g} {F0:g}\nwrdata model_s21.dat {complex_pairs('v(rfout)')}\n"
            + transient(("v(rfout)",), "model_tones.dat", MODEL_SETTLE) + ".endc\n.end\n")
    runner.run(deck, folder, name="model")
    _, (v_rfout,) = read_phasors(folder / "model_s21.dat", 1, 1)
    (tones,) = read_tones(folder / "model_tones.dat", 1)
    return 20 * math.log10(abs(2 * v_rfout[0])), [abs(value) for value in tones]


def main():
    folder = work_folder().resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_osdi()
    amplitude = fit.tone_amplitude(TONE_DBM)
    pin_dbm = fit.available_dbm(amplitude)
    print(f"model bench at {corner_name()}, work in {folder}", flush=True)

    # Core in its top cell: admittances, then two tones
    print("core: input admittance, load at out and two tones", flush=True)
    begin = time.time()
    core = core_blocks(folder, amplitude)
    print(f"  {time.time() - begin:.0f} s", flush=True)

    # Follower alone at the core's output level
    print("follower: output impedance and two tones at out's level", flush=True)
    begin = time.time()
    follower = follower_block(folder, core[0], abs(core[5][1]))
    print(f"  {time.time() - begin:.0f} s", flush=True)

    params, blocks = fit_parameters(core, follower)
    (folder / "parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in params.items()))

    # Model and transistors
    print("model: S21 and two tones; transistors: S21", flush=True)
    s21_model, tones = model_run(folder, params, amplitude)
    s21_transistor = transistor_s21(folder)
    iip3 = fit.iip3_dbm(pin_dbm, tones)
    core_iip3 = fit.iip3_dbm(pin_dbm, [abs(value) for value in core[5]])

    print(f"core alone, read at out: IIP3 {core_iip3:.2f} dBm; gm3 sides "
          f"{abs(blocks['gm3_low']):.4g} and {abs(blocks['gm3_high']):.4g} A/V^3")
    print(f"follower cubic sides {abs(blocks['cubic_low']):.4g} and "
          f"{abs(blocks['cubic_high']):.4g} 1/V^2, load fit rms {blocks['load_rms']:.4f}")
    print(f"out_dc_v = {blocks['out_dc']:.4f}")
    print(f"g_in_ms = {params['g_in'] * 1e3:.4f}")
    print(f"b_in_ms = {params['b_in'] * 1e3:.4f}")
    print(f"gm1_ms = {params['gm1'] * 1e3:.4f}")
    print(f"gm1_deg = {params['gm1_deg']:.3f}")
    print(f"gm3_ma_v3 = {params['gm3'] * 1e3:.4f}")
    print(f"gm3_deg = {params['gm3_deg']:.3f}")
    print(f"r_l_ohm = {params['r_l']:.4f}")
    print(f"l_pk_nh = {params['l_pk'] * 1e9:.4f}")
    print(f"r_d_ohm = {params['r_d']:.3f}")
    print(f"c_out_ff = {params['c_out'] * 1e15:.3f}")
    print(f"a_f = {params['a_f']:.5f}")
    print(f"a_f_deg = {params['a_f_deg']:.3f}")
    print(f"a_f3_v2 = {params['a_f3']:.5f}")
    print(f"a_f3_deg = {params['a_f3_deg']:.3f}")
    print(f"r_o_ohm = {params['r_o']:.4f}")
    print(f"iip3_dbm = {iip3:.4f}")
    print(f"s21_model_db = {s21_model:.4f}")
    print(f"s21_transistor_db = {s21_transistor:.4f}")
    print(f"s21_error_db = {abs(s21_model - s21_transistor):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulator cpu time {used.ru_utime + used.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.SimulationError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
