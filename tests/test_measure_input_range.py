# ------------------------------------------------------------------
# test_measure_input_range.py
# Input-range script against synthetic drive sweeps
# ------------------------------------------------------------------

import numpy as np
import pytest

from test_measure_wave import fails, passes, run, write

TZ     = 20e3
FREQ   = 50e3
LEVELS = [2e-6, 4e-6, 8e-6, 16e-6, 32e-6]


def sweep(tmp_path, hd3=lambda amplitude: 1e-4, gain=lambda amplitude: 1.0, levels=LEVELS,
          tz=None):
    """One record a level: a 50 kHz tone with the given HD3 ratio and gain ratio."""
    tz = np.array([TZ, TZ, TZ]) * (1 - 0.1j) if tz is None else tz
    write(tmp_path / "range_ac.dat", "frequency", np.array([40e3, 50e3, 60e3]), tz=tz)
    time = np.linspace(0, 120e-6, 12001)
    for amplitude in levels:
        peak = amplitude * abs(tz[1]) * gain(amplitude)
        vod = peak * (np.sin(2 * np.pi * FREQ * time)
                      + hd3(amplitude) * np.sin(6 * np.pi * FREQ * time))
        write(tmp_path / f"range_{amplitude * 1e6:g}", "time", time, vod=vod,
              drive=np.full_like(time, amplitude))
    return tmp_path


def measure(folder, pattern="range_[0-9]*"):
    return run("input_range", "measure", "--ac", "range_ac.dat", pattern, folder=folder)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_thd_limits_the_range(tmp_path):
    # HD3 of -72 dB at 2 uA growing with the square of the drive: -48 dB at 8 uA, -36 at 16
    figures = passes(measure(sweep(tmp_path, hd3=lambda a: 2.5e-4 * (a / 2e-6) ** 2)))
    assert figures["range_ua"] == pytest.approx(8, rel=1e-6)
    assert figures["range_thd_ua"] == pytest.approx(8, rel=1e-6)
    assert "range_gain_ua" not in figures
    assert figures["range_vppd"] == pytest.approx(2 * 8e-6 * abs(TZ * (1 - 0.1j)), rel=1e-6)


def test_gain_limits_the_range(tmp_path):
    # 0.5 % compression at 8 uA, 2 % at 16 uA
    figures = passes(measure(sweep(tmp_path, gain=lambda a: 1 - 0.005 * (a / 8e-6) ** 2)))
    assert figures["range_ua"] == pytest.approx(8, rel=1e-6)
    assert figures["range_gain_ua"] == pytest.approx(8, rel=1e-6)
    assert "range_thd_ua" not in figures


@pytest.mark.parametrize("thd_edge, gain_edge, expected", [(16e-6, 8e-6, 8), (8e-6, 16e-6, 8)])
def test_the_lower_criterion_wins_in_both_orders(tmp_path, thd_edge, gain_edge, expected):
    hd3 = lambda a: 1e-4 if a <= thd_edge else 0.1
    gain = lambda a: 1.0 if a <= gain_edge else 0.95
    figures = passes(measure(sweep(tmp_path, hd3=hd3, gain=gain)))
    assert figures["range_ua"] == pytest.approx(expected, rel=1e-6)
    assert figures["range_thd_ua"] == pytest.approx(thd_edge * 1e6, rel=1e-6)
    assert figures["range_gain_ua"] == pytest.approx(gain_edge * 1e6, rel=1e-6)


def test_gain_above_small_signal_counts_too(tmp_path):
    gain = lambda a: 1.0 if a <= 4e-6 else 1.02
    figures = passes(measure(sweep(tmp_path, gain=gain)))
    assert figures["range_ua"] == pytest.approx(4, rel=1e-6)


def test_level_without_the_tone_fails_that_level(tmp_path):
    sweep(tmp_path, hd3=lambda a: 1e-4 if a <= 8e-6 else 5.0)
    figures = passes(measure(tmp_path))
    assert figures["range_ua"] == pytest.approx(8, rel=1e-6)
    assert figures["range_thd_ua"] == pytest.approx(8, rel=1e-6)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_flat_output_fails(tmp_path):
    sweep(tmp_path)
    time = np.linspace(0, 120e-6, 12001)
    write(tmp_path / "range_5", "time", time, vod=np.zeros_like(time),
          drive=np.full_like(time, 5e-6))
    fails(measure(tmp_path), "the output is flat")


def test_every_level_holding_fails(tmp_path):
    fails(measure(sweep(tmp_path)), "every drive level holds")


def test_smallest_level_failing_fails(tmp_path):
    fails(measure(sweep(tmp_path, hd3=lambda a: 0.1)), "smallest drive level already fails")


def test_real_transimpedance_fails(tmp_path):
    fails(measure(sweep(tmp_path, tz=np.array([TZ, TZ, TZ]))), "is real")


def test_one_record_fails(tmp_path):
    sweep(tmp_path, levels=[2e-6])
    fails(measure(tmp_path), "1 drive records")


def test_no_record_fails(tmp_path):
    sweep(tmp_path)
    fails(measure(tmp_path, "nothing_[0-9]*"), "0 drive records")


def test_garbled_drive_column_fails(tmp_path):
    sweep(tmp_path)
    time = np.linspace(0, 120e-6, 12001)
    write(tmp_path / "range_5", "time", time, vod=np.sin(2 * np.pi * FREQ * time),
          drive=time)
    fails(measure(tmp_path), "not one positive peak current")


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def run_folder(tmp_path, name, log):
    folder = tmp_path / name / "spec" / "input_range" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    return tmp_path / name


def test_record_writes_one_row_a_run(tmp_path):
    full = run_folder(tmp_path, "a", "range_ua = 11.19\nrange_vppd = 1.78\nsweep_top_ua = 19.9\n"
                                     "range_thd_ua = 11.19\n")
    both = run_folder(tmp_path, "b", "range_ua = 25.1\nrange_vppd = 0.98\nsweep_top_ua = 79\n"
                                     "range_thd_ua = 28.2\nrange_gain_ua = 25.1\n")
    out = tmp_path / "range.rst"
    passes(run("input_range", "record", "--out", out, "--intro", "Range.",
               f"tt=80 kohm=signoff sim x --at gain_lo=0={full}",
               f"ff_hot=20 kohm=signoff sim y --at gain_lo=1={both}"))
    text = out.read_text()
    assert "     - 11.2\n     - 11.2\n     - above 19.9\n     - 1.78\n" \
           "     - signoff sim x --at gain_lo=0" in text
    assert "   * - ff_hot\n     - 20 kohm\n     - 25.1\n     - 28.2\n     - 25.1\n" in text


def test_record_without_a_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "a", "range_ua = 11.19\nsweep_top_ua = 19.9\n")
    result = run("input_range", "record", "--out", tmp_path / "range.rst", "--intro", "Range.",
                 f"tt=80 kohm=signoff sim x={folder}")
    fails(result, "has no figure 'range_vppd'")
    assert not (tmp_path / "range.rst").exists()


def test_record_of_a_missing_run_fails(tmp_path):
    result = run("input_range", "record", "--out", tmp_path / "range.rst", "--intro", "Range.",
                 f"tt=80 kohm=signoff sim x={tmp_path / 'nowhere'}")
    fails(result, "0 input_range runs")
