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


def fit_positive(function, freqs, values, start, iterations=200):
    """Positive parameters of function(params, freq) fitted to complex values.

    Levenberg-Marquardt on the logarithms of the parameters, so that each stays positive, with
    the relative error as residual. Returns the parameters and the rms relative error."""
    if len(freqs) != len(values) or 2 * len(freqs) < len(start):
        raise FitError(f"{len(values)} points are too few for {len(start)} parameters")
    if any(not cmath.isfinite(value) or value == 0 for value in values):
        raise FitError("a point of the response is zero or not a number")
    if min(start) <= 0:
        raise FitError("every start value must be positive")
    size = len(start)

    def residuals(logs):
        params = [math.exp(value) for value in logs]
        result = []
        for freq, measured in zip(freqs, values):
            error = (function(params, freq) - measured) / abs(measured)
            result += [error.real, error.imag]
        return result

    def cost(values):
        return sum(value * value for value in values)

    # Each value stays within a factor of 1e6 of its start, so that an unused element cannot
    # run off to zero or infinity
    logs = [math.log(value) for value in start]
    lowest = [value - math.log(1e6) for value in logs]
    highest = [value + math.log(1e6) for value in logs]
    current = residuals(logs)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for k in range(size):
            shifted = list(logs)
            shifted[k] += 1e-7
            jacobian.append([(a - b) / 1e-7 for a, b in zip(residuals(shifted), current)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(size)]
                  for i in range(size)]
        gradient = [sum(a * b for a, b in zip(jacobian[i], current)) for i in range(size)]
        damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(size)]
                  for i in range(size)]
        try:
            step = _solve(damped, [-value for value in gradient])
        except FitError:
            damping *= 5
            continue
        trial_logs = [min(max(a + b, low), high)
                      for a, b, low, high in zip(logs, step, lowest, highest)]
        try:
            trial = residuals(trial_logs)
        except (OverflowError, ZeroDivisionError):
            trial = None
        if trial is not None and cost(trial) < cost(current):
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


def fit_load(freqs, admittances, start, iterations=200):
    """R_L, L_pk, R_D and C_out that fit the admittance at out, relative error least squares."""
    if len(freqs) != len(admittances) or len(freqs) < 2:
        raise FitError("the load fit needs at least two frequencies")
    return fit_positive(load_admittance, freqs, admittances, start, iterations)


def input_admittance(params, freq):
    """Admittance of R_s + s*L_s in series with (R_p + s*L_p), G_p, C_p and (R_x + 1/(s*C_x))."""
    r_s, l_s, r_p, l_p, g_p, c_p, r_x, c_x = params
    omega = 2 * math.pi * freq
    shunt = (1 / complex(r_p, omega * l_p) + g_p + 1j * omega * c_p
             + 1 / complex(r_x, -1 / (omega * c_x)))
    return 1 / (complex(r_s, omega * l_s) + 1 / shunt)


def reflection(admittance, r_port=R_PORT):
    """Reflection coefficient of an admittance against r_port."""
    return (1 - r_port * admittance) / (1 + r_port * admittance)


def fit_input(freqs, admittances, starts, refined=2):
    """Input network that fits the admittance at rfin, and the largest S11 error in dB.

    A first fit on the admittance's relative error from each start, then, from the best
    refined of them, a second on the reflection's relative error, which weighs the match where
    it is good and S11 in dB is most sensitive. The network with the least S11 error is kept."""
    first = []
    for start in starts:
        params, rms = fit_positive(input_admittance, freqs, admittances, start)
        first.append((rms, params))
    first.sort(key=lambda item: item[0])
    measured = [reflection(value) for value in admittances]

    def model(params, freq):
        return reflection(input_admittance(params, freq))

    best = None
    for _, start in first[:refined]:
        params, _ = fit_positive(model, freqs, measured, start)
        error = max(abs(20 * math.log10(abs(model(params, freq)) / abs(value)))
                    for freq, value in zip(freqs, measured))
        if best is None or error < best[1]:
            best = (params, error)
    return best


def input_starts(start):
    """Eight starts about start, with L_s, L_p and C_p each halved or doubled.

    The admittance fit has local minima, in which one element runs to a bound, and which start
    wins changes with the corner."""
    result = []
    for mask in range(8):
        values = list(start)
        for bit, index in enumerate((1, 3, 5)):
            values[index] *= 2.0 if mask >> bit & 1 else 0.5
        result.append(tuple(values))
    return result


def thevenin(loaded_gain, z_out, r_load=R_PORT):
    """Open-circuit gain behind the real part of z_out that gives loaded_gain into r_load."""
    return loaded_gain * (r_load + z_out.real) / r_load


def _least_squares(rows, targets):
    """Least squares of a small real system, through its normal equations."""
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    return _solve(normal, right)


def rational(coefficients, freq, f0):
    """(b0 + b1 s + b2 s^2)/(1 + a1 s + a2 s^2) at s = j f/f0; coefficients b0, b1, b2, a1, a2."""
    b0, b1, b2, a1, a2 = coefficients
    s = 1j * freq / f0
    return (b0 + b1 * s + b2 * s * s) / (1 + a1 * s + a2 * s * s)


def fit_rational(freqs, values, f0, orders=(2, 2), iterations=30):
    """b0, b1, b2, a1, a2 of a rational function with real coefficients fitted to values.

    Sanathanan-Koerner iteration on the relative error, with s = j f/f0. orders gives the
    degrees of the numerator and the denominator (at most 2 each); the coefficients left out are
    zero. The denominator must come out stable (a1 > 0, a2 >= 0)."""
    numerator, denominator = orders
    if not (0 <= numerator <= 2 and 0 <= denominator <= 2):
        raise FitError(f"orders {orders} outside 0 to 2")
    unknowns = numerator + 1 + denominator
    if len(freqs) != len(values) or 2 * len(freqs) < unknowns + 2:
        raise FitError(f"{len(values)} points are too few for orders {orders}")
    if any(not cmath.isfinite(value) or value == 0 for value in values):
        raise FitError("a point of the response is zero or not a number")
    if len(set(freqs)) != len(freqs) or min(freqs) <= 0:
        raise FitError("frequencies must be positive and distinct")

    weights = [1.0] * len(freqs)
    coefficients = None
    for _ in range(iterations):
        rows, targets = [], []
        for freq, value, weight in zip(freqs, values, weights):
            s = 1j * freq / f0
            scale = 1 / (abs(value) * weight)
            terms = [s ** k for k in range(numerator + 1)]
            terms += [-value * s ** k for k in range(1, denominator + 1)]
            for part in (lambda z: z.real, lambda z: z.imag):
                rows.append([part(term) * scale for term in terms])
                targets.append(part(value) * scale)
        solution = _least_squares(rows, targets)
        b = solution[:numerator + 1] + [0.0] * (2 - numerator)
        a = solution[numerator + 1:] + [0.0] * (2 - denominator)
        coefficients = b + a
        weights = [abs(1 + a[0] * 1j * f / f0 + a[1] * (1j * f / f0) ** 2) for f in freqs]
    a1, a2 = coefficients[3:]
    if denominator and (a1 <= 0 or a2 < 0):
        raise FitError(f"the fitted denominator is unstable (a1 {a1:.4g}, a2 {a2:.4g})")
    errors = [abs(rational(coefficients, f, f0) / value - 1) for f, value in zip(freqs, values)]
    return coefficients, max(errors)


SPECTRUM_POWERS = (-2, 0, 2, 4)


def fit_spectrum(freqs, densities, f0):
    """Terms c_-2, c0, c2, c4 >= 0 of S(f) = sum of c_k (f/f0)^k fitted to densities.

    Least squares on the relative error over every set of non-zero terms, keeping the best set
    whose terms are all positive. Returns the terms and the largest relative error."""
    if len(freqs) != len(densities) or len(freqs) < len(SPECTRUM_POWERS):
        raise FitError("the spectrum fit needs at least four points")
    if any(not math.isfinite(value) or value <= 0 for value in densities):
        raise FitError("a noise density is zero, negative or not a number")
    best = None
    for mask in range(1, 2 ** len(SPECTRUM_POWERS)):
        chosen = [power for index, power in enumerate(SPECTRUM_POWERS) if mask >> index & 1]
        rows = [[(f / f0) ** power / value for power in chosen]
                for f, value in zip(freqs, densities)]
        try:
            solution = _least_squares(rows, [1.0] * len(freqs))
        except FitError:
            continue
        if min(solution) <= 0:
            continue
        terms = [0.0] * len(SPECTRUM_POWERS)
        for power, value in zip(chosen, solution):
            terms[SPECTRUM_POWERS.index(power)] = value
        errors = [abs(spectrum(terms, f, f0) / value - 1) for f, value in zip(freqs, densities)]
        cost = sum(error * error for error in errors)
        if best is None or cost < best[0]:
            best = (cost, terms, max(errors))
    if best is None:
        raise FitError("no positive spectrum fits")
    return best[1], best[2]


def spectrum(terms, freq, f0):
    return sum(term * (freq / f0) ** power for term, power in zip(terms, SPECTRUM_POWERS))


def by_code(values, code, codes=(0, 8, 15)):
    """Quadratic through the values at the three codes, at code."""
    total = 0.0
    for i, (known, value) in enumerate(zip(codes, values)):
        weight = 1.0
        for j, other in enumerate(codes):
            if j != i:
                weight *= (code - other) / (known - other)
        total += weight * value
    return total
