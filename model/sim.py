# ------------------------------------------------------------------
# sim.py
# ngspice runs of bench decks for the model
# ------------------------------------------------------------------

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
FAILED = re.compile(r"^\s*error\b|error:|\bfatal\b", re.I)


class SimulationError(Exception):
    pass


def _script(name):
    """A module of scripts/, loaded under its own name."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


probes = _script("probes")


def run(deck, name, folder, header, netlist, needed=(), environment=None, params=()):
    """Build a deck with its probes resolved, run it in folder as NAME.sp and return its figures.

    Every figure in needed must be echoed as a finite number, and any error
    line of ngspice fails the run. environment, where given, replaces the
    process environment of ngspice. params are .param lines set after the
    deck's own, so they override its defaults.
    """
    folder = Path(folder)
    try:
        text = probes.build(ROOT / deck, ROOT, header, netlist, folder, params)
    except (probes.ProbeError, OSError) as error:
        raise SimulationError(f"{deck}: {error}")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{name}.log").write_text(result.stdout)
    errors = [line for line in result.stdout.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck}: ngspice failed ({result.returncode}): "
                              f"{errors[0].strip() if errors else 'see ' + name + '.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                figures[match[1]] = math.nan
    if "dead operating point" in result.stdout:
        raise SimulationError(f"{deck}: dead operating point")
    for key in needed:
        if key not in figures or not math.isfinite(figures[key]):
            raise SimulationError(f"{deck}: {key} is missing or not a number (see {name}.log)")
    return figures


def device_units(deck, netlist, paths):
    """ngspice names of the units of each schematic device in a run of deck on netlist."""
    try:
        return probes.device_units(ROOT / deck, ROOT, netlist, paths)
    except (probes.ProbeError, OSError) as error:
        raise SimulationError(f"{deck}: {error}")
