# ------------------------------------------------------------------
# sequencer.py
# Sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl" / "tia_seq.sv"
VERIF = ROOT / "verif"

# The benches print at most this many detail lines of each kind
REPORT_LINES = 20

BENCH_SUMMARY = re.compile(r"^summary: checks (\d+) mismatches (\d+) coverage_misses (\d+) "
                           r"ready_rises (\d+) cycles (\d+) seed (-?\d+)$")
RESET_SUMMARY = re.compile(r"^summary: samples (\d+) unknowns (\d+)$")
RANDOM_LINE   = re.compile(r"^random: \d+ cycles, seed -?\d+, \d+ ready rises, \d+ clears, "
                           r"\d+ with the clock stopped$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------

def compile_bench(top, sources, out):
    target = out / f"{top}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(target), *map(str, sources)]
    run = subprocess.run(command, capture_output=True, text=True)
    text = (run.stdout + run.stderr).strip()
    if run.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{text}")
    if text:
        raise BenchError(f"{top} compiled with messages:\n{text}")
    if not target.is_file():
        raise BenchError(f"iverilog wrote no {target}")
    return target


def run_bench(vvp, plusargs):
    run = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    (vvp.parent / f"{vvp.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp {vvp.name} exited with {run.returncode}:\n"
                         f"{(run.stdout + run.stderr).strip()}")
    if run.stderr.strip():
        raise BenchError(f"vvp {vvp.name} wrote to stderr:\n{run.stderr.strip()}")
    return run.stdout.splitlines()


# ------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------

def split_lines(lines, kinds, summary):
    """Sort a bench's output into detail lines of known kinds and its summary."""
    details = {kind: [] for kind in kinds}
    if not lines:
        raise BenchError("no summary line, the bench printed nothing")
    *body, last = lines
    match = summary.match(last)
    if not match:
        raise BenchError(f"no summary line at the end, last line {last!r}")
    for line in body:
        kind = line.split(":", 1)[0]
        if kind not in details or not line.startswith(f"{kind}: "):
            raise BenchError(f"unexpected line {line!r}")
        details[kind].append(line)
    return details, [int(value) for value in match.groups()]


def check_detail_count(lines, count, what):
    if len(lines) != min(count, REPORT_LINES):
        raise BenchError(f"{len(lines)} {what} lines printed for {count} {what}es")


def parse_bench(lines, cycles=None, seed=None):
    details, values = split_lines(lines, ("mismatch", "coverage", "random"), BENCH_SUMMARY)
    checks, mismatches, coverage_misses, ready_rises, run_cycles, run_seed = values
    check_detail_count(details["mismatch"], mismatches, "mismatch")
    check_detail_count(details["coverage"], coverage_misses, "coverage miss")
    if len(details["random"]) != 1 or not RANDOM_LINE.match(details["random"][0]):
        raise BenchError("the random run printed no result line")
    if checks == 0:
        raise BenchError("the bench made no comparison")
    if cycles is not None and run_cycles != cycles:
        raise BenchError(f"the bench ran {run_cycles} random cycles, not {cycles}")
    if seed is not None and run_seed != seed:
        raise BenchError(f"the bench ran seed {run_seed}, not {seed}")
    return {"checks": checks, "mismatches": mismatches, "coverage_misses": coverage_misses,
            "ready_rises": ready_rises, "cycles": run_cycles, "seed": run_seed,
            "details": details["mismatch"] + details["coverage"]}


def parse_reset(lines):
    details, (samples, unknowns) = split_lines(lines, ("unknown",), RESET_SUMMARY)
    if len(details["unknown"]) != min(unknowns, REPORT_LINES):
        raise BenchError(f"{len(details['unknown'])} unknown lines printed for {unknowns} unknowns")
    if samples == 0:
        raise BenchError("the reset test took no sample")
    return {"samples": samples, "unknowns": unknowns, "details": details["unknown"]}


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the sequencer testbench and reset test")
    parser.add_argument("out", nargs="?", type=Path,
                        help="build folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer source")
    parser.add_argument("--verif", type=Path, default=VERIF, help="folder of the benches")
    parser.add_argument("--cycles", type=int, help="random cycles (bench default otherwise)")
    parser.add_argument("--seed", type=int, help="random seed (bench default otherwise)")
    arguments = parser.parse_args()

    out = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
                            else None)
    if out is None:
        raise BenchError("give a build folder or set SIGNOFF_DIR")
    out.mkdir(parents=True, exist_ok=True)
    for path in (arguments.rtl, arguments.verif):
        if not path.exists():
            raise BenchError(f"missing {path}")

    plusargs = []
    if arguments.cycles is not None:
        plusargs.append(f"+cycles={arguments.cycles}")
    if arguments.seed is not None:
        plusargs.append(f"+seed={arguments.seed}")

    verif = arguments.verif
    bench_vvp = compile_bench("tia_seq_tb", [verif / "tia_seq_tb.sv", verif / "tia_seq_ref.sv",
                                             arguments.rtl], out)
    reset_vvp = compile_bench("tia_seq_reset_tb", [verif / "tia_seq_reset_tb.sv", arguments.rtl],
                              out)

    bench = parse_bench(run_bench(bench_vvp, plusargs), arguments.cycles, arguments.seed)
    reset = parse_reset(run_bench(reset_vvp, []))

    for line in bench["details"] + reset["details"]:
        print(line)
    print(f"bench: {bench['checks']} comparisons, {bench['mismatches']} mismatches, "
          f"{bench['coverage_misses']} coverage misses, {bench['ready_rises']} ready rises, "
          f"{bench['cycles']} random cycles with seed {bench['seed']}")
    print(f"reset test: {reset['samples']} samples, {reset['unknowns']} unknown")
    print(f"failures = {bench['mismatches'] + bench['coverage_misses']}")
    print(f"reset_unknowns = {reset['unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
