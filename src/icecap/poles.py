"""Poles and zeros by vector fitting"""

from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg

# start poles and fit limits
START_DAMPING = 0.01
LARGEST_ERROR = 1e-2
SETTLED_ERROR = 1e-6
POINTS_PER_POLE = 3

# Take the zeros from the numerator of the residues alone when the feedthrough is this far below the smallest
# sample. Such a feedthrough adds nothing in the band, and keeping it only puts one zero far above the band.
TINY_FEEDTHROUGH = 1e-6

# Fix the feedthrough of sigma at one when the relaxed solution drives it this low, as its zeros then blow up.
SMALLEST_RELAXED = 1e-8


class PoleError(Exception):
    """A response that can't be fitted; the message is one line."""


@dataclass
class Fit:
    """Poles and zeros in rad/s, the DC value of the fitted function and its largest relative error."""
    poles: np.ndarray
    zeros: np.ndarray
    gain: float
    error: float


# Input checks

def check_input(frequency, response, order, iterations):
    """Frequency and response as flat arrays, or a PoleError."""
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise PoleError(f"order {order!r} is not a whole number of at least 1")
    if isinstance(iterations, bool) or not isinstance(iterations, (int, np.integer)) or iterations < 1:
        raise PoleError(f"iterations {iterations!r} is not a whole number of at least 1")

    frequency = np.asarray(frequency)
    response = np.asarray(response)
    if frequency.shape != response.shape:
        raise PoleError(f"frequency has shape {frequency.shape}, response {response.shape}")
    if frequency.ndim != 1:
        raise PoleError(f"frequency and response have {frequency.ndim} dimensions, not 1")
    if len(frequency) < POINTS_PER_POLE * order:
        raise PoleError(f"{len(frequency)} points, order {order} needs at least {POINTS_PER_POLE * order}")
    try:
        frequency = frequency.astype(float, casting="same_kind")
        response = response.astype(complex, casting="same_kind")
    except (TypeError, ValueError):
        raise PoleError("frequency is not real or response is not a number") from None
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise PoleError("frequency is not finite and positive at every point")
    if np.any(np.diff(frequency) <= 0):
        raise PoleError(f"frequency not strictly rising at point {int(np.argmax(np.diff(frequency) <= 0)) + 1}")
    if not np.all(np.isfinite(response)):
        raise PoleError(f"response not finite at point {int(np.argmin(np.isfinite(response)))}")
    if np.any(response == 0):
        raise PoleError(f"response is zero at point {int(np.argmax(response == 0))}")
    return frequency, response


# Pole sets

def start_poles(order, low, high):
    """Lightly damped pairs log-spaced from low to high, and one real pole at the bottom for an odd order."""
    pairs = order // 2
    magnitudes = np.geomspace(low, high, max(pairs, 1))[:pairs]
    upper = magnitudes * (-START_DAMPING + 1j)
    real = np.array([-low] if order % 2 else [], dtype=complex)
    return np.concatenate([real, upper])


def halves(values):
    """Real values and one of each conjugate pair (the upper one), from an eigenvalue or root solver."""
    values = np.asarray(values, dtype=complex)
    return np.concatenate([values[values.imag == 0], values[values.imag > 0]])


def expand(representatives):
    """Full set with each pair as upper and lower half, sorted by magnitude with pairs kept together."""
    representatives = representatives[np.argsort(np.abs(representatives), kind="stable")]
    values = []
    for value in representatives:
        values += [value, value.conjugate()] if value.imag > 0 else [complex(value.real, 0.0)]
    return np.array(values, dtype=complex)


def basis(s, poles):
    """Real-coefficient partial fractions: 1/(s-a) for a real pole, the sum and difference form for a pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.column_stack(columns)


def state_space(poles):
    """Real block-diagonal A and input vector b whose output c^T (sI - A)^-1 b is the basis times c."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            a[index, index] = pole.real
            b[index] = 1
            index += 1
        else:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index] = 2
            index += 2
    return a, b


def solve(matrix, target):
    """Least squares of complex rows, split into their real and imaginary parts."""
    rows = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    return scaled_lstsq(rows, right)


def scaled_lstsq(rows, right):
    """Least squares with the columns scaled to unit length, as the basis columns span many decades."""
    norms = np.linalg.norm(rows, axis=0)
    norms[norms == 0] = 1
    solution = np.linalg.lstsq(rows / norms, right, rcond=None)[0]
    return solution / norms


# Vector fitting

def relocate(s, response, weight, poles):
    """Poles moved to the zeros of the relaxed weighting function sigma, unstable ones flipped."""
    phi = basis(s, poles)
    count = phi.shape[1]
    ones = np.ones((len(s), 1))
    fitted = np.hstack([phi, ones])
    matrix = weight[:, None] * np.hstack([fitted, -response[:, None] * fitted])

    # hold the real part of sigma at one on average
    scale = np.linalg.norm(weight * response) / len(s)
    rows = np.vstack([matrix.real, matrix.imag,
                      np.concatenate([np.zeros(count + 1), scale * np.sum(fitted.real, axis=0)])])
    right = np.zeros(len(rows))
    right[-1] = scale * len(s)
    solution = scaled_lstsq(rows, right)
    sigma, sigma_feedthrough = solution[count + 1:-1], solution[-1]

    # fix sigma's feedthrough when it vanishes
    if abs(sigma_feedthrough) < SMALLEST_RELAXED:
        matrix = weight[:, None] * np.hstack([fitted, -response[:, None] * phi])
        solution = solve(matrix, weight * response)
        sigma, sigma_feedthrough = solution[count + 1:], 1.0

    # move poles to the zeros of sigma
    a, b = state_space(poles)
    moved = halves(np.linalg.eigvals(a - np.outer(b, sigma) / sigma_feedthrough))
    if not np.all(np.isfinite(moved)):
        raise PoleError("pole relocation gave a pole that is not finite")

    # flip unstable poles
    return -np.abs(moved.real) + 1j * moved.imag


def residues(s, response, weight, poles):
    """Real residue coefficients and feedthrough of the response for fixed poles."""
    fitted = np.hstack([basis(s, poles), np.ones((len(s), 1))])
    solution = solve(weight[:, None] * fitted, weight * response)
    return solution[:-1], solution[-1]


def numerator(poles, coefficients):
    """Real polynomial sum of each partial fraction times the other denominators, highest power first."""
    terms = []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            terms.append((np.array([coefficients[index]]), np.array([1, -pole.real])))
            index += 1
        else:
            residue = complex(coefficients[index], coefficients[index + 1])
            top = np.array([2 * residue.real, -2 * (residue * pole.conjugate()).real])
            terms.append((top, np.array([1, -2 * pole.real, abs(pole) ** 2])))
            index += 2

    # sum the fractions over a common denominator
    total = np.zeros(1)
    for i, (top, _) in enumerate(terms):
        product = top
        for j, (_, bottom) in enumerate(terms):
            if j != i:
                product = np.polymul(product, bottom)
        total = np.polyadd(total, product)
    return np.trim_zeros(total, "f")


def balance(poles, b, c):
    """Input and output vectors scaled state by state to equal size, the zeros unchanged."""
    b, c = b.astype(float), c.astype(float)
    index = 0
    for pole in poles:
        width = 1 if pole.imag == 0 else 2
        states = slice(index, index + width)
        size = np.linalg.norm(c[states])
        if size > 0:
            factor = np.sqrt(np.linalg.norm(b[states]) / size)
            b[states] /= factor
            c[states] *= factor
        index += width
    return b, c


def zeros_of(poles, coefficients, feedthrough, smallest):
    """Zeros of the fitted function, as real values and upper halves of pairs."""
    # Take the numerator roots without a feedthrough, and trim leading terms as small at the band top. Such a term
    # is rounding left from residues that cancel, and keeping it puts a zero far above the band.
    if abs(feedthrough) < TINY_FEEDTHROUGH * smallest:
        polynomial = numerator(poles, coefficients)
        while len(polynomial) > 1 and abs(polynomial[0]) < TINY_FEEDTHROUGH * abs(np.polyval(polynomial, 1j)):
            polynomial = polynomial[1:]
        return halves(np.roots(polynomial))

    # Take the eigenvalues of A - b c^T / d as the finite ones of the system pencil, balanced first. Dividing by
    # a small feedthrough directly loses the zeros inside the band to rounding.
    a, b = state_space(poles)
    b, c = balance(poles, b, coefficients)
    size = np.max(np.abs(a)) / np.max(np.abs(b))
    pencil = np.block([[a, size * b[:, None]], [size * c[None, :], np.array([[size * size * feedthrough]])]])
    mass = np.eye(len(pencil))
    mass[-1, -1] = 0
    alpha, beta = scipy.linalg.eigvals(pencil, mass, homogeneous_eigvals=True)

    # drop the infinite eigenvalue, and any more that a vanishing feedthrough leaves
    finite = np.abs(beta) > 0
    finite[np.argmin(np.abs(beta) / np.maximum(np.abs(alpha) + np.abs(beta), np.finfo(float).tiny))] = False
    return halves(alpha[finite] / beta[finite])


def vector_fit(s, response, weight, order, iterations):
    """Poles, residue coefficients, feedthrough and largest relative error of a fit at one order."""
    poles = start_poles(order, s[0].imag, s[-1].imag)
    for _ in range(iterations):
        poles = relocate(s, response, weight, poles)
    coefficients, feedthrough = residues(s, response, weight, poles)
    fitted = basis(s, poles) @ coefficients + feedthrough
    error = float(np.max(np.abs(fitted - response) / np.abs(response)))
    return poles, coefficients, feedthrough, error


def fit(frequency, response, order=8, iterations=30):
    """Poles and zeros of a sampled frequency response by relaxed vector fitting, at the lowest order that fits."""
    frequency, response = check_input(frequency, response, order, iterations)

    # scale frequency to the top sample, weight rows to equal relative error
    top = 2 * np.pi * frequency[-1]
    s = 1j * frequency / frequency[-1]
    weight = 1 / np.abs(response)

    # Raise the order one at a time and stop once the fit settles. Spare poles on noise-free data pile up on the
    # true ones as clusters of poles and zeros that no doublet test can sort out.
    chosen = None
    for trial in range(1, order + 1):
        try:
            model = vector_fit(s, response, weight, trial, iterations)
        except (PoleError, np.linalg.LinAlgError):
            continue
        if chosen is None or model[3] < chosen[3]:
            chosen = model
        if model[3] <= SETTLED_ERROR:
            chosen = model
            break

    # check the error
    if chosen is None:
        raise PoleError(f"vector fitting failed at every order up to {order}")
    poles, coefficients, feedthrough, error = chosen
    if not error <= LARGEST_ERROR:
        raise PoleError(f"orders up to {order} fit to a relative error of {error:.3g} at best, above {LARGEST_ERROR:g}")

    # find zeros and DC value
    zeros = zeros_of(poles, coefficients, feedthrough, np.min(np.abs(response)))
    gain = feedthrough + basis(np.zeros(1), poles)[0].real @ coefficients
    return Fit(expand(poles) * top, expand(zeros) * top, float(gain), error)


# Doublets

def significant(fit, cancel=0.1):
    """The fit without pole-zero doublets closer than cancel times the pole's magnitude, closest first."""
    poles = np.asarray(fit.poles, dtype=complex)
    zeros = np.asarray(fit.zeros, dtype=complex)

    # list doublets, closest first
    candidates = sorted((abs(pole - zero), i, j) for i, pole in enumerate(poles) for j, zero in enumerate(zeros)
                        if abs(pole - zero) < cancel * abs(pole))

    # drop each pole and zero once
    kept_poles = np.ones(len(poles), dtype=bool)
    kept_zeros = np.ones(len(zeros), dtype=bool)
    for _, i, j in candidates:
        if kept_poles[i] and kept_zeros[j]:
            kept_poles[i] = kept_zeros[j] = False
    return replace(fit, poles=expand(rejoin(poles[kept_poles])), zeros=expand(rejoin(zeros[kept_zeros])))


def rejoin(values):
    """Real values and upper halves of pairs, where a half that lost its partner to a real doublet turns real."""
    reals = [complex(value.real, 0.0) for value in values if value.imag == 0]
    lower = [value for value in values if value.imag < 0]
    upper = []
    for value in values[values.imag > 0]:
        partner = next((k for k, other in enumerate(lower) if other == value.conjugate()), None)
        if partner is None:
            reals.append(complex(value.real, 0.0))
        else:
            upper.append(value)
            del lower[partner]

    # A half pair that met a real zero lies within the cancel distance of the axis, so its real part stands in.
    reals += [complex(value.real, 0.0) for value in lower]
    return np.array(reals + upper, dtype=complex)
