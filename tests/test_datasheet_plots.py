# ------------------------------------------------------------------
# test_datasheet_plots.py
# Datasheet plot and table generators on known inputs
# ------------------------------------------------------------------

import argparse
import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure_wave import grid, write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the scripts import their own wave.py, which shadows the standard library's
sys.path.insert(0, str(ROOT / "scripts"))
if "wave" in sys.modules and Path(sys.modules["wave"].__file__).parent != ROOT / "scripts":
    del sys.modules["wave"]

import datasheet_plots as plots      # noqa: E402
import datasheet_sources as sources  # noqa: E402
import datasheet_tables as tables    # noqa: E402
import settle                        # noqa: E402
import thd                           # noqa: E402
import wave                          # noqa: E402

FAILURES = (plots.PlotError, wave.WaveError, sources.SourceError, tables.TableError)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def noise_raw(path, frequency, density, gain=8e4):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, density, [value * gain for value in density]]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tdensity" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def ac_curve(path, pole=450e3):
    frequency = np.logspace(3, 8, 251)
    tzdb = 20 * np.log10(80e3) - 10 * np.log10(1 + (frequency / pole) ** 2)
    return write(path, "frequency", frequency, tzdb=tzdb)


def two_tone(path):
    """1 Vppd at 50 kHz, its third harmonic at -60 dB and a 62.5 kHz tone at -40 dB."""
    time = grid(12 / 50e3, 1 / 50e3 / 200)
    signal = (0.5 * np.sin(2 * np.pi * 50e3 * time + 0.4)
              + 0.5e-3 * np.sin(2 * np.pi * 150e3 * time + 0.9)
              + 0.5e-2 * np.sin(2 * np.pi * 62.5e3 * time + 0.2))
    return write(path, "time", time, vod=signal)


def wake_record(path, enable_at=1e-6, rise_at=2e-6, tau=0.5e-6, ready_at=9e-6):
    time = grid(28e-6, 10e-9)
    enable = np.interp(time, [0, enable_at, enable_at + 1e-9, 1], [0, 0, 1.8, 1.8])
    ready = np.interp(time, [0, ready_at, ready_at + 1e-9, 1], [0, 0, 1.8, 1.8])
    vod = np.where(time > rise_at, 0.4 * (1 - np.exp(-(time - rise_at) / tau)), 0.0)
    return write(path, "time", time, vod=vod, ready=ready, enable=enable)


def run_folder(path, cells="extracted", deck="core"):
    path.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"datasheet_cells_{cells}.spice", path / "cells.spice")
    shutil.copy(CASES / f"datasheet_deck_{deck}.sp", path / "run.sp")
    return path


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------
# Plot readers
# ------------------------------------------------------------------

def test_ac_curve_keeps_its_axes(tmp_path):
    frequency, tzdb = plots.read_ac(ac_curve(tmp_path / "ac.dat"))
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e8)
    assert np.interp(4, np.log10(frequency), tzdb) == pytest.approx(98.06, abs=0.01)
    # -3 dB edge of the single pole
    edge = np.interp(-(tzdb[0] - 3.0103), -tzdb, np.log10(frequency))
    assert 10 ** edge == pytest.approx(450e3, rel=0.01)


def test_ac_complex_column_fails(tmp_path):
    frequency = np.logspace(3, 8, 20)
    path = write(tmp_path / "ac.dat", "frequency", frequency, tzdb=frequency * (1 + 1j))
    with pytest.raises(plots.PlotError, match="complex"):
        plots.read_ac(path)


@pytest.mark.parametrize("damage", ["missing", "empty", "text", "column"])
def test_ac_bad_file_fails(tmp_path, damage):
    path = ac_curve(tmp_path / "ac.dat")
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "text":
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e+0", "x+0", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(path.read_text().replace("tzdb", "tzph", 1))
    with pytest.raises(FAILURES):
        plots.read_ac(path)


def test_noise_density_read_in_order(tmp_path):
    frequency = [1e3, 1e4, 1e5, 1e6]
    density = [2.5e-12, 1.0e-12, 0.7e-12, 2.2e-12]
    read_frequency, read_density = plots.read_noise(noise_raw(tmp_path / "noise.raw",
                                                              frequency, density))
    assert read_frequency == pytest.approx(frequency)
    assert read_density == pytest.approx(density, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "nan", "zero",
                                    "decreasing"])
def test_noise_bad_file_fails(tmp_path, damage):
    frequency = [1e3, 1e4, 1e5, 1e6]
    density = [2.5e-12, 1.0e-12, 0.7e-12, 2.2e-12]
    if damage == "nan":
        density[2] = math.nan
    if damage == "zero":
        density[1] = 0.0
    if damage == "decreasing":
        frequency = frequency[::-1]
    path = noise_raw(tmp_path / "noise.raw", frequency, density)
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "truncated":
        path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(FAILURES):
        plots.read_noise(path)


def test_thd_spectrum_peaks_at_known_bins(tmp_path):
    frequency, level, figures = plots.read_thd(two_tone(tmp_path / "thd.dat"))
    peaks = {round(f): lvl for f, lvl in zip(frequency, level) if lvl > -90}
    assert sorted(peaks) == [50000, 62500, 150000]
    assert peaks[50000] == pytest.approx(0, abs=0.01)
    assert peaks[62500] == pytest.approx(-40, abs=0.2)
    assert peaks[150000] == pytest.approx(-60, abs=0.5)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.5)
    assert figures["vppd"] == pytest.approx(1.0, abs=0.002)


def test_thd_missing_file_fails(tmp_path):
    with pytest.raises(FAILURES):
        plots.read_thd(tmp_path / "thd.dat")


def test_wake_record_known_settling(tmp_path):
    data = plots.read_wake(wake_record(tmp_path / "wake.dat"))
    assert data["start"] == pytest.approx(1.0005e-6, abs=10e-9)
    assert data["final"] == pytest.approx(0.4, rel=1e-6)
    assert data["band"] == pytest.approx(0.004, rel=1e-6)
    # 0.4 exp(-t / 0.5 us) reaches 4 mV after 0.5 us ln(100), counted from 2 us
    assert data["settle_us"] == pytest.approx(2 + 0.5 * math.log(100) - 1.0005, abs=0.02)
    assert data["ready_after_settle_us"] == pytest.approx(9 - 2 - 0.5 * math.log(100), abs=0.02)


def test_wake_without_enable_edge_fails(tmp_path):
    path = wake_record(tmp_path / "wake.dat", enable_at=40e-6)
    with pytest.raises(FAILURES):
        plots.read_wake(path)


def test_figures_from_run_log():
    figures = plots.read_figures(CASES / "datasheet_run.log", ["vod_mv", "iq_min_ua", "iq_max_ua"])
    assert figures == {"vod_mv": 3.46275, "iq_min_ua": 15.4364, "iq_max_ua": 18.4919}


@pytest.mark.parametrize("edit", [
    ("vod_mv = 3.46275", "vod_mv = 3.46275\nvod_mv = 3.46275"),
    ("vod_mv = 3.46275\n", ""),
    ("vod_mv = 3.46275", "vod_mv = abc"),
    ("vod_mv = 3.46275", "vod_mv = nan"),
    ("vod_mv = 3.46275", "vod_mv=3.46275"),
    ("vod_mv = 3.46275", "vod_mv = 3.46275 mV"),
])
def test_bad_figure_line_fails(tmp_path, edit):
    path = tmp_path / "run.log"
    path.write_text((CASES / "datasheet_run.log").read_text().replace(*edit))
    with pytest.raises(plots.PlotError):
        plots.read_figures(path, ["vod_mv"])


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path / "run.log", ["vod_mv"])


def test_samples_keep_their_order(tmp_path):
    folders = []
    for number, value in enumerate([3.0, -1.5, 0.25], 1):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(f"vod_mv = {value}\n")
        folders.append(folder)
    assert list(plots.read_samples(folders, ["vod_mv"])["vod_mv"]) == [3.0, -1.5, 0.25]


# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------

def test_extracted_run(tmp_path):
    folder = run_folder(tmp_path / "tt", "extracted", "core")
    assert sources.observed(folder) == sources.EXTRACTED
    assert sources.check("ac", folder) == sources.EXTRACTED
    with pytest.raises(sources.SourceError):
        sources.check("classab_hd3", folder)


def test_schematic_core_run(tmp_path):
    folder = run_folder(tmp_path / "tt", "schematic", "core")
    assert sources.observed(folder) == sources.SCHEMATIC
    with pytest.raises(sources.SourceError):
        sources.check("ac", folder)
    assert sources.check("ac", folder, schematic_run=True) == sources.SCHEMATIC


def test_deck_with_its_own_leaf_cells_is_schematic(tmp_path):
    folder = run_folder(tmp_path / "tt", "extracted", "leaves")
    assert sources.check("stability_cmfb", folder) == sources.SCHEMATIC
    with pytest.raises(sources.SourceError):
        sources.check("wake", folder)


def test_model_names_the_netlist_it_was_fitted_to(tmp_path):
    extracted = run_folder(tmp_path / "ext", "extracted", "core")
    schematic = run_folder(tmp_path / "sch", "schematic", "core")
    with pytest.raises(sources.SourceError, match="sim_ac.sp"):
        sources.check("model", extracted)
    for folder in (extracted, schematic):
        (folder / "run.sp").rename(folder / "sim_ac.sp")
    assert sources.check("model", extracted) == "model, against the extracted layout"
    assert sources.check("model", schematic, schematic_run=True) == "model, against the schematic"


def test_logic_runs_need_their_own_log(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    with pytest.raises(sources.SourceError, match="tia_seq_tb.log"):
        sources.check("sequencer", folder)
    with pytest.raises(sources.SourceError, match="final_report.log"):
        sources.check("flow", folder)
    (folder / "tia_seq_tb.log").write_text("summary\n")
    assert sources.check("sequencer", folder) == sources.RTL
    (folder / "final_report.log").write_text("report\n")
    assert sources.check("flow", folder) == sources.ROUTED


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    with pytest.raises(sources.SourceError):
        sources.source("nobench")
    with pytest.raises(sources.SourceError):
        sources.observed(tmp_path / "absent")


# ------------------------------------------------------------------
# Minimum, typical and maximum
# ------------------------------------------------------------------

@pytest.mark.parametrize("kind, by_corner, expected", [
    ("plain", {"tt": [2.0], "ss_cold": [1.0], "ff_hot": [3.0]}, (1.0, 2.0, 3.0)),
    ("plain", {"tt": [2.0], "ss_cold": [3.0], "ff_hot": [1.0]}, (1.0, 2.0, 3.0)),
    ("plain", {"ff_hot": [-5.0], "tt": [-2.0], "ss_cold": [-9.0]}, (-9.0, -2.0, -2.0)),
    ("samples", {"tt": [15.0, 17.0], "ss_cold": [14.0, 12.0], "ff_hot": [20.0, 16.0]},
     (12.0, 16.0, 20.0)),
    ("samples", {"tt": [17.0, 15.0], "ss_cold": [12.0, 14.0], "ff_hot": [16.0, 20.0]},
     (12.0, 16.0, 20.0)),
    ("3sigma", {"tt": [-7.5, 6.5], "ss_cold": [-8.0, 7.0], "ff_hot": [-7.0, 8.0]},
     (-8.0, -0.5, 8.0)),
    ("3sigma", {"tt": [6.5, -7.5], "ss_cold": [7.0, -8.0], "ff_hot": [8.0, -7.0]},
     (-8.0, -0.5, 8.0)),
    ("plain", {"ff_hot": [0.58]}, (0.58, None, 0.58)),
])
def test_summarize_in_any_order(kind, by_corner, expected):
    assert tables.summarize(kind, by_corner) == expected


def test_summarize_nothing_fails():
    with pytest.raises(tables.TableError):
        tables.summarize("plain", {})
    with pytest.raises(tables.TableError):
        tables.summarize("plain", {"tt": []})


# ------------------------------------------------------------------
# Tables from run folders
# ------------------------------------------------------------------

CONFIG = "tests/cases/datasheet_config.toml"
EXTRACTED_BENCHES = {"ac": ["tt", "ss_cold", "ff_hot"], "power": ["tt"]}


def sign_off_folder(root, values=None):
    """An output folder like signoff leaves: values.csv and each run's cells and deck."""
    (root / "spec").mkdir(parents=True)
    text = (CASES / "datasheet_values.csv").read_text() if values is None else values
    (root / "spec" / "values.csv").write_text(text)
    for bench, corners in EXTRACTED_BENCHES.items():
        for corner in corners:
            run_folder(root / "spec" / bench / corner)
    for corner in ["tt", "ss_cold", "ff_hot"]:
        run_folder(root / "spec" / "classab_hd3" / corner, "extracted", "leaves")
        for sample in (1, 2):
            run_folder(root / "spec" / "offset" / f"{corner}_sample_{sample}")
    return root


def build(root, partial=False, runs=None):
    notes = []
    runs = runs or [("signoff run " + CONFIG, str(root), False)]
    corners, sections, missing, unbuilt = tables.build(CONFIG, runs, partial, notes)
    rows = {row.name: (numbers, source, run) for _, entries in sections
            for row, numbers, source, run in entries}
    return rows, missing, unbuilt, notes


def test_case_tables(tmp_path):
    rows, missing, unbuilt, notes = build(sign_off_folder(tmp_path / "run"))
    assert rows["transimpedance"][:2] == ((97.05, 98.06, 98.84), sources.EXTRACTED)
    assert rows["bandwidth"][0] == (350940.0, 445926.0, 598080.0)
    assert rows["offset_3sigma"][0] == (-8.0, -0.5, 8.0)
    assert rows["classab_iq"][0] == (12.0, 16.0, 20.0)
    assert rows["active_power"][0] == (219.3, 219.3, 219.3)
    assert rows["classab_hd3"][:2] == ((-46.2, -38.5, -33.5), sources.SCHEMATIC)
    assert unbuilt == ["model_bandwidth"] and missing == [] and notes == []


def test_tables_script_writes_rst(tmp_path):
    root = sign_off_folder(tmp_path / "run")
    out = tmp_path / "tables.rst"
    process = subprocess.run([sys.executable, "scripts/datasheet_tables.py", "--config", CONFIG,
                              "--out", str(out), f"signoff run {CONFIG}={root}"],
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    text = out.read_text()
    assert "Generated by scripts/datasheet_tables.py" in text
    assert f"``signoff run {CONFIG}``" in text and "at commit " in text
    # bandwidth in kHz: minimum, typical, maximum, limit
    assert "     - 350.9\n     - 445.9\n     - 598.1\n     - >= 250\n     - kHz" in text


def drop(line):
    return lambda text: text.replace(line + "\n", "")


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("row,where", "name,where"), "header"),
    (lambda text: text.replace("98.06,dBohm,schematic", "98.06,dBohm"), "fields"),
    (lambda text: text.replace("98.06,dBohm", "ninety,dBohm"), "not a number"),
    (lambda text: text.replace("98.06,dBohm", "nan,dBohm"), "value is nan"),
    (lambda text: text.replace("transimpedance,tt,", "transimpedance,tt vdd=1.8,"), "where"),
    (lambda text: text.replace("transimpedance,tt,", "gain,tt,"), "not in the configuration"),
    (lambda text: text.replace("98.06,dBohm", "98.06,dB"), "configured"),
    (drop("transimpedance,ff_hot,97.05,dBohm,schematic"), "no value at corner ff_hot"),
    (lambda text: text + "transimpedance,tt,98.1,dBohm,schematic\n", "2 values at tt"),
    (drop("classab_iq,ff_hot sample 2,16.0,uA,schematic"), "samples 1 to 2"),
    (drop('offset_3sigma,"tt, 3sigma of 2 samples",6.5,mV,schematic'), "1 bounds"),
    (lambda text: text.replace("3sigma of 2", "3sigma of 3"), "not 3sigma of 2"),
    (lambda text: text.splitlines()[0] + "\n", "holds no values"),
    (lambda text: "", "header"),
])
def test_bad_values_fail(tmp_path, damage, reason):
    root = sign_off_folder(tmp_path / "run", damage((CASES / "datasheet_values.csv").read_text()))
    with pytest.raises(tables.TableError, match=reason):
        build(root)


def test_bad_values_leave_no_file(tmp_path):
    root = sign_off_folder(tmp_path / "run", "row,where,value,unit,netlist\nbandwidth,tt,x,Hz,s\n")
    out = tmp_path / "tables.rst"
    process = subprocess.run([sys.executable, "scripts/datasheet_tables.py", "--config", CONFIG,
                              "--out", str(out), f"signoff run {CONFIG}={root}"],
                             capture_output=True, text=True, timeout=60)
    assert process.returncode != 0 and not out.exists()
    assert "not a number" in process.stderr


def test_missing_values_file_fails(tmp_path):
    root = sign_off_folder(tmp_path / "run")
    (root / "spec" / "values.csv").unlink()
    with pytest.raises(tables.TableError, match="cannot read"):
        build(root)


def test_source_disagreeing_with_the_table_fails(tmp_path):
    root = sign_off_folder(tmp_path / "run")
    run_folder(root / "spec" / "ac" / "ss_cold", "schematic", "core")
    with pytest.raises(sources.SourceError, match="ss_cold"):
        build(root)


def test_missing_run_folder_fails(tmp_path):
    root = sign_off_folder(tmp_path / "run")
    shutil.rmtree(root / "spec" / "offset" / "ff_hot_sample_2")
    shutil.rmtree(root / "spec" / "offset" / "ff_hot_sample_1")
    with pytest.raises(tables.TableError, match="no run folder of offset at ff_hot"):
        build(root)


def test_schematic_run_of_every_bench(tmp_path):
    root = sign_off_folder(tmp_path / "run")
    for corner in ["tt", "ss_cold", "ff_hot"]:
        run_folder(root / "spec" / "ac" / corner, "schematic", "core")
        for sample in (1, 2):
            run_folder(root / "spec" / "offset" / f"{corner}_sample_{sample}", "schematic")
    run_folder(root / "spec" / "power" / "tt", "schematic")
    rows, _, _, _ = build(root, runs=[("signoff sim x --schematic", str(root), True)])
    assert {source for _, source, _ in rows.values()} == {sources.SCHEMATIC}


def test_partial_runs(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().splitlines()
    ac_rows = "\n".join(text[:7]) + "\n"
    root = sign_off_folder(tmp_path / "run", ac_rows)
    with pytest.raises(tables.TableError, match="no values of rows"):
        build(root)
    rows, missing, _, _ = build(root, partial=True)
    assert sorted(rows) == ["bandwidth", "transimpedance"]
    assert "classab_iq" in missing


def test_two_runs_are_numbered_and_may_not_overlap(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().splitlines()
    first = sign_off_folder(tmp_path / "first", "\n".join(text[:7]) + "\n")
    second = sign_off_folder(tmp_path / "second", "\n".join(text[:1] + text[7:]) + "\n")
    runs = [("first", str(first), False), ("second", str(second), False)]
    rows, _, _, _ = build(first, runs=runs)
    assert rows["bandwidth"][2] == {1} and rows["classab_iq"][2] == {2}

    overlap = sign_off_folder(tmp_path / "overlap", "\n".join(text[:3]) + "\n")
    with pytest.raises(tables.TableError, match="two runs"):
        build(first, runs=runs + [("third", str(overlap), False)])


def test_value_outside_the_row_corners_is_noted(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text() + "active_power,ff_hot,230.0,uW,schematic\n"
    rows, _, _, notes = build(sign_off_folder(tmp_path / "run", text))
    assert rows["active_power"][0] == (219.3, 219.3, 219.3)
    assert len(notes) == 1 and "active_power" in notes[0]


AT_ROW = """
[[spec]]
name   = "transimpedance_lo"
figure = "ac.tz_10k_dbohm"
at     = {gain_lo = 1}
min    = 83
max    = 88
unit   = "dBohm"
about  = "transimpedance at 10 kHz, low gain"
"""
AT_VALUES = {"tt": 86.02, "ss_cold": 86.83, "ff_hot": 84.99}


def at_row_case(tmp_path, where="{corner} gain_lo=1"):
    config = tmp_path / "config.toml"
    config.write_text(Path(CONFIG).read_text() + AT_ROW)
    values = (CASES / "datasheet_values.csv").read_text() + "".join(
        f"transimpedance_lo,{where.format(corner=corner)},{value},dBohm,schematic\n"
        for corner, value in AT_VALUES.items())
    root = sign_off_folder(tmp_path / "run", values)
    for corner in AT_VALUES:
        run_folder(root / "spec" / "ac" / f"{corner}_gain_lo_1")
    return config, root


def test_row_with_settings_reads_its_own_run_folders(tmp_path):
    config, root = at_row_case(tmp_path)
    _, sections, _, _ = tables.build(str(config), [("run", str(root), False)], False, [])
    rows = {row.name: numbers for _, entries in sections for row, numbers, _, _ in entries}
    assert rows["transimpedance_lo"] == (84.99, 86.02, 86.83)
    assert rows["transimpedance"] == (97.05, 98.06, 98.84)


def test_row_with_settings_needs_them_in_where(tmp_path):
    config, root = at_row_case(tmp_path, "{corner}")
    with pytest.raises(tables.TableError, match="settings"):
        tables.build(str(config), [("run", str(root), False)], False, [])


def test_row_with_settings_needs_its_run_folder(tmp_path):
    config, root = at_row_case(tmp_path)
    shutil.rmtree(root / "spec" / "ac" / "tt_gain_lo_1")
    with pytest.raises(tables.TableError, match="no run folder of ac at tt"):
        tables.build(str(config), [("run", str(root), False)], False, [])


# ------------------------------------------------------------------
# Whole plot step on made-up runs
# ------------------------------------------------------------------

def plot_runs(root):
    commit = sources.commit()
    for folder, (bench, corner, samples, _) in plots.RUNS.items():
        out = root / plots.output_folder(folder)
        out.mkdir(parents=True, exist_ok=True)
        (out / plots.STAMP).write_text(f"{plots.command(folder, root)}\n{commit}\n")
        names = [f"{corner}_sample_{k}" for k in range(1, samples + 1)] if samples \
            else [plots.run_name(folder)]
        for number, name in enumerate(names, 1):
            run = run_folder(out / "spec" / bench / name)
            if bench == "offset":
                (run / "run.log").write_text(f"vod_mv = {0.5 * (number % 7) - 1.5}\n"
                                             f"iq_min_ua = {12 + number % 5}\n"
                                             f"iq_max_ua = {18 + number % 3}\n")
    for corner, pole in [("tt", 450e3), ("ss_cold", 350e3), ("ff_hot", 600e3)]:
        run = root / f"ac_{corner}" / "spec" / "ac" / corner
        ac_curve(run / "ac.dat", pole)
        (run / "command.log").write_text(f"tz_10k_dbohm = 98.06\nbw_hz = {pole}\n")
        run = root / f"ac_{corner}" / "spec" / "ac" / f"{corner}_gain_lo_1"
        ac_curve(run / "ac.dat", 4 * pole)
        (run / "command.log").write_text(f"tz_10k_dbohm = 86.04\nbw_hz = {4 * pole}\n")
    run = root / "noise_tt" / "spec" / "noise" / "tt"
    noise_raw(run / "noise.raw", [1e3, 1e4, 1e5, 1e6], [2.5e-12, 1e-12, 0.7e-12, 2.2e-12])
    (run / "command.log").write_text("noise_freq_hz = 100000\nin_100k_pa = 0.7\n")
    run = root / "thd_tt" / "spec" / "thd" / "tt"
    two_tone(run / "thd.dat")
    figures = dict(thd.measure(argparse.Namespace(file=str(run / "thd.dat"), signal="vod",
                                                  freq=50e3, periods=4, hd3=False)))
    (run / "command.log").write_text(f"thd_db = {figures['thd_db']:.6g}\n")
    run = root / "wake_tt" / "spec" / "wake" / "tt"
    wake_record(run / "wake.dat")
    figures = dict(settle.measure(argparse.Namespace(
        file=str(run / "wake.dat"), output="vod", ready="ready", enable="enable",
        final_window=2e-6, currents=[])))
    (run / "command.log").write_text(f"settle_us = {figures['settle_us']:.6g}\n")
    return root


def test_plot_step_writes_small_pngs_and_their_list(tmp_path):
    root = plot_runs(tmp_path / "plots")
    out = tmp_path / "figures"
    plots.plot(str(root), str(out))
    pngs = sorted(path.name for path in out.glob("*.png"))
    assert pngs == ["input_noise.png", "offset.png", "output_iq.png", "thd_spectrum.png",
                    "transimpedance.png", "wakeup.png"]
    for name in pngs:
        assert png_size(out / name) == (600, 350)
        assert 10e3 < (out / name).stat().st_size < 100e3
    manifest = (out / "README.rst").read_text()
    assert "Generated by scripts/datasheet_plots.py" in manifest
    assert f"--samples 30 -j 2 --out {root}/offset_tt" in manifest
    # the low-gain curves come from the rows run at their own settings in the plain runs
    assert "--at" not in manifest and manifest.count(f"--out {root}/ac_tt``") == 1
    assert manifest.count("extracted layout, tt") == 6
    assert manifest.count("ss_cold and ff_hot, both gain modes") == 1


@pytest.mark.parametrize("damage", ["garbled thd", "empty noise", "missing wake", "sample",
                                    "stamp", "schematic core", "missing low gain"])
def test_plot_step_fails_before_drawing(tmp_path, damage):
    root = plot_runs(tmp_path / "plots")
    if damage == "garbled thd":
        path = root / "thd_tt" / "spec" / "thd" / "tt" / "thd.dat"
        lines = path.read_text().splitlines()
        lines[100] = lines[100][:12]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "empty noise":
        (root / "noise_tt" / "spec" / "noise" / "tt" / "noise.raw").write_text("")
    elif damage == "missing wake":
        (root / "wake_tt" / "spec" / "wake" / "tt" / "wake.dat").unlink()
    elif damage == "sample":
        shutil.rmtree(root / "offset_tt" / "spec" / "offset" / "tt_sample_17")
    elif damage == "missing low gain":
        (root / "ac_ss_cold" / "spec" / "ac" / "ss_cold_gain_lo_1" / "ac.dat").unlink()
    elif damage == "stamp":
        stamp = root / "ac_tt" / plots.STAMP
        stamp.write_text(stamp.read_text().splitlines()[0] + "\n0000000\n")
    else:
        run_folder(root / "ac_ff_hot" / "spec" / "ac" / "ff_hot", "schematic")
    out = tmp_path / "figures"
    with pytest.raises(FAILURES):
        plots.plot(str(root), str(out))
    assert not out.exists() or not list(out.iterdir())


def test_sample_row_without_corners_is_held_at_tt():
    corners = ["tt", "ss_cold", "ff_hot"]
    plain = tables.Row({"name": "gain", "figure": "ac.gain_db", "min": 1}, corners, "limits")
    sampled = tables.Row({"name": "offset", "figure": "offset.vod_mv", "max": 10,
                          "samples": 30, "statistic": "3sigma"}, corners, "limits")
    named = tables.Row({"name": "iq", "figure": "offset.iq_ua", "min": 6, "samples": 30,
                        "corners": ["ss_cold", "ff_hot"]}, corners, "limits")
    assert plain.corners == corners
    assert sampled.corners == ["tt"]
    assert named.corners == ["ss_cold", "ff_hot"]
