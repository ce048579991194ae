"""Fits of the stage characteristics that the Verilog-A model carries."""

import math

import numpy as np


class FitError(RuntimeError):
    """Raised when data cannot be fitted or a fit is too poor to use."""


def _checked(name, values, complex_ok=False):
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: holds a value that is not finite")
    return array


def _basis(s, poles):
    """Real basis of a set of poles: one column a real pole, two a conjugate pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.stack(columns, axis=1)


def _solve(matrix, target):
    stacked = np.concatenate([matrix.real, matrix.imag])
    goal = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(stacked, goal, rcond=None)
    return solution


def _relocate(poles, weights):
    """Zeros of the weighting function: eigenvalues of A - b c^T in real form."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    matrix, vector = np.zeros((size, size)), np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[row, row], vector[row] = pole.real, 1
            row += 1
        else:
            matrix[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            vector[row:row + 2] = [2, 0]
            row += 2
    zeros = np.linalg.eigvals(matrix - np.outer(vector, weights))
    chosen = []
    for zero in sorted(zeros, key=lambda z: (abs(z), z.imag)):
        zero = complex(-abs(zero.real), zero.imag)   # mirror unstable poles
        if abs(zero.imag) < 1e-9 * abs(zero):
            chosen.append(complex(zero.real, 0))
        elif zero.imag > 0:
            chosen.append(zero)
    return chosen


def pole_pairs(frequency, response, order=4, limit=0.05, passes=20):
    """Fit response(f) = d + s e + sum r_k / (s - p_k) by vector fitting.

    The poles are real or come in conjugate pairs, every one stable. Returns
    d, e, and the poles (upper half plane only for a pair) with their
    residues, and the worst relative error over the data, which must stay
    below limit.
    """
    frequency = _checked("frequency", frequency)
    response = _checked("response", response, complex_ok=True)
    if frequency.size != response.size:
        raise FitError("frequency and response differ in length")
    if frequency.size < 4 * order + 4:
        raise FitError(f"{frequency.size} points are too few for {order} poles")
    if np.any(frequency <= 0) or np.any(np.abs(response) == 0):
        raise FitError("frequencies must be positive and the response non-zero")
    if order % 2:
        raise FitError("the order must be even")
    # frequencies scaled to their geometric mean keep the matrices well conditioned
    scale = 2 * math.pi * math.sqrt(frequency.min() * frequency.max())
    s = 2j * math.pi * frequency / scale
    weight = 1 / np.abs(response)
    spread = np.geomspace(frequency.min(), frequency.max(), order // 2) * 2 * math.pi / scale
    poles = [complex(-w / 100, w) for w in spread]

    for _ in range(passes):
        basis = _basis(s, poles)
        fixed = np.concatenate([basis, np.ones((s.size, 1)), s[:, None]], axis=1)
        matrix = np.concatenate([fixed, -response[:, None] * basis], axis=1) * weight[:, None]
        solution = _solve(matrix, response * weight)
        poles = _relocate(poles, solution[fixed.shape[1]:])
        if not poles:
            raise FitError("vector fitting lost every pole")

    basis = _basis(s, poles)
    fixed = np.concatenate([basis, np.ones((s.size, 1)), s[:, None]], axis=1)
    solution = _solve(fixed * weight[:, None], response * weight)
    model = fixed @ solution
    error = float(np.max(np.abs(model - response) / np.abs(response)))
    if not np.isfinite(error) or error > limit:
        raise FitError(f"worst relative error {error:.3f} exceeds {limit}")
    terms, column = [], 0
    for pole in poles:
        if pole.imag == 0:
            residue = complex(solution[column], 0)
            column += 1
        else:
            residue = complex(solution[column], solution[column + 1])
            column += 2
        terms.append((pole * scale, residue * scale))
    return {"d": float(solution[-2]), "e": float(solution[-1]) / scale, "terms": terms, "error": error}


def evaluate_pole_pairs(result, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    total = result["d"] + s * result["e"]
    for pole, residue in result["terms"]:
        if pole.imag == 0:
            total = total + residue.real / (s - pole.real)
        else:
            total = total + residue / (s - pole) + residue.conjugate() / (s - pole.conjugate())
    return total


# terms of the two-variable polynomials: (power of x, power of y)
ODD_TERMS = ((1, 0), (0, 1), (3, 0), (2, 1), (1, 2), (0, 3), (5, 0), (4, 1), (3, 2), (2, 3), (1, 4), (0, 5))
EVEN_TERMS = ((0, 0), (2, 0), (1, 1), (0, 2), (4, 0), (3, 1), (2, 2), (1, 3), (0, 4))


def surface(x, y, current, terms=ODD_TERMS):
    """Fit current(x, y) with the polynomial terms given as (power of x, power of y).

    x is the stage's half differential input, y its half differential output.
    Returns a dict from (i, j) to the coefficient of x**i y**j, and the worst
    error relative to the largest current.
    """
    x, y, current = (_checked(name, values) for name, values in (("x", x), ("y", y), ("current", current)))
    if not x.size == y.size == current.size:
        raise FitError("x, y and current differ in length")
    if x.size < 2 * len(terms):
        raise FitError(f"{x.size} points are too few for {len(terms)} terms")
    span_x, span_y = float(np.max(np.abs(x))), float(np.max(np.abs(y)))
    if span_x == 0 or span_y == 0:
        raise FitError("the sweep must move both x and y")
    scale = float(np.max(np.abs(current)))
    if scale == 0:
        raise FitError("the current does not move")
    # scaled variables keep the matrix well conditioned
    u, v = x / span_x, y / span_y
    matrix = np.stack([u ** i * v ** j for i, j in terms], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - current)))
    coefficients = {(i, j): float(c / span_x ** i / span_y ** j) for (i, j), c in zip(terms, solution)}
    return {"coefficients": coefficients, "error": residual / scale}


def sections(result, count=3):
    """Pack the poles of a pole_pairs fit into second-order state-space sections.

    Each section is (m11, m12, m21, m22, b2, c1, c2, k): the states obey
    x' = m x + k (u, b2 u) and give (c1 x1 + c2 x2) / k, with k the largest
    pole magnitude, so that the states stay near the size of their input.
    A conjugate pair fills one section, two real poles share one.
    """
    pairs = [(pole, residue) for pole, residue in result["terms"] if pole.imag != 0]
    reals = [(pole.real, residue.real) for pole, residue in result["terms"] if pole.imag == 0]
    packed = []
    for pole, residue in pairs:
        k = abs(pole)
        packed.append((pole.real, -pole.imag, pole.imag, pole.real, 0.0,
                       2 * residue.real, -2 * residue.imag, k))
    while reals:
        (p1, r1), (p2, r2) = reals[0], reals[1] if len(reals) > 1 else (reals[0][0], 0.0)
        reals = reals[2:]
        k = max(abs(p1), abs(p2))
        packed.append((p1, 0.0, 0.0, p2, 1.0, r1, r2, k))
    if len(packed) > count:
        raise FitError(f"{len(packed)} sections are more than the model's {count}")
    return packed


def evaluate_sections(d, e, packed, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    total = d + s * e
    for m11, m12, m21, m22, b2, c1, c2, k in packed:
        # (s I - m) x = k (1, b2) u, output (c1 x1 + c2 x2) / k
        det = (s - m11) * (s - m22) - m12 * m21
        x1 = ((s - m22) * 1 + m12 * b2) / det
        x2 = (m21 * 1 + (s - m11) * b2) / det
        total = total + c1 * x1 + c2 * x2
    return total
