# ------------------------------------------------------------------
# test_measure_gain_step.py
# Gain-step script against known exponentials
# ------------------------------------------------------------------

import numpy as np
import pytest

from test_measure_wave import fails, grid, passes, run, write

RISE    = 10e-6
FALL    = 25e-6
STOP    = 40e-6
HIGH    = 0.4
LOW     = 0.1
TAU_LO  = 0.5e-6
TAU_HI  = 1.0e-6

# each step moves the output by 0.3 V into a band of 1 % of its new value
SETTLE_LO = TAU_LO * np.log(abs(HIGH - LOW) / (0.01 * LOW))
SETTLE_HI = TAU_HI * np.log(abs(HIGH - LOW) / (0.01 * HIGH))


def edge(time, at, high=1.8, rise=1e-9):
    return high * np.clip((time - at) / rise, 0, 1)


def output(time, high=HIGH, low=LOW, tau_lo=TAU_LO, tau_hi=TAU_HI):
    down = np.clip(time - RISE, 0, None)
    up = np.clip(time - FALL, 0, None)
    level = high + (low - high) * (1 - np.exp(-down / tau_lo))
    at_fall = high + (low - high) * (1 - np.exp(-(FALL - RISE) / tau_lo))
    return np.where(time < FALL, level, high + (at_fall - high) * np.exp(-up / tau_hi))


def record(tmp_path, vod=None, gain=None):
    time = np.union1d(grid(STOP, 10e-9), [RISE, RISE + 1e-9, FALL, FALL + 1e-9])
    vod = output(time) if vod is None else vod(time)
    gain = edge(time, RISE) - edge(time, FALL) if gain is None else gain(time)
    return write(tmp_path / "gain_step.dat", "time", time, vod=vod, gain=gain)


def step(path, window=2e-6):
    return run("gain_step", path, "--output", "vod", "--gain", "gain", "--final-window", window)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_both_settle_times(tmp_path):
    figures = passes(step(record(tmp_path)))
    assert figures["lo_settle_us"] == pytest.approx(SETTLE_LO * 1e6, abs=0.01)
    assert figures["hi_settle_us"] == pytest.approx(SETTLE_HI * 1e6, abs=0.01)


def test_slower_step_each_way(tmp_path):
    # the slower time constant on the other edge, so a swapped pair of figures shows
    vod = lambda t: output(t, tau_lo=TAU_HI, tau_hi=TAU_LO)
    figures = passes(step(record(tmp_path, vod)))
    assert figures["lo_settle_us"] == pytest.approx(TAU_HI * np.log(300) * 1e6, abs=0.01)
    assert figures["hi_settle_us"] == pytest.approx(TAU_LO * np.log(75) * 1e6, abs=0.01)


def test_negative_output(tmp_path):
    vod = lambda t: output(t, high=-HIGH, low=-LOW)
    figures = passes(step(record(tmp_path, vod)))
    assert figures["lo_settle_us"] == pytest.approx(SETTLE_LO * 1e6, abs=0.01)
    assert figures["hi_settle_us"] == pytest.approx(SETTLE_HI * 1e6, abs=0.01)


def test_ringing_uses_last_exit(tmp_path):
    def vod(t):
        since = np.clip(t - RISE, 0, None)
        ring = LOW + (HIGH - LOW) * np.exp(-since / TAU_LO) * np.cos(2 * np.pi * since / 1e-6)
        return np.where(t < FALL, ring, output(t))
    fine = np.linspace(RISE, FALL, 1500001)
    outside = fine[np.abs(vod(fine) - LOW) > 0.01 * LOW]
    figures = passes(step(record(tmp_path, vod)))
    assert figures["lo_settle_us"] == pytest.approx((outside[-1] - RISE) * 1e6, abs=0.01)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_gain_pin_without_a_fall_fails(tmp_path):
    fails(step(record(tmp_path, gain=lambda t: edge(t, RISE))), "1 rising and 0 falling")


def test_gain_pin_falling_first_fails(tmp_path):
    gain = lambda t: 1.8 - edge(t, RISE) + edge(t, FALL)
    fails(step(record(tmp_path, gain=gain)), "falls before it rises")


def test_output_that_never_moves_fails(tmp_path):
    fails(step(record(tmp_path, vod=lambda t: np.full_like(t, HIGH))), "already within 1%")


def test_output_still_moving_fails(tmp_path):
    vod = lambda t: output(t, tau_lo=20e-6)
    fails(step(record(tmp_path, vod)), "moves by more than")


def test_window_longer_than_a_segment_fails(tmp_path):
    fails(step(record(tmp_path), window=20e-6), "does not fit after the edge")
