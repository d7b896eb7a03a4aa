# ------------------------------------------------------------------
# thd.py
# Harmonic distortion over whole periods of a tone
# ------------------------------------------------------------------

import argparse
import math

import numpy as np

import wave

PER_PERIOD   = 256
MAX_STEP     = 0.01
HARMONICS    = range(2, 11)
VPPD_TARGET  = 1.00
VPPD_SPREAD  = 0.02


def spectrum(name, column, freq, periods):
    """Samples of the last whole periods and the amplitude in each FFT bin."""
    time, signal = wave.read(name, [column])
    _, (samples,) = wave.last_periods(time, [signal], freq, periods, PER_PERIOD, MAX_STEP)
    return samples, np.abs(np.fft.rfft(samples)) * 2 / len(samples)


def measure(arguments):
    samples, bins = spectrum(arguments.file, arguments.signal, arguments.freq,
                             arguments.periods)

    # bin k * periods holds harmonic k, because the window spans whole periods
    amplitude = {k: bins[k * arguments.periods] for k in [1, *HARMONICS]}
    if np.ptp(samples) == 0 or amplitude[1] < np.ptp(samples) / 4:
        raise wave.WaveError(f"no tone at {arguments.freq:g} Hz carries the signal")

    if arguments.hd3:
        if amplitude[3] <= 0:
            raise wave.WaveError("third harmonic is exactly zero")
        return [("hd3_db", 20 * math.log10(amplitude[3] / amplitude[1]))]

    vppd = 2 * amplitude[1]
    if abs(vppd - VPPD_TARGET) > VPPD_SPREAD:
        raise wave.WaveError(f"vppd {vppd:.4f} is outside {VPPD_TARGET} +/- {VPPD_SPREAD}")
    distortion = math.sqrt(sum(amplitude[k] ** 2 for k in HARMONICS))
    if distortion <= 0:
        raise wave.WaveError("harmonics are exactly zero")
    return [("thd_db", 20 * math.log10(distortion / amplitude[1])), ("vppd", vppd)]


def main():
    parser = argparse.ArgumentParser(description="THD of the last whole periods of a tone")
    parser.add_argument("file")
    parser.add_argument("signal")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end")
    parser.add_argument("--hd3", action="store_true",
                        help="print hd3_db of an open-loop stage instead, with no amplitude gate")
    arguments = parser.parse_intermixed_args()
    wave.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
