# ------------------------------------------------------------------
# test_measure_blocker.py
# Blocker script against known tone and offset changes
# ------------------------------------------------------------------

import numpy as np
import pytest

from test_measure_wave import fails, grid, passes, run, write

TONE_HZ = 50e3
BLOCKER_HZ = 2e6
TONE_V = 0.08
BLOCKER_V = 0.25
STOP = 30e-6


def record(path, tone=TONE_V, blocker=BLOCKER_V, offset=0.0, stop=STOP, step=1e-9):
    time = grid(stop, step)
    output = (offset + tone * np.sin(2 * np.pi * TONE_HZ * time + 0.3)
              + blocker * np.sin(2 * np.pi * BLOCKER_HZ * time)
              + 0.2 * blocker * np.sin(2 * np.pi * 3 * BLOCKER_HZ * time))
    early = time < 5e-6
    output[early] += 0.4 * np.exp(-time[early] / 1e-6)
    return write(path, "time", time, vod=output)


def blocker(on, off, periods=1, frequency=TONE_HZ, blocker_frequency=BLOCKER_HZ):
    return run("blocker", on, off, "--output", "vod", "--freq", frequency,
               "--blocker-freq", blocker_frequency, "--periods", periods)


def test_known_change_and_shift(tmp_path):
    on = record(tmp_path / "on.dat", tone=TONE_V * 1.25, offset=-0.003)
    off = record(tmp_path / "off.dat", blocker=0, offset=0.001)
    figures = passes(blocker(on, off))
    assert figures["tone_change_db"] == pytest.approx(20 * np.log10(1.25), abs=0.01)
    assert figures["offset_shift_mv"] == pytest.approx(-4.0, abs=0.02)
    assert figures["tone_off_mv"] == pytest.approx(TONE_V * 1e3, rel=1e-3)
    assert figures["blocker_out_mv"] == pytest.approx(BLOCKER_V * 1e3, rel=1e-3)


def test_halved_tone_reads_6_db_less(tmp_path):
    on = record(tmp_path / "on.dat", tone=TONE_V / 2)
    off = record(tmp_path / "off.dat", blocker=0)
    figures = passes(blocker(on, off))
    assert figures["tone_change_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["offset_shift_mv"] == pytest.approx(0, abs=0.01)


def test_records_swapped_fail(tmp_path):
    on = record(tmp_path / "on.dat")
    off = record(tmp_path / "off.dat", blocker=0)
    fails(blocker(off, on), "no blocker at 2e+06 Hz")


def test_no_tone_fails(tmp_path):
    on = record(tmp_path / "on.dat", tone=0)
    off = record(tmp_path / "off.dat", blocker=0, tone=0)
    fails(blocker(on, off), "no tone at 50000 Hz")


def test_blocker_on_the_tone_fails(tmp_path):
    on = record(tmp_path / "on.dat")
    off = record(tmp_path / "off.dat", blocker=0)
    fails(blocker(on, off, blocker_frequency=TONE_HZ), "frequency of its own")


def test_record_shorter_than_window_fails(tmp_path):
    on = record(tmp_path / "on.dat")
    off = record(tmp_path / "off.dat", blocker=0)
    fails(blocker(on, off, periods=2), "shorter than 2 periods")


def test_garbled_record_fails(tmp_path):
    on = record(tmp_path / "on.dat")
    off = tmp_path / "off.dat"
    off.write_text(" time vod\n 0 1\n 1e-9 x\n 2e-9 3\n")
    fails(blocker(on, off), "non-numeric")


def test_missing_record_fails(tmp_path):
    on = record(tmp_path / "on.dat")
    fails(blocker(on, tmp_path / "absent.dat"), "cannot read")
