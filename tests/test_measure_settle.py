# ------------------------------------------------------------------
# test_measure_settle.py
# Wake-up script against known exponentials
# ------------------------------------------------------------------

import numpy as np
import pytest

from test_measure_wave import fails, grid, passes, run, write

ENABLE = 2e-6
DELAY  = 1e-6
TAU    = 0.5e-6
FINAL  = 0.4
STOP   = 20e-6
SETTLE = DELAY + TAU * np.log(100)


def edge(time, at, high=1.8, rise=1e-9):
    return high * np.clip((time - at) / rise, 0, 1)


def record(tmp_path, output=None, ready_at=ENABLE + 11e-6, ready=None, enable=None, **currents):
    time = grid(STOP, 10e-9)
    corners = np.array([ENABLE, ENABLE + 1e-9, ready_at, ready_at + 1e-9])
    time = np.union1d(time, corners[corners < STOP])
    if output is None:
        output = lambda t: FINAL * (1 - np.exp(-np.clip(t - ENABLE - DELAY, 0, None) / TAU))
    enable = edge(time, ENABLE) if enable is None else enable(time)
    ready = edge(time, ready_at) if ready is None else ready(time)
    columns = {"vod": output(time), "ready": ready, "enable": enable}
    columns.update({name: current(time) for name, current in currents.items()})
    return write(tmp_path / "wake.dat", "time", time, **columns)


def settle(path, *currents, window=3e-6):
    return run("settle", path, "--output", "vod", "--ready", "ready", "--enable", "enable",
               "--final-window", window, *currents)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_exponential_settle_time(tmp_path):
    figures = passes(settle(record(tmp_path)))
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=0.01)
    assert figures["ready_us"] == pytest.approx(11, abs=0.01)
    assert figures["ready_after_settle_us"] == pytest.approx((11e-6 - SETTLE) * 1e6, abs=0.01)
    assert "bias_ratio" not in figures


def test_negative_output_from_above(tmp_path):
    output = lambda t: -FINAL * (1 + np.exp(-np.clip(t - ENABLE - DELAY, 0, None) / TAU))
    figures = passes(settle(record(tmp_path, output)))
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=0.01)


def test_ringing_output_uses_last_exit(tmp_path):
    def output(t):
        since = np.clip(t - ENABLE - DELAY, 0, None)
        return FINAL * (1 - np.exp(-since / TAU) * np.cos(2 * np.pi * since / 1e-6))
    time = np.linspace(ENABLE + DELAY, STOP, 2000001)
    outside = time[np.abs(output(time) - FINAL) > 0.01 * FINAL]
    figures = passes(settle(record(tmp_path, output)))
    assert figures["settle_us"] == pytest.approx((outside[-1] - ENABLE) * 1e6, abs=0.01)


def test_ready_before_settle_is_negative(tmp_path):
    figures = passes(settle(record(tmp_path, ready_at=ENABLE + 2e-6)))
    assert figures["ready_after_settle_us"] == pytest.approx((2e-6 - SETTLE) * 1e6, abs=0.01)
    assert figures["ready_after_settle_us"] < 0


def test_ready_glitch_counts_as_its_first_rise(tmp_path):
    ready = lambda t: edge(t, ENABLE + 1e-6) - edge(t, ENABLE + 1.2e-6) + edge(t, ENABLE + 11e-6)
    figures = passes(settle(record(tmp_path, ready=ready)))
    assert figures["ready_us"] == pytest.approx(1, abs=0.01)
    assert figures["ready_after_settle_us"] == pytest.approx((1e-6 - SETTLE) * 1e6, abs=0.01)


def test_enable_reference_is_its_midpoint(tmp_path):
    enable = lambda t: 0.2 + edge(t, ENABLE - 0.5e-6, high=1.6, rise=1e-6)
    figures = passes(settle(record(tmp_path, enable=enable)))
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=0.01)


def test_settle_counts_from_the_last_enable_edge(tmp_path):
    again = ENABLE - 1e-6
    enable = lambda t: edge(t, 0.5e-6) - edge(t, 0.8e-6) + edge(t, again)
    figures = passes(settle(record(tmp_path, enable=enable)))
    assert figures["settle_us"] == pytest.approx((SETTLE + 1e-6) * 1e6, abs=0.01)
    assert figures["ready_us"] == pytest.approx(12, abs=0.01)


def test_bias_ratio_at_ready(tmp_path):
    ready_at = ENABLE + 11e-6
    pmos = lambda t: 10e-6 * (1 - np.exp(-np.clip(t - ENABLE, 0, None) / 5e-6))
    nmos = lambda t: -15e-6 * (1 - np.exp(-np.clip(t - ENABLE, 0, None) / 1e-6))
    path = record(tmp_path, ready_at=ready_at, ipmos=pmos, inmos=nmos)
    figures = passes(settle(path, "ipmos=10e-6", "inmos=-15e-6"))
    expected = 1 - np.exp(-11 / 5)
    assert figures["bias_ratio_ipmos"] == pytest.approx(expected, abs=0.002)
    assert figures["bias_ratio_inmos"] == pytest.approx(1 - np.exp(-11), abs=0.002)
    assert figures["bias_ratio"] == pytest.approx(expected, abs=0.002)


def test_bias_ratio_with_wrong_sign_reads_negative(tmp_path):
    path = record(tmp_path, inmos=lambda t: np.full_like(t, -15e-6))
    assert passes(settle(path, "inmos=15e-6"))["bias_ratio"] == pytest.approx(-1, abs=0.002)


# ------------------------------------------------------------------
# Conditions the measurement needs
# ------------------------------------------------------------------

def test_ready_never_rises_fails(tmp_path):
    fails(settle(record(tmp_path, ready_at=2 * STOP)), "ready never rises")


def test_ready_wiggle_is_no_rise(tmp_path):
    fails(settle(record(tmp_path, ready=lambda t: 1e-4 * np.sin(t / 1e-6))), "ready never rises")


def test_ready_high_at_enable_fails(tmp_path):
    fails(settle(record(tmp_path, ready_at=ENABLE / 2)), "ready is already high at enable")


def test_enable_without_rising_edge_fails(tmp_path):
    enable = lambda t: 1.8 - edge(t, ENABLE)
    fails(settle(record(tmp_path, enable=enable)), "enable has no rising edge")


def test_output_that_keeps_moving_fails(tmp_path):
    fails(settle(record(tmp_path, lambda t: FINAL * t / STOP)), "final-value window")


def test_slow_tail_fails(tmp_path):
    slow = lambda t: FINAL * (1 - np.exp(-np.clip(t - ENABLE, 0, None) / 4e-6))
    fails(settle(record(tmp_path, slow)), "final-value window")


def test_output_already_settled_fails(tmp_path):
    fails(settle(record(tmp_path, lambda t: np.full_like(t, FINAL))), "already within 1%")


def test_window_longer_than_wake_up_fails(tmp_path):
    fails(settle(record(tmp_path), window=19e-6), "does not fit after enable")


def test_bad_current_arguments_fail(tmp_path):
    path = record(tmp_path, ipmos=lambda t: np.full_like(t, 10e-6))
    fails(settle(path, "ipmos=ten"), "is not NAME=DESIGN_VALUE")
    fails(settle(path, "ipmos=0"), "is zero")
    fails(settle(path, "inmos=10e-6"), "has no column inmos")
