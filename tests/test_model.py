# ------------------------------------------------------------------
# test_model.py
# Model equations, fits and refusals against known answers
# ------------------------------------------------------------------

import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, blockers, curves, fit, sim, tia, transient  # noqa: E402

KT = 1.380649e-23 * (27 + 273.15)


def ideal(**changes):
    """A two-stage amplifier whose output stage is ideal: A(s) = gm1 / (s Cc)."""
    values = dict(gm1_s=100e-6, pole1_hz=1e12, g1_s=1e-15, c1_f=1e-15, cin_f=0.0,
                  gm2_s=0.1, pole2_hz=1e12, g2_s=1e-12, c2_f=1e-15, cc_f=5e-12, rz_ohm=1.0,
                  rf_ohm=40e3, cf_f=10e-12, cshunt_f=0.0, cmix_f=10e-12)
    values.update(changes)
    return tia.Parameters(**values)


def typical(**changes):
    """Elements near the fit at tt."""
    values = dict(gm1_s=147e-6, pole1_hz=218e6, g1_s=78e-9, c1_f=153e-15, cin_f=93e-15,
                  gm2_s=651e-6, pole2_hz=32e6, g2_s=8.5e-6, c2_f=370e-15, cc_f=6.4e-12,
                  rz_ohm=766.0, rf_ohm=40e3, cf_f=10e-12, cshunt_f=13e-15)
    values.update(changes)
    return tia.Parameters(**values)


def lagged(**changes):
    """The typical elements with the class-AB lag pair near its fit at tt."""
    return replace(typical(**changes), lag_pole_hz=0.65e6, lag_zero_hz=1.1e6)


def quadratic(p):
    """Z_T = 2 wu / (s^2 (Ci + Cf) + s (1/Rf + wu Cf) + wu / Rf) with wu = gm1 / Cc."""
    wu = p.gm1_s / p.cc_f
    return 2 * wu, [p.cmix_f + p.cin_f + p.cf_f, 1 / p.rf_ohm + wu * p.cf_f, wu / p.rf_ohm]


# ------------------------------------------------------------------
# Gain, poles and bandwidth
# ------------------------------------------------------------------

IDEAL_CASES = [{}, {"cmix_f": 20e-12}, {"cf_f": 5e-12, "cc_f": 8e-12}]


@pytest.mark.parametrize("changes", IDEAL_CASES)
def test_transimpedance_of_the_ideal_amplifier(changes):
    p = ideal(**changes)
    numerator, denominator = quadratic(p)
    freq = np.array([1e3, 1e5, 4e5, 1e6, 3e6])
    s = 2j * np.pi * freq
    expected = numerator / np.polyval(denominator, s)
    # gm2 of 0.1 S leaves the output stage short of ideal by 1 % at 3 MHz
    assert np.allclose(tia.transimpedance(p, freq), expected, rtol=1e-2)
    assert abs(tia.transimpedance(p, 10.0)[0]) == pytest.approx(2 * p.rf_ohm, rel=1e-6)


@pytest.mark.parametrize("changes", IDEAL_CASES)
def test_poles_of_the_ideal_amplifier(changes):
    p = ideal(**changes)
    expected = np.sort_complex(np.roots(quadratic(p)[1]) / (2 * np.pi))
    found = np.sort_complex(tia.poles(p)[:2])
    assert np.allclose(found, expected, rtol=1e-3)


@pytest.mark.parametrize("changes", IDEAL_CASES)
def test_bandwidth_of_the_ideal_amplifier(changes):
    p = ideal(**changes)
    numerator, denominator = quadratic(p)
    level = lambda f: abs(numerator / np.polyval(denominator, 2j * np.pi * f))
    edge = level(10e3) * 10 ** (-3 / 20)
    low, high = 1e4, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level(middle) > edge else (low, middle)
    assert tia.bandwidth(p) == pytest.approx(low, rel=1e-3)


@pytest.mark.parametrize("name, scale", [("gm1_s", 0.5), ("gm2_s", 0.5)])
def test_halved_transconductance_moves_the_2mhz_transimpedance(name, scale):
    # the figure that the model row at 2 MHz compares must see a factor of 2
    base = 20 * math.log10(abs(tia.transimpedance(typical(), bench.HIGH_FREQ)[0]))
    changed = typical(**{name: getattr(typical(), name) * scale})
    level = 20 * math.log10(abs(tia.transimpedance(changed, bench.HIGH_FREQ)[0]))
    assert bench.error_pct(level, base) > 10


def test_error_pct_is_relative_to_the_transistors():
    assert bench.error_pct(20 * math.log10(1.1), 0.0) == pytest.approx(10.0)
    assert bench.error_pct(0.0, 20 * math.log10(1.1)) == pytest.approx(100 / 11)
    assert bench.error_pct(40.0, 40.0) == 0.0


def test_bandwidth_follows_the_feedback_capacitor():
    # twice Cf lowers the dominant pole by nearly two, the fault's effect
    base = tia.bandwidth(typical())
    doubled = tia.bandwidth(typical(cf_f=20e-12))
    assert 0.4 < doubled / base < 0.6


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def test_feedback_resistor_noise_is_2kt_over_rf():
    total, parts = tia.input_noise(ideal(), [1e3, 1e5])
    assert np.allclose(parts["feedback resistors"], math.sqrt(2 * KT / 40e3), rtol=1e-3)
    assert np.all(parts["output load"] < 1e-3 * parts["feedback resistors"])


def test_first_stage_noise_is_its_voltage_over_the_input_admittance():
    density = 4e-24
    p = ideal(noise_a={"pair": tia.NoiseFit(density, 0.0, 1.0)})
    freq = np.array([1e3, 1e5, 1e6])
    expected = math.sqrt(density) / p.gm1_s * np.abs(
        2j * np.pi * freq * (p.cmix_f + p.cf_f) + 1 / p.rf_ohm)
    _, parts = tia.input_noise(p, freq)
    assert np.allclose(parts["pair"], expected, rtol=1e-3)


def test_flicker_noise_falls_with_frequency():
    fit_ = tia.NoiseFit(1e-24, 1e-19, 1.0)
    assert fit_.density(1e3) == pytest.approx(1e-24 + 1e-22)
    assert fit_.density(1e5) == pytest.approx(1e-24 + 1e-24)


def test_noise_fit_recovers_white_flicker_and_exponent():
    freq = np.logspace(3, 6, 31)
    density = np.sqrt(2e-24 + 5e-20 / freq ** 0.9)
    found = fit.noise_fit(freq, density)
    assert found.white_a2hz == pytest.approx(2e-24, rel=1e-3)
    assert found.flicker_a2hz == pytest.approx(5e-20, rel=1e-2)
    assert found.exponent == pytest.approx(0.9, abs=0.005)


# ------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------

def test_cubic_output_stage_against_its_closed_form():
    p = typical()
    g3 = 2e-3
    stage = lambda x, y: p.gm2_s * x + p.g2_s * y + g3 * x ** 3
    first = lambda v: -p.gm1_s * v
    ratios, thd = tia.distortion(p, stage, first, 50e3, 1.0)

    # x^3 of a cosine of amplitude X holds X^3 / 4 at three times its frequency
    drive = 0.5 / abs(tia.transimpedance(p, 50e3)[0])
    fundamental = tia.solve(p, 50e3, tia.I, drive)[0]
    injected = g3 * abs(fundamental[tia.A]) ** 3 / 4
    expected = injected * abs(tia.solve(p, 150e3, tia.O)[0, tia.O]) / abs(fundamental[tia.O])
    assert ratios[3] == pytest.approx(expected, rel=1e-3)
    assert ratios[2] < 1e-6 * ratios[3] and ratios[5] < 1e-6 * ratios[3]
    assert thd == pytest.approx(20 * math.log10(expected), abs=0.01)

    # the loop takes most of the stage's own HD3 away
    open_loop = g3 * abs(fundamental[tia.A]) ** 2 / 4 / p.gm2_s
    assert ratios[3] < open_loop / 10


def test_distortion_grows_as_the_square_of_the_level():
    p = typical()
    stage = lambda x, y: p.gm2_s * x + p.g2_s * y + 2e-3 * x ** 3
    first = lambda v: -p.gm1_s * v
    low, _ = tia.distortion(p, stage, first, 50e3, 0.5)
    high, _ = tia.distortion(p, stage, first, 50e3, 1.0)
    assert high[3] / low[3] == pytest.approx(4.0, rel=1e-3)


def test_polynomial_fit_recovers_a_cubic_surface():
    x = np.arange(-0.3, 0.30001, 0.001)
    y = np.arange(-0.5, 0.50001, 0.01)
    grid_x, grid_y = np.meshgrid(x, y)
    surface = curves.Grid2(x, y, 6e-4 * grid_x + 8e-6 * grid_y - 3e-3 * grid_x ** 3)
    polynomial = curves.fit_output_stage(surface, 0.05, 0.25)
    coefficients = dict(zip(polynomial.terms, polynomial.coefficients))
    assert coefficients[(1, 0)] == pytest.approx(6e-4, rel=1e-4)
    assert coefficients[(0, 1)] == pytest.approx(8e-6, rel=1e-3)
    assert coefficients[(3, 0)] == pytest.approx(-3e-3, rel=1e-2)


# ------------------------------------------------------------------
# Differential class-AB curve
# ------------------------------------------------------------------

VA0, VO0 = 0.85, 0.6
GRID_A = VA0 + np.arange(-0.3, 0.30001, 0.005)
GRID_O = VO0 + np.arange(-0.6, 0.60001, 0.05)


def stage_table(sunk):
    a, o = np.meshgrid(GRID_A - VA0, GRID_O - VO0)
    return curves.differential_output(GRID_A, GRID_O, sunk(a, o), VA0, VO0)


def test_odd_stage_gives_its_own_curve():
    law = lambda x, y: 6e-4 * x + 8e-6 * y - 3e-3 * x ** 3
    surface = stage_table(law)
    x = np.array([-0.05, -0.01, 0.02, 0.06])
    for y in (-0.2, 0.0, 0.3):
        assert np.allclose(surface(x, y), law(x, y), rtol=2e-3, atol=2e-9)


@pytest.mark.parametrize("source, sink", [(50e-6, 80e-6), (80e-6, 50e-6)])
def test_differential_current_stops_at_the_weaker_side(source, sink):
    # the stage draws up to sink from its output and sends up to source into it
    surface = stage_table(lambda x, y: np.clip(6e-4 * x, -source, sink))
    assert surface(0.25, 0.0) == pytest.approx(min(source, sink), rel=1e-2)
    assert surface(-0.25, 0.0) == pytest.approx(-min(source, sink), rel=1e-2)


def test_output_at_the_rail_clips_the_differential_current():
    # a side at 0.1 V or below can only send current, so at y = 0.55 the
    # other side cannot send any
    surface = stage_table(lambda x, y: np.where(VO0 + y > 0.1, 6e-4 * x, np.minimum(6e-4 * x, 0)))
    assert surface(-0.05, 0.0) == pytest.approx(-3e-5, rel=1e-2)
    assert surface(0.05, 0.55) == pytest.approx(3e-5, rel=1e-2)
    assert abs(surface(-0.05, 0.55)) < 3e-7


# ------------------------------------------------------------------
# Time-domain model
# ------------------------------------------------------------------

def linear_curves(p):
    x = np.arange(-0.59, 0.59001, 0.001)
    y = np.arange(-0.6, 0.60001, 0.01)
    grid_x, grid_y = np.meshgrid(x, y)
    output = curves.Grid2(x, y, p.gm2_s * grid_x + p.g2_s * grid_y)
    first = curves.Grid1(np.arange(-0.4, 0.40001, 0.004), -p.gm1_s * np.arange(-0.4, 0.40001, 0.004))
    return output, first


def test_time_domain_model_matches_the_small_signal_gain():
    p = typical()
    output, first = linear_curves(p)
    tones = np.array([[[0.2e-6, 200e3]], [[0.5e-6, 1e6]]])
    time_s, v = transient.simulate(p, output, first, tones, 15e-6, step_s=2e-9)
    for k, (amplitude, frequency) in enumerate(tones[:, 0]):
        gain = abs(transient.phasor(time_s, 2 * v[k, :, transient.O], frequency, 5e-6)) / amplitude
        assert gain == pytest.approx(abs(tia.transimpedance(p, frequency)[0]), rel=0.02)


def test_time_domain_model_clips_at_the_stage_limit():
    p = typical()
    x = np.arange(-0.59, 0.59001, 0.001)
    y = np.arange(-0.6, 0.60001, 0.01)
    grid_x, grid_y = np.meshgrid(x, y)
    _, first = linear_curves(p)
    tone = np.array([[[10e-6, 100e3]]])
    result = {}
    for limit in (1.0, 10e-6, 20e-6):
        output = curves.Grid2(x, y, np.clip(p.gm2_s * grid_x, -limit, limit) + p.g2_s * grid_y)
        time_s, v = transient.simulate(p, output, first, tone, 20e-6, step_s=5e-9)
        vod = 2 * v[0, :, transient.O]
        result[limit] = [abs(transient.phasor(time_s, vod, k * 100e3, 10e-6)) for k in (1, 3)]

    # 10 uA asks for 0.78 V of vod and about 30 uA of each output stage
    linear = 10e-6 * abs(tia.transimpedance(p, 100e3)[0])
    assert result[1.0][0] == pytest.approx(linear, rel=1e-2)
    assert result[1.0][1] < 1e-4 * linear
    assert result[10e-6][0] < 0.8 * linear
    assert result[10e-6][1] > 0.01 * result[10e-6][0]
    assert result[20e-6][0] > result[10e-6][0]


def test_phasor_of_a_known_sine():
    time_s = np.arange(0, 40e-6 + 1e-12, 1e-9)
    signal = 0.3 * np.cos(2 * np.pi * 100e3 * time_s + 0.5) + 0.01 * np.cos(2 * np.pi * 1e6 * time_s)
    value = transient.phasor(time_s, signal, 100e3, 20e-6)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert abs(transient.phasor(time_s, signal, 1e6, 20e-6)) == pytest.approx(0.01, rel=1e-3)


# ------------------------------------------------------------------
# Fits from known networks
# ------------------------------------------------------------------

FREQ = np.logspace(3, 8, 51)


def write(path, names, columns):
    header = ["frequency"] + [n for n in names for _ in (0, 1)]
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{n:<20}" for n in header) + "\n")
        for k, f in enumerate(FREQ):
            values = [f] + [part for c in columns for part in (c[k].real, c[k].imag)]
            handle.write(" " + "  ".join(f"{v:.12e}" for v in values) + " \n")


def admittance_files(folder, p):
    s = 2j * np.pi * FREQ
    miller = s * p.cc_f / (1 + s * p.rz_ohm * p.cc_f)
    gm1 = p.gm1_s / (1 + s / (2 * np.pi * p.pole1_hz))
    gm2 = p.gm2_s * (1 + s / (2 * np.pi * p.lag_zero_hz)) / (
        (1 + s / (2 * np.pi * p.lag_pole_hz)) * (1 + s / (2 * np.pi * p.pole2_hz)))
    zero = np.zeros_like(s)
    write(folder / "y_input.dat", ["yii", "yai", "yoi"], [s * p.cin_f, gm1, zero])
    write(folder / "y_a.dat", ["yia", "yaa", "yoa"], [zero, p.g1_s + s * p.c1_f + miller,
                                                       gm2 - miller])
    write(folder / "y_output.dat", ["yio", "yao", "yoo"], [zero, -miller,
                                                            p.g2_s + s * p.c2_f + miller])
    series = 1 / p.rf_ohm + s * p.cf_f
    write(folder / "y_fbnet_a.dat", ["yaa", "yba"], [series + s * p.cshunt_f, -series])
    write(folder / "y_fbnet_b.dat", ["yab", "ybb"], [-series, series + s * p.cshunt_f])


def test_stage_fit_recovers_a_known_network(tmp_path):
    p = lagged()
    admittance_files(tmp_path, p)
    found = fit.stages(tmp_path / "y_input.dat", tmp_path / "y_a.dat", tmp_path / "y_output.dat")
    for name in ("gm1_s", "g1_s", "c1_f", "cin_f", "gm2_s", "g2_s", "c2_f", "cc_f", "rz_ohm"):
        assert found[name] == pytest.approx(getattr(p, name), rel=1e-3), name
    # a single pole read from its lag at 1 MHz
    assert found["pole1_hz"] == pytest.approx(p.pole1_hz, rel=1e-3)
    # the class-AB lag pair and far pole from the band fit
    for name in ("lag_pole_hz", "lag_zero_hz", "pole2_hz"):
        assert found[name] == pytest.approx(getattr(p, name), rel=2e-3), name


def test_stage_fit_refuses_a_drive_without_a_lag_pair(tmp_path):
    admittance_files(tmp_path, typical())
    with pytest.raises(fit.FitError, match="lag pair"):
        fit.stages(tmp_path / "y_input.dat", tmp_path / "y_a.dat", tmp_path / "y_output.dat")


def test_lag_pair_lowers_the_drive_between_its_pole_and_zero():
    plain, lag = typical(), lagged()
    drive = lambda p, f: tia.solve(p, f, tia.A)[0]
    for freq, ratio in ((10e3, 1.0), (20e6, 0.65 / 1.1)):
        gain = lambda p: drive(p, freq)[tia.G] / drive(p, freq)[tia.A]
        assert abs(gain(lag) / gain(plain)) == pytest.approx(ratio, rel=0.02)


def test_feedback_fit_recovers_a_known_network(tmp_path):
    p = typical()
    admittance_files(tmp_path, p)
    found = fit.feedback_network(tmp_path / "y_fbnet_a.dat", tmp_path / "y_fbnet_b.dat")
    assert found == pytest.approx({"rf_ohm": 40e3, "cf_f": 10e-12, "cshunt_f": 13e-15}, rel=1e-6)


def test_group_noise_sums_its_units_and_keeps_the_rest():
    freq = np.logspace(3, 6, 16)
    white = lambda level: np.full_like(freq, math.sqrt(level))
    data = {"frequency": freq, "onoise_spectrum": white(6e-24),
            "onoise.m.x1.mpair": white(1e-24), "onoise.m.x2.mpair": white(2e-24),
            "onoise.m.x2.mpair.id": white(2e-24), "onoise.m.x3.msink": white(3e-24)}
    fits = fit.group_noise(data, {"pair": ["m.x1.mpair", "m.x2.mpair"]})
    assert fits["pair"].density(1e4) == pytest.approx(3e-24, rel=1e-3)
    assert fits["other"].density(1e4) == pytest.approx(3e-24, rel=1e-3)


# ------------------------------------------------------------------
# Missing or garbled results
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("model_y_nan.dat", "nan or inf"),
    ("model_y_truncated.dat", "fields, header has"),
    ("model_y_columns.dat", "has no column yai"),
    ("measure_garbled.dat", "non-numeric"),
    ("measure_empty.dat", "is empty"),
    ("measure_no_header.dat", "no header"),
    ("model_absent.dat", "cannot read"),
])
def test_garbled_stage_result_fails_the_fit(tmp_path, case, reason):
    admittance_files(tmp_path, lagged())
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "y_input.dat")
    else:
        (tmp_path / "y_input.dat").unlink()
    with pytest.raises(fit.FitError, match=reason):
        fit.stages(tmp_path / "y_input.dat", tmp_path / "y_a.dat", tmp_path / "y_output.dat")


def test_feedback_result_without_its_frequency_fails(tmp_path):
    admittance_files(tmp_path, typical())
    lines = (tmp_path / "y_fbnet_a.dat").read_text().splitlines()
    (tmp_path / "y_fbnet_a.dat").write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(fit.FitError, match="no sweep point near"):
        fit.feedback_network(tmp_path / "y_fbnet_a.dat", tmp_path / "y_fbnet_b.dat")


def test_sign_turned_result_fails_the_fit(tmp_path):
    admittance_files(tmp_path, lagged(cc_f=-6.4e-12))
    with pytest.raises(fit.FitError, match="not positive"):
        fit.stages(tmp_path / "y_input.dat", tmp_path / "y_a.dat", tmp_path / "y_output.dat")


def test_truncated_noise_plot_fails():
    with pytest.raises(fit.FitError, match="expected 3 points of 3 variables"):
        fit.read_raw(CASES / "model_noise_truncated.txt")


def test_noise_plot_without_a_group_fails():
    freq = np.logspace(3, 6, 16)
    data = {"frequency": freq, "onoise.m.x3.msink": np.full_like(freq, 1e-12)}
    with pytest.raises(fit.FitError, match="lacks pair units m.x1.mpair"):
        fit.group_noise(data, {"pair": ["m.x1.mpair"]})


def sweep_file(path, levels=25, drop=None):
    """A class-AB transient sweep like the bench's, drawn current 6e-4 (va - 0.85)."""
    rows = []
    for k in range(levels):
        if k == drop:
            continue
        start = k * fit.LEVEL_S
        for t in np.arange(0, fit.LEVEL_S, 2e-6):
            va = 0.85 - 0.6 + 1.2 * max(0.0, t - fit.HOLD_S) / (fit.LEVEL_S - fit.HOLD_S)
            rows.append((start + t, va, 0.0 + 0.05 * k, -6e-4 * (va - 0.85)))
    with open(path, "w") as handle:
        handle.write(" time va vo iout\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{v:.12e}" for v in row) + "\n")


def test_sweep_gives_its_grid(tmp_path):
    sweep_file(tmp_path / "sweep.dat")
    grid_a, grid_o, sunk = fit.output_stage_table(tmp_path / "sweep.dat", 0.85)
    assert len(grid_o) == 25 and grid_o[1] - grid_o[0] == pytest.approx(0.05)
    assert np.allclose(sunk, 6e-4 * (grid_a - 0.85), atol=1e-9)


def test_sweep_with_a_missing_level_fails(tmp_path):
    sweep_file(tmp_path / "sweep.dat", drop=7)
    with pytest.raises(fit.FitError, match="not consecutive"):
        fit.output_stage_table(tmp_path / "sweep.dat", 0.85)


@pytest.mark.parametrize("text", [None, "{", '{"parameters": {}}'])
def test_missing_or_garbled_fit_file_fails(tmp_path, text):
    path = tmp_path / "model_fit.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(fit.FitError, match="cannot read the model fit"):
        bench.load(path)


def test_blocker_sweeps_without_a_fit_exit_non_zero(tmp_path):
    import subprocess
    record = tmp_path / "record.rst"
    process = subprocess.run([sys.executable, "-m", "model.blockers", "--run", str(tmp_path),
                              "--record", str(record), "--plot", str(tmp_path / "plot.png")],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert process.returncode != 0 and "cannot read the model fit" in process.stderr
    assert not record.exists()


def test_record_prose_is_refilled_and_tables_kept():
    text = "Title\n=====\n\nA short\nparagraph with ``a long literal``.\n\n" \
        ".. list-table::\n   :header-rows: 1\n\n   * - a\n     - b"
    assert blockers.refill(text, width=20) == "Title\n=====\n\nA short paragraph\n" \
        "with\n``a long literal``.\n\n.. list-table::\n   :header-rows: 1\n\n   * - a\n     - b"


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def deck(tmp_path, lines):
    """A one-resistor deck under tests/cases' folder, run by sim.run."""
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    path = tmp_path / "bench.sp"
    path.write_text("* figures\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n" + "\n".join(lines)
                    + "\n.endc\n.end\n")
    return path, folder, header, netlist


@pytest.mark.parametrize("lines, reason", [
    (["echo \"other = 1\""], "op_ap is missing"),
    (["echo \"op_ap = nan\""], "op_ap is missing or not a number"),
    (["echo \"dead operating point, no figures\""], "dead operating point"),
    (["let x = nosuchvector"], "ngspice failed"),
])
def test_run_without_its_figure_fails(tmp_path, lines, reason):
    path, folder, header, netlist = deck(tmp_path, lines)
    with pytest.raises(sim.SimulationError, match=reason):
        sim.run(path, "bench", folder, header, netlist, ["op_ap"])


def test_run_reads_its_figures(tmp_path):
    path, folder, header, netlist = deck(tmp_path, ["let x = i(v1)", "echo \"op_ap = $&x\""])
    assert sim.run(path, "bench", folder, header, netlist, ["op_ap"])["op_ap"] == \
        pytest.approx(-1e-3)


def test_run_parameters_override_the_deck_default(tmp_path):
    path, folder, header, netlist = deck(tmp_path, ["let x = i(v1)", "echo \"op_ap = $&x\""])
    path.write_text(path.read_text().replace("v1 a 0 1\n", ".param level=1\nv1 a 0 {level}\n"))
    figures = sim.run(path, "bench", folder, header, netlist, ["op_ap"], params=[".param level=2"])
    assert figures["op_ap"] == pytest.approx(-2e-3)


# ------------------------------------------------------------------
# Low-gain mode
# ------------------------------------------------------------------

def test_low_gain_network_replaces_only_the_feedback(tmp_path, monkeypatch):
    low = lagged(rf_ohm=10e3)
    admittance_files(tmp_path, low)
    calls = []

    def fake_run(deck, name, folder, header, netlist, needed=(), environment=None, params=()):
        calls.append((Path(folder), list(params)))
        for name in ("y_fbnet_a.dat", "y_fbnet_b.dat"):
            shutil.copy(tmp_path / name, Path(folder) / name)
        return {}

    monkeypatch.setattr(sim, "run", fake_run)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    found = bench.low_gain(typical(), {"vi0": 0.61, "vo0": 0.92}, run_folder, "h", "n")
    assert calls == [(run_folder / "gain_lo", [".param gain_lo=1 va0=0.61 vb0=0.92"])]
    assert found == replace(typical(), rf_ohm=pytest.approx(10e3), cf_f=pytest.approx(10e-12),
                            cshunt_f=pytest.approx(13e-15))


def test_low_gain_widens_the_bandwidth_and_drops_12_db():
    high, low = typical(), typical(rf_ohm=40e3 / 4)
    figures = bench.low_gain_figures(low)
    assert figures["model_tz_10k_lo_dbohm"] == pytest.approx(
        20 * math.log10(abs(tia.transimpedance(high, 10e3)[0])) - 12.04, abs=0.05)
    assert figures["model_bw_lo_hz"] > 3 * tia.bandwidth(high)


# ------------------------------------------------------------------
# AC levels of the transistor run
# ------------------------------------------------------------------

def ac_file(path, freq, level):
    lines = [" frequency tzdb"] + [f" {f:.12e} {v:.12e}" for f, v in zip(freq, level)]
    path.write_text("\n".join(lines) + "\n")


def test_level_at_interpolates_on_log_frequency(tmp_path):
    freq = np.logspace(3, 8, 251)
    ac_file(tmp_path / "ac.dat", freq, 100 - 20 * np.log10(freq / 1e3))
    assert bench.level_at(tmp_path / "ac.dat", "tzdb", 2e6) == \
        pytest.approx(100 - 20 * math.log10(2e3), abs=1e-9)


@pytest.mark.parametrize("freq", [500.0, 2e8])
def test_level_outside_the_sweep_fails(tmp_path, freq):
    ac_file(tmp_path / "ac.dat", np.logspace(3, 8, 11), np.zeros(11))
    with pytest.raises(fit.FitError, match="outside the sweep"):
        bench.level_at(tmp_path / "ac.dat", "tzdb", freq)


def test_level_of_a_falling_sweep_fails(tmp_path):
    ac_file(tmp_path / "ac.dat", np.logspace(8, 3, 11), np.zeros(11))
    with pytest.raises(fit.FitError, match="does not rise"):
        bench.level_at(tmp_path / "ac.dat", "tzdb", 2e6)


def test_level_of_a_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        bench.level_at(tmp_path / "ac.dat", "tzdb", 2e6)
