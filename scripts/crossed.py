# ------------------------------------------------------------------
# crossed.py
# Runs a command bench at a crossed resistor-capacitor corner
# ------------------------------------------------------------------
"""Runs a sign-off command bench with the resistors and capacitors crossed.

A sign-off corner ties the resistor and capacitor corners together, while the
kit also defines the crossed sections (resistors high with the MIM capacitors
low, and the reverse). This script takes the corner's header, puts the named
rescap section in place of the corner's own, writes the result into
$SIGNOFF_DIR and runs the command after `--` with $SIGNOFF_HEADER pointing at
it:

    crossed.py ss_cold=res_high__cap_low ff_hot=res_low__cap_high -- python3 scripts/probes.py DECK

In the kit's continuous models the MIM capacitance and the poly sheet
resistance come from the parameters_cap_* and parameters_res_* files, and the
rescap section sets only the other passives, so those parameter files are
switched with the section. A corner without a crossing, a header without the
includes to replace, or a section the kit lacks stops the run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

SECTION = re.compile(r"res_(high|low|typical)__cap_(high|low|typical)")
RESCAP = re.compile(r"^(\.include\s+\"?)(\S*?/rescap/)(res_\w+?__cap_\w+?)(__lin)?\.spice(\"?)\s*$",
                    re.IGNORECASE)
PARAMETERS = re.compile(r"^(\.include\s+\"?)(\S*?/)parameters_(res|cap)_(high|low|nom)\.spice(\"?)\s*$",
                        re.IGNORECASE)
LEVEL = {"high": "high", "low": "low", "typical": "nom"}


class CrossError(Exception):
    pass


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

def cross(header, section):
    """Header text with the rescap section and its parameter files replaced.

    Returns the new text, the section that the header held and the
    parameter files put in.
    """
    match = SECTION.fullmatch(section)
    if not match:
        raise CrossError(f"{section!r} is not a rescap section such as res_high__cap_low")
    levels = {"res": LEVEL[match.group(1)], "cap": LEVEL[match.group(2)]}

    lines = []
    found = {"section": [], "lin": [], "res": 0, "cap": 0}
    parameter_files = []
    for line in header.splitlines():
        rescap = RESCAP.match(line)
        parameters = PARAMETERS.match(line)
        if rescap:
            opening, folder, own, lin, closing = rescap.groups()
            found["lin" if lin else "section"].append(own)
            target = Path(folder) / f"{section}{lin or ''}.spice"
            if not target.is_file():
                raise CrossError(f"the kit has no {target}")
            line = f"{opening}{target}{closing}"
        elif parameters:
            opening, folder, kind, _, closing = parameters.groups()
            found[kind.lower()] += 1
            target = Path(folder) / f"parameters_{kind.lower()}_{levels[kind.lower()]}.spice"
            if not target.is_file():
                raise CrossError(f"the kit has no {target}")
            parameter_files.append(target.name)
            line = f"{opening}{target}{closing}"
        lines.append(line)

    if len(found["section"]) != 1 or len(found["lin"]) != 1:
        raise CrossError(f"the header holds {len(found['section'])} rescap sections and "
                         f"{len(found['lin'])} __lin files, not one of each, so there is "
                         f"nothing to replace")
    own = found["section"][0]
    if found["lin"][0] != own:
        raise CrossError(f"the header's rescap section {own} and __lin file "
                         f"{found['lin'][0]} disagree")
    if found["res"] != 1 or found["cap"] != 1:
        raise CrossError("the header does not include one parameters_res_* and one "
                         "parameters_cap_* file, which set the poly and MIM values")
    if own == section:
        raise CrossError(f"the header already holds {section}, so nothing is crossed")
    return "\n".join(lines) + "\n", own, parameter_files


def crossings(pairs):
    """Corner to section, from CORNER=SECTION arguments."""
    table = {}
    for pair in pairs:
        corner, _, section = pair.partition("=")
        if not corner or not SECTION.fullmatch(section):
            raise CrossError(f"{pair!r} is not CORNER=SECTION, as ss_cold=res_high__cap_low")
        if corner in table:
            raise CrossError(f"corner {corner} is crossed twice")
        table[corner] = section
    return table


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def main(arguments):
    if "--" not in arguments:
        raise CrossError("usage: crossed.py CORNER=SECTION ... -- COMMAND ...")
    split = arguments.index("--")
    table = crossings(arguments[:split])
    command = arguments[split + 1:]
    if not table or not command:
        raise CrossError("usage: crossed.py CORNER=SECTION ... -- COMMAND ...")

    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise CrossError(f"{missing} is not set; run this as a sign-off command bench")
    if corner not in table:
        raise CrossError(f"corner {corner} has no crossing (crossings: {', '.join(table)})")
    section = table[corner]

    try:
        text, own, parameter_files = cross(header.read_text(), section)
    except OSError as error:
        raise CrossError(f"cannot read the header: {error}")
    crossed = folder / "header_crossed.spice"
    crossed.write_text(f"* {corner} crossed: {section} in place of {own}\n" + text)
    print(f"crossed: corner {corner} runs the rescap section {section} in place of {own}, "
          f"with {' and '.join(parameter_files)}, header {crossed}", flush=True)

    environment = dict(os.environ, SIGNOFF_HEADER=str(crossed.resolve()))
    return subprocess.run(command, env=environment).returncode


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossError as error:
        sys.exit(f"crossed: {error}")
