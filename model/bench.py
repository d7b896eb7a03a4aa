# ------------------------------------------------------------------
# bench.py
# Model fitted at one corner against the transistors
# ------------------------------------------------------------------
"""Sign-off command bench of the model. The fitted parameters and curves
are left in model_fit.json in $SIGNOFF_DIR, where the blocker sweeps read
them."""

import dataclasses
import json
import math
import os
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import curves, fit, sim, tia

FIT_FILE = "model_fit.json"

# device groups of the first stage, whose noise reaches a
NOISE_GROUPS = {
    "input pair": ["xcore.xfc.xm1", "xcore.xfc.xm2"],
    "sinks": ["xcore.xfc.xmf1", "xcore.xfc.xmf2", "xcore.xfc.xmc1", "xcore.xfc.xmc2"],
    "loads": ["xcore.xfc.xmp1", "xcore.xfc.xmp2"],
    "cascodes": ["xcore.xfc.xmn1", "xcore.xfc.xmn2", "xcore.xfc.xmpc1", "xcore.xfc.xmpc2"],
}
CLASSAB_DEVICES = ["xp1", "xp2", "xpt", "xp3", "xp4", "xn1", "xn2", "xnt", "xn3", "xn4",
                   "xn5", "xn6", "xn7", "xn8", "xmp", "xmn"]
OUTPUT_GROUPS = {"class-AB stages": [f"xcore.{side}.{device}" for side in ("xabp", "xabn")
                                     for device in CLASSAB_DEVICES]}

THD_FREQ = 50e3
NOISE_FREQ = 100e3

# above the feedback pole the transimpedance follows the amplifier's own gain
HIGH_FREQ = 2e6


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise sim.SimulationError(f"{missing} is not set; run this as a sign-off command bench")
    except ValueError:
        raise sim.SimulationError("SIGNOFF_TEMP is not a number")


# ------------------------------------------------------------------
# Block runs and fit
# ------------------------------------------------------------------

def fit_corner(folder, header, netlist, temp_c):
    """Parameters and curves of the model from the block decks."""
    run = lambda deck, name, needed=(): sim.run(deck, name, folder, header, netlist, needed)

    nodes = ["op_inp", "op_inn", "op_ap", "op_an", "op_outp", "op_outn"]
    op = run("benches/model_stages.sp", "model_stages", ["itail_ua", *nodes])
    elements = fit.stages(folder / "y_input.dat", folder / "y_a.dat", folder / "y_output.dat")

    vi0 = (op["op_inp"] + op["op_inn"]) / 2
    va0 = (op["op_ap"] + op["op_an"]) / 2
    vo0 = (op["op_outp"] + op["op_outn"]) / 2
    network = feedback_network(folder, header, netlist, vi0, vo0, gain_lo=0)
    (folder / "model_op.spice").write_text(
        f"* listening operating point from model_stages\n"
        f".param vi0={vi0:.9g} va0={va0:.9g} vo0={vo0:.9g}\n")
    run("benches/model_sweeps.sp", "model_sweeps", ["itail_ua"])
    grid_a, grid_o, sunk = fit.output_stage_table(folder / "sweep_classab.dat", va0)
    fc_in, fc_current = fit.first_stage_table(folder / "sweep_fc.dat")

    run("benches/model_noise.sp", "model_noise", ["itail_ua"])
    units = sim.device_units("benches/model_noise.sp", netlist,
                             [path for group in (NOISE_GROUPS, OUTPUT_GROUPS)
                              for paths in group.values() for path in paths])
    unit_groups = lambda groups: {name: [unit for path in paths for unit in units[path]]
                                  for name, paths in groups.items()}
    noise_a = fit.group_noise(fit.read_raw(folder / "noise_a.raw"), unit_groups(NOISE_GROUPS))
    noise_o = fit.group_noise(fit.read_raw(folder / "noise_out.raw"), unit_groups(OUTPUT_GROUPS))

    parameters = tia.Parameters(**network, **elements, temp_c=temp_c,
                                noise_a=noise_a, noise_o=noise_o)
    tables = {"va0": va0, "vo0": vo0, "vi0": vi0, "grid_a": grid_a, "grid_o": grid_o,
              "sunk": sunk, "fc_in": fc_in, "fc_current": fc_current}
    return parameters, tables


def mode_folder(folder, gain_lo):
    """The run folder of a gain mode; the low-gain runs have one of their own, since
    the decks' data files keep their names."""
    folder = Path(folder) / ("gain_lo" if gain_lo else "")
    folder.mkdir(exist_ok=True)
    return folder


def feedback_network(folder, header, netlist, vi0, vo0, gain_lo):
    """One feedback network in a gain mode, its ends at the listening levels."""
    folder = mode_folder(folder, gain_lo)
    params = [f".param gain_lo={gain_lo} va0={vi0:.9g} vb0={vo0:.9g}"]
    sim.run("benches/model_fbnet.sp", "model_fbnet", folder, header, netlist, params=params)
    return fit.feedback_network(folder / "y_fbnet_a.dat", folder / "y_fbnet_b.dat")


def low_gain(parameters, tables, folder, header, netlist):
    """The fitted amplifier closed by the low-gain network."""
    network = feedback_network(folder, header, netlist, tables["vi0"], tables["vo0"], gain_lo=1)
    return dataclasses.replace(parameters, **network)


# ------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------

def model_figures(parameters, tables):
    output, first = fit.surfaces(**{key: tables[key] for key in (
        "grid_a", "grid_o", "sunk", "fc_in", "fc_current", "va0", "vo0")})
    tz = abs(tia.transimpedance(parameters, 10e3)[0])
    noise, _ = tia.input_noise(parameters, NOISE_FREQ)
    roots = tia.poles(parameters)

    drive = 0.5 / abs(tia.transimpedance(parameters, THD_FREQ)[0])
    swing = np.abs(tia.solve(parameters, THD_FREQ, tia.I, drive)[0])
    output_polynomial = curves.fit_output_stage(output, swing[tia.A], swing[tia.O])
    first_polynomial = curves.fit_first_stage(first, swing[tia.I])
    harmonics, thd = tia.distortion(parameters, output_polynomial, first_polynomial, THD_FREQ)
    return {
        "model_tz_10k_dbohm": 20 * math.log10(tz),
        "model_tz_2m_dbohm": 20 * math.log10(abs(tia.transimpedance(parameters, HIGH_FREQ)[0])),
        "model_bw_hz": tia.bandwidth(parameters),
        "model_closed_pole1_hz": abs(roots[0]),
        "model_closed_pole2_hz": abs(roots[1]),
        "model_in_100k_pa": noise[0] * 1e12,
        "model_thd_db": thd,
        "model_hd3_db": 20 * math.log10(harmonics[3]),
    }


def parameter_figures(p):
    return {
        "fit_gm1_us": p.gm1_s * 1e6, "fit_g1_ns": p.g1_s * 1e9, "fit_c1_ff": p.c1_f * 1e15,
        "fit_cin_ff": p.cin_f * 1e15, "fit_pole1_mhz": p.pole1_hz * 1e-6,
        "fit_gm2_us": p.gm2_s * 1e6, "fit_g2_us": p.g2_s * 1e6, "fit_c2_ff": p.c2_f * 1e15,
        "fit_lag_pole_mhz": p.lag_pole_hz * 1e-6, "fit_lag_zero_mhz": p.lag_zero_hz * 1e-6,
        "fit_pole2_mhz": p.pole2_hz * 1e-6, "fit_cc_pf": p.cc_f * 1e12, "fit_rz_ohm": p.rz_ohm,
        "fit_rf_kohm": p.rf_ohm * 1e-3, "fit_cf_pf": p.cf_f * 1e12,
        "fit_feedback_pole_khz": 1e-3 / (2 * math.pi * p.rf_ohm * p.cf_f),
    }


def low_gain_figures(p):
    return {"fit_rf_lo_kohm": p.rf_ohm * 1e-3, "fit_cf_lo_pf": p.cf_f * 1e12,
            "model_tz_10k_lo_dbohm": 20 * math.log10(abs(tia.transimpedance(p, 10e3)[0])),
            "model_bw_lo_hz": tia.bandwidth(p)}


# ------------------------------------------------------------------
# Transistor-level TIA
# ------------------------------------------------------------------

def level_at(path, column, freq):
    """A level in dB from an AC wrdata file, interpolated on log frequency."""
    sweep, level = fit.read_columns(path, [column])
    sweep, level = np.real(sweep), np.real(level)
    if np.any(np.diff(sweep) <= 0):
        raise fit.FitError(f"{path}: frequency does not rise")
    if not sweep[0] <= freq <= sweep[-1]:
        raise fit.FitError(f"{path}: {freq:g} Hz lies outside the sweep")
    return float(np.interp(math.log(freq), np.log(sweep), level))


def error_pct(model_db, sim_db):
    """Magnitude error of the model against the transistors, in percent."""
    return 100 * abs(10 ** ((model_db - sim_db) / 20) - 1)


def bandwidth_error_pct(model_hz, sim_hz):
    """Bandwidth error of the model against the transistors, in percent."""
    return 100 * abs(model_hz - sim_hz) / sim_hz


def transistor_figures(folder, header, netlist):
    run = lambda deck, name, needed: sim.run(deck, name, folder, header, netlist, needed)
    ac = run("benches/ac.sp", "sim_ac", ["tz_10k_dbohm", "bw_hz"])
    tz_high = level_at(folder / "ac.dat", "tzdb", HIGH_FREQ)
    noise = run("benches/noise.sp", "sim_noise", ["in_100k_pa"])
    run("benches/thd.sp", "sim_thd", ["drive_ua"])
    result = subprocess.run([sys.executable, str(sim.ROOT / "scripts" / "thd.py"), "thd.dat", "vod",
                             "--freq", str(THD_FREQ), "--periods", "4"], cwd=sim.ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), text=True,
                            capture_output=True)
    if result.returncode != 0:
        raise sim.SimulationError(f"thd.py: {result.stderr.strip()}")
    thd = dict(sim.FIGURE.match(line).groups() for line in result.stdout.splitlines()
               if sim.FIGURE.match(line))
    try:
        thd_db = float(thd["thd_db"])
    except (KeyError, ValueError):
        raise sim.SimulationError("thd.py printed no thd_db")
    ac_lo = sim.run("benches/ac.sp", "sim_ac", mode_folder(folder, 1), header, netlist,
                    ["tz_10k_dbohm", "bw_hz"], params=[".param gain_lo=1"])
    return {"sim_tz_10k_dbohm": ac["tz_10k_dbohm"], "sim_tz_2m_dbohm": tz_high,
            "sim_bw_hz": ac["bw_hz"],
            "sim_in_100k_pa": noise["in_100k_pa"], "sim_thd_db": thd_db,
            "sim_tz_10k_lo_dbohm": ac_lo["tz_10k_dbohm"], "sim_bw_lo_hz": ac_lo["bw_hz"]}


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def save(path, parameters, tables, figures):
    record = asdict(parameters)
    record["noise_a"] = {name: asdict(value) for name, value in parameters.noise_a.items()}
    record["noise_o"] = {name: asdict(value) for name, value in parameters.noise_o.items()}
    data = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
            "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
            "parameters": record,
            "tables": {key: np.asarray(value).tolist() for key, value in tables.items()},
            "figures": figures}
    Path(path).write_text(json.dumps(data, indent=1))


def load(path):
    """Parameters and tables saved by the bench."""
    try:
        data = json.loads(Path(path).read_text())
        record = dict(data["parameters"])
        record["noise_a"] = {k: tia.NoiseFit(**v) for k, v in record["noise_a"].items()}
        record["noise_o"] = {k: tia.NoiseFit(**v) for k, v in record["noise_o"].items()}
        parameters = tia.Parameters(**record)
        tables = {key: (np.array(value) if isinstance(value, list) else float(value))
                  for key, value in data["tables"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise fit.FitError(f"cannot read the model fit {path}: {error}")
    return data, parameters, tables


def main():
    try:
        folder, header, netlist, temp_c = environment()
        parameters, tables = fit_corner(folder, header, netlist, temp_c)
        figures = {**parameter_figures(parameters), **model_figures(parameters, tables)}
        figures.update(low_gain_figures(low_gain(parameters, tables, folder, header, netlist)))
        figures.update(transistor_figures(folder, header, netlist))
    except (sim.SimulationError, fit.FitError, curves.CurveError, ValueError,
            np.linalg.LinAlgError) as error:
        sys.exit(f"model: {error}")
    figures["bw_error_pct"] = bandwidth_error_pct(figures["model_bw_hz"], figures["sim_bw_hz"])
    figures["tz_2m_error_pct"] = error_pct(figures["model_tz_2m_dbohm"], figures["sim_tz_2m_dbohm"])
    figures["bw_lo_error_pct"] = bandwidth_error_pct(figures["model_bw_lo_hz"],
                                                     figures["sim_bw_lo_hz"])
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        sys.exit(f"model: figures are not finite: {' '.join(bad)}")
    save(folder / FIT_FILE, parameters, tables, figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
