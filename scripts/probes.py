# ------------------------------------------------------------------
# probes.py
# Runs a bench deck with device probes resolved
# ------------------------------------------------------------------
"""Runs a bench deck whose device probes are named by schematic path.

Sign-off renumbers the devices of an extracted netlist, so a deck cannot
name `@m.xdut.xcore.xfc.xmt...[id]` once the core is drawn. A deck run by
this script names a device by its schematic path instead, in lines that
start with `*@`:

    *@ save id(xdut.xcore.xfc.xmt) vds(xdut.xbias.xm36) vdsat(xdut.xbias.xm36)
    *@ let itail = abs(id(xdut.xcore.xfc.xmt))
    *@ let room = margin(xdut.xbias.xm36)

id() is the sum of the drain currents of every unit drawn for the device,
and gm() and gds() the sums of their transconductances and output
conductances. vds() and vdsat() are those of its first unit (one drawn drain
first where there is one), and margin() is the smallest
|V_DS| - |V_DSAT| over its units. An index after the call, as in
id(xdut.xcore.xfc.xmt)[last], applies to every vector inside it. node()
names a net by its schematic path, as xcore.xabp.d, which a flat cell
calls xcore.xabp_d; it may stand in any *@ line, an element line too. Where a cell of the run holds its
schematic hierarchy, a path leads to one device. Where a cell is flat, as
an extracted one is, the device is found by its model and its gate, drain
and source nets, which the schematic netlists give.

The script is a sign-off command bench: it builds the deck from
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and the bench deck with its includes
(leaving out the cells that the netlist supplies, and restating the
header's parameters after the deck), runs ngspice in $SIGNOFF_DIR and
prints its output. It exits non-zero when ngspice fails or
reports an error.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

KIT = "sky130_fd_pr__"

# schematic netlists of the cells, from the project's root
SCHEMATICS = ["build/xschem/*.spice", "spice/tia_core.spice", "spice/tia.spice"]


class ProbeError(Exception):
    pass


class Units(list):
    """ngspice names of a device's units, those drawn drain first leading."""
    swapped = frozenset()


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_subckts(text):
    """Subcircuits of a netlist as {name: (ports, [fields of each x line])}."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        line = re.sub(r"'[^']*'|\{[^}]*\}", "0", line.split("$")[0])
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            subckts[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif fields[0] == ".ends":
            current = None
        elif fields[0][0] == "x":
            subckts.setdefault(current, ([], []))[1].append(fields)
    return subckts


def element(fields):
    """Name, nets and subcircuit of an x line, parameters left out."""
    words = [word for word in fields if "=" not in word]
    if len(words) < 2:
        raise ProbeError(f"unreadable element {' '.join(fields)}")
    return words[0], words[1:-1], words[-1]


def read_schematics(root):
    subckts = {}
    for pattern in SCHEMATICS:
        for path in sorted(Path(root).glob(pattern)):
            subckts.update(read_subckts(path.read_text()))
    if not subckts:
        raise ProbeError(f"no schematic netlists under {root}")
    return subckts


# ------------------------------------------------------------------
# Resolution of a schematic path
# ------------------------------------------------------------------

def schematic_nets(schematics, cell, path):
    """Model and drain, gate, source nets of a device, as flat net names of cell."""
    mapping = None
    prefix = ""
    for depth, name in enumerate(path):
        if cell not in schematics:
            raise ProbeError(f"no schematic of {cell}")
        found = [fields for fields in schematics[cell][1] if element(fields)[0] == name]
        if not found:
            raise ProbeError(f"{name} is not in the schematic of {cell}")
        _, nets, subckt = element(found[0])
        flat = [mapping[net] if mapping and net in mapping else prefix + net for net in nets]
        if depth == len(path) - 1:
            if not subckt.startswith(KIT) or len(flat) < 3:
                raise ProbeError(f"{'.'.join(path)} is not a kit device")
            return subckt, flat[0], flat[1], flat[2]
        ports = schematics.get(subckt, (None, None))[0]
        if ports is None or len(ports) != len(flat):
            raise ProbeError(f"ports of {subckt} do not match {name}")
        mapping = dict(zip(ports, flat))
        prefix += name + "_"
        cell = subckt


def resolve(deck, schematics, path):
    """ngspice names of the units that make up the device at a schematic path."""
    names = path.lower().split(".")
    walked = []
    current = None
    for depth, name in enumerate(names):
        if current is not None and current not in deck:
            raise ProbeError(f"{current} is not defined in the run")
        found = [fields for fields in deck[current][1] if element(fields)[0] == name]
        if not found:
            if current is None:
                raise ProbeError(f"{name} is not an instance of the bench")
            break
        _, _, subckt = element(found[0])
        walked.append(name)
        if depth == len(names) - 1:
            if not subckt.startswith(KIT):
                raise ProbeError(f"{path} is a cell, not a device")
            return Units([f"m.{'.'.join(walked)}.m{subckt}"])
        if subckt.startswith(KIT) or subckt not in deck:
            raise ProbeError(f"{name} in {path} is not a cell of the run")
        current = subckt

    # a flat cell: the units are found by model and nets
    model, drain, gate, source = schematic_nets(schematics, current, names[len(walked):])
    found = []
    for fields in deck[current][1]:
        name, nets, subckt = element(fields)
        if subckt == model and len(nets) >= 3 and nets[1] == gate \
                and {nets[0], nets[2]} == {drain, source}:
            found.append((nets[0] != drain, f"m.{'.'.join(walked + [name])}.m{subckt}"))

    # Extraction may swap drain and source, which turns the sign of a unit's
    # V_DS, so a unit drawn drain first leads wherever there is one.
    found.sort(key=lambda unit: unit[0])
    units = Units(name for _, name in found)
    units.swapped = frozenset(name for swapped, name in found if swapped)
    if not units:
        raise ProbeError(f"no unit of {path} ({model}, gate {gate}, drain {drain}, "
                         f"source {source}) in {current}")
    return units


# ------------------------------------------------------------------
# Directives
# ------------------------------------------------------------------

CALL = re.compile(r"\b(id|gm|gds|vds|vdsat|margin|node)\(([\w.]+)\)(\[\w+\])?")


def resolve_node(deck, path):
    """ngspice name of a net at a schematic path, such as xcore.xabp.d."""
    names = path.lower().split(".")
    walked = []
    current = None
    for name in names[:-1]:
        found = [fields for fields in deck.get(current, ([], []))[1]
                 if element(fields)[0] == name]
        if not found:
            break
        subckt = element(found[0])[2]
        if subckt not in deck or subckt.startswith(KIT):
            raise ProbeError(f"{name} in {path} is not a cell of the run")
        walked.append(name)
        current = subckt
    if not walked:
        raise ProbeError(f"{path} does not start at an instance of the bench")
    return ".".join(walked) + "." + "_".join(names[len(walked):])


def expand(line, units, node=None):
    """ngspice text of one *@ line: a save, a let or any line with node() calls."""
    body = line[2:].strip()
    keyword = body.split()[0] if body else ""
    if keyword not in ("save", "let") and not re.search(r"\bnode\(", body):
        raise ProbeError(f"unknown directive {line.strip()!r}")

    def vector(match):
        kind, path, index = match.groups()
        index = index or ""
        if kind == "node":
            if node is None:
                raise ProbeError(f"no netlist to find {path} in")
            return node(path) + index
        found = units(path)
        if kind in ("id", "gm", "gds"):
            return "(" + " + ".join(f"@{unit}[{kind}]{index}" for unit in found) + ")"
        if kind in ("vds", "vdsat"):
            text = f"@{found[0]}[{kind}]{index}"
            if kind == "vds" and found[0] in getattr(found, "swapped", ()):
                text = f"(-{text})"
            return text
        terms = [f"(abs(@{unit}[vds]{index}) - abs(@{unit}[vdsat]{index}))" for unit in found]
        text = terms[-1]
        for term in reversed(terms[:-1]):
            text = f"min({term}, {text})"
        return text

    if keyword == "save":
        saved = []
        for match in CALL.finditer(body):
            kind, path, _ = match.groups()
            if kind == "node":
                saved.append(f"v({node(path)})")
                continue
            kinds = ["vds", "vdsat"] if kind == "margin" else [kind]
            saved += [f"@{unit}[{k}]" for unit in units(path) for k in kinds]
        if not saved:
            raise ProbeError(f"nothing to save in {line.strip()!r}")
        return "save " + " ".join(saved)
    return CALL.sub(vector, body)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def inline(path, root, supplied, seen=()):
    """Deck text with $ROOT includes read in and supplied cells left out."""
    path = Path(path)
    if path in seen:
        raise ProbeError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise ProbeError(f"cannot read {path}: {error.strerror}")
    out = []
    skipping = False
    for line in text.splitlines():
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:1] == [".include"] and len(words) == 2 and words[1].startswith("$ROOT/"):
            out.append(inline(Path(root) / words[1][6:], root, supplied, seen + (path,)))
        elif lower[:1] == [".subckt"] and len(lower) > 1 and lower[1] in supplied:
            skipping = True
        elif skipping:
            skipping = lower[:1] != [".ends"]
        elif lower[:1] != [".end"]:
            out.append(line)
    return "\n".join(out)


def resolver(body, netlist_text, root):
    """Function from a schematic device path to its units in a run of body on netlist_text."""
    deck = read_subckts(body)
    deck.update(read_subckts(netlist_text))
    schematics = read_schematics(root)
    for name, cell in schematics.items():
        deck.setdefault(name, cell)
    cache = {}

    def units(path):
        if path not in cache:
            cache[path] = resolve(deck, schematics, path)
        return cache[path]

    return units, lambda path: resolve_node(deck, path)


def device_units(deck_path, root, netlist, paths):
    """ngspice names of the units of each schematic device path, for a deck run on netlist."""
    netlist_text = Path(netlist).read_text()
    body = inline(deck_path, root, set(read_subckts(netlist_text)))
    units, _ = resolver(body, netlist_text, root)
    return {path: list(units(path)) for path in paths}


def header_params(header):
    """The .param lines of sign-off's header: the corner's and the row's parameters."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise ProbeError(f"cannot read {header}: {error.strerror}")
    return [line for line in logical_lines(text) if line.lower().split()[:1] == [".param"]]


def build(deck_path, root, header, netlist, folder, params=()):
    netlist_text = Path(netlist).read_text()
    supplied = set(read_subckts(netlist_text))
    title = Path(deck_path).read_text().splitlines()[0]
    body = inline(deck_path, root, supplied)
    body = body.split("\n", 1)[1] if "\n" in body else ""

    # d_cosim modules are linked into the run folder, since ngspice lowercases the path
    for module in set(re.findall(r'"\$ROOT/([^"]+)"', body)):
        link = Path(folder) / Path(module).name
        if not link.exists():
            link.symlink_to(Path(root).resolve() / module)
        body = body.replace(f'"$ROOT/{module}"', f'"{link.name}"')
    if "$ROOT" in body:
        raise ProbeError("a $ROOT reference is left that is not an include or a module")

    units, node = resolver(body, netlist_text, root)
    lines = []
    for line in logical_lines(body):
        lines.append(expand(line, units, node) if line.startswith("*@") else line)

    # ngspice keeps the last value of a parameter, so sign-off's own are
    # restated after the deck, as sign-off does for a plain deck. A deck's
    # default (.param gain_lo=0) then never overrides a row's at = {...}.
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines, *params,
                      ".end", ""])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: probes.py DECK")
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"probes: {missing} is not set; run this as a sign-off command bench")
    try:
        text = build(sys.argv[1], os.getcwd(), header, netlist, folder, header_params(header))
    except (ProbeError, OSError) as error:
        sys.exit(f"probes: {error}")
    deck = Path(folder) / "run.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (Path(folder) / "run.log").write_text(result.stdout)
    print(result.stdout)
    errors = [line for line in result.stdout.splitlines()
              if re.match(r"\s*error\b", line, re.I) or re.search(r"error:|\bfatal\b", line, re.I)]
    if result.returncode != 0 or errors:
        sys.exit(f"probes: ngspice failed ({result.returncode}): "
                 f"{errors[0].strip() if errors else 'see run.log'}")


if __name__ == "__main__":
    main()
