# ------------------------------------------------------------------
# test_crossed.py
# Crossed resistor-capacitor headers for command benches
# ------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure_wave import CASES, ROOT

SCRIPT = ROOT / "scripts" / "crossed.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

spec = importlib.util.spec_from_file_location("crossed", SCRIPT)
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

SECTIONS = ["res_high__cap_high", "res_high__cap_low", "res_low__cap_high", "res_low__cap_low",
            "res_typical__cap_typical"]
SHOW_HEADER = [sys.executable, "-c",
               "import os; print(open(os.environ['SIGNOFF_HEADER']).read())"]


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def kit(tmp_path, leave_out=()):
    """Empty files under the kit's names, as a folder the headers can point at."""
    folder = tmp_path / "kit"
    names = [f"rescap/{section}{lin}.spice" for section in SECTIONS for lin in ("", "__lin")]
    names += [f"continuous/parameters_{kind}_{level}.spice"
              for kind in ("res", "cap") for level in ("high", "low", "nom")]
    for name in names:
        if name not in leave_out:
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            (folder / name).write_text("")
    return folder


def header(tmp_path, case="crossed_header_ss.spice", drop=None, **kit_options):
    text = (CASES / case).read_text().replace("KIT", str(kit(tmp_path, **kit_options)))
    if drop:
        text = "\n".join(line for line in text.splitlines() if drop not in line) + "\n"
    return text


def includes(text):
    return [line.split("/")[-1] for line in text.splitlines() if line.startswith(".include")]


def script(tmp_path, *arguments, corner="ss_cold", text=None, drop=None):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    path = tmp_path / "header.spice"
    path.write_text(header(tmp_path) if text is None else text)
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(path),
                       SIGNOFF_DIR=str(folder))
    if drop:
        environment.pop(drop)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

def test_slow_corner_gets_low_capacitors(tmp_path):
    original = header(tmp_path)
    text, own, parameters = crossed.cross(original, "res_high__cap_low")
    assert own == "res_high__cap_high"
    assert parameters == ["parameters_res_high.spice", "parameters_cap_low.spice"]
    assert "res_high__cap_low.spice" in includes(text)
    assert "res_high__cap_low__lin.spice" in includes(text)
    assert "parameters_cap_low.spice" in includes(text)
    assert "cap_high" not in text

    # every other line is kept as it was
    kept = [line for line in original.splitlines() if "res_" not in line and "cap_" not in line]
    assert kept == [line for line in text.splitlines() if "res_" not in line and "cap_" not in line]


def test_fast_corner_gets_high_capacitors(tmp_path):
    text, own, parameters = crossed.cross(header(tmp_path, "crossed_header_ff.spice"),
                                          "res_low__cap_high")
    assert own == "res_low__cap_low"
    assert parameters == ["parameters_res_low.spice", "parameters_cap_high.spice"]
    assert "res_low__cap_high__lin.spice" in includes(text)
    assert "parameters_res_low.spice" in includes(text)
    assert "cap_low" not in text


def test_typical_section_takes_nominal_parameters(tmp_path):
    text, _, parameters = crossed.cross(header(tmp_path), "res_typical__cap_typical")
    assert parameters == ["parameters_res_nom.spice", "parameters_cap_nom.spice"]
    assert "res_typical__cap_typical.spice" in includes(text)


@pytest.mark.parametrize("drop, message", [
    ("rescap/", "nothing to replace"),
    ("__lin", "nothing to replace"),
    ("parameters_cap", "parameters_cap"),
    ("parameters_res", "parameters_res"),
])
def test_header_without_an_include_fails(tmp_path, drop, message):
    with pytest.raises(crossed.CrossError, match=message):
        crossed.cross(header(tmp_path, drop=drop), "res_high__cap_low")


def test_section_missing_from_the_kit_fails(tmp_path):
    text = header(tmp_path, leave_out=("rescap/res_high__cap_low__lin.spice",))
    with pytest.raises(crossed.CrossError, match="res_high__cap_low__lin"):
        crossed.cross(text, "res_high__cap_low")


def test_garbled_section_fails(tmp_path):
    with pytest.raises(crossed.CrossError, match="not a rescap section"):
        crossed.cross(header(tmp_path), "res_high_cap_low")


def test_own_section_is_no_crossing(tmp_path):
    with pytest.raises(crossed.CrossError, match="already holds"):
        crossed.cross(header(tmp_path), "res_high__cap_high")


def test_disagreeing_lin_file_fails(tmp_path):
    text = header(tmp_path).replace("res_high__cap_high__lin", "res_low__cap_high__lin")
    with pytest.raises(crossed.CrossError, match="disagree"):
        crossed.cross(text, "res_high__cap_low")


def test_kit_holds_both_crossings():
    folder = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined"
    text = (CASES / "crossed_header_ss.spice").read_text().replace("KIT", str(folder))
    for section in ("res_high__cap_low", "res_low__cap_high"):
        assert crossed.cross(text, section)[1] == "res_high__cap_high"


# ------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------

def test_command_runs_on_the_crossed_header(tmp_path):
    result = script(tmp_path, "ss_cold=res_high__cap_low", "ff_hot=res_low__cap_high", "--",
                    *SHOW_HEADER)
    assert result.returncode == 0, result.stderr
    assert ("crossed: corner ss_cold runs the rescap section res_high__cap_low in place of "
            "res_high__cap_high, with parameters_res_high.spice and parameters_cap_low.spice"
            in result.stdout)
    assert "rescap/res_high__cap_low__lin.spice" in result.stdout
    assert "cap_high.spice" not in result.stdout.split("\n", 1)[1]
    assert (tmp_path / "run" / "header_crossed.spice").is_file()


def test_failing_command_fails(tmp_path):
    result = script(tmp_path, "ss_cold=res_high__cap_low", "--", sys.executable, "-c",
                    "raise SystemExit(3)")
    assert result.returncode == 3


def test_corner_without_crossing_fails(tmp_path):
    result = script(tmp_path, "ss_cold=res_high__cap_low", "ff_hot=res_low__cap_high", "--",
                    *SHOW_HEADER, corner="tt")
    assert result.returncode != 0
    assert "corner tt has no crossing" in result.stderr
    assert not (tmp_path / "run" / "header_crossed.spice").exists()


def test_header_without_rescap_fails_before_the_command(tmp_path):
    result = script(tmp_path, "ss_cold=res_high__cap_low", "--", *SHOW_HEADER,
                    text=header(tmp_path, drop="rescap/"))
    assert result.returncode != 0
    assert "nothing to replace" in result.stderr
    assert "rescap" not in result.stdout


@pytest.mark.parametrize("arguments", [
    ["ss_cold=res_high__cap_low", *SHOW_HEADER],
    ["ss_cold=res_high__cap_low", "--"],
    ["--", *SHOW_HEADER],
    ["ss_cold:res_high__cap_low", "--", *SHOW_HEADER],
    ["ss_cold=res_high__cap_low", "ss_cold=res_high__cap_low", "--", *SHOW_HEADER],
])
def test_garbled_arguments_fail(tmp_path, arguments):
    result = script(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stderr.startswith("crossed:")


@pytest.mark.parametrize("variable", ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_missing_environment_fails(tmp_path, variable):
    result = script(tmp_path, "ss_cold=res_high__cap_low", "--", *SHOW_HEADER, drop=variable)
    assert result.returncode != 0
    assert variable in result.stderr


def test_missing_header_file_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_CORNER="ss_cold",
                       SIGNOFF_HEADER=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), "ss_cold=res_high__cap_low", "--",
                             *SHOW_HEADER], env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "cannot read the header" in result.stderr
