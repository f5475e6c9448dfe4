"""Model fit and the model bench's readers"""

import cmath
import math
import os
from pathlib import Path

import pytest

from benches import runner
from model import bench, fit

CASES = Path(__file__).parent / "cases"
F1, F2 = 5.000e9, 5.010e9
BINS = (4.990e9, F1, F2, 5.020e9)
WINDOW = 100e-9
SAMPLES = 4000


def two_tone_samples(g1, g3, amplitude=0.01, delay1=0.0, delay3=0.0, phase2=0.7):
    """Input and output of y = g1*x(t - delay1) + g3*x(t - delay3)^3 over one beat."""
    def tones(time):
        return amplitude * (math.cos(2 * math.pi * F1 * time)
                            + math.cos(2 * math.pi * F2 * time + phase2))

    times = [WINDOW * i / SAMPLES for i in range(SAMPLES + 1)]
    inputs = [tones(t) for t in times]
    outputs = [g1 * tones(t - delay1) + g3 * tones(t - delay3) ** 3 for t in times]
    return times, inputs, outputs


def fitted(g1, g3, **options):
    times, inputs, outputs = two_tone_samples(g1, g3, **options)
    tones = fit.phasors(times, inputs, BINS, WINDOW)
    response = fit.phasors(times, outputs, BINS, WINDOW)
    return fit.two_tone_cubic(tones[1:3], response)


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# Phasors of known tones
def test_phasors_known_tones():
    print("DFT of two tones of known amplitude and phase")
    times = [WINDOW * i / SAMPLES for i in range(SAMPLES + 1)]
    values = [0.3 * math.cos(2 * math.pi * F1 * t + 0.4) - 0.02 * math.sin(2 * math.pi * BINS[3] * t)
              for t in times]
    result = fit.phasors(times, values, BINS, WINDOW)
    assert abs(result[0]) < 1e-9
    assert abs(result[1] - cmath.rect(0.3, 0.4)) < 1e-9
    assert abs(result[2]) < 1e-9
    assert abs(result[3] - 0.02j) < 1e-9


def test_phasors_refuse_a_wrong_window():
    times = [0.5 * WINDOW * i / 100 for i in range(101)]
    with pytest.raises(fit.FitError, match="window"):
        fit.phasors(times, [0.0] * 101, BINS, WINDOW)


def test_phasors_refuse_nan():
    times = [WINDOW * i / 100 for i in range(101)]
    values = [0.0] * 101
    values[7] = float("nan")
    with pytest.raises(fit.FitError, match="finite"):
        fit.phasors(times, values, BINS, WINDOW)


# Cubic fit from two tones
@pytest.mark.parametrize("g1, g3", [(0.085, -3.0), (0.085, 3.0), (2.0, -0.5)])
def test_known_cubic_recovered(g1, g3):
    print(f"two tones through y = {g1} x + {g3} x^3")
    gain, cubic, low, high = fitted(g1, g3)
    assert close(gain, g1) and abs(gain.imag) < 0.01 * abs(g1)
    assert close(cubic, g3) and abs(cubic.imag) < 0.01 * abs(g3)
    assert close(low, g3) and close(high, g3)


def test_factor_two_and_sign_are_caught():
    _, cubic, _, _ = fitted(0.085, -3.0)
    assert not close(cubic, -6.0, 0.1)
    assert not close(cubic, 3.0, 0.1)
    gain, _, _, _ = fitted(0.085, -3.0)
    assert not close(gain, 0.17, 0.1)


def test_cubic_phase_from_a_delay():
    print("a delayed cubic term: its phase at the lower IM3 frequency")
    delay = 20e-12
    _, cubic, low, _ = fitted(0.085, -3.0, delay3=delay)
    expected = -3.0 * cmath.exp(-2j * math.pi * BINS[0] * delay)
    assert abs(low - expected) <= 0.01 * 3.0
    gain, _, _, _ = fitted(0.085, -3.0, delay1=delay)
    expected_gain = 0.085 * cmath.exp(-2j * math.pi * 5.005e9 * delay)
    assert abs(gain - expected_gain) <= 0.01 * 0.085


@pytest.mark.parametrize("stronger", ["low", "high"])
def test_cubic_takes_the_stronger_side(stronger):
    tones = (0.01, 0.01)
    unit = 0.75 * 0.01 ** 3
    low, high = (2 * unit, unit) if stronger == "low" else (unit, 2 * unit)
    _, cubic, _, _ = fit.two_tone_cubic(tones, (low, 0.01, 0.01, high))
    assert close(cubic, 2.0)


def test_cubic_refuses_a_missing_tone():
    with pytest.raises(fit.FitError):
        fit.two_tone_cubic((0.01, 0.0), (1e-6, 0.01, 0.0, 1e-6))


# Intercept from tones
def test_iip3_known_answer():
    print("IIP3 of y = x + x^3 at 0.01 V a tone")
    amplitude = 0.01
    im3 = 0.75 * amplitude ** 3
    result = fit.iip3_dbm(-30.0, [im3, amplitude, amplitude, im3])
    assert result == pytest.approx(-30 + 10 * math.log10(4 / 3 / amplitude ** 2), abs=1e-9)
    assert result == pytest.approx(11.249, abs=0.001)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_iip3_takes_weaker_fundamental_and_stronger_im3(order):
    tones = [1e-4, 0.1, 0.05, 4e-4]
    if order == "high first":
        tones = [4e-4, 0.05, 0.1, 1e-4]
    assert fit.iip3_dbm(-30.0, tones) == pytest.approx(-30 + 20 * math.log10(0.05 / 4e-4) / 2)


def test_iip3_refuses_an_empty_tone():
    with pytest.raises(fit.FitError):
        fit.iip3_dbm(-30.0, [1e-4, 0.1, 0.0, 1e-4])
    with pytest.raises(fit.FitError):
        fit.iip3_dbm(-30.0, [1e-4, 0.1, 0.1])


def test_tone_amplitude_round_trip():
    assert fit.tone_amplitude(-30) == pytest.approx(0.0200, abs=1e-6)
    assert fit.available_dbm(fit.tone_amplitude(-30)) == pytest.approx(-30)


# Gains and the load
def test_complex_gain_and_polar():
    assert fit.complex_gain(-2j, 1j) == pytest.approx(-2)
    assert fit.polar(-2) == pytest.approx((2, 180))
    assert fit.polar(1j) == pytest.approx((1, 90))
    with pytest.raises(fit.FitError):
        fit.complex_gain(1, 0)


def test_thevenin_gain():
    assert fit.thevenin(0.5, complex(50, 8)) == pytest.approx(1.0)
    assert fit.thevenin(0.5, complex(25, 0)) == pytest.approx(0.75)


def test_load_fit_recovers_known_load():
    print("load fit on R_L = 24 ohm, L_pk = 4.7 nH, R_D = 200 ohm, C_out = 185 fF")
    known = (24.0, 4.7e-9, 200.0, 185e-15)
    freqs = [3.5e9 + 0.5e9 * i for i in range(7)]
    admittances = [fit.load_admittance(known, f) for f in freqs]
    params, rms = fit.fit_load(freqs, admittances, (25.0, 4.4e-9, 260.0, 0.2e-12))
    assert rms < 1e-6
    for value, expected in zip(params, known):
        assert close(value, expected)


def test_load_fit_needs_data():
    with pytest.raises(fit.FitError):
        fit.fit_load([5e9], [0.01], (25.0, 4.4e-9, 260.0, 0.2e-12))


# Simulation output
def test_missing_output_fails(tmp_path):
    with pytest.raises(runner.SimulationError, match="missing"):
        bench.read_columns(tmp_path / "core_tones.dat", 2)


def test_empty_output_fails(tmp_path):
    path = tmp_path / "core_tones.dat"
    path.write_text("\n")
    with pytest.raises(runner.SimulationError, match="empty"):
        bench.read_columns(path, 2)


@pytest.mark.parametrize("case, message", [("model_tones_garbled.dat", "not numbers"),
                                           ("model_tones_short.dat", "columns")])
def test_garbled_output_fails(case, message):
    with pytest.raises(runner.SimulationError, match=message):
        bench.read_columns(CASES / case, 2)


def test_tones_over_a_short_window_fail():
    with pytest.raises(runner.SimulationError, match="window"):
        bench.read_tones(CASES / "model_tones_short_window.dat", 2)


def test_phasor_file_with_wrong_point_count_fails():
    with pytest.raises(runner.SimulationError, match="points"):
        bench.read_phasors(CASES / "model_tones_short_window.dat", 1, 3)


# Probe cell
def test_probe_cell_brings_out_node_out():
    cell = bench.probe_cell((CASES / "model_top.spice").read_text())
    lines = cell.splitlines()
    assert lines[0] == ".subckt lna_probe rfin rfout iref vdd vss out"
    assert "+ tc1=0" in lines
    assert lines[-1] == ".ends lna_probe"


@pytest.mark.parametrize("case", ["model_top_without_lna.spice", "model_top_with_out.spice"])
def test_probe_cell_refuses_other_tops(case):
    with pytest.raises(runner.SimulationError):
        bench.probe_cell((CASES / case).read_text())


def test_probe_cell_without_core():
    cell = bench.probe_cell((CASES / "model_top.spice").read_text(), without_core=True)
    lines = cell.splitlines()
    assert not any(line.startswith("Xcore") for line in lines)
    assert "R1 out rfout 10" in lines and "+ tc1=0" in lines
    assert "Rkeep cgd vss 1G" in lines


def test_probe_cell_without_core_needs_one_core():
    with pytest.raises(runner.SimulationError, match="Xcore"):
        bench.probe_cell((CASES / "model_top_no_core.spice").read_text(), without_core=True)


def test_missing_or_stale_model_fails(tmp_path, monkeypatch):
    source = tmp_path / "lna.va"
    compiled = tmp_path / "lna.osdi"
    source.write_text("// model\n")
    monkeypatch.setattr(bench, "SOURCE", source)
    monkeypatch.setattr(bench, "OSDI", compiled)
    with pytest.raises(runner.SimulationError, match="missing"):
        bench.check_osdi()
    compiled.write_text("")
    os.utime(compiled, (1000, 1000))
    with pytest.raises(runner.SimulationError, match="older"):
        bench.check_osdi()


# Band fits
BAND_FREQS = [3.1e9 + 0.1e9 * i for i in range(40)]
F0_BAND = 5e9


def test_rational_fit_recovers_known_poles_and_zeros():
    print("biquad with poles at 0.6 f0 +- j and a zero pair, fitted over 3.1 to 7 GHz")
    known = [0.083, -0.022, 0.0016, 0.54, 0.31]
    values = [fit.rational(known, f, F0_BAND) for f in BAND_FREQS]
    coefficients, error = fit.fit_rational(BAND_FREQS, values, F0_BAND)
    assert error < 1e-6
    for value, expected in zip(coefficients, known):
        assert value == pytest.approx(expected, rel=1e-4, abs=1e-9)


def test_rational_fit_of_lower_order():
    print("one pole, one zero: (0.5 + 0.02 s)/(1 + 0.3 s)")
    known = [0.5, 0.02, 0.0, 0.3, 0.0]
    values = [fit.rational(known, f, F0_BAND) for f in BAND_FREQS]
    coefficients, error = fit.fit_rational(BAND_FREQS, values, F0_BAND, orders=(1, 1))
    assert error < 1e-9
    assert coefficients == pytest.approx(known, abs=1e-9)


def test_rational_fit_catches_factor_two_and_sign():
    known = [0.083, -0.022, 0.0016, 0.54, 0.31]
    values = [fit.rational(known, f, F0_BAND) for f in BAND_FREQS]
    coefficients, _ = fit.fit_rational(BAND_FREQS, [2 * value for value in values], F0_BAND)
    assert coefficients[0] == pytest.approx(2 * known[0], rel=1e-4)
    coefficients, _ = fit.fit_rational(BAND_FREQS, [-value for value in values], F0_BAND)
    assert coefficients[0] == pytest.approx(-known[0], rel=1e-4)


def test_rational_fit_refuses_an_unstable_response():
    print("a right-half-plane pole pair must not be fitted")
    known = [0.08, 0.0, 0.0, -0.3, 0.3]
    values = [fit.rational(known, f, F0_BAND) for f in BAND_FREQS]
    with pytest.raises(fit.FitError, match="unstable"):
        fit.fit_rational(BAND_FREQS, values, F0_BAND)


@pytest.mark.parametrize("bad", [float("nan"), 0.0])
def test_rational_fit_refuses_garbled_input(bad):
    values = [fit.rational([0.08, 0, 0, 0.5, 0.3], f, F0_BAND) for f in BAND_FREQS]
    values[11] = complex(bad, 0) if bad == 0 else complex(bad, bad)
    with pytest.raises(fit.FitError):
        fit.fit_rational(BAND_FREQS, values, F0_BAND)
    with pytest.raises(fit.FitError):
        fit.fit_rational(BAND_FREQS[:2], values[:2], F0_BAND)


def test_spectrum_fit_recovers_known_terms():
    print("noise density 2e-22 (f0/f)^2 + 1e-22 + 5e-23 (f/f0)^2")
    known = [2e-22, 1e-22, 5e-23, 0.0]
    densities = [fit.spectrum(known, f, F0_BAND) for f in BAND_FREQS]
    terms, error = fit.fit_spectrum(BAND_FREQS, densities, F0_BAND)
    assert error < 1e-9
    for value, expected in zip(terms, known):
        assert value == pytest.approx(expected, rel=1e-6, abs=1e-30)
    doubled, _ = fit.fit_spectrum(BAND_FREQS, [2 * value for value in densities], F0_BAND)
    assert doubled[1] == pytest.approx(2e-22, rel=1e-6)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e-22])
def test_spectrum_fit_refuses_garbled_input(bad):
    densities = [1e-22] * len(BAND_FREQS)
    densities[5] = bad
    with pytest.raises(fit.FitError):
        fit.fit_spectrum(BAND_FREQS, densities, F0_BAND)


def test_input_network_fits_back():
    print("input network: 1.6 ohm + 0.29 nH to 10.5 ohm + 1.9 nH, 9 mS, 60 fF, 14 ohm + 1.2 pF")
    known = (1.6, 0.29e-9, 10.5, 1.9e-9, 0.009, 60e-15, 14.0, 1.2e-12)
    admittances = [fit.input_admittance(known, f) for f in BAND_FREQS]
    params, error = fit.fit_input(BAND_FREQS, admittances, [bench.INPUT_START])
    assert error < 0.01
    for f in BAND_FREQS:
        assert abs(fit.input_admittance(params, f) / fit.input_admittance(known, f) - 1) < 1e-3


def test_input_network_fit_refuses_garbled_input():
    admittances = [fit.input_admittance(bench.INPUT_START, f) for f in BAND_FREQS]
    admittances[3] = complex(float("nan"), 0)
    with pytest.raises(fit.FitError):
        fit.fit_input(BAND_FREQS, admittances, [bench.INPUT_START])


def test_reflection():
    assert fit.reflection(1 / 50) == pytest.approx(0)
    assert fit.reflection(1 / 25) == pytest.approx(-1 / 3)
    assert fit.reflection(1 / 100) == pytest.approx(1 / 3)


def test_code_law_holds_the_three_codes():
    print("quadratic law in code through codes 0, 8 and 15")
    values = (0.07, 0.079, 0.083)
    for code, value in zip((0, 8, 15), values):
        assert fit.by_code(values, code) == pytest.approx(value)
    assert fit.by_code((1.0, 9.0, 16.0), 4) == pytest.approx(5.0)
    assert fit.by_code((0.0, 64.0, 225.0), 5) == pytest.approx(25.0)


# Band errors
def test_band_errors_take_the_largest_magnitude():
    rows = [(12.0, -9.0, 4.0)] * 40
    model = {(15, 0): list(rows), (0, 1): list(rows)}
    transistors = {(15, 0): list(rows), (0, 1): list(rows)}
    transistors[0, 1][39] = (12.6, -9.0, 4.0)
    transistors[15, 0][0] = (12.0, -8.2, 4.3)
    (s21, s21_where), (s11, s11_where), (nf, nf_where) = bench.band_errors(model, transistors)
    assert s21 == pytest.approx(0.6) and s21_where == ((0, 1), 7.0e9)
    assert s11 == pytest.approx(0.8) and s11_where == ((15, 0), 3.1e9)
    assert nf == pytest.approx(0.3)
    del transistors[0, 1]
    with pytest.raises(runner.SimulationError):
        bench.band_errors(model, transistors)


def test_band_grid_is_checked():
    bench.check_band([3.1e9 + 0.1e9 * i for i in range(40)], "good")
    with pytest.raises(runner.SimulationError, match="point 1"):
        bench.check_band([3.1e9, 3.3e9], "bad")
    assert bench.f0_index() == 19


def test_noise_file_must_be_positive(tmp_path):
    lines = [f"{3.1e9 + 0.1e9 * i:.6e} {1e-9 if i != 7 else -1e-9:.6e}" for i in range(40)]
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(runner.SimulationError, match="not positive"):
        bench.read_noise(tmp_path, "noise.dat")
    (tmp_path / "short.dat").write_text("\n".join(lines[:30]) + "\n")
    with pytest.raises(runner.SimulationError, match="points"):
        bench.read_noise(tmp_path, "short.dat")


def synthetic_blocks(noise_density=1e-22):
    """Core and follower band runs of a known model at code 15 (the same at every code)."""
    network = (1.6, 0.29e-9, 10.5, 1.9e-9, 0.009, 60e-15, 14.0, 1.2e-12)
    gm = [0.083, -0.022, 0.0016, 0.54, 0.31]
    load = (44.0, 4.6e-9, 213.0, 0.2e-12)
    gain = [0.0, 6.0, -0.17, 12.0, 0.45]
    r_o = 24.0
    core, freqs = {}, BAND_FREQS
    for code in bench.CODES:
        v_rfin, v_out, z_out, noise = [], [], [], []
        for f in freqs:
            y_in = fit.input_admittance(network, f)
            v = 1 / (1 + 50 * y_in)
            y_load = fit.load_admittance(load, f)
            path = fit.rational(gm, f, F0_BAND) / (y_in + 1 / 50) / y_load
            v_rfin.append(v)
            v_out.append(-fit.rational(gm, f, F0_BAND) * v / y_load)
            z_out.append(1 / y_load)
            noise.append(math.sqrt(noise_density) * abs(path))
        core[code, 0] = (freqs, v_rfin, v_out, z_out, noise)
    loaded = [fit.rational(gain, f, F0_BAND) for f in freqs]
    z_follower = [complex(r_o, -8.0)] * len(freqs)
    follower = (freqs, loaded, z_follower, [3e-10] * len(freqs))
    return core, follower, (network, gm, load, gain, r_o)


def test_mode_fit_recovers_known_blocks():
    print("band fit of one mode on blocks made from known networks")
    core, follower, (network, gm, load, gain, r_o) = synthetic_blocks()
    params, errors = bench.fit_mode(core, follower, 0)
    assert errors["load_rms"] < 1e-6 and errors["gm15"] < 1e-6 and errors["follower"] < 1e-6
    assert params["r_o_n"] == pytest.approx(r_o)
    assert params["r_l_n"] == pytest.approx(load[0], rel=1e-3)
    assert params["af_b1_n"] == pytest.approx(gain[1] * (50 + r_o) / 50, rel=1e-4)
    assert params["gm_b0_n0"] == pytest.approx(gm[0], rel=1e-4)
    assert params["in_c0_n8"] == pytest.approx(1e-22, rel=1e-3)
    assert params["en_c0_n"] == pytest.approx(9e-20 * ((50 + r_o) / 50) ** 2, rel=1e-6)
    for name in ("in_cm2_n15", "in_c2_n15", "in_c4_n15"):
        assert params[name] < 1e-3 * 1e-22


def declared_parameters():
    names = set()
    for line in bench.SOURCE.read_text().splitlines():
        if "parameter " not in line:
            continue
        body = line.split("parameter ", 1)[1].split(None, 1)[1].rstrip(";")
        for item in body.split(","):
            names.add(item.split("=")[0].split()[-1])
    return names


def test_every_fitted_parameter_is_in_the_model():
    print("every name of the model card, in both gain modes, is a parameter of lna.va")
    core, follower, _ = synthetic_blocks()
    params, _ = bench.fit_mode(core, follower, 0)
    declared = declared_parameters()
    written = set(params) | {"gm3", "gm3_deg", "a_f3", "a_f3_deg"}
    assert not sorted(name for name in written if name not in declared)
    low = {name[::-1].replace("n_", "l_", 1)[::-1] for name in params}
    assert not sorted(name for name in low if name not in declared)
    assert "gm_b0_l15" in low and "r_o_l" in low
