# ------------------------------------------------------------------
# test_measure_probes.py
# Device probes on hierarchical and flat netlists
# ------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from test_measure_wave import CASES, ROOT

SCRIPT = ROOT / "scripts" / "probes.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
ECHOED = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

spec = importlib.util.spec_from_file_location("probes", SCRIPT)
probes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probes)

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
M2_UNITS = [f"m.xdut.x0.{NFET}", f"m.xdut.x2.{NFET}", f"m.xdut.x7.{NFET}"]


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def cells(flat=None):
    """Subcircuits of the stage run, with the stage flat when a netlist is given."""
    schematics = probes.read_subckts((CASES / "probes_stage.spice").read_text())
    deck = probes.read_subckts((CASES / "probes_stage.sp").read_text())
    if flat is not None:
        deck.update(probes.read_subckts(flat))
    for name, cell in schematics.items():
        deck.setdefault(name, cell)
    return deck, schematics


def resolve(path, flat=None):
    deck, schematics = cells(flat)
    return probes.resolve(deck, schematics, path)


def flat_stage(leave_out=()):
    lines = (CASES / "probes_stage_flat.spice").read_text().splitlines()
    return "\n".join(line for line in lines if line.split(" ")[0] not in leave_out)


def project(tmp_path, schematic):
    """Project root in tmp_path holding one schematic netlist."""
    folder = tmp_path / "build" / "xschem"
    folder.mkdir(parents=True)
    shutil.copy(CASES / schematic, folder / schematic)
    (tmp_path / "run").mkdir()
    return tmp_path


def built(tmp_path, *directives, netlist="probes_stage_flat.spice"):
    """Lines of the built deck that came from the given directives."""
    root = project(tmp_path, "probes_stage.spice")
    bench = root / "bench.sp"
    bench.write_text((CASES / "probes_stage.sp").read_text() + "\n".join(directives) + "\n")
    text = probes.build(bench, root, "header.spice", CASES / netlist, root / "run")
    return text.splitlines()[-1 - len(directives):-1]


def script(tmp_path, deck, netlist="probes_diode_flat.spice", drop=None):
    root = project(tmp_path, "probes_diode.spice")
    header = root / "header.spice"
    header.write_text(f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / netlist))
    if drop:
        environment.pop(drop)
    return subprocess.run([sys.executable, str(SCRIPT), str(deck)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def echoed(process):
    assert process.returncode == 0, process.stdout + process.stderr
    return {name: float(value) for name, value in ECHOED.findall(process.stdout)}


# ------------------------------------------------------------------
# Path resolution
# ------------------------------------------------------------------

def test_hierarchical_path_names_one_device():
    assert resolve("xdut.xmir.xm2") == [f"m.xdut.xmir.xm2.{NFET}"]
    assert resolve("xdut.xmp") == [f"m.xdut.xmp.{PFET}"]


def test_path_is_case_blind():
    assert resolve("XDUT.XMIR.XM2") == [f"m.xdut.xmir.xm2.{NFET}"]


def test_flat_path_finds_every_unit():
    # x7 is drawn source first, and x3 is a dummy on the same gate with drain and source shorted
    assert resolve("xdut.xmir.xm2", flat_stage()) == M2_UNITS


def test_flat_path_maps_ports_and_inner_nets():
    assert resolve("xdut.xmir.xm1", flat_stage()) == [f"m.xdut.x5.{NFET}"]
    assert resolve("xdut.xmir.xm3", flat_stage()) == [f"m.xdut.x4.{NFET}"]
    assert resolve("xdut.xmb", flat_stage()) == [f"m.xdut.x1.{PFET}"]
    assert resolve("xdut.xmp", flat_stage()) == [f"m.xdut.x6.{PFET}"]


# ------------------------------------------------------------------
# Directive expansion
# ------------------------------------------------------------------

def test_id_is_the_sum_over_units(tmp_path):
    line, = built(tmp_path, "*@ let itail = abs(id(xdut.xmir.xm2))")
    terms = " + ".join(f"@{unit}[id]" for unit in M2_UNITS)
    assert line == f"let itail = abs(({terms}))"


def test_margin_is_the_nested_min_over_units(tmp_path):
    line, = built(tmp_path, "*@ let room = margin(xdut.xmir.xm2)")
    a, b, c = (f"(abs(@{unit}[vds]) - abs(@{unit}[vdsat]))" for unit in M2_UNITS)
    assert line == f"let room = min({a}, min({b}, {c}))"


def test_margin_of_one_unit_has_no_min(tmp_path):
    line, = built(tmp_path, "*@ let room = margin(xdut.xmp)")
    unit = f"m.xdut.x6.{PFET}"
    assert line == f"let room = (abs(@{unit}[vds]) - abs(@{unit}[vdsat]))"


def test_index_goes_on_every_vector(tmp_path):
    line, = built(tmp_path, "*@ let total = id(xdut.xmir.xm2)[last]")
    terms = " + ".join(f"@{unit}[id][last]" for unit in M2_UNITS)
    assert line == f"let total = ({terms})"
    line, = built(tmp_path / "again", "*@ let room = margin(xdut.xmir.xm2)[last]")
    a, b, c = (f"(abs(@{unit}[vds][last]) - abs(@{unit}[vdsat][last]))" for unit in M2_UNITS)
    assert line == f"let room = min({a}, min({b}, {c}))"


def test_vds_and_vdsat_read_the_first_unit(tmp_path):
    line, = built(tmp_path, "*@ let v = vds(xdut.xmir.xm2) - vdsat(xdut.xmir.xm2)[0]")
    assert line == f"let v = @{M2_UNITS[0]}[vds] - @{M2_UNITS[0]}[vdsat][0]"


def test_gm_and_gds_are_sums_over_units(tmp_path):
    line, = built(tmp_path, "*@ let g = gm(xdut.xmir.xm2) / gds(xdut.xmir.xm2)[0]")
    gm = " + ".join(f"@{unit}[gm]" for unit in M2_UNITS)
    gds = " + ".join(f"@{unit}[gds][0]" for unit in M2_UNITS)
    assert line == f"let g = ({gm}) / ({gds})"


def test_save_of_gm_lists_every_unit(tmp_path):
    line, = built(tmp_path, "*@ save gm(xdut.xmir.xm2)")
    assert line == "save " + " ".join(f"@{unit}[gm]" for unit in M2_UNITS)


def test_device_units_match_the_resolved_path(tmp_path):
    root = project(tmp_path, "probes_stage.spice")
    bench = root / "bench.sp"
    bench.write_text((CASES / "probes_stage.sp").read_text())
    found = probes.device_units(bench, root, CASES / "probes_stage_flat.spice",
                                ["xdut.xmir.xm2", "xdut.xmp"])
    assert found == {"xdut.xmir.xm2": M2_UNITS, "xdut.xmp": [f"m.xdut.x6.{PFET}"]}


def test_save_lists_every_vector_it_needs(tmp_path):
    line, = built(tmp_path, "*@ save id(xdut.xmp) margin(xdut.xmir.xm2)")
    needed = [f"@m.xdut.x6.{PFET}[id]"]
    needed += [f"@{unit}[{kind}]" for unit in M2_UNITS for kind in ("vds", "vdsat")]
    assert line == "save " + " ".join(needed)


def test_hierarchical_run_keeps_schematic_names(tmp_path):
    root = project(tmp_path, "probes_stage.spice")
    netlist = root / "other.spice"
    netlist.write_text(".subckt unrelated a b\nr1 a b 1k\n.ends\n")
    bench = root / "bench.sp"
    bench.write_text((CASES / "probes_stage.sp").read_text() + "*@ let i = id(xdut.xmir.xm2)\n")
    text = probes.build(bench, root, "header.spice", netlist, root / "run")
    assert f"let i = (@m.xdut.xmir.xm2.{NFET}[id])" in text.splitlines()
    assert ".subckt mirror in out vss" in text


def test_supplied_cell_is_left_out_of_the_deck(tmp_path):
    root = project(tmp_path, "probes_stage.spice")
    bench = root / "bench.sp"
    bench.write_text((CASES / "probes_stage.sp").read_text())
    text = probes.build(bench, root, "header.spice", CASES / "probes_stage_flat.spice", root / "run")
    assert ".subckt stage" not in text.lower()
    assert ".subckt mirror in out vss" in text


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("path, flat, reason", [
    ("xdut.xmir.xm9", False, "xm9 is not in the schematic of mirror"),
    ("xdut.xmir.xm9", True,  "xm9 is not in the schematic of mirror"),
    ("xnone.xm1",     False, "xnone is not an instance of the bench"),
    ("xdut.xmir",     False, "is a cell, not a device"),
    ("xdut.xmir",     True,  "xmir is not a kit device"),
    ("xdut.xmp.xm1",  False, "xmp in xdut.xmp.xm1 is not a cell of the run"),
    ("xdut.xmp.xm1",  True,  "do not match xmp"),
])
def test_bad_path_is_refused(path, flat, reason):
    with pytest.raises(probes.ProbeError, match=re.escape(reason)):
        resolve(path, flat_stage() if flat else None)


def test_flat_cell_without_the_device_is_refused():
    with pytest.raises(probes.ProbeError, match="no unit of xdut.xmp"):
        resolve("xdut.xmp", flat_stage(leave_out=["X6"]))


def test_flat_cell_with_only_the_dummy_is_refused():
    with pytest.raises(probes.ProbeError, match="no unit of xdut.xmir.xm2"):
        resolve("xdut.xmir.xm2", flat_stage(leave_out=["X0", "X2", "X7"]))


@pytest.mark.parametrize("directive", [
    "*@ print id(xdut.xmp)",
    "*@ echo margin(xdut.xmp)",
    "*@",
])
def test_unknown_directive_is_refused(tmp_path, directive):
    with pytest.raises(probes.ProbeError, match="unknown directive"):
        built(tmp_path, directive)


def test_save_without_a_probe_is_refused(tmp_path):
    with pytest.raises(probes.ProbeError, match="nothing to save"):
        built(tmp_path, "*@ save v(out)")


def test_missing_include_is_refused(tmp_path):
    root = project(tmp_path, "probes_stage.spice")
    bench = root / "bench.sp"
    bench.write_text("* title\n.include $ROOT/benches/nowhere.spice\n")
    with pytest.raises(probes.ProbeError, match="cannot read"):
        probes.build(bench, root, "header.spice", CASES / "probes_stage_flat.spice", root / "run")


def test_missing_deck_exits_non_zero(tmp_path):
    process = script(tmp_path, tmp_path / "nowhere.sp")
    assert process.returncode != 0
    assert "probes:" in process.stderr and "nowhere.sp" in process.stderr
    assert not (tmp_path / "run" / "run.sp").exists()


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_signoff_variable_exits_non_zero(tmp_path, variable):
    process = script(tmp_path, CASES / "probes_diode.sp", drop=variable)
    assert process.returncode != 0
    assert f"{variable}' is not set" in process.stderr


# ------------------------------------------------------------------
# End to end with ngspice
# ------------------------------------------------------------------

def test_diode_current_and_drain_voltage(tmp_path):
    figures = echoed(script(tmp_path, CASES / "probes_diode.sp"))
    assert figures["total"] == pytest.approx(10e-6, rel=2e-3)
    assert figures["drain"] == pytest.approx(figures["node"], abs=2e-3)
    assert 0.1 < figures["room"] < figures["drain"]
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert f"@m.xdut.x2.{NFET}[id]" in deck and f"@m.xdut.x1.{NFET}" not in deck


def test_drain_voltage_with_first_unit_swapped(tmp_path):
    figures = echoed(script(tmp_path, CASES / "probes_diode.sp", netlist="probes_diode_swapped.spice"))
    assert figures["total"] == pytest.approx(10e-6, rel=2e-3)
    assert figures["drain"] == pytest.approx(figures["node"], abs=2e-3)


@pytest.mark.parametrize("netlist", ["probes_diode.spice", "probes_diode_flat.spice"])
def test_summed_gm_and_gds_give_the_diode_conductance(tmp_path, netlist):
    # The flat cell splits the device into two units, each carrying half. The
    # device's series resistances take 0.3 % off the conductance at the pin.
    figures = echoed(script(tmp_path, CASES / "probes_diode_gm.sp", netlist=netlist))
    assert figures["sum"] == pytest.approx(figures["conductance"], rel=1e-2)


def header_run(tmp_path, header_text):
    root = project(tmp_path, "probes_diode.spice")
    header = root / "header.spice"
    header.write_text(header_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "probes_diode_flat.spice"))
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / "probes_param.sp")], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_header_parameter_overrides_the_deck_default(tmp_path):
    figures = echoed(header_run(tmp_path, "* tt\n.param vdd=1.8\n.param level=1.5\n"))
    assert figures["node"] == pytest.approx(1.5, abs=1e-6)


def test_deck_default_holds_without_a_header_parameter(tmp_path):
    figures = echoed(header_run(tmp_path, "* tt\n.param vdd=1.8\n"))
    assert figures["node"] == pytest.approx(0.25, abs=1e-6)


def test_header_parameters_follow_the_deck(tmp_path):
    root = project(tmp_path, "probes_stage.spice")
    bench = root / "bench.sp"
    bench.write_text((CASES / "probes_stage.sp").read_text())
    header = root / "header.spice"
    header.write_text("* tt\n.lib models.lib tt\n.param vdd=1.8\n.param gain_lo=1.0 seed=3\n")
    params = probes.header_params(header)
    assert params == [".param vdd=1.8", ".param gain_lo=1.0 seed=3"]
    lines = probes.build(bench, root, str(header), CASES / "probes_stage_flat.spice",
                         root / "run", params).splitlines()
    assert lines[-3:] == [*params, ".end"]
    assert lines.index("xdut   vdd 0 inp out stage") < lines.index(".param vdd=1.8")


def test_missing_header_exits_non_zero(tmp_path):
    root = project(tmp_path, "probes_diode.spice")
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "run"),
                       SIGNOFF_HEADER=str(root / "nowhere.spice"),
                       SIGNOFF_NETLIST=str(CASES / "probes_diode_flat.spice"))
    process = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "probes_param.sp")],
                             cwd=root, env=environment, capture_output=True, text=True, timeout=60)
    assert process.returncode != 0
    assert "nowhere.spice" in process.stderr
    assert not (root / "run" / "run.sp").exists()


def test_ngspice_error_exits_non_zero(tmp_path):
    process = script(tmp_path, CASES / "probes_error.sp")
    assert process.returncode != 0
    assert "ngspice failed" in process.stderr
    assert (tmp_path / "run" / "run.log").exists()
