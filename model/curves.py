# ------------------------------------------------------------------
# curves.py
# Large-signal stage curves from DC sweeps
# ------------------------------------------------------------------

import numpy as np


class CurveError(ValueError):
    pass


# ------------------------------------------------------------------
# Cubic convolution on a uniform grid
# ------------------------------------------------------------------

def _weights(u):
    """Keys cubic-convolution weights of the four points around u in [0, 1), and d/du."""
    u2, u3 = u * u, u * u * u
    w = np.stack([-0.5 * u3 + u2 - 0.5 * u,
                  1.5 * u3 - 2.5 * u2 + 1,
                  -1.5 * u3 + 2 * u2 + 0.5 * u,
                  0.5 * u3 - 0.5 * u2])
    dw = np.stack([-1.5 * u2 + 2 * u - 0.5,
                   4.5 * u2 - 5 * u,
                   -4.5 * u2 + 4 * u + 0.5,
                   1.5 * u2 - u])
    return w, dw


def _locate(grid, value):
    """Cell index, fraction and inside mask of values on a uniform grid, clamped to its ends."""
    step = grid[1] - grid[0]
    position = np.clip((value - grid[0]) / step, 0, len(grid) - 1 - 1e-12)
    cell = np.floor(position).astype(int)
    inside = (value >= grid[0]) & (value <= grid[-1])
    return cell, position - cell, inside, step


class Grid1:
    """Smooth curve through samples on a uniform grid, held flat past its ends."""

    def __init__(self, x, values):
        x = np.asarray(x, dtype=float)
        values = np.asarray(values, dtype=float)
        _check_grid(x, "grid")
        if values.shape != x.shape or not np.all(np.isfinite(values)):
            raise CurveError("curve values do not match the grid or are not finite")
        self.x, self.values = x, values

    def __call__(self, v, slope=False):
        v = np.asarray(v, dtype=float)
        cell, u, inside, step = _locate(self.x, v)
        w, dw = _weights(u)
        index = np.clip(cell[None] + np.arange(-1, 3).reshape((4,) + (1,) * cell.ndim),
                        0, len(self.x) - 1)
        points = self.values[index]
        value = np.sum(w * points, axis=0)
        if not slope:
            return value
        return value, np.where(inside, np.sum(dw * points, axis=0) / step, 0.0)


class Grid2:
    """Smooth surface through samples on a uniform grid (rows y, columns x)."""

    def __init__(self, x, y, values):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        values = np.asarray(values, dtype=float)
        _check_grid(x, "x grid")
        _check_grid(y, "y grid")
        if values.shape != (len(y), len(x)) or not np.all(np.isfinite(values)):
            raise CurveError("surface values do not match the grids or are not finite")
        self.x, self.y, self.values = x, y, values

    def __call__(self, vx, vy, slope=False):
        vx, vy = np.broadcast_arrays(np.asarray(vx, dtype=float), np.asarray(vy, dtype=float))
        cx, ux, inx, sx = _locate(self.x, vx)
        cy, uy, iny, sy = _locate(self.y, vy)
        wx, dwx = _weights(ux)
        wy, dwy = _weights(uy)
        shape = (4,) + (1,) * vx.ndim
        ix = np.clip(cx[None] + np.arange(-1, 3).reshape(shape), 0, len(self.x) - 1)
        iy = np.clip(cy[None] + np.arange(-1, 3).reshape(shape), 0, len(self.y) - 1)
        points = self.values[iy[:, None], ix[None, :]]
        value = np.einsum("j...,k...,jk...->...", wy, wx, points)
        if not slope:
            return value
        by_x = np.einsum("j...,k...,jk...->...", wy, dwx, points) / sx
        by_y = np.einsum("j...,k...,jk...->...", dwy, wx, points) / sy
        return value, np.where(inx, by_x, 0.0), np.where(iny, by_y, 0.0)


def _check_grid(grid, name):
    if grid.ndim != 1 or len(grid) < 4 or not np.all(np.isfinite(grid)):
        raise CurveError(f"{name} needs at least 4 finite points")
    step = np.diff(grid)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0] + 1e-12:
        raise CurveError(f"{name} is not uniform and increasing")


# ------------------------------------------------------------------
# Class-AB stage
# ------------------------------------------------------------------

def _rising(values, inputs):
    """Points where the curve strictly rises, so it can be inverted."""
    keep = np.concatenate([[True], np.diff(np.maximum.accumulate(values)) > 0])
    return values[keep], inputs[keep]


def differential_output(va, vo, sunk, va0, vo0, x_step=1e-3, x_span=0.59, y_step=0.01):
    """Differential current the two class-AB stages draw, over the differential a and output.

    sunk[k, m] is the current one stage draws from its output at a = va[m],
    out = vo[k]. With the common mode held, one side stands at (va0 + x_p,
    vo0 + y) drawing J and the other at (va0 + x_n, vo0 - y) drawing -J, so
    x = (x_p - x_n) / 2 follows from the inverse curves. A current that one
    side cannot reach caps J, which is how the output clips. Returns a Grid2
    of J over x (columns) and y (rows), both half-differential.
    """
    va, vo, sunk = np.asarray(va, float), np.asarray(vo, float), np.asarray(sunk, float)
    if sunk.shape != (len(vo), len(va)):
        raise CurveError(f"class-AB table is {sunk.shape}, grids give {(len(vo), len(va))}")
    if not (va[0] < va0 < va[-1] and vo[0] < vo0 < vo[-1]):
        raise CurveError("operating point lies outside the class-AB sweep")
    y_max = min(vo0 - vo[0], vo[-1] - vo0)
    ys = np.arange(-np.floor(y_max / y_step), np.floor(y_max / y_step) + 1) * y_step
    xs = np.arange(-round(x_span / x_step), round(x_span / x_step) + 1) * x_step

    def row(level):
        k = np.clip(np.searchsorted(vo, level) - 1, 0, len(vo) - 2)
        share = (level - vo[k]) / (vo[k + 1] - vo[k])
        return (1 - share) * sunk[k] + share * sunk[k + 1]

    table = np.zeros((len(ys), len(xs)))
    for n, y in enumerate(ys):
        drawn_p, input_p = _rising(row(vo0 + y), va)
        drawn_n, input_n = _rising(row(vo0 - y), va)
        low = max(drawn_p[0], -drawn_n[-1])
        high = min(drawn_p[-1], -drawn_n[0])
        if high <= low:
            continue
        current = np.linspace(low, high, 801)[1:-1]
        x = (np.interp(current, drawn_p, input_p) - np.interp(-current, drawn_n, input_n)) / 2
        x, current = _rising(x, current)
        table[n] = np.interp(xs, x, current)
    return Grid2(xs, ys, table)


# ------------------------------------------------------------------
# Polynomials for the distortion
# ------------------------------------------------------------------

def odd_terms(order, variables=2):
    if variables == 1:
        return [(j, 0) for j in range(1, order + 1, 2)]
    return [(j, total - j) for total in range(1, order + 1, 2) for j in range(total + 1)]


class OddPolynomial:
    """Sum of c_jk x^j y^k over odd total degrees, fitted by least squares."""

    def __init__(self, x, y, values, order=7, variables=2):
        x, y, values = (np.ravel(np.asarray(v, dtype=float)) for v in (x, y, values))
        self.terms = odd_terms(order, variables)
        basis = np.stack([x ** j * y ** k for j, k in self.terms], axis=1)
        if len(values) < 2 * len(self.terms):
            raise CurveError("too few points for the polynomial fit")
        self.coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]

    def __call__(self, x, y=0.0):
        x, y = np.broadcast_arrays(np.asarray(x, float), np.asarray(y, float))
        return sum(c * x ** j * y ** k for c, (j, k) in zip(self.coefficients, self.terms))


def fit_output_stage(surface, x_amplitude, y_amplitude, order=7):
    """Odd polynomial of the differential class-AB current over 1.5 times the swing."""
    xs = surface.x[np.abs(surface.x) <= max(1.5 * x_amplitude, 8 * (surface.x[1] - surface.x[0]))]
    ys = surface.y[np.abs(surface.y) <= max(1.5 * y_amplitude, 8 * (surface.y[1] - surface.y[0]))]
    x, y = np.meshgrid(xs, ys)
    return OddPolynomial(x, y, surface(x, y), order)


def fit_first_stage(curve, amplitude, order=7):
    """Odd polynomial of the first stage's current into a over 1.5 times the swing."""
    span = max(1.5 * amplitude, 8 * (curve.x[1] - curve.x[0]))
    v = curve.x[np.abs(curve.x) <= span]
    polynomial = OddPolynomial(v, np.zeros_like(v), curve(v), order, variables=1)
    return lambda value: polynomial(value, 0.0)
