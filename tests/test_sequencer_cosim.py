# ------------------------------------------------------------------
# test_sequencer_cosim.py
# Sequencer timing through d_cosim in ngspice
# ------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "tia_seq.sv"
VVP = ROOT / "build" / "cosim" / "tia_seq.vvp"

PERIOD = 500e-9
VCCD = 1.8
LAG_MAX = 3e-9          # clock or enable crossing to output crossing
TOGETHER = 0.2e-9       # bias_en and startup rising together
SIGNALS = ["clk", "rst_n", "enable", "bias_en", "startup", "ready"]
OUTPUTS = ["bias_en", "startup", "ready"]

# When d_cosim cannot load its module, ngspice either hangs or runs on and
# exits 0, so the module is checked before each run and the log after it.
LOG_FAULTS = re.compile(r"error|warning|mismatch|unable|cannot|fail|abort", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
VCCD_PARAM = re.compile(r"^\.param\s+vccd\s*=\s*\S+\s*$", re.MULTILINE)


# ------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------

@pytest.fixture(scope="session")
def vvp():
    build = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert VVP.is_file() and VVP.stat().st_size > 0, f"{VVP} was not built"
    return VVP


def expand(path):
    """Inline $ROOT includes and substitute $ROOT, as sign-off does."""
    text = path.read_text()
    text = INCLUDE.sub(lambda match: expand(ROOT / match.group(1)), text)
    return text.replace("$ROOT", str(ROOT))


def simulate(case, workdir, vvp_path, vccd=VCCD):
    vvp_path = Path(vvp_path)
    assert vvp_path.is_file() and vvp_path.stat().st_size > 0, f"no module file {vvp_path}"
    header = vvp_path.read_text().splitlines()[:2]
    assert len(header) == 2 and header[1].startswith(":ivl_version"), f"{vvp_path} is not a vvp file"

    deck = expand(CASES / f"{case}.sp")
    assert "set num_threads=1" in deck
    assert f'"{VVP}"' in deck, "the sequencer does not load the built module"

    # ngspice lowercases the sim_args path, so the module is linked into the
    # run folder under a lowercase name, as sign-off does.
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "module.vvp").symlink_to(vvp_path.resolve())
    deck = deck.replace(f'"{VVP}"', '"./module.vvp"')
    deck, count = VCCD_PARAM.subn(f".param vccd = {vccd}", deck)
    assert count == 1, "the case must set vccd once"
    (workdir / f"{case}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=workdir, capture_output=True,
                         text=True)
    log = run.stdout + run.stderr
    (workdir / f"{case}.log").write_text(log)
    assert run.returncode == 0, log
    faults = [line for line in log.splitlines()
              if LOG_FAULTS.search(line) and not line.startswith("Circuit:")]
    assert not faults, "\n".join(faults)

    table = workdir / f"{case}.txt"
    assert table.is_file(), f"{case} wrote no waveforms"
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    assert data.shape[1] == 1 + len(SIGNALS), f"{table} has {data.shape[1]} columns"
    waves = {"time": data[:, 0], "vccd": vccd}
    waves.update({name: data[:, index + 1] for index, name in enumerate(SIGNALS)})
    return waves


# ------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------

def crossings(waves, name, edge):
    time = waves["time"]
    level = waves[name] - waves["vccd"] / 2
    if edge == "rise":
        index = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    else:
        index = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    share = -level[index] / (level[index + 1] - level[index])
    return time[index] + share * (time[index + 1] - time[index])


def only(times, what):
    assert len(times) == 1, f"{what}: {len(times)} crossings at {times}"
    return times[0]


def clock_edges_after(waves, start):
    edges = crossings(waves, "clk", "rise")
    return edges[edges > start]


def assert_lag(actual, reference, what):
    lag = actual - reference
    assert 0 < lag < LAG_MAX, f"{what}: {lag * 1e9:.2f} ns after its reference"


def assert_low(waves, start, stop, what):
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    assert window.any(), f"{what}: no samples in the window"
    for name in OUTPUTS:
        peak = waves[name][window].max()
        assert peak < 0.1 * waves["vccd"], f"{what}: {name} reaches {peak:.3f} V"


def check_wake(waves, start, stop=None):
    """One wake-up from the enable or reset edge at start, up to stop."""
    stop = waves["time"][-1] if stop is None else stop
    edges = clock_edges_after(waves, start)

    def inside(name, edge):
        times = crossings(waves, name, edge)
        return times[(times > start) & (times < stop)]

    bias_on = only(inside("bias_en", "rise"), "bias_en rise")
    assert_lag(bias_on, edges[2], "bias_en after the third clock edge")
    assert 2 * PERIOD < bias_on - start < 3 * PERIOD, f"bias_en {bias_on - start:.4g} s after the start"

    startup_on = only(inside("startup", "rise"), "startup rise")
    assert abs(startup_on - bias_on) < TOGETHER, "bias_en and startup rise apart"

    startup_off = only(inside("startup", "fall"), "startup fall")
    assert_lag(startup_off, edges[4], "startup fall after two cycles")

    ready_on = only(inside("ready", "rise"), "ready rise")
    assert_lag(ready_on, edges[16], "ready after fourteen cycles")
    assert 8e-6 <= ready_on - start <= 8.5e-6, f"ready {ready_on - start:.4g} s after the start"


def check_clear(waves, start, stop=None, settle=5e-9):
    """Outputs high at start fall within settle, and all stay low until stop."""
    stop = waves["time"][-1] if stop is None else stop
    for name in OUTPUTS:
        was_high = np.interp(start, waves["time"], waves[name]) > waves["vccd"] / 2
        falls = crossings(waves, name, "fall")
        falls = falls[(falls >= start) & (falls < stop)]
        if was_high:
            fall = only(falls, f"{name} fall")
            assert fall - start < settle, f"{name} falls {(fall - start) * 1e9:.2f} ns late"
        else:
            assert not falls.size, f"{name} falls at {falls} though it was low"
    assert_low(waves, start + settle, stop, "after the clear")


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

@pytest.mark.parametrize("vccd", [1.62, 1.8, 1.98])
def test_wake_and_clock_stopped_power_down(vvp, tmp_path, vccd):
    waves = simulate("seq_wake", tmp_path, vvp, vccd)
    enable_on = only(crossings(waves, "enable", "rise"), "enable rise")
    enable_off = only(crossings(waves, "enable", "fall"), "enable fall")
    assert_low(waves, 0, enable_on, "before enable")

    check_wake(waves, enable_on, enable_off)

    last_clock = crossings(waves, "clk", "fall")[-1]
    assert enable_off - last_clock > 1e-6, "the clock still runs at power-down"
    check_clear(waves, enable_off)


def test_short_pulses_and_aborted_wake(vvp, tmp_path):
    waves = simulate("seq_abort", tmp_path, vvp)
    rises = crossings(waves, "enable", "rise")
    falls = crossings(waves, "enable", "fall")
    assert len(rises) == 4 and len(falls) == 3, "unexpected enable pattern"

    assert_low(waves, 0, rises[2], "short pulses")

    bias_rises = crossings(waves, "bias_en", "rise")
    first = only(bias_rises[bias_rises < falls[2]], "first bias_en rise")
    assert_lag(first, clock_edges_after(waves, rises[2])[2], "first bias_en")
    aborted = (waves["time"] > rises[2]) & (waves["time"] < falls[2])
    assert waves["ready"][aborted].max() < 0.1 * VCCD, "ready rose before the abort"
    check_clear(waves, falls[2], rises[3])

    check_wake(waves, rises[3])


def test_reset_release_and_reset_while_listening(vvp, tmp_path):
    waves = simulate("seq_reset", tmp_path, vvp)
    reset_off = only(crossings(waves, "rst_n", "rise"), "rst_n rise")
    reset_on = only(crossings(waves, "rst_n", "fall"), "rst_n fall")
    enable_on = only(crossings(waves, "enable", "rise"), "enable rise")
    assert enable_on < reset_off
    assert_low(waves, 0, reset_off, "in reset")

    check_wake(waves, reset_off, reset_on)

    assert crossings(waves, "clk", "rise")[-1] > reset_on + 1e-6, "the clock must run"
    check_clear(waves, reset_on)


# ------------------------------------------------------------------
# The checks above must catch a missing or wrong module
# ------------------------------------------------------------------

def test_missing_module_fails(vvp, tmp_path):
    with pytest.raises(AssertionError, match="no module file"):
        simulate("seq_wake", tmp_path, tmp_path / "absent.vvp")


def test_unreadable_module_fails(vvp, tmp_path):
    garbage = tmp_path / "garbage.vvp"
    garbage.write_text("#! vvp\nnot a compiled module\n")
    with pytest.raises(AssertionError, match="not a vvp file"):
        simulate("seq_wake", tmp_path, garbage)


@pytest.mark.parametrize("override", ["READY_CYCLES=13", "STARTUP_CYCLES=3"])
def test_wrong_module_fails(vvp, tmp_path, override):
    wrong = tmp_path / "wrong.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tia_seq", f"-Ptia_seq.{override}",
                            "-o", str(wrong), str(RTL)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    waves = simulate("seq_wake", tmp_path, wrong)
    enable_on = only(crossings(waves, "enable", "rise"), "enable rise")
    enable_off = only(crossings(waves, "enable", "fall"), "enable fall")
    with pytest.raises(AssertionError):
        check_wake(waves, enable_on, enable_off)
