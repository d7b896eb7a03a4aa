# ------------------------------------------------------------------
# input_range.py
# Input range from a drive sweep, and its record
# ------------------------------------------------------------------

import argparse
import glob
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import wave

FREQ        = 50e3
PERIODS     = 4
PER_PERIOD  = 256
MAX_STEP    = 0.01
HARMONICS   = range(2, 11)
THD_LIMIT   = -46.0
GAIN_LIMIT  = 0.01
FIGURE      = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------
# One drive level
# ------------------------------------------------------------------

def tone(name):
    """Input amplitude, output amplitude and THD of one drive level's record.

    An output that no longer carries the tone (an amplifier driven far past
    its range) gives a THD of +inf, which fails that level."""
    time, output, drive = wave.read(name, ["vod", "drive"])
    if np.ptp(drive) != 0 or drive[0] <= 0:
        raise wave.WaveError(f"{name}: the drive column is not one positive peak current")
    _, (out,) = wave.last_periods(time, [output], FREQ, PERIODS, PER_PERIOD, MAX_STEP)
    bins = np.abs(np.fft.rfft(out)) * 2 / len(out)
    fundamental = bins[PERIODS]
    if np.ptp(out) == 0:
        raise wave.WaveError(f"{name}: the output is flat")
    if fundamental < np.ptp(out) / 4:
        return drive[0], fundamental, math.inf
    distortion = math.sqrt(sum(bins[k * PERIODS] ** 2 for k in HARMONICS))
    if distortion <= 0:
        raise wave.WaveError(f"{name}: harmonics are exactly zero")
    return drive[0], fundamental, 20 * math.log10(distortion / fundamental)


def small_signal(name):
    """Magnitude of the transimpedance at 50 kHz from the three-point AC record."""
    freq, tz = wave.read(name, ["tz"])
    if not np.iscomplexobj(tz):
        raise wave.WaveError(f"{name}: the transimpedance is real")
    if not freq[0] <= FREQ <= freq[-1]:
        raise wave.WaveError(f"{name} does not span {FREQ:g} Hz")
    return float(np.interp(FREQ, freq, np.abs(tz)))


# ------------------------------------------------------------------
# The range
# ------------------------------------------------------------------

def crossing(amplitudes, margins):
    """Largest level that holds with every level below it, or None where none fails.

    No interpolation: the THD turns up steeply once the output stage clips, so a
    line through the neighbours would overstate the range."""
    failing = np.flatnonzero(np.asarray(margins) > 0)
    if len(failing) == 0:
        return None
    if failing[0] == 0:
        raise wave.WaveError("the smallest drive level already fails")
    return float(amplitudes[failing[0] - 1])


def measure(files, ac_file):
    if len(files) < 2:
        raise wave.WaveError(f"{len(files)} drive records, at least 2 needed")
    tz = small_signal(ac_file)
    levels = sorted(tone(name) for name in files)
    amplitudes = [level[0] for level in levels]
    if len(set(amplitudes)) != len(amplitudes):
        raise wave.WaveError("two drive records hold the same amplitude")
    thd_margin = [level[2] - THD_LIMIT for level in levels]
    gain_margin = [abs(level[1] / (level[0] * tz) - 1) - GAIN_LIMIT for level in levels]
    limits = {"range_thd_ua": crossing(amplitudes, thd_margin),
              "range_gain_ua": crossing(amplitudes, gain_margin)}
    found = [value for value in limits.values() if value is not None]
    if not found:
        raise wave.WaveError("every drive level holds; the sweep does not reach the limit")
    limit = min(found)

    # a criterion that no level breaks is left out, and the record says so
    figures = [("range_ua", limit * 1e6), ("range_vppd", 2 * limit * tz), ("tz50_ohm", tz),
               ("sweep_top_ua", amplitudes[-1] * 1e6)]
    return figures + [(name, value * 1e6) for name, value in limits.items() if value is not None]


# ------------------------------------------------------------------
# Record of the runs
# ------------------------------------------------------------------

def figures(folder):
    """Figures that the bench printed in one signoff sim run folder."""
    logs = glob.glob(os.path.join(folder, "spec", "input_range", "*", "command.log"))
    if len(logs) != 1:
        raise wave.WaveError(f"{folder}: {len(logs)} input_range runs, 1 needed")
    found = dict(FIGURE.findall(Path(logs[0]).read_text()))
    try:
        values = {name: float(found[name]) for name in ("range_ua", "range_vppd", "sweep_top_ua")}
        values.update({name: float(found[name]) for name in ("range_thd_ua", "range_gain_ua")
                       if name in found})
    except KeyError as missing:
        raise wave.WaveError(f"{logs[0]} has no figure {missing}")
    except ValueError:
        raise wave.WaveError(f"{logs[0]} holds a figure that is not a number")
    if "range_thd_ua" not in values and "range_gain_ua" not in values:
        raise wave.WaveError(f"{logs[0]} names no limiting criterion")
    return values


def record(out, intro, runs):
    rows = []
    for run in runs:
        try:
            head, folder = run.rsplit("=", 1)
            corner, mode, command = head.split("=", 2)
        except ValueError:
            raise wave.WaveError(f"run {run!r} is not CORNER=MODE=COMMAND=FOLDER")
        values = figures(folder)
        beyond = f"above {values['sweep_top_ua']:.1f}"
        rows.append([corner, mode, f"{values['range_ua']:.1f}",
                     f"{values['range_thd_ua']:.1f}" if "range_thd_ua" in values else beyond,
                     f"{values['range_gain_ua']:.1f}" if "range_gain_ua" in values else beyond,
                     f"{values['range_vppd']:.2f}", command])
    title = "gainwake-tia input range records"
    lines = [".. " + "-" * 66, f".. {Path(out).name}",
             ".. Generated by scripts/input_range.py, do not edit", ".. " + "-" * 66, "",
             "=" * len(title), title, "=" * len(title), "", intro, "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Corner", "Gain mode", "Input range (uA peak)", "THD limit (uA peak)",
              "Gain limit (uA peak)", "Output at the range (Vppd)", "Run"]
    for row in [header, *rows]:
        lines.append("   * - " + row[0])
        lines.extend("     - " + cell for cell in row[1:])
    Path(out).write_text("\n".join(lines) + "\n")
    return []


def main():
    parser = argparse.ArgumentParser(description="Input range from a drive sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("measure", help="figures of one run, from its records")
    sweep.add_argument("--ac", required=True, help="three-point AC record around 50 kHz")
    sweep.add_argument("files", nargs="+", help="one transient record a drive level")
    written = commands.add_parser("record", help="table of several runs in a document")
    written.add_argument("--out", required=True)
    written.add_argument("--intro", required=True)
    written.add_argument("runs", nargs="+", help="CORNER=MODE=COMMAND=RUN_FOLDER")
    arguments = parser.parse_args()
    if arguments.command == "measure":
        files = arguments.files
        if len(files) == 1 and any(mark in files[0] for mark in "*?["):
            files = sorted(glob.glob(wave.locate(files[0])))
        wave.run(lambda: measure(files, arguments.ac))
    else:
        wave.run(lambda: record(arguments.out, arguments.intro, arguments.runs))


if __name__ == "__main__":
    main()
