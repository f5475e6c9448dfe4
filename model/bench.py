"""Model bench: block fits, Verilog-A model and transistor S21"""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

from benches import runner
from benches import trim as trim_bench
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
# band sweeps: points, start and stop, the grid of benches/sp.sp and benches/trim.py
BAND = (40, 3.1e9, 7.0e9)
CODES = (0, 8, 15)
MODES = (0, 1)
R_PORT = fit.R_PORT
LOAD_START = (25.0, 4.4e-9, 260.0, 0.2e-12)
SPECTRUM_TERMS = ("cm2", "c0", "c2", "c4")
INPUT_START = (1.5, 0.35e-9, 8.0, 2.5e-9, 0.02, 0.3e-12, 30.0, 0.3e-12)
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

# Code and gain mode from sources, so that one deck can step through them
SWEEP_SUPPLY = trim_bench.CODE_PINS + """
* gain mode from a source
Ren vdd en 1k
Vlg glg 0 0
Rlg glg lg 1k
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


def block_deck(title, circuit, control, without_core=False, supply=SUPPLY):
    return (f"{title}\n{preamble()}.include {TOP}\n"
            f"{probe_cell(TOP.read_text(), without_core=without_core)}{supply}{circuit}\n"
            f"{solver(control)}.control\nset noaskquit\n{control}.endc\n.end\n")


def solver(control):
    # KLU breaks .noise, so a deck with a noise run takes the sparse solver
    return ".options sparse\n" if "noise " in control else ""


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


def configurations():
    """Trim code and lg level of every band run, normal gain first."""
    return [(code, mode) for mode in MODES for code in CODES]


def label(code, mode):
    return f"code{code}_lg{mode}"


def set_configuration(code, mode):
    # Drive the pins at the present supply level
    lines = ["let vsupply = @Vdd[dc]"]
    for bit in range(4):
        lines.append(f"alter Vc{bit} dc = {'$&vsupply' if code >> bit & 1 else '0'}")
    lines.append(f"alter Vlg dc = {'$&vsupply' if mode else '0'}")
    return "\n".join(lines) + "\n"


def band_sweep(kind, *arguments):
    points, start, stop = BAND
    return " ".join((kind,) + arguments + ("lin", str(points), f"{start:g}", f"{stop:g}"))


def noise_run(output, source, data):
    """A .noise run over the band whose output density goes into data."""
    return (f"{band_sweep('noise', output, source)}\nsetplot previous\n"
            f"wrdata {data} onoise_spectrum\n")


def read_band(folder, name, count):
    """Complex columns of a band sweep, with its frequencies checked against BAND."""
    freqs, values = read_phasors(folder / name, count, BAND[0])
    check_band(freqs, name)
    return freqs, values


def read_noise(folder, name):
    freqs, (densities,) = read_columns(folder / name, 1)
    if len(freqs) != BAND[0]:
        raise runner.SimulationError(f"{name} has {len(freqs)} points, not {BAND[0]}")
    check_band(freqs, name)
    if min(densities) <= 0:
        raise runner.SimulationError(f"{name} holds a noise density that is not positive")
    return densities


def check_band(freqs, name):
    points, start, stop = BAND
    for index, freq in enumerate(freqs):
        expected = start + index * (stop - start) / (points - 1)
        if abs(freq - expected) > 1:
            raise runner.SimulationError(f"{name}: point {index} at {freq:g} Hz, not {expected:g}")


def f0_index():
    points, start, stop = BAND
    index = round((F0 - start) / (stop - start) * (points - 1))
    if abs(start + index * (stop - start) / (points - 1) - F0) > 1:
        raise runner.SimulationError("the band sweep does not hit f0")
    return index


def core_band(folder):
    """Input, transconductance, load and noise at out over the band, every code and mode."""
    circuit = ("Vsource source 0 dc 0 ac 1\nRsource source rfin 50 noisy=0\n"
               "Rload rfout 0 50 noisy=0\nIout 0 out dc 0 ac 0\n"
               "Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 out lna_probe\n")
    control = (set_configuration(15, 0)
               + "op\nlet out_dc = v(out)\necho \"out_dc = $&out_dc\"\n")
    for code, mode in configurations():
        name = label(code, mode)
        control += set_configuration(code, mode)
        control += "alter @Vsource[acmag] = 1\nalter @Iout[acmag] = 0\n"
        control += (f"{band_sweep('ac')}\n"
                    f"wrdata core_{name}.dat {complex_pairs('v(rfin)', 'v(out)')}\n")
        control += noise_run("v(out)", "Vsource", f"core_noise_{name}.dat")
        control += "alter @Vsource[acmag] = 0\nalter @Iout[acmag] = 1\n"
        control += f"{band_sweep('ac')}\nwrdata core_load_{name}.dat {complex_pairs('v(out)')}\n"
    log = runner.run(block_deck("model bench: core over the band", circuit, control,
                                supply=SWEEP_SUPPLY), folder, name="core_band")
    result = {}
    for code, mode in configurations():
        name = label(code, mode)
        freqs, (v_rfin, v_out) = read_band(folder, f"core_{name}.dat", 2)
        _, (z_out,) = read_band(folder, f"core_load_{name}.dat", 1)
        noise = read_noise(folder, f"core_noise_{name}.dat")
        result[code, mode] = (freqs, v_rfin, v_out, z_out, noise)
    return figure(log, "out_dc"), result


def core_blocks(folder, amplitude):
    """Two tones on the core in the whole top cell, read at rfin and out."""
    circuit = tone_sources(amplitude, TONE_DBM) + (
        "Rload rfout 0 50\n"
        "Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 out lna_probe\n")
    control = transient(("v(rfin)", "v(out)"), "core_tones.dat", CORE_SETTLE)
    runner.run(block_deck("model bench: core in its top cell, two tones", circuit, control),
               folder, name="core_tones")
    return read_tones(folder / "core_tones.dat", 2)


def follower_band(folder, out_dc):
    """Loaded gain, output impedance and noise of the follower over the band, each mode."""
    circuit = ("Rsource rfin 0 50 noisy=0\nRload rfout 0 50 noisy=0\n"
               f"Vdrive out 0 dc {out_dc:.9g} ac 1\nIinject 0 rfout dc 0 ac 0\n"
               "Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 out lna_probe\n")
    control = ""
    for mode in MODES:
        control += set_configuration(15, mode)
        control += "alter @Vdrive[acmag] = 1\nalter @Iinject[acmag] = 0\n"
        control += f"{band_sweep('ac')}\nwrdata follower_lg{mode}.dat {complex_pairs('v(rfout)')}\n"
        control += noise_run("v(rfout)", "Vdrive", f"follower_noise_lg{mode}.dat")
        control += "alter @Vdrive[acmag] = 0\nalter @Iinject[acmag] = 1\n"
        control += (f"{band_sweep('ac')}\n"
                    f"wrdata follower_output_lg{mode}.dat {complex_pairs('v(rfout)')}\n")
    runner.run(block_deck("model bench: follower over the band", circuit, control,
                          without_core=True, supply=SWEEP_SUPPLY), folder, name="follower_band")
    result = {}
    for mode in MODES:
        freqs, (gain,) = read_band(folder, f"follower_lg{mode}.dat", 1)
        _, (injected,) = read_band(folder, f"follower_output_lg{mode}.dat", 1)
        noise = read_noise(folder, f"follower_noise_lg{mode}.dat")
        z_out = [1 / (1 / value - 1 / R_PORT) for value in injected]
        result[mode] = (freqs, gain, z_out, noise)
    return result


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


def transistor_band(folder):
    """S21, S11 and NF of the whole LNA over the band, every code and mode.

    The ports are those of benches/trim.py: a 1 V source behind a noiseless 50 ohm resistor
    and a noiseless 50 ohm load, so that .noise gives the LNA's own output noise."""
    control = ""
    for code, mode in configurations():
        name = label(code, mode)
        control += set_configuration(code, mode)
        control += (f"{band_sweep('ac')}\n"
                    f"wrdata transistor_{name}.dat {complex_pairs('v(rfin)', 'v(rfout)')}\n")
        control += noise_run("v(rfout)", "Vsource", f"transistor_noise_{name}.dat")
    deck = (f"model bench: transistors over the band\n{preamble()}.include {TOP}\n"
            f"{SWEEP_SUPPLY}Vsource source 0 dc 0 ac 1\nRsource source rfin 50 noisy=0\n"
            "Rload rfout 0 50 noisy=0\n"
            "Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna\n"
            f"{solver(control)}.control\nset noaskquit\n{control}.endc\n.end\n")
    runner.run(deck, folder, name="transistor_band")
    return {(code, mode): band_figures(folder, "transistor", label(code, mode))
            for code, mode in configurations()}


def band_figures(folder, prefix, name):
    """S21, S11 and NF in dB at each band point, from the port voltages and output noise."""
    _, (v_rfin, v_rfout) = read_band(folder, f"{prefix}_{name}.dat", 2)
    noise = read_noise(folder, f"{prefix}_noise_{name}.dat")
    rows = []
    for v_in, v_out, density in zip(v_rfin, v_rfout, noise):
        s11, s21 = trim_bench.s_parameters(v_in, v_out)
        nf = 10 * math.log10(trim_bench.noise_factor(density, abs(v_out)))
        rows.append((s21, s11, nf))
    return rows


def fit_error(text, call, *arguments):
    try:
        return call(*arguments)
    except fit.FitError as error:
        raise runner.SimulationError(f"{text}: {error}") from None


def fit_mode(core, follower, mode):
    """Band parameters of one gain mode, with the fits' largest errors."""
    freqs = follower[0]
    params, errors = {}, {}
    suffix = "_l" if mode else "_n"

    # load at out, at code 15
    z_out = core[15, mode][3]
    load, load_rms = fit_error("load fit", fit.fit_load, freqs, [1 / z for z in z_out],
                               LOAD_START)
    for name, value in zip(("r_l", "l_pk", "r_d", "c_out"), load):
        params[name + suffix] = value
    errors["load_rms"] = load_rms

    # follower: loaded gain, then its Thevenin form behind R_o at f0
    _, gain, z_follower, follower_noise = follower
    r_o = z_follower[f0_index()].real
    if r_o <= 0:
        raise runner.SimulationError(f"follower output resistance {r_o:g} ohm")
    coefficients, errors["follower"] = fit_error("follower fit", fit.fit_rational, freqs, gain, F0)
    scale = (R_PORT + r_o) / R_PORT
    for name, value in zip(("b0", "b1", "b2"), coefficients[:3]):
        params[f"af_{name}{suffix}"] = value * scale
    for name, value in zip(("a1", "a2"), coefficients[3:]):
        params[f"af_{name}{suffix}"] = value
    params["r_o" + suffix] = r_o
    densities = [value ** 2 * scale ** 2 for value in follower_noise]
    terms, errors["follower_noise"] = fit_error("follower noise fit", fit.fit_spectrum, freqs,
                                                densities, F0)
    for name, value in zip(SPECTRUM_TERMS, terms):
        params[f"en_{name}{suffix}"] = value

    # input network, transconductance and input noise at each code, from code 15 down
    starts = fit.input_starts(INPUT_START)
    for code in sorted(CODES, reverse=True):
        _, v_rfin, v_out, _, out_noise = core[code, mode]
        tag = f"{suffix}{code}"
        admittances = [(1 - v) / R_PORT / fit.complex_gain(v, 1) for v in v_rfin]
        network, errors[f"input{code}"] = fit_error(f"input fit at code {code}", fit.fit_input,
                                                    freqs, admittances, starts)
        starts = fit.input_starts(INPUT_START) + [network]
        for name, value in zip(("r_s", "l_s", "r_p", "l_p", "g_p", "c_p", "r_x", "c_x"), network):
            params[f"{name}{tag}"] = value

        # current drawn from out, against the model's own load
        drawn = [-v * fit.load_admittance(load, f) / v_in
                 for v, v_in, f in zip(v_out, v_rfin, freqs)]
        coefficients, errors[f"gm{code}"] = fit_error(f"Gm fit at code {code}", fit.fit_rational,
                                                      freqs, drawn, F0)
        for name, value in zip(("b0", "b1", "b2", "a1", "a2"), coefficients):
            params[f"gm_{name}{tag}"] = value

        # noise at out, referred to a current at rfin through the model's own path
        densities = []
        for f, density in zip(freqs, out_noise):
            across = 1 / (fit.input_admittance(network, f) + 1 / R_PORT)
            path = across * fit.rational(coefficients, f, F0) / fit.load_admittance(load, f)
            densities.append(density ** 2 / abs(path) ** 2)
        terms, errors[f"noise{code}"] = fit_error(f"input noise fit at code {code}",
                                                  fit.fit_spectrum, freqs, densities, F0)
        for name, value in zip(SPECTRUM_TERMS, terms):
            params[f"in_{name}{tag}"] = value
    return params, errors


def fit_cubic(params, core_tones, follower):
    """Third-order terms at f0, code 15 and normal gain, from the two-tone runs."""
    core_in, core_out = core_tones
    v_follower, follower_in, follower_out = follower
    load = [params[name + "_n"] for name in ("r_l", "l_pk", "r_d", "c_out")]

    # core current drawn from out, against the model's own load at each bin
    drawn = [-v * fit.load_admittance(load, f) for v, f in zip(core_out, BINS)]
    gm1, gm3, gm3_low, gm3_high = fit.two_tone_cubic(core_in[1:3], drawn)

    # follower, loaded by 50 ohm, then its Thevenin form
    z_follower = 1 / (1 / v_follower - 1 / R_PORT)
    gain, cubic, cubic_low, cubic_high = fit.two_tone_cubic(follower_in[1:3], follower_out)
    a_f3 = fit.thevenin(cubic, z_follower)

    result = {}
    result["gm3"], result["gm3_deg"] = fit.polar(gm3)
    result["a_f3"], result["a_f3_deg"] = fit.polar(a_f3)
    blocks = {"gm1_tones": gm1, "gm3_low": gm3_low, "gm3_high": gm3_high,
              "a_f_tones": fit.thevenin(gain, z_follower), "cubic_low": cubic_low,
              "cubic_high": cubic_high}
    return result, blocks


def at_f0(params):
    """The model's input admittance, Gm and A_F at f0, code 15 and normal gain."""
    network = [params[f"{name}_n15"] for name in ("r_s", "l_s", "r_p", "l_p", "g_p", "c_p",
                                                    "r_x", "c_x")]
    gm = [params[f"gm_{name}_n15"] for name in ("b0", "b1", "b2", "a1", "a2")]
    a_f = [params[f"af_{name}_n"] for name in ("b0", "b1", "b2", "a1", "a2")]
    return (fit.input_admittance(network, F0), fit.rational(gm, F0, F0),
            fit.rational(a_f, F0, F0))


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


def write_card(folder, params):
    card = folder / "model_card.spice"
    card.write_text("* LNA model parameters, written by model/bench.py\n" + model_card(params))
    return card


def model_run(folder, card, amplitude):
    """S21 at f0 and the two-tone on the model, at code 15 and normal gain."""
    deck = (f"model bench: Verilog-A model\n.include {card}\n"
            + tone_sources(amplitude, TONE_DBM)
            + "Rload rfout 0 50\nNlna rfin rfout 0 lna_fit code=15 lg=0\n"
            f".control\npre_osdi {OSDI}\nset noaskquit\n"
            f"ac lin 1 {F0:g} {F0:g}\nwrdata model_s21.dat {complex_pairs('v(rfout)')}\n"
            + transient(("v(rfout)",), "model_tones.dat", MODEL_SETTLE) + ".endc\n.end\n")
    runner.run(deck, folder, name="model")
    _, (v_rfout,) = read_phasors(folder / "model_s21.dat", 1, 1)
    (tones,) = read_tones(folder / "model_tones.dat", 1)
    return 20 * math.log10(abs(2 * v_rfout[0])), [abs(value) for value in tones]


def model_band(folder, card):
    """S21, S11 and NF of the model over the band, one instance for each code and mode."""
    circuit, control = "", ""
    for code, mode in configurations():
        name = label(code, mode)
        circuit += (f"Vsource_{name} source_{name} 0 dc 0 ac 1\n"
                    f"Rsource_{name} source_{name} rfin_{name} 50 noisy=0\n"
                    f"Rload_{name} rfout_{name} 0 50 noisy=0\n"
                    f"Nlna_{name} rfin_{name} rfout_{name} 0 lna_fit code={code} lg={mode}\n")
        control += (f"{band_sweep('ac')}\nwrdata model_{name}.dat "
                    f"{complex_pairs(f'v(rfin_{name})', f'v(rfout_{name})')}\n")
        control += noise_run(f"v(rfout_{name})", f"Vsource_{name}", f"model_noise_{name}.dat")
    deck = (f"model bench: Verilog-A model over the band\n.include {card}\n{circuit}"
            f".options sparse\n.control\npre_osdi {OSDI}\nset noaskquit\n{control}.endc\n.end\n")
    runner.run(deck, folder, name="model_band")
    return {(code, mode): band_figures(folder, "model", label(code, mode))
            for code, mode in configurations()}


def band_errors(model, transistors):
    """Largest |model - transistors| of S21, S11 and NF over every point, code and mode."""
    if set(model) != set(transistors):
        raise runner.SimulationError("the model and the transistors cover different runs")
    worst = [(0.0, None), (0.0, None), (0.0, None)]
    points, start, stop = BAND
    for key in model:
        for index, (ours, theirs) in enumerate(zip(model[key], transistors[key])):
            freq = start + index * (stop - start) / (points - 1)
            for k in range(3):
                error = abs(ours[k] - theirs[k])
                if error >= worst[k][0]:
                    worst[k] = (error, (key, freq))
    return worst


def timed(text, call, *arguments):
    print(text, flush=True)
    begin = time.time()
    result = call(*arguments)
    print(f"  {time.time() - begin:.0f} s", flush=True)
    return result


def main():
    folder = work_folder().resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_osdi()
    amplitude = fit.tone_amplitude(TONE_DBM)
    pin_dbm = fit.available_dbm(amplitude)
    print(f"model bench at {corner_name()}, work in {folder}", flush=True)

    # Blocks over the band, then the two tones at code 15
    out_dc, core = timed("core: input, load, Gm and noise at out over the band, codes "
                         f"{', '.join(map(str, CODES))}, lg at 0 and 1", core_band, folder)
    follower = timed("follower: gain, output impedance and noise over the band",
                     follower_band, folder, out_dc)
    core_tones = timed("core: two tones", core_blocks, folder, amplitude)
    follower_tones = timed("follower: two tones at out's level", follower_block, folder,
                           out_dc, abs(core_tones[1][1]))

    # Fit each gain mode, then the cubic terms
    params, errors = {}, {}
    for mode in MODES:
        fitted, fit_errors = fit_mode(core, follower[mode], mode)
        params.update(fitted)
        errors[mode] = fit_errors
    cubic, blocks = fit_cubic(params, core_tones, follower_tones)
    params.update(cubic)
    (folder / "parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in params.items()))
    card = write_card(folder, params)

    # Model and transistors
    s21_model, tones = timed("model: S21 and two tones", model_run, folder, card, amplitude)
    s21_transistor = transistor_s21(folder)
    model = timed("model over the band", model_band, folder, card)
    transistors = timed("transistors over the band", transistor_band, folder)
    iip3 = fit.iip3_dbm(pin_dbm, tones)
    core_iip3 = fit.iip3_dbm(pin_dbm, [abs(value) for value in core_tones[1]])
    (s21_error, s21_where), (s11_error, s11_where), (nf_error, nf_where) = \
        band_errors(model, transistors)

    # Fit quality
    for mode in MODES:
        worst = errors[mode]
        print(f"lg {mode}: load rms {worst['load_rms']:.4f}, follower {worst['follower']:.4f}, "
              f"follower noise {worst['follower_noise']:.4f}; by code "
              + "; ".join(f"{code}: S11 {worst[f'input{code}']:.3f} dB, "
                          f"Gm {worst[f'gm{code}']:.4f}, noise {worst[f'noise{code}']:.4f}"
                          for code in CODES))

    # Band table
    print("code lg  freq GHz  S21 model  transistor  S11 model  transistor  NF model  transistor")
    points, start, stop = BAND
    for code, mode in configurations():
        for index in range(0, points, 13):
            ours, theirs = model[code, mode][index], transistors[code, mode][index]
            freq = (start + index * (stop - start) / (points - 1)) / 1e9
            print(f"{code:4d} {mode:2d} {freq:9.2f}  {ours[0]:9.2f}  {theirs[0]:10.2f}  "
                  f"{ours[1]:9.2f}  {theirs[1]:10.2f}  {ours[2]:8.2f}  {theirs[2]:10.2f}")

    # Model at f0, code 15, normal gain
    y_in, gm1, a_f = at_f0(params)
    gm1_tones = blocks["gm1_tones"]
    print(f"core alone, read at out: IIP3 {core_iip3:.2f} dBm; gm3 sides "
          f"{abs(blocks['gm3_low']):.4g} and {abs(blocks['gm3_high']):.4g} A/V^3")
    print(f"follower cubic sides {abs(blocks['cubic_low']):.4g} and "
          f"{abs(blocks['cubic_high']):.4g} 1/V^2")
    print(f"Gm at f0 from the two tones {abs(gm1_tones) * 1e3:.3f} mS at "
          f"{fit.polar(gm1_tones)[1]:.2f} degrees, A_F {abs(blocks['a_f_tones']):.4f} at "
          f"{fit.polar(blocks['a_f_tones'])[1]:.2f} degrees")
    print(f"out_dc_v = {out_dc:.4f}")
    print(f"g_in_ms = {y_in.real * 1e3:.4f}")
    print(f"b_in_ms = {y_in.imag * 1e3:.4f}")
    print(f"gm1_ms = {abs(gm1) * 1e3:.4f}")
    print(f"gm1_deg = {fit.polar(gm1)[1]:.3f}")
    print(f"gm3_ma_v3 = {params['gm3'] * 1e3:.4f}")
    print(f"gm3_deg = {params['gm3_deg']:.3f}")
    print(f"r_l_ohm = {params['r_l_n']:.4f}")
    print(f"l_pk_nh = {params['l_pk_n'] * 1e9:.4f}")
    print(f"r_d_ohm = {params['r_d_n']:.3f}")
    print(f"c_out_ff = {params['c_out_n'] * 1e15:.3f}")
    print(f"a_f = {abs(a_f):.5f}")
    print(f"a_f_deg = {fit.polar(a_f)[1]:.3f}")
    print(f"a_f3_v2 = {params['a_f3']:.5f}")
    print(f"a_f3_deg = {params['a_f3_deg']:.3f}")
    print(f"r_o_ohm = {params['r_o_n']:.4f}")

    # Figures
    for text, where in (("S21", s21_where), ("S11", s11_where), ("NF", nf_where)):
        (code, mode), freq = where
        print(f"largest {text} error at code {code}, lg {mode}, {freq / 1e9:.2f} GHz")
    print(f"iip3_dbm = {iip3:.4f}")
    print(f"s21_model_db = {s21_model:.4f}")
    print(f"s21_transistor_db = {s21_transistor:.4f}")
    print(f"s21_error_db = {abs(s21_model - s21_transistor):.4f}")
    print(f"s21_band_error_db = {s21_error:.4f}")
    print(f"s11_band_error_db = {s11_error:.4f}")
    print(f"nf_band_error_db = {nf_error:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulator cpu time {used.ru_utime + used.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.SimulationError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
