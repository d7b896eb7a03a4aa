# ------------------------------------------------------------------
# settle.py
# Wake-up settling, ready time and bias start-up
# ------------------------------------------------------------------

import argparse

import numpy as np

import wave

BAND     = 0.01
FLATNESS = 0.25


def rising(time, signal, threshold):
    """Interpolated times where signal rises through threshold."""
    above = signal >= threshold
    edges = np.flatnonzero(~above[:-1] & above[1:])
    share = (threshold - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def final_value(time, output, start, window):
    """Mean output over the window at the end of the record, and the 1 % band."""
    if not 0 < window < time[-1] - start:
        raise wave.WaveError(f"final-value window {window:g} s does not fit after enable")
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise wave.WaveError("final-value window holds fewer than 2 points")
    final = np.trapezoid(output[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    band = BAND * abs(final)
    if band == 0:
        raise wave.WaveError("final value is zero")
    if np.max(np.abs(output[tail] - final)) > FLATNESS * band:
        raise wave.WaveError(f"output moves by more than {FLATNESS * BAND:.2%} in the "
                             "final-value window")
    return final, band


def measure(arguments):
    currents = {}
    for spec in arguments.currents:
        name, _, value = spec.partition("=")
        try:
            currents[name] = float(value)
        except ValueError:
            raise wave.WaveError(f"current {spec!r} is not NAME=DESIGN_VALUE")
        if currents[name] == 0:
            raise wave.WaveError(f"design value of {name} is zero")
    time, output, ready, enable, *branches = wave.read(
        arguments.file, [arguments.output, arguments.ready, arguments.enable, *currents])

    # last rising edge of enable
    edges = rising(time, enable, (enable.min() + enable.max()) / 2)
    if len(edges) == 0:
        raise wave.WaveError("enable has no rising edge")
    start = edges[-1]

    final, band = final_value(time, output, start, arguments.final_window)

    # last exit from the band
    after = np.flatnonzero(time >= start)
    deviation = output[after] - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) == 0:
        raise wave.WaveError("output is already within 1% of its final value at enable")
    last = outside[-1]
    if last == len(after) - 1:
        raise wave.WaveError("output never settles")
    edge = np.sign(deviation[last]) * band
    share = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    index = after[last]
    settled = time[index] + share * (time[index + 1] - time[index])

    # first rise of ready after enable
    high = ready.max()
    if high < enable.max() / 2:
        raise wave.WaveError("ready never rises")
    if np.interp(start, time, ready) >= high / 2:
        raise wave.WaveError("ready is already high at enable")
    rises = rising(time, ready, high / 2)
    rises = rises[rises >= start]
    if len(rises) == 0:
        raise wave.WaveError("ready never rises")
    if ready[-1] < high / 2:
        raise wave.WaveError("ready falls again before the end of the record")
    ready_time = rises[0]

    figures = [("settle_us", (settled - start) * 1e6),
               ("ready_us", (ready_time - start) * 1e6),
               ("ready_after_settle_us", (ready_time - settled) * 1e6)]
    if currents:
        ratios = [(f"bias_ratio_{name}", np.interp(ready_time, time, branch) / design)
                  for (name, design), branch in zip(currents.items(), branches)]
        figures += [("bias_ratio", min(ratio for _, ratio in ratios)), *ratios]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Wake-up settling, ready order and bias")
    parser.add_argument("file")
    parser.add_argument("--output", required=True, help="differential output column")
    parser.add_argument("--ready", required=True)
    parser.add_argument("--enable", required=True)
    parser.add_argument("--final-window", type=float, required=True,
                        help="seconds at the end of the record that set the final value")
    parser.add_argument("currents", nargs="*", metavar="NAME=DESIGN",
                        help="branch current column and its design value in A, same sign")
    arguments = parser.parse_intermixed_args()
    wave.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
