# ------------------------------------------------------------------
# test_model_ranges.py
# Every device size inside the kit's valid model ranges
# ------------------------------------------------------------------
"""Sign-off runs ngspice with ng_nomodcheck, under which a device whose size
falls where the kit's binned parameters turn invalid (a negative Pclm, for
example) simulates without a word. These tests take the operating point of
the whole TIA at each corner with the model check on, once with the core
from its schematic and once as extracted from the drawn layout, and fail on
any fatal parameter check."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# corner: process, resistor and capacitor corner, temperature, supply
CORNERS = {
    "tt":      ("tt", "typical", "typical", 27,  1.8),
    "ss_cold": ("ss", "high",    "high",    -40, 1.62),
    "ff_hot":  ("ff", "low",     "low",     85,  1.98),
}

MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes",
          "models_resistors", "models_capacitors"]


def header(corner):
    process, res, cap, temp, vdd = CORNERS[corner]
    params = "res_nom" if res == "typical" else f"res_{res}"
    capams = "cap_nom" if cap == "typical" else f"cap_{cap}"
    lines = [f".param {name}={value}" for name, value in
             [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
              ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    lines += [f".include {PDK}/continuous/parameters_fet_{process}.spice",
              f".include {PDK}/continuous/parameters_{params}.spice",
              f".include {PDK}/continuous/parameters_{capams}.spice"]
    lines += [f".include {PDK}/continuous/{model}.spice" for model in MODELS]
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}", f".param vccd={vdd}"]
    return "\n".join(lines)


def operating_point(tmp_path, corner, core, gain_lo=0):
    deck = tmp_path / f"{corner}.sp"
    deck.write_text("\n".join([
        "* model ranges",
        header(corner),
        f".include {ROOT}/build/xschem/tia_bias.spice",
        f".include {ROOT}/build/xschem/tia_fbnet.spice",
        f".include {core}",
        f".include {ROOT}/spice/tia.spice",
        f".include {ROOT}/benches/fixture.spice",
        "vdd    vdda 0 {vdd}",
        "vbias  bias_en 0 {vccd}",
        "vstart startup 0 0",
        f"vgain  gain_lo 0 {{{gain_lo} * vccd}}",
        "xdut   vdda 0 inp inn outp outn vcm ibias bias_en startup gain_lo tia",
        "xfix   vdda inp inn outp outn vcm ibias tia_fixture",
        ".control", "set num_threads=1", "op", "print v(outp) v(outn)", ".endc", ".end", ""]))

    # an empty init folder keeps any user .spiceinit, and its nomodcheck, out
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=300)
    return result.stdout


def fatal(log):
    return sorted(set(re.findall(r"device instance (\S+)", log)))


def check(log):
    assert "Fatal" not in log, f"outside the model ranges: {fatal(log) or 'no device named'}"
    outputs = re.findall(r"^v\(out[pn]\) = (\S+)", log, re.M)
    assert len(outputs) == 2, "the operating point gave no outputs"
    assert all(0.4 < float(value) < 0.8 for value in outputs), outputs


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/core.toml", "tia_core",
                             "--to", str(folder), "--out", str(folder / "logs")],
                            cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    netlist = folder / "tia_core.spice"
    assert result.returncode == 0 and netlist.exists(), result.stdout[-2000:]
    return netlist


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("gain_lo", [0, 1])
def test_schematic_core(tmp_path, corner, gain_lo):
    check(operating_point(tmp_path, corner, ROOT / "build/core/tia_core.spice", gain_lo))


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_core(tmp_path, corner, extracted):
    check(operating_point(tmp_path, corner, extracted))


def test_check_sees_a_bad_size(tmp_path):
    # an nfet_01v8 of 6 x 1 um at L 1.5 is outside the ranges at tt
    core = tmp_path / "bad.spice"
    text = (ROOT / "build/core/tia_core.spice").read_text()
    bad, count = re.subn(r"^(XN8 .*?)L=1\.5 W=6 nf=2", r"\1L=1.5 W=6 nf=6", text, flags=re.M)
    assert count == 1, "the class-AB replica line has changed; update this case"
    core.write_text(bad)
    log = operating_point(tmp_path, "tt", core)
    assert "Fatal" in log and any("xn8" in name for name in fatal(log))
