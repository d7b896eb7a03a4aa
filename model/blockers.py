# ------------------------------------------------------------------
# blockers.py
# Out-of-band blocker sweeps on the model, and their record
# ------------------------------------------------------------------
"""Runs the blocker and linearity sweeps on the model fitted by a sign-off
run of the model bench, one transistor-level blocker case beside them, and
writes the generated record and its plot.

    python3 -m model.blockers --run build/blocker/model_tt \\
        --record doc/blocker_sweeps.rst --plot doc/blocker_sweeps.png
"""

import argparse
import functools
import math
import os
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

from . import bench, curves, fit, sim, tia, transient

TONE_HZ = 100e3
TONE_A = 0.2e-6
BLOCKER_HZ = [0.5e6, 0.7e6, 1e6, 1.5e6, 2e6, 3e6, 5e6, 7e6, 10e6, 15e6, 20e6]
BLOCKER_A = [1e-6, 2e-6, 3e-6, 5e-6, 10e-6, 20e-6, 30e-6, 50e-6, 70e-6, 100e-6]
SETTLE_S = 10e-6
WINDOW_S = 20e-6
GAIN_LIMIT_DB = 1.0
LEVELS_VPPD = [0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5]
THD_HZ = 50e3
HD3_FREQS_HZ = [10e3, 20e3, 50e3, 100e3, 150e3, 200e3, 250e3]

# the transistor-level case, as benches/blocker.sp sets it: a tone under one
# blocker, analysed over the last two tone periods of a 50 us run
CASE_TONE_HZ = 50e3
CASE_TONE_A = 1e-6
CASE_HZ = 2e6
CASE_A = 50e-6
CASE_STOP_S = 50e-6
CASE_WINDOW_S = 2 / CASE_TONE_HZ
CASE_START_S = CASE_STOP_S - CASE_WINDOW_S


class RecordError(Exception):
    pass


# ------------------------------------------------------------------
# Model sweeps
# ------------------------------------------------------------------

def run_cases(model, tones, duration_s=SETTLE_S + WINDOW_S):
    parameters, output_stage, first_stage = model
    return transient.simulate(parameters, output_stage, first_stage, tones, duration_s)


def gain_sweep(model):
    """In-band gain at TONE_HZ with no blocker and with each blocker, and the blocker's output."""
    cases = [(0.0, BLOCKER_HZ[0])] + [(amplitude, frequency) for frequency in BLOCKER_HZ
                                      for amplitude in BLOCKER_A]
    tones = np.array([[[TONE_A, TONE_HZ], [amplitude, frequency]]
                      for amplitude, frequency in cases])
    time_s, v = run_cases(model, tones)
    vod = 2 * v[:, :, transient.O]
    tone = np.abs(transient.phasor(time_s, vod, TONE_HZ, SETTLE_S)) / TONE_A
    reference = tone[0]
    if not math.isfinite(reference):
        raise RecordError("the model without a blocker could not be evaluated")
    parameters = model[0]
    points = []
    for (amplitude, frequency), gain, k in zip(cases[1:], tone[1:], range(1, len(cases))):
        blocker = abs(transient.phasor(time_s, vod[k], frequency, SETTLE_S))
        linear = amplitude * abs(tia.transimpedance(parameters, frequency)[0])
        points.append({"frequency": frequency, "amplitude": amplitude,
                       "change_db": 20 * math.log10(gain / reference) if gain > 0 else math.nan,
                       "blocker_vpk": blocker, "linear_vpk": linear,
                       "peak_v": float(np.max(np.abs(vod[k, time_s >= SETTLE_S])))})
    return reference, points


def im3_sweep(model):
    """Input-referred IM3 at TONE_HZ of two equal blockers at f and 2f - TONE_HZ."""
    cases = [(amplitude, frequency) for frequency in BLOCKER_HZ for amplitude in BLOCKER_A]
    tones = np.array([[[amplitude, frequency], [amplitude, 2 * frequency - TONE_HZ]]
                      for amplitude, frequency in cases])
    time_s, v = run_cases(model, tones)
    vod = 2 * v[:, :, transient.O]
    product = np.abs(transient.phasor(time_s, vod, TONE_HZ, SETTLE_S))
    gain = abs(tia.transimpedance(model[0], TONE_HZ)[0])
    points = []
    for (amplitude, frequency), level in zip(cases, product):
        referred = level / gain
        points.append({"frequency": frequency, "amplitude": amplitude,
                       "im3_dbc": 20 * math.log10(referred / amplitude) if referred > 0 else math.nan,
                       "iip3_a": math.sqrt(amplitude ** 3 / referred) if referred > 0 else math.nan})
    return points


def level_sweep(model, weak):
    """THD at THD_HZ over output level: time-domain model and harmonic injection."""
    parameters = model[0]
    z = abs(tia.transimpedance(parameters, THD_HZ)[0])
    tones = np.array([[[level / 2 / z, THD_HZ]] for level in LEVELS_VPPD])
    time_s, v = run_cases(model, tones, SETTLE_S + 2 / THD_HZ)
    vod = 2 * v[:, :, transient.O]
    rows = []
    for k, level in enumerate(LEVELS_VPPD):
        spectrum = [abs(transient.phasor(time_s, vod[k], n * THD_HZ, SETTLE_S)) for n in range(1, 10)]
        thd = math.sqrt(sum(a * a for a in spectrum[1:])) / spectrum[0] if spectrum[0] > 0 else math.nan
        _, thd_weak = weak(THD_HZ, level)
        rows.append({"vppd": level, "out_vppd": 2 * spectrum[0],
                     "thd_db": 20 * math.log10(thd) if thd > 0 else math.nan,
                     "weak_thd_db": thd_weak})
    return rows


def hd3_sweep(weak):
    rows = []
    for frequency in HD3_FREQS_HZ:
        harmonics, thd = weak(frequency, 1.0)
        rows.append({"frequency": frequency, "hd3_db": 20 * math.log10(harmonics[3]),
                     "thd_db": thd})
    return rows


def weak_distortion(parameters, output_stage, first_stage):
    """Harmonic injection at a frequency and output level in Vppd."""
    def evaluate(frequency, vppd):
        drive = vppd / 2 / abs(tia.transimpedance(parameters, frequency)[0])
        swing = np.abs(tia.solve(parameters, frequency, tia.I, drive)[0])
        output_fit = curves.fit_output_stage(output_stage, swing[tia.A], swing[tia.O])
        first_fit = curves.fit_first_stage(first_stage, swing[tia.I])
        return tia.distortion(parameters, output_fit, first_fit, frequency, vppd)
    return evaluate


# ------------------------------------------------------------------
# Transistor-level case
# ------------------------------------------------------------------

def transistor_case(run_folder, folder):
    """In-band gain with and without the blocker, and the blocker's output, on transistors."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise RecordError(f"{path} is missing; the sign-off run did not finish")
    # the same ngspice settings as sign-off's runs of this folder
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(run_folder).resolve() / "spice"))
    if not (Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise RecordError(f"no .spiceinit of sign-off under {run_folder}/spice")
    sim.run("benches/blocker.sp", "blocker", folder, str(header.resolve()),
            str(netlist.resolve()), ["itail_ua"], environment)

    result = {}
    for name in ("on", "off"):
        time_s, vod = fit.read_columns(folder / f"blocker_{name}.dat", ["vod"], min_rows=1000)
        if np.any(np.diff(time_s) <= 0) or time_s[-1] < CASE_STOP_S * 0.999:
            raise RecordError(f"blocker_{name}.dat does not run to {CASE_STOP_S:g} s")
        uniform = np.linspace(CASE_START_S, CASE_STOP_S, 20001)
        samples = np.interp(uniform, time_s, vod)
        tone = transient.phasor(uniform, samples, CASE_TONE_HZ, CASE_START_S)
        result[f"tone_{name}"] = abs(tone) / CASE_TONE_A
        result[f"blocker_{name}"] = abs(transient.phasor(uniform, samples, CASE_HZ, CASE_START_S))
        result[f"peak_{name}"] = float(np.max(np.abs(samples)))
    return result


def model_case(model):
    tones = np.array([[[CASE_TONE_A, CASE_TONE_HZ], [0.0, CASE_HZ]],
                      [[CASE_TONE_A, CASE_TONE_HZ], [CASE_A, CASE_HZ]]])
    time_s, v = run_cases(model, tones, CASE_STOP_S)
    vod = 2 * v[:, :, transient.O]
    window = time_s >= CASE_START_S
    gains = [abs(transient.phasor(time_s, vod[k], CASE_TONE_HZ, CASE_START_S)) / CASE_TONE_A
             for k in (0, 1)]
    return {"tone_off": gains[0], "tone_on": gains[1],
            "blocker_on": abs(transient.phasor(time_s, vod[1], CASE_HZ, CASE_START_S)),
            "peak_on": float(np.max(np.abs(vod[1, window])))}


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def table(header, rows):
    """An rst list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def fmt(value, digits=2):
    return "not evaluated" if not math.isfinite(value) else f"{value:.{digits}f}"


def mhz(value):
    return f"{value / 1e6:g}"


# taken once, before the plot and the record are written
@functools.lru_cache(maxsize=1)
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=sim.ROOT, text=True,
                               capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def write_record(path, run_folder, data, parameters, reference, gains, im3, levels, hd3,
                 case_model, case_sim, seconds):
    figures = data["figures"]
    failures = [point for point in gains
                if not math.isfinite(point["change_db"]) or abs(point["change_db"]) > GAIN_LIMIT_DB]
    unevaluated = [point for point in im3 if not math.isfinite(point["im3_dbc"])]
    name = Path(path).name

    gain_rows = [[mhz(f)] + [fmt(next(p["change_db"] for p in gains if p["frequency"] == f
                                      and p["amplitude"] == a)) for a in BLOCKER_A]
                 for f in BLOCKER_HZ]
    blocker_rows = [[mhz(f)] + [fmt(next(p["blocker_vpk"] for p in gains if p["frequency"] == f
                                         and p["amplitude"] == a), 3) for a in BLOCKER_A]
                    for f in BLOCKER_HZ]
    im3_rows = [[mhz(f)] + [fmt(next(p["im3_dbc"] for p in im3 if p["frequency"] == f
                                     and p["amplitude"] == a), 1) for a in BLOCKER_A]
                for f in BLOCKER_HZ]
    amplitudes = ["Blocker (MHz)"] + [f"{a * 1e6:g} uA" for a in BLOCKER_A]
    failure_rows = [[mhz(p["frequency"]), f"{p['amplitude'] * 1e6:g}", fmt(p["change_db"]),
                     fmt(p["blocker_vpk"], 3), fmt(p["linear_vpk"], 3)] for p in failures]
    change_model = 20 * math.log10(case_model["tone_on"] / case_model["tone_off"])
    change_sim = 20 * math.log10(case_sim["tone_on"] / case_sim["tone_off"])

    text = f""".. ------------------------------------------------------------------
.. {name}
.. Out-of-band blocker records of the model, generated
.. ------------------------------------------------------------------

======================================
gainwake-tia blocker records
======================================

This record is generated by ``make blocker-sweeps`` (``python3 -m model.blockers``)
and is rewritten by every run of that target, which is not part of CI. Its
model was fitted by
``signoff sim signoff/tia.toml model --corner tt -j 2 --out {run_folder}`` at
{commit()}, with the core extracted from its layout and the bias block and
feedback networks from their schematics. After that run the sweeps and the
transistor-level case took {seconds / 60:.1f} minutes on one core. Every
figure below comes from the model except those of section 5, which come
from one transistor-level run of ``benches/blocker.sp`` on the same netlist.

1. Model and conditions
=======================

The model is the differential half circuit of ``model/tia.py`` with the
elements fitted at tt (1.8 V, 27 C): {parameters.gm1_s * 1e6:.1f} uS and
{parameters.gm2_s * 1e6:.1f} uS of stage transconductance, Cc of
{parameters.cc_f * 1e12:.2f} pF with Rz of {parameters.rz_ohm:.0f} ohm, and a
feedback network of {parameters.rf_ohm / 1e3:.2f} kohm and
{parameters.cf_f * 1e12:.2f} pF. In the sweeps it runs in the time domain
(``model/transient.py``) with the measured large-signal curves of both stages:
the folded cascode's differential current over its input, which sets the slew
rate into Cc, and the class-AB stages' differential current over `a` and the
output, which caps the output current where one side can no longer follow and
so clips the output. The common mode is taken as held, so even-order products
and common-mode shifts are left out, and `a` is held within {fit.A_SPAN:g} V of
its operating point, the span that the class-AB sweep covers.
In the fitting run the model gave {figures['model_bw_hz'] / 1e3:.1f} kHz of
bandwidth against {figures['sim_bw_hz'] / 1e3:.1f} kHz on transistors, and a
THD at 1 Vppd and 50 kHz of {figures['model_thd_db']:.1f} dB against
{figures['sim_thd_db']:.1f} dB.

Each case drives a {TONE_A * 1e6:g} uA tone at {TONE_HZ / 1e3:g} kHz, in band,
with or without a differential blocker current, for {SETTLE_S * 1e6:g} us to
settle and {WINDOW_S * 1e6:g} us that are analysed. The in-band
transimpedance without a blocker is {reference / 1e3:.2f} kohm. A blocker
swings the output by about ``I_b / (2 pi f 10 pF)``, so large blockers at low
frequencies drive the output beyond its range of about +/-0.5 V a side.

2. In-band gain under one blocker
=================================

The table gives the change of the in-band transimpedance in dB that each
blocker causes, by blocker frequency (rows) and differential blocker current
(columns).

{table(amplitudes, gain_rows)}

The blocker's own differential output amplitude in V follows, where
compression and clipping show against the linear value ``I_b |Z_T(f)|``.

{table(amplitudes, blocker_rows)}

3. Intermodulation of two blockers
==================================

Two equal blockers at f and 2f - {TONE_HZ / 1e3:g} kHz put their third-order
product at {TONE_HZ / 1e3:g} kHz. The table gives that product referred to
the input, in dB below each blocker's current. Products more than about
100 dB below the blockers come from the interpolation of the measured curves
and are not resolved: with linear curves in their place the product falls
below -280 dB.

{table(amplitudes, im3_rows)}

4. Points listed as failures
============================

A point fails where the model could not be evaluated or the in-band gain
moved by more than {GAIN_LIMIT_DB:g} dB. {len(failures)} of {len(gains)}
blocker points fail so, and {len(unevaluated)} intermodulation points could
not be evaluated.

"""
    if failure_rows:
        text += "The failing blocker points are listed below.\n\n" + table(
            ["Blocker (MHz)", "Current (uA)", "Gain change (dB)", "Blocker out (V)",
             "Linear (V)"], failure_rows) + "\n\n"
    if unevaluated:
        text += "The intermodulation points that could not be evaluated are " + ", ".join(
            f"{mhz(p['frequency'])} MHz at {p['amplitude'] * 1e6:g} uA" for p in unevaluated) \
            + ".\n\n"
    text += f"""5. Transistor-level case against the model
===========================================

One case, the sign-off blocker bench's own (``benches/blocker.sp``): a
{CASE_TONE_A * 1e6:g} uA tone at {CASE_TONE_HZ / 1e3:g} kHz under a {CASE_A * 1e6:g} uA blocker at
{CASE_HZ / 1e6:g} MHz, analysed over the last {CASE_WINDOW_S * 1e6:g} us of {CASE_STOP_S * 1e6:g} us, was run on
transistors and on the model. The table sets them side by side.

{table(["Figure", "Model", "Transistors"], [
        ["In-band transimpedance without blocker (kohm)",
         fmt(case_model["tone_off"] / 1e3), fmt(case_sim["tone_off"] / 1e3)],
        ["In-band transimpedance with blocker (kohm)",
         fmt(case_model["tone_on"] / 1e3), fmt(case_sim["tone_on"] / 1e3)],
        ["In-band gain change (dB)", fmt(change_model), fmt(change_sim)],
        ["Blocker output amplitude (V)", fmt(case_model["blocker_on"], 3),
         fmt(case_sim["blocker_on"], 3)],
        ["Largest differential output (V)", fmt(case_model["peak_on"], 3),
         fmt(case_sim["peak_on"], 3)]])}

6. Linearity records from the model
===================================

These records are too long for CI and come from the model alone. The first
table gives the THD at {THD_HZ / 1e3:g} kHz over the output level, from the
time-domain model, which shows clipping, and from harmonic injection into the
linear model, which holds for small distortion only.

{table(["Linear output (Vppd)", "Output (Vppd)", "THD, time domain (dB)",
        "THD, harmonic injection (dB)"],
       [[f"{r['vppd']:g}", fmt(r['out_vppd'], 3), fmt(r['thd_db'], 1), fmt(r['weak_thd_db'], 1)]
        for r in levels])}

The second table gives HD3 and THD at 1 Vppd over frequency, by harmonic
injection.

{table(["Frequency (kHz)", "HD3 (dB)", "THD (dB)"],
       [[f"{r['frequency'] / 1e3:g}", fmt(r['hd3_db'], 1), fmt(r['thd_db'], 1)] for r in hd3])}

.. figure:: {Path(data['plot']).name}

   In-band gain change, blocker output and intermodulation of the model at tt.
"""
    Path(path).write_text(refill(text))


def refill(text, width=78):
    """Prose paragraphs wrapped again; titles, comments and tables kept as they are."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        prose = all(line and not line.startswith((" ", "..", "=")) for line in lines) \
            and not any(set(line) == {"="} for line in lines) and len(lines) > 1 or \
            (len(lines) == 1 and len(lines[0]) > width and not lines[0].startswith((" ", "..")))
        if prose:
            # literals stay on one line
            joined = re.sub(r"``[^`]*``", lambda m: m[0].replace(" ", "\0"), " ".join(lines))
            block = textwrap.fill(joined, width, break_on_hyphens=False,
                                  break_long_words=False).replace("\0", " ")
        blocks.append(block)
    return "\n\n".join(blocks)


def plot(path, gains, im3, levels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    amplitudes = np.array(BLOCKER_A) * 1e6
    for frequency in BLOCKER_HZ:
        change = [p["change_db"] for p in gains if p["frequency"] == frequency]
        out = [p["blocker_vpk"] for p in gains if p["frequency"] == frequency]
        product = [p["im3_dbc"] for p in im3 if p["frequency"] == frequency]
        label = f"{frequency / 1e6:g} MHz"
        axes[0].semilogx(amplitudes, change, marker=".", label=label)
        axes[1].loglog(amplitudes, out, marker=".", label=label)
        axes[2].semilogx(amplitudes, product, marker=".", label=label)
    axes[0].axhline(-GAIN_LIMIT_DB, color="grey", linestyle="--")
    axes[0].axhline(GAIN_LIMIT_DB, color="grey", linestyle="--")
    axes[0].set(xlabel="blocker current (uA)", ylabel="in-band gain change (dB)")
    axes[1].set(xlabel="blocker current (uA)", ylabel="blocker output (V, differential peak)")
    axes[2].set(xlabel="blocker current (uA)", ylabel="IM3 at 100 kHz, input-referred (dBc)")
    axes[2].legend(fontsize=6, ncol=2)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Blocker sweeps on the fitted model")
    parser.add_argument("--run", required=True, help="out folder of the model bench's sign-off run")
    parser.add_argument("--record", required=True)
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args()
    commit()
    start = time.monotonic()
    folder = Path(arguments.run) / "spec" / "model" / "tt"
    try:
        data, parameters, tables = bench.load(folder / bench.FIT_FILE)
        output_stage, first_stage = fit.surfaces(**{key: tables[key] for key in (
            "grid_a", "grid_o", "sunk", "fc_in", "fc_current", "va0", "vo0")})
        model = (parameters, output_stage, first_stage)
        weak = weak_distortion(*model)
        reference, gains = gain_sweep(model)
        im3 = im3_sweep(model)
        levels = level_sweep(model, weak)
        hd3 = hd3_sweep(weak)
        case_model = model_case(model)
        case_sim = transistor_case(arguments.run, folder)
    except (RecordError, fit.FitError, sim.SimulationError, curves.CurveError, ValueError) as error:
        sys.exit(f"blockers: {error}")
    data["plot"] = arguments.plot
    plot(arguments.plot, gains, im3, levels)
    write_record(arguments.record, arguments.run, data, parameters, reference, gains, im3,
                 levels, hd3, case_model, case_sim, time.monotonic() - start)


if __name__ == "__main__":
    main()
