"""Parameter fit of the LNA model"""

import cmath
import math

R_PORT = 50.0


class FitError(ValueError):
    pass


def tone_amplitude(power_dbm, r_source=R_PORT):
    """EMF amplitude of a source that makes power_dbm available into a matched load."""
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (power_dbm / 10))


def available_dbm(amplitude, r_source=R_PORT):
    """Available power of a source of EMF amplitude, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * r_source) / 1e-3)


def phasors(times, values, freqs, window):
    """Complex amplitudes at freqs over one window of uniform samples.

    The last sample must lie one window after the first; it repeats the first and is left out.
    A value v(t) = |A| cos(2 pi f t + arg A) gives A."""
    count = len(times)
    if count != len(values):
        raise FitError(f"{count} times against {len(values)} values")
    if count < 16:
        raise FitError(f"only {count} samples")
    span = times[-1] - times[0]
    step = span / (count - 1)
    if abs(span - window) > 0.01 * step:
        raise FitError(f"window is {span:g} s, not {window:g} s")
    for index, time in enumerate(times):
        if abs(time - times[0] - index * step) > 0.01 * step:
            raise FitError(f"samples are not uniform at {time:g} s")
    if not all(math.isfinite(value) for value in values):
        raise FitError("a sample is not a finite number")
    start = times[0]
    result = []
    for freq in freqs:
        total = 0j
        for time, value in zip(times[:-1], values[:-1]):
            total += value * cmath.exp(-2j * math.pi * freq * (time - start))
        result.append(2 * total / (count - 1))
    return result


def complex_gain(output, reference):
    """Ratio of two phasors; a missing reference is an error."""
    if abs(reference) == 0 or not cmath.isfinite(reference) or not cmath.isfinite(output):
        raise FitError("no reference signal for a gain")
    return output / reference


def two_tone_cubic(tones, response):
    """g1 and g3 of y = g1*x + g3*x^3 from a two-tone test.

    tones: input phasors at f1 and f2. response: output phasors at 2f1 - f2, f1, f2, 2f2 - f1.
    g3 is taken from the stronger third-order side, so that the model is never kinder than
    the circuit; both sides are returned as well."""
    first, second = tones
    if abs(first) == 0 or abs(second) == 0:
        raise FitError("a tone is missing at the input")
    low, fund_1, fund_2, high = response
    g3_low = low / (0.75 * first ** 2 * second.conjugate())
    g3_high = high / (0.75 * second ** 2 * first.conjugate())
    g3 = g3_low if abs(g3_low) >= abs(g3_high) else g3_high

    # fundamental less its own third-order share, from both tones
    power_1, power_2 = abs(first) ** 2, abs(second) ** 2
    g1_first = (fund_1 - 0.75 * g3 * first * (power_1 + 2 * power_2)) / first
    g1_second = (fund_2 - 0.75 * g3 * second * (power_2 + 2 * power_1)) / second
    return (g1_first + g1_second) / 2, g3, g3_low, g3_high


def iip3_dbm(pin_dbm, amplitudes):
    """Input intercept from the weaker fundamental and the stronger third-order product.

    amplitudes: output amplitudes at 2f1 - f2, f1, f2 and 2f2 - f1, with pin_dbm a tone."""
    if len(amplitudes) != 4:
        raise FitError(f"{len(amplitudes)} tone amplitudes, not 4")
    if min(amplitudes) <= 0 or not all(math.isfinite(value) for value in amplitudes):
        raise FitError("a tone amplitude is empty or not a number")
    low, fund_1, fund_2, high = amplitudes
    return pin_dbm + 20 * math.log10(min(fund_1, fund_2) / max(low, high)) / 2


def polar(value):
    """Magnitude and phase in degrees (-180, 180]."""
    degrees = math.degrees(cmath.phase(value))
    if degrees <= -180:
        degrees += 360
    return abs(value), degrees


def load_admittance(params, freq):
    """Admittance of (R_L + s*L_pk) in parallel with R_D and C_out."""
    r_l, l_pk, r_d, c_out = params
    omega = 2 * math.pi * freq
    return 1 / complex(r_l, omega * l_pk) + 1 / r_d + 1j * omega * c_out


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if rows[pivot][column] == 0:
            raise FitError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][j] * result[j]
                                         for j in range(i + 1, size))) / rows[i][i]
    return result


def fit_load(freqs, admittances, start, iterations=200):
    """R_L, L_pk, R_D and C_out that fit the admittance at out, relative error least squares.

    Levenberg-Marquardt on the logarithms of the four values, so that each stays positive."""
    if len(freqs) != len(admittances) or len(freqs) < 2:
        raise FitError("the load fit needs at least two frequencies")

    def residuals(logs):
        params = [math.exp(value) for value in logs]
        result = []
        for freq, measured in zip(freqs, admittances):
            error = (load_admittance(params, freq) - measured) / abs(measured)
            result += [error.real, error.imag]
        return result

    def cost(values):
        return sum(value * value for value in values)

    logs = [math.log(value) for value in start]
    current = residuals(logs)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for k in range(4):
            shifted = list(logs)
            shifted[k] += 1e-7
            jacobian.append([(a - b) / 1e-7 for a, b in zip(residuals(shifted), current)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(4)]
                  for i in range(4)]
        gradient = [sum(a * b for a, b in zip(jacobian[i], current)) for i in range(4)]
        damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(4)]
                  for i in range(4)]
        step = _solve(damped, [-value for value in gradient])
        trial_logs = [a + b for a, b in zip(logs, step)]
        trial = residuals(trial_logs)
        if cost(trial) < cost(current):
            improvement = cost(current) - cost(trial)
            logs, current = trial_logs, trial
            damping = max(damping / 3, 1e-12)
            if improvement < 1e-16:
                break
        else:
            damping *= 5
            if damping > 1e12:
                break
    rms = math.sqrt(cost(current) / len(current))
    return [math.exp(value) for value in logs], rms


def thevenin(loaded_gain, z_out, r_load=R_PORT):
    """Open-circuit gain behind the real part of z_out that gives loaded_gain into r_load."""
    return loaded_gain * (r_load + z_out.real) / r_load
