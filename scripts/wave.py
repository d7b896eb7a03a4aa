# ------------------------------------------------------------------
# wave.py
# Reader for bench data files written by wrdata
# ------------------------------------------------------------------
"""Named columns from the data files that benches write for the measurement scripts.

A deck writes each file from its .control block after `set wr_singlescale`, `set wr_vecnames`
and `set numdgt=12` (the default 9 digits blur short time steps late in a long record), as
`wrdata NAME.dat vec ...` with every vector a plain name made by `let`. The header then holds
one word per column, the scale (time or frequency) first and a complex vector in two adjacent
columns of the same name (real, then imaginary). A relative file name is looked up in
$SIGNOFF_DIR when that is set.
"""

import math
import os
import sys

import numpy as np


class WaveError(Exception):
    pass


def locate(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(name):
        return os.path.join(folder, name)
    return name


def read(name, columns, min_points=3):
    """Return the scale and the named columns of a data file, in the order asked."""
    path = locate(name)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise WaveError(f"{path} is not a text file")

    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise WaveError(f"{path} is empty")
    header = [word.lower() for word in lines[0][1]]
    if _is_number(header[0]):
        raise WaveError(f"{path} has no header line (set wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path} line {number}: non-numeric field")
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path} line {number}: nan or inf")
        rows.append(row)
    if len(rows) < min_points:
        raise WaveError(f"{path} has {len(rows)} points, at least {min_points} needed")
    data = np.array(rows)

    # pair the columns of complex vectors
    vectors = {}
    index = 0
    while index < len(header):
        word = header[index]
        if word in vectors:
            raise WaveError(f"{path} repeats column {word} (set wr_singlescale)")
        if index + 1 < len(header) and header[index + 1] == word:
            vectors[word] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            vectors[word] = data[:, index]
            index += 1

    scale = vectors[header[0]]
    if np.iscomplexobj(scale) or np.any(np.diff(scale) <= 0):
        raise WaveError(f"{path}: scale {header[0]} is not strictly increasing")
    result = [scale]
    for column in columns:
        if column.lower() not in vectors:
            raise WaveError(f"{path} has no column {column} (has {' '.join(vectors)})")
        result.append(vectors[column.lower()])
    return result


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def last_periods(time, signals, frequency, periods, per_period, max_step_fraction):
    """Resample real signals uniformly over the last whole periods of a record.

    Linear interpolation between the simulator's points stands in for the signal, so the
    record's largest step inside the window is held below max_step_fraction of a period.
    """
    if frequency <= 0 or periods < 1:
        raise WaveError("frequency and period count must be positive")
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0]:
        raise WaveError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")

    inside = np.searchsorted(time, start, side="right") - 1
    step = np.max(np.diff(time[inside:]))
    if step > max_step_fraction * period:
        raise WaveError(f"time step {step:.3g} s exceeds {max_step_fraction:g} of a period")

    count = periods * per_period
    uniform = start + np.arange(count) * (periods * period / count)
    resampled = []
    for signal in signals:
        if np.iscomplexobj(signal):
            raise WaveError("a transient signal must be real")
        resampled.append(np.interp(uniform, time, signal))
    return uniform, resampled


def phasors(time, samples, frequencies):
    """Mean and complex amplitude of each tone, from one least-squares fit."""
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    tones = [complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(frequencies))]
    return solution[0], tones


def run(main):
    """Print the figures that main returns, or exit non-zero with none printed."""
    try:
        figures = main()
    except WaveError as error:
        sys.exit(f"{os.path.basename(sys.argv[0])}: {error}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
