# ------------------------------------------------------------------
# datasheet_sources.py
# Netlist source of each bench, and run stamps
# ------------------------------------------------------------------
"""Which netlist each bench's figures come from, for the datasheet.

Sign-off words every row of a configuration of kind models as met on the
schematic, the extracted core included, so its netlist column cannot tell the
two apart. The source of a bench is therefore kept in the table below, with
its reason, and each run folder is checked against it.
"""

import re
import subprocess
from pathlib import Path

EXTRACTED = "extracted layout"
SCHEMATIC = "schematic"
MODEL     = "model"
RTL       = "RTL simulation"
ROUTED    = "routed layout"

# sources that come from no netlist of the macro, and the run file that shows each
WITHOUT_NETLIST = {RTL: "tia_seq_tb.log", ROUTED: "final_report.log"}

# bench: (source in a run without --schematic, reason)
BENCHES = {
    "ac":             (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "noise":          (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "thd":            (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "power":          (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "offset":         (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "headroom":       (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "stability":      (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "wake":           (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "wake_rail":      (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "wake_abort":     (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "function":       (EXTRACTED, "deck bench whose macro instantiates tia_core, which sign-off "
                                  "supplies from the layout"),
    "pdown":          (EXTRACTED, "deck bench whose macro instantiates tia_core, which sign-off "
                                  "supplies from the layout"),
    "stability_crossed": (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "psrr":           (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "blocker":        (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "input_range":    (EXTRACTED, "command bench on the cells tia_bias, tia_core and tia_fbnet"),
    "gain_step":      (EXTRACTED, "deck bench whose macro instantiates tia_core, which sign-off "
                                  "supplies from the layout"),
    "stability_cmfb": (SCHEMATIC, "the cmfb net lies inside the drawn core, so the deck wires "
                                  "the core's xschem cells itself"),
    "classab_hd3":    (SCHEMATIC, "one output stage alone, from its xschem cell, since the drawn "
                                  "core holds both stages"),
    "fbnet_noise":    (SCHEMATIC, "the feedback network alone, which is not drawn"),
    "model":          (MODEL,     "the model fitted to block runs of the cells tia_bias, tia_core "
                                  "and tia_fbnet, and compared with the same cells"),
    "sequencer":      (RTL,       "the sequencer's RTL in Icarus"),
    "flow":           (ROUTED,    "the sequencer after the OpenROAD flow on sky130hd"),
}

CORE_LEAVES = ("tia_fc", "tia_classab", "tia_cmfb")


class SourceError(Exception):
    pass


def run_name(corner, settings=()):
    """Sign-off's folder of one run: the corner, then each row setting's name and value
    as the where column prints them (tt gain_lo=1 runs in tt_gain_lo_1)."""
    return "_".join([corner] + [f"{name}_{value}" for name, value in settings])


def source(bench, schematic_run=False):
    """Source of a bench's figures; a run with --schematic has no extracted core."""
    if bench not in BENCHES:
        raise SourceError(f"bench {bench} has no entry in the source table")
    if schematic_run and BENCHES[bench][0] in (EXTRACTED, SCHEMATIC):
        return SCHEMATIC
    return BENCHES[bench][0]


def observed(run, deck_name="run.sp"):
    """Source that a run folder's deck and cells show."""
    run = Path(run)
    try:
        cells = (run / "cells.spice").read_text()
        deck = (run / deck_name).read_text()
    except OSError as error:
        raise SourceError(f"{run}: cannot read {deck_name} or cells.spice ({error.strerror})")
    extracted_core = re.search(r"^\* tia_core, extracted by Magic$", cells, re.M)

    # a deck that brings the core's leaf cells itself runs them, whatever sign-off supplies
    own_leaves = [name for name in CORE_LEAVES
                  if re.search(rf"^\.subckt\s+{name}\s", deck, re.M | re.I)]
    if extracted_core and not own_leaves:
        return EXTRACTED
    return SCHEMATIC


def check(bench, run, schematic_run=False):
    expected = source(bench, schematic_run)
    if BENCHES[bench][0] in WITHOUT_NETLIST:
        expected = BENCHES[bench][0]
        if not (Path(run) / WITHOUT_NETLIST[expected]).is_file():
            raise SourceError(f"{run}: no {WITHOUT_NETLIST[expected]}, so it is no {expected} run")
        return expected
    if BENCHES[bench][0] == MODEL:
        # the model's deck of the closed-loop TIA on transistors
        seen = observed(run, "sim_ac.sp")
        return f"{MODEL}, against the {seen}"
    seen = observed(run)
    if seen != expected:
        raise SourceError(f"{run}: the source table gives {expected} for {bench}, "
                          f"the run folder shows {seen}")
    return expected


def commit(ignore=()):
    """Short commit of the work tree, marked when the tree has local changes.

    Paths in ignore, such as the file being written, do not count as changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SourceError(f"git cannot name the commit: {error}")
    if not head:
        raise SourceError("git printed no commit")
    ignored = {str(Path(path)) for path in ignore}
    changed = [line for line in status.splitlines()
               if line.strip() and str(Path(line[3:].strip())) not in ignored]
    return head + (" with local changes" if changed else "")
