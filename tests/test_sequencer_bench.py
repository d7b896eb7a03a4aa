# ------------------------------------------------------------------
# test_sequencer_bench.py
# Sequencer testbench runner on good and broken RTL
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "scripts" / "sequencer.py"
RTL    = ROOT / "rtl" / "tia_seq.sv"
VERIF  = ROOT / "verif"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)

# a short random run keeps each case under a second
CYCLES = 2000


def run(tmp_path, rtl=RTL, verif=VERIF, *options):
    command = [sys.executable, str(RUNNER), str(tmp_path / "out"), "--rtl", str(rtl),
               "--verif", str(verif), *options]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict((name, int(value)) for name, value in FIGURE.findall(result.stdout))
    assert set(values) == {"failures", "reset_unknowns"}, result.stdout
    return values


def fails(result, message):
    assert result.returncode != 0, result.stdout
    assert message in result.stderr
    assert "failures =" not in result.stdout


def edited_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} is not in the RTL once"
    path = tmp_path / "tia_seq.sv"
    path.write_text(text.replace(old, new))
    return path


def edited_verif(tmp_path, name, old, new):
    folder = tmp_path / "verif"
    shutil.copytree(VERIF, folder)
    text = (folder / name).read_text()
    assert text.count(old) == 1, f"{old!r} is not in {name} once"
    (folder / name).write_text(text.replace(old, new))
    return folder


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_real_rtl_passes(tmp_path):
    result = run(tmp_path)
    assert figures(result) == {"failures": 0, "reset_unknowns": 0}
    assert "20000 random cycles with seed 1" in result.stdout


def test_cycles_and_seed_reach_the_bench(tmp_path):
    result = run(tmp_path, RTL, VERIF, "--cycles", "700", "--seed", "5")
    assert figures(result) == {"failures": 0, "reset_unknowns": 0}
    assert "700 random cycles with seed 5" in result.stdout


WRONG = {
    "ready_one_early":     ("READY_CYCLES   = 14", "READY_CYCLES   = 13"),
    "ready_one_late":      ("READY_CYCLES   = 14", "READY_CYCLES   = 15"),
    "startup_one_late":    ("STARTUP_CYCLES = 2", "STARTUP_CYCLES = 3"),
    "one_flop_sync":       ("bias_en <= sync[1];", "bias_en <= sync[0];"),
    "startup_before_bias": ("startup <= sync[1];", "startup <= sync[0];"),
    "enable_not_a_clear":  ("assign clear_n = rst_n & enable;", "assign clear_n = rst_n;"),
    "ready_never":         ("ready <= 1'b1;", "ready <= 1'b0;"),
    "startup_never_ends":  ("startup <= 1'b0;\n            if", "startup <= 1'b1;\n            if"),
}


@pytest.mark.parametrize("name", WRONG)
def test_wrong_rtl_fails(tmp_path, name):
    rtl = edited_rtl(tmp_path, *WRONG[name])
    assert figures(run(tmp_path, rtl, VERIF, "--cycles", str(CYCLES)))["failures"] > 0


def test_synchronous_clear_fails_both(tmp_path):
    rtl = edited_rtl(tmp_path, "always_ff @(posedge clk or negedge clear_n) begin\n        if (!clear_n) begin",
                     "always_ff @(posedge clk) begin\n        if (!clear_n) begin")
    values = figures(run(tmp_path, rtl, VERIF, "--cycles", str(CYCLES)))
    assert values["failures"] > 0
    assert values["reset_unknowns"] > 0


def test_reset_without_clear_reports_unknowns(tmp_path):
    rtl = edited_rtl(tmp_path, "assign clear_n = rst_n & enable;", "assign clear_n = 1'b1;")
    assert figures(run(tmp_path, rtl, VERIF, "--cycles", str(CYCLES)))["reset_unknowns"] > 0


# ------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------

BENCH_SUMMARY = '$display("summary: checks %0d mismatches'
RESET_SUMMARY = '$display("summary: samples %0d unknowns %0d", samples, unknowns);'


def test_missing_bench_summary(tmp_path):
    verif = edited_verif(tmp_path, "tia_seq_tb.sv", BENCH_SUMMARY, '$display("done %0d mismatches')
    fails(run(tmp_path, RTL, verif, "--cycles", str(CYCLES)), "no summary line")


def test_garbled_bench_summary(tmp_path):
    verif = edited_verif(tmp_path, "tia_seq_tb.sv", "coverage_misses %0d ready_rises",
                         "coverage_misses %0d ready %0d rises")
    fails(run(tmp_path, RTL, verif, "--cycles", str(CYCLES)), "no summary line")


def test_missing_reset_summary(tmp_path):
    verif = edited_verif(tmp_path, "tia_seq_reset_tb.sv", RESET_SUMMARY, "")
    fails(run(tmp_path, RTL, verif, "--cycles", str(CYCLES)), "no summary line")


def test_garbled_reset_summary(tmp_path):
    verif = edited_verif(tmp_path, "tia_seq_reset_tb.sv", RESET_SUMMARY,
                         '$display("summary: samples %0d unknowns x%0d", samples, unknowns);')
    fails(run(tmp_path, RTL, verif, "--cycles", str(CYCLES)), "no summary line")


def test_stray_line(tmp_path):
    verif = edited_verif(tmp_path, "tia_seq_tb.sv", "        clean_wakeup();\n",
                         '        clean_wakeup();\n        $display("wake-up done");\n')
    fails(run(tmp_path, RTL, verif, "--cycles", str(CYCLES)), "unexpected line")


def test_mismatch_lines_disagree_with_summary(tmp_path):
    verif = edited_verif(tmp_path, "tia_seq_tb.sv", "checks, mismatches, coverage_misses, ready_rises",
                         "checks, mismatches + 1, coverage_misses, ready_rises")
    fails(run(tmp_path, RTL, verif, "--cycles", str(CYCLES)), "mismatch lines printed")


def test_compile_error(tmp_path):
    rtl = edited_rtl(tmp_path, "endmodule", "endmodul")
    fails(run(tmp_path, rtl), "does not compile")


def test_vvp_error(tmp_path):
    fails(run(tmp_path, RTL, VERIF, "--cycles", "-1"), "exited with")


def test_missing_rtl(tmp_path):
    fails(run(tmp_path, tmp_path / "none.sv"), "missing")


def test_no_build_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(RUNNER)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
