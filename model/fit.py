# ------------------------------------------------------------------
# fit.py
# Model parameters from the block simulations
# ------------------------------------------------------------------

import math

import numpy as np

from .curves import CurveError, Grid1, differential_output
from .tia import NoiseFit


class FitError(Exception):
    pass


# ------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------

def read_columns(path, names, min_rows=3):
    """Named columns of a wrdata file (scale first, complex vectors as two columns)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise FitError(f"{path} is not a text file")
    if not lines:
        raise FitError(f"{path} is empty")
    header = [word.lower() for word in lines[0]]
    if _number(header[0]):
        raise FitError(f"{path} has no header line")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise FitError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path} line {number}: non-numeric field")
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"{path} line {number}: nan or inf")
        rows.append(row)
    if len(rows) < min_rows:
        raise FitError(f"{path} has {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)

    vectors = {}
    index = 0
    while index < len(header):
        word = header[index]
        if word in vectors:
            raise FitError(f"{path} repeats column {word}")
        if index + 1 < len(header) and header[index + 1] == word:
            vectors[word] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            vectors[word] = data[:, index]
            index += 1
    result = [vectors[header[0]]]
    for name in names:
        if name not in vectors:
            raise FitError(f"{path} has no column {name} (has {' '.join(vectors)})")
        result.append(vectors[name])
    return result


def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _at(freq, values, target):
    """Value at the sweep point nearest target, which must lie within 2 % of it."""
    freq = np.real(freq)
    index = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(math.log(freq[index] / target)) > 0.02:
        raise FitError(f"no sweep point near {target:g} Hz")
    return freq[index], values[index]


def _positive(values):
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise FitError("fit gave a value that is not positive: " + ", ".join(
            f"{name} = {values[name]:g}" for name in bad))
    return values


# ------------------------------------------------------------------
# Feedback network
# ------------------------------------------------------------------

def feedback_network(file_a, file_b, low_hz=10e3, mid_hz=1e6):
    """Series R and C of one feedback network and the mean shunt capacitance of its ends."""
    freq, y_aa, y_ba = read_columns(file_a, ["yaa", "yba"])
    freq_b, y_ab, y_bb = read_columns(file_b, ["yab", "ybb"])
    _, series_low = _at(freq, -y_ba, low_hz)
    f_mid, series_mid = _at(freq, -y_ba, mid_hz)
    _, shunt_a = _at(freq, y_aa + y_ba, mid_hz)
    _, shunt_b = _at(freq_b, y_bb + y_ab, mid_hz)
    omega = 2 * math.pi * f_mid
    return _positive({"rf_ohm": 1 / series_low.real,
                      "cf_f": series_mid.imag / omega,
                      "cshunt_f": (shunt_a.imag + shunt_b.imag) / 2 / omega})


# ------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------

def lag_pair(freq, gm, gm_low, low_hz=30e3, high_hz=10e6, steps=6):
    """Lag pole, zero and far pole of gm(f) / gm(0) = (1 + s/wz) / ((1 + s/wp)(1 + s/w2)).

    The denominator and numerator are fitted by linear least squares on
    H D(s) - N(s) = 0 over the band, each step weighted by 1 / |D| of the
    step before (Sanathanan and Koerner), with s scaled to 1 MHz.
    """
    freq = np.real(freq)
    band = (freq >= low_hz) & (freq <= high_hz)
    if np.count_nonzero(band) < 6:
        raise FitError(f"fewer than 6 sweep points from {low_hz:g} to {high_hz:g} Hz")
    h = gm[band] / gm_low
    s = 1j * freq[band] / 1e6
    weight = np.ones(len(s))
    for _ in range(steps):
        rows = np.stack([h * s, h * s ** 2, -s], axis=1) * weight[:, None]
        rhs = (1 - h) * weight
        a1, a2, b1 = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                     np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
        weight = 1 / np.abs(1 + a1 * s + a2 * s ** 2)
    discriminant = a1 ** 2 - 4 * a2
    if not (a2 > 0 and b1 > 0 and discriminant > 0):
        raise FitError(f"the class-AB transconductance has no real lag pair "
                       f"(a1 = {a1:g}, a2 = {a2:g}, b1 = {b1:g})")
    slow = (a1 - math.sqrt(discriminant)) / (2 * a2)
    fast = (a1 + math.sqrt(discriminant)) / (2 * a2)
    return {"lag_pole_hz": 1e6 * slow, "lag_zero_hz": 1e6 / b1, "pole2_hz": 1e6 * fast}


def stages(file_input, file_a, file_output, low_hz=10e3, mid_hz=1e6):
    """Lumped elements of both stages from their differential admittances.

    Y_ai = gm1 / (1 + s/w1), Y_aa = g1 + sC1 + Y_c, Y_ao = -Y_c,
    Y_oa = gm2 L(s) - Y_c, Y_oo = g2 + sC2 + Y_c, with
    Y_c = sCc / (1 + sRzCc), so 1/Y_c = Rz + 1/(sCc), and the lag pair and
    far pole L(s) = (1 + s/wz) / ((1 + s/wp)(1 + s/w2)).
    """
    freq, y_ii, y_ai = read_columns(file_input, ["yii", "yai"])
    freq_a, y_aa, y_oa = read_columns(file_a, ["yaa", "yoa"])
    freq_o, y_ao, y_oo = read_columns(file_output, ["yao", "yoo"])

    f_mid, miller = _at(freq_o, -y_ao, mid_hz)
    omega = 2 * math.pi * f_mid
    rz = (1 / miller).real
    cc = -1 / (omega * (1 / miller).imag)
    branch = lambda f: 1j * 2 * math.pi * f * cc / (1 + 1j * 2 * math.pi * f * rz * cc)

    f_low, gm1 = _at(freq, y_ai, low_hz)
    _, gm1_mid = _at(freq, y_ai, mid_hz)
    _, a_low = _at(freq_a, y_aa, low_hz)
    _, a_mid = _at(freq_a, y_aa, mid_hz)
    _, gm2 = _at(freq_a, y_oa + branch(f_low), low_hz)
    _, o_low = _at(freq_o, y_oo, low_hz)
    _, o_mid = _at(freq_o, y_oo, mid_hz)
    _, i_mid = _at(freq, y_ii, mid_hz)

    # a single pole from the first stage's lag at mid_hz
    lag1 = -gm1_mid.imag / gm1_mid.real
    return _positive({
        "gm1_s": gm1.real,
        "pole1_hz": f_mid / lag1,
        "g1_s": (a_low - branch(f_low)).real,
        "c1_f": (a_mid - branch(f_mid)).imag / omega,
        "cin_f": i_mid.imag / omega,
        "gm2_s": gm2.real,
        **lag_pair(freq_a, y_oa + branch(np.real(freq_a)), gm2.real),
        "g2_s": (o_low - branch(f_low)).real,
        "c2_f": (o_mid - branch(f_mid)).imag / omega,
        "cc_f": cc,
        "rz_ohm": rz,
    })


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

EXPONENTS = np.arange(0.5, 1.6001, 0.01)


def noise_fit(freq, density):
    """White plus flicker fit, S = A + B / f^alpha, to a current density in A/rtHz."""
    freq, power = np.asarray(freq, float), np.asarray(density, float) ** 2
    if len(freq) < 4 or not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise FitError("noise density has too few points or is not positive")
    best = None
    for alpha in EXPONENTS:
        basis = np.stack([1 / power, freq ** -alpha / power], axis=1)
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
        if white < 0 or flicker < 0:
            white, flicker = max(white, 0.0), max(flicker, 0.0)
        error = np.sum(((white + flicker * freq ** -alpha) / power - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, white, flicker, alpha)
    error, white, flicker, alpha = best
    if white + flicker == 0:
        raise FitError("noise fit is zero")
    return NoiseFit(float(white), float(flicker), float(alpha))


SUFFIXES = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd",
            ".rbps", ".rbsb", ".rd", ".rg", ".rs", "_1overf", "_thermal")


def device_noise(data):
    """Frequency and each device's total output density from a noise plot {name: values}."""
    if "frequency" not in data:
        raise FitError("noise plot has no frequency")
    devices = {name[len("onoise."):]: np.asarray(values, float) for name, values in data.items()
               if name.startswith("onoise.") and not name.endswith(SUFFIXES)}
    if not devices:
        raise FitError("noise plot has no device contributions")
    return np.asarray(data["frequency"], float), devices


def group_noise(data, groups, low_hz=1e3, high_hz=1e6):
    """NoiseFit of each group of devices, and of every other device as 'other'.

    groups maps a name to the ngspice names of its units; each must be in the plot.
    """
    freq, devices = device_noise(data)
    window = (freq >= low_hz * 0.999) & (freq <= high_hz * 1.001)
    fits = {}
    named = set()
    for name, units in groups.items():
        missing = [unit for unit in units if unit not in devices]
        if not units or missing:
            raise FitError(f"noise plot lacks {name} units {' '.join(missing)}")
        named.update(units)
        fits[name] = noise_fit(freq[window], np.sqrt(sum(devices[u] ** 2 for u in units))[window])
    rest = [unit for unit in devices if unit not in named]
    if rest:
        fits["other"] = noise_fit(freq[window],
                                  np.sqrt(sum(devices[u] ** 2 for u in rest))[window])
    return fits


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file as {name: array}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise FitError(f"{path} is not a text file")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        body = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise FitError(f"{path}: not an ngspice ASCII raw file")
    numbers = " ".join(lines[body:]).split()
    if len(numbers) != points * (count + 1):
        raise FitError(f"{path}: expected {points} points of {count} variables")
    try:
        values = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise FitError(f"{path}: non-numeric value")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{path}: nan or inf")
    return {name: values[:, k] for k, name in enumerate(names)}


# ------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------

# timing of the class-AB transient in benches/model_sweeps.sp
LEVEL_S = 520e-6
HOLD_S = 40e-6
EDGE_S = 1e-6
A_SPAN = 0.59
A_STEP = 0.01


def output_stage_table(path, va0):
    """Grids and drawn current of one class-AB stage from its transient sweep.

    Each level of the output is held for LEVEL_S while the a node rests for
    HOLD_S and then ramps. The ramp points of each level are put on a grid
    of a about va0. Returns the a grid, the output levels and the current
    the stage draws from its output (levels x a grid).
    """
    time, va, vo, iout = read_columns(path, ["va", "vo", "iout"], min_rows=100)
    phase = np.mod(time + EDGE_S / 2, LEVEL_S) - EDGE_S / 2
    level = np.floor((time + EDGE_S / 2) / LEVEL_S).astype(int)
    ramp = (phase > HOLD_S) & (phase < LEVEL_S - EDGE_S)
    grid_a = va0 + np.arange(-round(A_SPAN / A_STEP), round(A_SPAN / A_STEP) + 1) * A_STEP
    levels, rows = [], []
    found = np.unique(level[ramp])
    if not np.array_equal(found, np.arange(len(found))):
        raise FitError(f"{path}: output levels {found.tolist()} are not consecutive from 0")
    for k in found:
        inside = ramp & (level == k)
        a, out, current = va[inside], vo[inside], iout[inside]
        if np.ptp(out) > 1e-6 or np.any(np.diff(a) <= 0) \
                or a[0] > grid_a[0] or a[-1] < grid_a[-1] or np.max(np.diff(a)) > 2 * A_STEP:
            raise FitError(f"{path}: output level {k} is not a held level with a full ramp of a")
        levels.append(np.mean(out))
        rows.append(-np.interp(grid_a, a, current))
    grid_o = np.array(levels)
    if len(grid_o) < 8:
        raise FitError(f"{path}: {len(grid_o)} output levels, at least 8 needed")
    try:
        Grid1(grid_a, grid_a)
        Grid1(grid_o, grid_o)
    except CurveError as error:
        raise FitError(f"{path}: {error}")
    return grid_a, grid_o, np.array(rows)


def surfaces(grid_a, grid_o, sunk, fc_in, fc_current, va0, vo0):
    """The class-AB stages' differential drawn current over (x, y) and the
    first stage's current into a over the half input, both zero at the
    operating point."""
    try:
        output = differential_output(grid_a, grid_o, sunk, va0, vo0)
        first = Grid1(fc_in, fc_current - np.interp(0.0, fc_in, fc_current))
    except CurveError as error:
        raise FitError(str(error))
    return output, first


def first_stage_table(path):
    _, vi, current = read_columns(path, ["vi", "ifc"], min_rows=16)
    if not vi[0] < 0 < vi[-1]:
        raise FitError(f"{path}: input sweep does not cross zero")
    return vi, current
