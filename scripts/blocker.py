# ------------------------------------------------------------------
# blocker.py
# In-band tone change and offset shift under a blocker
# ------------------------------------------------------------------

import argparse
import math

import numpy as np

import wave

PER_PERIOD = 2000
MAX_STEP   = 0.002


def analyse(name, arguments):
    time, output = wave.read(name, [arguments.output])
    uniform, (output,) = wave.last_periods(time, [output], arguments.freq, arguments.periods,
                                           PER_PERIOD, MAX_STEP)
    mean, (tone, blocker) = wave.phasors(uniform, output, [arguments.freq, arguments.blocker_freq])
    return mean, abs(tone), abs(blocker), np.ptp(output)


def measure(arguments):
    if arguments.blocker_freq <= 0 or arguments.blocker_freq == arguments.freq:
        raise wave.WaveError("the blocker needs a positive frequency of its own")
    mean_on, tone_on, blocker_on, _ = analyse(arguments.on, arguments)
    mean_off, tone_off, blocker_off, spread = analyse(arguments.off, arguments)
    if blocker_on <= blocker_off:
        raise wave.WaveError(f"no blocker at {arguments.blocker_freq:g} Hz in {arguments.on}")
    if spread == 0 or tone_off < spread / 4:
        raise wave.WaveError(f"no tone at {arguments.freq:g} Hz carries {arguments.off}")

    # a tone lost 40 dB under the blocker is a broken run, not a figure
    if tone_on < tone_off / 100:
        raise wave.WaveError(f"no tone at {arguments.freq:g} Hz in {arguments.on}")
    return [("tone_change_db", 20 * math.log10(tone_on / tone_off)),
            ("offset_shift_mv", (mean_on - mean_off) * 1e3),
            ("tone_on_mv", tone_on * 1e3),
            ("tone_off_mv", tone_off * 1e3),
            ("blocker_out_mv", blocker_on * 1e3)]


def main():
    parser = argparse.ArgumentParser(description="Tone change and offset shift under a blocker")
    parser.add_argument("on", help="record with the blocker")
    parser.add_argument("off", help="record without it")
    parser.add_argument("--output", required=True, help="differential output voltage column")
    parser.add_argument("--freq", type=float, required=True, help="tone in Hz")
    parser.add_argument("--blocker-freq", type=float, required=True, help="blocker in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole tone periods at the end")
    arguments = parser.parse_intermixed_args()
    wave.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
