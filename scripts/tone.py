# ------------------------------------------------------------------
# tone.py
# Transimpedance from a least-squares tone fit
# ------------------------------------------------------------------

import argparse
import math

import numpy as np

import wave

PER_PERIOD = 64
MAX_STEP   = 0.02


def amplitude(time, samples, frequency):
    """Amplitude of the tone in a sine, cosine and offset fit."""
    _, (tone,) = wave.phasors(time, samples, [frequency])
    return abs(tone)


def measure(arguments):
    time, output, current = wave.read(arguments.file, [arguments.output, arguments.input])
    uniform, (output, current) = wave.last_periods(time, [output, current], arguments.freq,
                                                   arguments.periods, PER_PERIOD, MAX_STEP)
    voltage = amplitude(uniform, output, arguments.freq)
    drive = amplitude(uniform, current, arguments.freq)
    for name, fit, samples in [("output", voltage, output), ("input", drive, current)]:
        if np.ptp(samples) == 0 or fit < np.ptp(samples) / 4:
            raise wave.WaveError(f"no tone at {arguments.freq:g} Hz carries the {name}")
    return [("tz_dbohm", 20 * math.log10(voltage / drive)),
            ("vod_peak_mv", voltage * 1e3),
            ("iin_peak_ua", drive * 1e6)]


def main():
    parser = argparse.ArgumentParser(description="Transimpedance from a tone fit")
    parser.add_argument("file")
    parser.add_argument("--output", required=True, help="differential output voltage column")
    parser.add_argument("--input", required=True, help="input current column")
    parser.add_argument("--freq", type=float, required=True, help="tone in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end")
    arguments = parser.parse_intermixed_args()
    wave.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
