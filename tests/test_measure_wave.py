# ------------------------------------------------------------------
# test_measure_wave.py
# Data-file reader cases and shared test helpers
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stderr = process.stderr
        self.lines = process.stdout.splitlines()
        self.figures = {}
        for line in self.lines:
            match = FIGURE.match(line)
            assert match, f"unparsed output line {line!r}"
            self.figures[match[1]] = float(match[2])


def run(script, *arguments, folder=None):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    process = subprocess.run([sys.executable, f"scripts/{script}.py", *map(str, arguments)],
                             cwd=ROOT, env=environment, capture_output=True, text=True,
                             timeout=60)
    return Result(process)


def passes(result):
    assert result.code == 0, result.stderr
    return result.figures


def fails(result, reason):
    assert result.code != 0
    assert result.lines == []
    assert reason in result.stderr, result.stderr


def write(path, scale_name, scale, **columns):
    """Write a file the way wrdata does, complex columns as two columns."""
    names = [scale_name]
    data = [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20}" for name in names) + "\n")
        for row in np.column_stack(data):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + " \n")
    return path


def grid(stop, step, seed=1):
    """Variable time steps between 0.3 and 1 times step, like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(stop / step / 0.3) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


# ------------------------------------------------------------------
# Malformed inputs through every transient script
# ------------------------------------------------------------------

TRANSIENT = {
    "thd": ["vod", "--freq", 50e3, "--periods", 1],
    "tone": ["--output", "vod", "--input", "iin", "--freq", 50e3, "--periods", 1],
    "settle": ["--output", "vod", "--ready", "ready", "--enable", "enable",
               "--final-window", 1e-6],
    "gain_step": ["--output", "vod", "--gain", "enable", "--final-window", 1e-6],
}

MALFORMED = {
    "measure_empty.dat": "is empty",
    "measure_header_only.dat": "has 0 points",
    "measure_no_header.dat": "no header",
    "measure_garbled.dat": "non-numeric",
    "measure_ragged.dat": "4 fields, header has 5",
    "measure_truncated.dat": "2 fields, header has 5",
    "measure_nan.dat": "nan or inf",
    "measure_backwards.dat": "not strictly increasing",
    "measure_repeated_time.dat": "not strictly increasing",
    "measure_two_points.dat": "has 2 points",
    "measure_split_scale.dat": "repeats column time",
    "measure_missing.dat": "cannot read",
    "measure_binary.dat": "not a text file",
}


@pytest.mark.parametrize("script", TRANSIENT)
@pytest.mark.parametrize("case", MALFORMED)
def test_malformed_input_fails(script, case):
    fails(run(script, CASES / case, *TRANSIENT[script]), MALFORMED[case])


@pytest.mark.parametrize("script", TRANSIENT)
def test_missing_column_fails(script, tmp_path):
    time = grid(1e-4, 1e-8)
    path = write(tmp_path / "wave.dat", "time", time, vout=np.sin(time), iin=np.sin(time),
                 enable=time, ready=time)
    fails(run(script, path, *TRANSIENT[script]), "has no column")


def test_real_loop_gain_fails():
    fails(run("loopgain", "--signal", "t", f"dm:outp={CASES / 'measure_loopgain_real.dat'}"),
          "is real")


def test_loop_gain_missing_file_fails():
    fails(run("loopgain", "--signal", "t", f"dm:outp={CASES / 'measure_missing.dat'}"),
          "cannot read")


def test_relative_name_is_read_from_signoff_dir(tmp_path):
    time = grid(1e-4, 1e-8)
    phase = 2 * np.pi * 50e3 * time
    write(tmp_path / "tone.dat", "time", time, vod=0.5 * np.sin(phase), iin=1e-5 * np.sin(phase))
    figures = passes(run("tone", "tone.dat", *TRANSIENT["tone"], folder=tmp_path))
    assert figures["tz_dbohm"] == pytest.approx(20 * np.log10(0.5 / 1e-5), abs=0.01)
    fails(run("tone", "tone.dat", *TRANSIENT["tone"]), "cannot read")


def test_column_names_ignore_case(tmp_path):
    time = grid(1e-4, 1e-8)
    phase = 2 * np.pi * 50e3 * time
    path = write(tmp_path / "tone.dat", "TIME", time, VOD=np.sin(phase), Iin=1e-5 * np.sin(phase))
    assert "tz_dbohm" in passes(run("tone", path, *TRANSIENT["tone"]))
