# ------------------------------------------------------------------
# datasheet_plots.py
# Generates the datasheet's plots from bench runs
# ------------------------------------------------------------------
"""Every data file is read and checked before the first PNG is drawn, so a
missing or garbled file leaves the committed figures as they were. Each output
folder is stamped with its command and commit when it is run, and the plots
are refused when the tree has moved on since."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import datasheet_sources as sources
import datasheet_tables as tables
import noise_top
import settle
import thd
import wave

CONFIG  = "signoff/tia.toml"
STAMP   = "made_by.txt"
SAMPLES = 30
CORNERS = ["tt", "ss_cold", "ff_hot"]

# low-gain mode, as the rows' at = {gain_lo = 1}
LOW_GAIN = ("gain_lo", 1.0)

# folder: (bench, corner, mismatch samples, the row parameter of its runs or None)
RUNS = {
    "ac_tt":         ("ac", "tt", 0, None),
    "ac_ss_cold":    ("ac", "ss_cold", 0, None),
    "ac_ff_hot":     ("ac", "ff_hot", 0, None),
    "ac_lo_tt":      ("ac", "tt", 0, LOW_GAIN),
    "ac_lo_ss_cold": ("ac", "ss_cold", 0, LOW_GAIN),
    "ac_lo_ff_hot":  ("ac", "ff_hot", 0, LOW_GAIN),
    "noise_tt":      ("noise", "tt", 0, None),
    "thd_tt":        ("thd", "tt", 0, None),
    "wake_tt":       ("wake", "tt", 0, None),
    "offset_tt":     ("offset", "tt", SAMPLES, None),
}

# as the thd and wake benches' commands in the configuration
THD_FREQ     = 50e3
THD_PERIODS  = 4
FINAL_WINDOW = 2e-6

WIDTH, HEIGHT, DPI = 6.0, 3.5, 100
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")


class PlotError(Exception):
    pass


def output_folder(folder):
    """Output folder that holds a run. A bench run at a corner also runs its rows
    with their own parameters, so those share the plain run's folder."""
    bench, corner, _, at = RUNS[folder]
    if not at:
        return folder
    plain = f"{bench}_{corner}"
    if plain not in RUNS or RUNS[plain][3]:
        raise PlotError(f"run {folder} has no plain run {plain} to come from")
    return plain


def command(folder, runs_root):
    bench, corner, samples, _ = RUNS[folder]
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "2",
             "--out", str(Path(runs_root) / output_folder(folder))]
    if samples:
        words[6:6] = ["--samples", str(samples)]
    return " ".join(words)


def run_name(folder):
    """Sign-off's folder of one run: the corner, then any parameter and its value."""
    _, corner, _, at = RUNS[folder]
    return sources.run_name(corner, [(at[0], f"{at[1]:g}")] if at else [])


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

def run_folders(runs_root, folder, commit):
    """The bench's run folders in an output folder, checked for command, commit and source."""
    bench, corner, samples, _ = RUNS[folder]
    root = Path(runs_root) / output_folder(folder)
    try:
        stamp = (root / STAMP).read_text().splitlines()
    except OSError:
        raise PlotError(f"{root} has no {STAMP}; run the simulate step first")
    if len(stamp) != 2 or stamp[0] != command(folder, runs_root):
        raise PlotError(f"{root / STAMP} does not hold the command {command(folder, runs_root)}")
    if stamp[1] != commit:
        raise PlotError(f"{root} was run at commit {stamp[1]}, the tree is at {commit}; "
                        "run the simulate step again")

    spec = root / "spec" / bench
    if samples:
        expected = {f"{corner}_sample_{k}" for k in range(1, samples + 1)}
        present = {path.name for path in spec.glob(f"{corner}_sample_*")}
        if present != expected:
            raise PlotError(f"{spec} does not hold exactly samples 1 to {samples}")
        paths = [spec / f"{corner}_sample_{k}" for k in range(1, samples + 1)]
    else:
        paths = [spec / run_name(folder)]
        if not paths[0].is_dir():
            raise PlotError(f"{paths[0]} is missing")
    for path in paths:
        sources.check(bench, path)
    return paths


def read_figures(path, names):
    """Figures printed once each as 'name = value' in a run.log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not a text file")
    figures = {}
    for name in names:
        found = [line for line in lines if line.split("=", 1)[0].strip() == name]
        if len(found) != 1:
            raise PlotError(f"{path}: {name} is printed {len(found)} times, expected once")
        match = FIGURE.match(found[0])
        try:
            value = float(match["value"]) if match and match["name"] == name else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}: cannot read {found[0]!r}")
        figures[name] = value
    return figures


# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------

def read_ac(path):
    """Frequency and transimpedance in dBohm from ac.dat."""
    frequency, tzdb = wave.read(str(path), ["tzdb"], min_points=10)
    if np.iscomplexobj(tzdb):
        raise PlotError(f"{path}: tzdb is complex, expected dBohm")
    if frequency[0] <= 0:
        raise PlotError(f"{path}: frequency does not start above zero")
    return frequency, tzdb


def read_noise(path):
    """Frequency and input-referred current density in A/rtHz from noise.raw."""
    try:
        data = noise_top.read_raw(str(path))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except (ValueError, UnicodeDecodeError):
        raise PlotError(f"{path}: not a readable noise plot")
    if "frequency" not in data or "inoise_spectrum" not in data:
        raise PlotError(f"{path}: no frequency or inoise_spectrum")
    frequency = np.array(data["frequency"])
    density = np.array(data["inoise_spectrum"])
    if len(frequency) < 2:
        raise PlotError(f"{path}: fewer than 2 points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise PlotError(f"{path}: input noise is not finite and positive")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not positive and increasing")
    return frequency, density


def read_thd(path, freq=THD_FREQ, periods=THD_PERIODS):
    """FFT bins above DC in dB below the fundamental, their frequencies, and the THD figures."""
    figures = dict(thd.measure(argparse.Namespace(file=str(path), signal="vod", freq=freq,
                                                  periods=periods, hd3=False)))
    _, amplitude = thd.spectrum(str(path), "vod", freq, periods)
    frequency = np.arange(len(amplitude)) * freq / periods
    level = 20 * np.log10(np.maximum(amplitude, 1e-12 * amplitude[periods]) / amplitude[periods])
    return frequency[1:], level[1:], figures


def read_wake(path):
    """Wake-up record with its enable edge, final value, band and settle.py's figures."""
    time, vod, ready, enable = wave.read(str(path), ["vod", "ready", "enable"])
    edges = settle.rising(time, enable, (enable.min() + enable.max()) / 2)
    if len(edges) == 0:
        raise PlotError(f"{path}: enable has no rising edge")
    start = edges[-1]
    final, band = settle.final_value(time, vod, start, FINAL_WINDOW)
    figures = dict(settle.measure(argparse.Namespace(
        file=str(path), output="vod", ready="ready", enable="enable",
        final_window=FINAL_WINDOW, currents=[])))
    return dict(time=time, vod=vod, ready=ready, enable=enable, start=start, final=final,
                band=band, **figures)


def read_samples(paths, names):
    """{name: array over the samples} from each sample folder's run.log."""
    figures = [read_figures(Path(path) / "run.log", names) for path in paths]
    return {name: np.array([sample[name] for sample in figures]) for name in names}


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def plot_transimpedance(data, limits, label):
    fig, axes = figure()
    for mode, style, row in (("default", "-", "transimpedance"), ("low gain", "--",
                                                                   "transimpedance_lo")):
        for color, corner in zip(("tab:blue", "tab:orange", "tab:red"), CORNERS):
            frequency, tzdb, figures = data[mode][corner]
            axes.semilogx(frequency, tzdb, style, color=color,
                          label=f"{mode}, {corner}: {figures['tz_10k_dbohm']:.2f} dBohm, "
                                f"-3 dB at {figures['bw_hz'] / 1e3:.0f} kHz")
        low, high = limits[row]
        axes.axhspan(low, high, color="tab:green", alpha=0.08)
    axes.axvline(limits["bandwidth"][0], color="grey", linestyle="--",
                 label=f"{limits['bandwidth'][0] / 1e3:g} kHz")
    axes.set_ylim(50, 105)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.set_title(f"Differential transimpedance, {label}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=5.5)
    return fig


def plot_noise(data, limits, label):
    frequency, density, figures = data
    fig, axes = figure()
    axes.loglog(frequency, density * 1e12, marker=".", label="input-referred current noise")
    axes.plot([figures["noise_freq_hz"]], [figures["in_100k_pa"]], "o", color="tab:red",
              label=f"{figures['in_100k_pa']:.2f} pA/rtHz at "
                    f"{figures['noise_freq_hz'] / 1e3:.0f} kHz")
    axes.axhline(limits["input_noise"][1], color="grey", linestyle="--",
                 label=f"limit {limits['input_noise'][1]:g} pA/rtHz at 100 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Current noise (pA/rtHz)")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%.1f"))
    axes.set_title(f"Input-referred differential noise, {label}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    return fig


def plot_thd(data, limits, label):
    frequency, level, figures = data
    fig, axes = figure()
    shown = frequency <= 12 * THD_FREQ
    floor = -160
    axes.vlines(frequency[shown] / 1e3, floor, level[shown], color="tab:blue", linewidth=1.2)
    axes.plot(frequency[shown] / 1e3, level[shown], ".", color="tab:blue")
    axes.axhline(limits["thd"][1], color="grey", linestyle="--",
                 label=f"THD limit {limits['thd'][1]:g} dB")
    axes.set_ylim(floor, 10)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dB below the fundamental)")
    axes.set_title(f"Output spectrum at {figures['vppd']:.2f} Vppd, 50 kHz, {label}: "
                   f"THD {figures['thd_db']:.1f} dB", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    return fig


def plot_wake(data, limits, label):
    fig, (logic, output) = figure(2, sharex=True, gridspec_kw={"height_ratios": [1, 2.4]})
    time = data["time"] * 1e6
    start = data["start"] * 1e6
    logic.plot(time, data["enable"], label="enable")
    logic.plot(time, data["ready"], label="ready", linestyle="--")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center right")
    logic.set_title(f"Wake-up with a 5 uA input, {label}")

    output.plot(time, data["vod"], color="tab:blue", label="outp - outn")
    final, band = data["final"], data["band"]
    output.axhspan(final - band, final + band, color="tab:green", alpha=0.25,
                   label="final value +/- 1 %")
    limit = start + limits["wakeup_settle"][1]
    output.axvline(limit, color="tab:red", linestyle="--",
                   label=f"enable + {limits['wakeup_settle'][1]:g} us")
    settled = start + data["settle_us"]
    output.axvline(settled, color="tab:green", linestyle=":",
                   label=f"settled after {data['settle_us']:.2f} us")
    output.set_xlabel("Time (us)")
    output.set_ylabel("Output (V)")
    output.legend(fontsize=7, loc="lower right")
    for axes in (logic, output):
        axes.grid(True, alpha=0.3)
    return fig


def plot_offset(data, limits, label):
    offset = data["vod_mv"]
    mean, sigma = offset.mean(), offset.std(ddof=1)
    fig, axes = figure()
    counts, _, _ = axes.hist(offset, bins=12, color="tab:blue", alpha=0.8,
                             label=f"{len(offset)} samples")
    for value, text in [(mean - 3 * sigma, "mean - 3 sigma"), (mean + 3 * sigma, "mean + 3 sigma")]:
        axes.axvline(value, color="tab:orange", linestyle="--")
        axes.annotate(f"{text}\n{value:.2f} mV", (value, 0.95), xycoords=("data", "axes fraction"),
                      ha="center", va="top", fontsize=7)
    low, high = limits["offset_3sigma"]
    axes.axvline(low, color="grey", linewidth=1, label=f"limits {low:g} and {high:g} mV (stretch)")
    axes.axvline(high, color="grey", linewidth=1)
    axes.set_xlim(1.2 * low, 1.2 * high)
    axes.set_ylim(0, 1.6 * counts.max())
    axes.set_xlabel("Output offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Output offset over {len(offset)} mismatch samples, {label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper center")
    return fig


def plot_iq(data, limits, label):
    low, high = data["iq_min_ua"], data["iq_max_ua"]
    sample = np.arange(1, len(low) + 1)
    fig, axes = figure()
    axes.vlines(sample, low, high, color="tab:blue", linewidth=1.5,
                label="smallest to largest of the four output devices")
    axes.plot(sample, low, "v", color="tab:blue", markersize=4)
    axes.plot(sample, high, "^", color="tab:blue", markersize=4)
    axes.axhline(limits["classab_iq"][0], color="grey", linestyle="--",
                 label=f"limits {limits['classab_iq'][0]:g} and "
                       f"{limits['classab_iq_high'][1]:g} uA")
    axes.axhline(limits["classab_iq_high"][1], color="grey", linestyle="--")
    axes.set_ylim(0, 1.1 * limits["classab_iq_high"][1])
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("Quiescent current (uA)")
    axes.set_title(f"Output-device Iq over {len(low)} mismatch samples, {label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    return fig


def read_all(runs_root, commit):
    folders = {name: run_folders(runs_root, name, commit) for name in RUNS}

    transimpedance = {"default": {}, "low gain": {}}
    for mode, prefix in (("default", "ac"), ("low gain", "ac_lo")):
        for corner in CORNERS:
            (path,) = folders[f"{prefix}_{corner}"]
            figures = read_figures(path / "command.log", ["tz_10k_dbohm", "bw_hz"])
            transimpedance[mode][corner] = (*read_ac(path / "ac.dat"), figures)

    (path,) = folders["noise_tt"]
    noise = (*read_noise(path / "noise.raw"),
             read_figures(path / "command.log", ["noise_freq_hz", "in_100k_pa"]))

    (path,) = folders["thd_tt"]
    distortion = read_thd(path / "thd.dat")
    printed = read_figures(path / "command.log", ["thd_db"])["thd_db"]
    if abs(printed - distortion[2]["thd_db"]) > 0.01:
        raise PlotError(f"{path}: THD of the data file differs from the printed {printed}")

    (path,) = folders["wake_tt"]
    wake = read_wake(path / "wake.dat")
    printed = read_figures(path / "command.log", ["settle_us"])["settle_us"]
    if abs(printed - wake["settle_us"]) > 1e-3:
        raise PlotError(f"{path}: settling of the data file differs from the printed {printed}")

    mismatch = read_samples(folders["offset_tt"], ["vod_mv", "iq_min_ua", "iq_max_ua"])
    if np.any(mismatch["iq_min_ua"] > mismatch["iq_max_ua"]):
        raise PlotError("a sample has iq_min_ua above iq_max_ua")

    # png: (run folders, drawing, data)
    made = {
        "transimpedance.png": (["ac_tt", "ac_ss_cold", "ac_ff_hot", "ac_lo_tt",
                                "ac_lo_ss_cold", "ac_lo_ff_hot"], plot_transimpedance,
                               transimpedance),
        "input_noise.png":    (["noise_tt"], plot_noise, noise),
        "thd_spectrum.png":   (["thd_tt"], plot_thd, distortion),
        "wakeup.png":         (["wake_tt"], plot_wake, wake),
        "offset.png":         (["offset_tt"], plot_offset, mismatch),
        "output_iq.png":      (["offset_tt"], plot_iq, mismatch),
    }
    return {png: (names, label(names), draw, data) for png, (names, draw, data) in made.items()}


def label(folders):
    """Source and corners of a plot's runs, from the source table."""
    found = {sources.source(RUNS[folder][0]) for folder in folders}
    if len(found) != 1:
        raise PlotError(f"runs {folders} mix the sources {sorted(found)}")
    corners = list(dict.fromkeys(RUNS[folder][1] for folder in folders))
    modes = {RUNS[folder][3] for folder in folders}
    if len(corners) > 1:
        corners[-2:] = [f"{corners[-2]} and {corners[-1]}"]
    both = ", both gain modes" if len(modes) > 1 else ""
    return f"{found.pop()}, {', '.join(corners)}{both}"


def limits_of(config):
    _, _, rows = tables.load_config(config)
    return {name: (row.minimum, row.maximum) for name, row in rows.items()}


def write_manifest(path, runs_root, commit, made):
    name = Path(path).name
    title = "gainwake-tia datasheet figures"
    lines = [
        ".. " + "-" * 66,
        f".. {name}",
        ".. Generated by scripts/datasheet_plots.py, do not edit",
        ".. " + "-" * 66,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "The plots in this folder are generated by ``make datasheet-plots``, which runs "
        "each bench below with sign-off and then draws the plots with "
        f"``python3 scripts/datasheet_plots.py plot --runs {runs_root} --out "
        f"{Path(path).parent}``. Every run was made at commit {commit}.",
        "",
        "The table lists each plot with its source, its corners and the runs it is drawn "
        "from.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Plot",
        "     - Source and corner",
        "     - Runs",
        "     - Commit",
    ]
    for png, (folders, where) in made.items():
        lines += [f"   * - ``{png}``", f"     - {where}",
                  "     - " + ", ".join(f"``{text}``" for text in dict.fromkeys(
                      command(folder, runs_root) for folder in folders)),
                  f"     - {commit}"]
    lines.append("")
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def simulate(runs_root):
    commit = sources.commit()
    for folder in dict.fromkeys(output_folder(name) for name in RUNS):
        root = Path(runs_root) / folder
        shutil.rmtree(root, ignore_errors=True)
        text = command(folder, runs_root)
        print(text, flush=True)
        if subprocess.run(text.split()).returncode != 0:
            raise PlotError(f"{text} failed")
        (root / STAMP).write_text(f"{text}\n{commit}\n")


def plot(runs_root, out):
    commit = sources.commit()
    limits = limits_of(CONFIG)
    made = read_all(runs_root, commit)

    figures = {}
    for png, (folders, where, draw, data) in made.items():
        figures[png] = draw(data, limits, where)
        figures[png].tight_layout()
    Path(out).mkdir(parents=True, exist_ok=True)
    for png, fig in figures.items():
        fig.savefig(Path(out) / png, dpi=DPI)
        plt.close(fig)
        print(f"{Path(out) / png}: {(Path(out) / png).stat().st_size / 1e3:.0f} kB")
    write_manifest(Path(out) / "README.rst", runs_root,
                   commit, {png: entry[:2] for png, entry in made.items()})


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots")
    parser.add_argument("step", choices=["simulate", "plot"])
    parser.add_argument("--runs", default="build/plots", help="folder of the bench runs")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args()
    try:
        if arguments.step == "simulate":
            simulate(arguments.runs)
        else:
            plot(arguments.runs, arguments.out)
    except (PlotError, wave.WaveError, sources.SourceError, tables.TableError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
