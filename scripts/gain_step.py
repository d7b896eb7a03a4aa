# ------------------------------------------------------------------
# gain_step.py
# Output settling after each gain-pin edge
# ------------------------------------------------------------------

import argparse

import numpy as np

import wave
from settle import BAND, FLATNESS, rising


def window_final(time, output, start, stop, window):
    """Mean output over the window that ends at stop, and the 1 % band around it."""
    if not 0 < window < stop - start:
        raise wave.WaveError(f"final-value window {window:g} s does not fit after the edge "
                             f"at {start:g} s")
    tail = (time >= stop - window) & (time <= stop)
    if np.count_nonzero(tail) < 2:
        raise wave.WaveError("final-value window holds fewer than 2 points")
    final = np.trapezoid(output[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    band = BAND * abs(final)
    if band == 0:
        raise wave.WaveError("final value is zero")
    if np.max(np.abs(output[tail] - final)) > FLATNESS * band:
        raise wave.WaveError(f"output moves by more than {FLATNESS * BAND:.2%} in the "
                             f"final-value window before {stop:g} s")
    return final, band


def settle_time(time, output, start, stop, window):
    """Time from start until the output last leaves the band of its final value before stop."""
    final, band = window_final(time, output, start, stop, window)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    deviation = output[inside] - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) == 0:
        raise wave.WaveError(f"output is already within 1% of its final value at {start:g} s")
    last = outside[-1]
    if last == len(inside) - 1:
        raise wave.WaveError(f"output never settles after the edge at {start:g} s")
    edge = np.sign(deviation[last]) * band
    share = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    index = inside[last]
    return time[index] + share * (time[index + 1] - time[index]) - start


def measure(arguments):
    time, output, gain = wave.read(arguments.file, [arguments.output, arguments.gain])

    # one rise of the gain pin, then one fall
    threshold = (gain.min() + gain.max()) / 2
    ups = rising(time, gain, threshold)
    downs = rising(time, -gain, -threshold)
    if len(ups) != 1 or len(downs) != 1:
        raise wave.WaveError(f"gain pin has {len(ups)} rising and {len(downs)} falling edges, "
                             "one of each needed")
    if not ups[0] < downs[0]:
        raise wave.WaveError("gain pin falls before it rises")

    low = settle_time(time, output, ups[0], downs[0], arguments.final_window)
    high = settle_time(time, output, downs[0], time[-1], arguments.final_window)
    return [("lo_settle_us", low * 1e6), ("hi_settle_us", high * 1e6)]


def main():
    parser = argparse.ArgumentParser(description="Settling after a gain change and back")
    parser.add_argument("file")
    parser.add_argument("--output", required=True, help="differential output column")
    parser.add_argument("--gain", required=True, help="gain pin column, high for low gain")
    parser.add_argument("--final-window", type=float, required=True,
                        help="seconds before the next edge, or the record's end, that set "
                             "each final value")
    arguments = parser.parse_args()
    wave.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
