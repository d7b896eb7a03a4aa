# ------------------------------------------------------------------
# tia.py
# Gain, poles, noise and distortion equations of the TIA
# ------------------------------------------------------------------
"""Differential half circuit of the TIA.

Node voltages are half the differential ones (v_o = vod / 2), and the
source current is the differential input current, which enters one input
and leaves the other. Each feedback network runs from an input to the
opposite output, so in the half circuit it ties the input to minus the
output: its admittance appears with a plus sign off the diagonal.
"""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# i input, f first-stage current after its pole, a first-stage output,
# z between Cc and Rz, h class-AB drive after its lag pair, g the same after
# its far pole, o output
NODES = ("i", "f", "a", "z", "h", "g", "o")
I, F, A, Z, H, G, O = range(len(NODES))


@dataclass
class NoiseFit:
    """Noise current density S(f) = white_a2hz + flicker_a2hz / f**exponent, in A^2/Hz."""
    white_a2hz: float
    flicker_a2hz: float
    exponent: float

    def density(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.white_a2hz + self.flicker_a2hz / freq ** self.exponent


@dataclass
class Parameters:
    """Half-circuit elements, SI units throughout (S, ohm, F, Hz, degrees C)."""

    # folded cascode: transconductance into a, its pole, output conductance and capacitance
    gm1_s: float
    pole1_hz: float
    g1_s: float
    c1_f: float
    cin_f: float

    # class-AB stage: transconductance, its far pole, output conductance and
    # capacitance, Miller capacitor and nulling resistor
    gm2_s: float
    pole2_hz: float
    g2_s: float
    c2_f: float
    cc_f: float
    rz_ohm: float

    # feedback network of one side: series R || C, shunt capacitance at each end
    rf_ohm: float
    cf_f: float
    cshunt_f: float

    # lag pair of the class-AB drive (the error amplifiers' lag branch); by
    # default a pole and zero at one frequency, which cancel
    lag_pole_hz: float = 1e15
    lag_zero_hz: float = 1e15

    temp_c: float = 27.0

    # bench surroundings: mixer capacitance per input, load per output, differential load
    cmix_f: float = 10e-12
    cload_f: float = 2e-12
    rload_ohm: float = 20e3

    # differential short-circuit noise currents at a and at the output, by device group
    noise_a: dict = field(default_factory=dict)
    noise_o: dict = field(default_factory=dict)


# ------------------------------------------------------------------
# Nodal equations
# ------------------------------------------------------------------

def matrices(p):
    """Conductance and capacitance matrices, (G + sC) v = injected currents."""
    g = np.zeros((len(NODES), len(NODES)))
    c = np.zeros_like(g)

    def branch(matrix, k, m, value):
        matrix[k, k] += value
        matrix[m, m] += value
        matrix[k, m] -= value
        matrix[m, k] -= value

    # input: mixer, amplifier input and one feedback shunt
    c[I, I] += p.cmix_f + p.cin_f + p.cshunt_f

    # feedback from i to minus o, in both halves
    for matrix, value in ((g, 1 / p.rf_ohm), (c, p.cf_f)):
        matrix[I, I] += value
        matrix[O, O] += value
        matrix[I, O] += value
        matrix[O, I] += value

    # first-stage pole: v_f = v_i / (1 + s / w1)
    g[F, F] = 1.0
    g[F, I] = -1.0
    c[F, F] = 1 / (2 * np.pi * p.pole1_hz)

    # a falls as the input rises: gm1 v_f leaves a
    g[A, F] += p.gm1_s
    g[A, A] += p.g1_s
    c[A, A] += p.c1_f

    # Miller branch a - Cc - z - Rz - o
    branch(c, A, Z, p.cc_f)
    branch(g, Z, O, 1 / p.rz_ohm)

    # lag pair: v_h (1 + s / wp) = v_a (1 + s / wz)
    g[H, H] = 1.0
    g[H, A] = -1.0
    c[H, H] = 1 / (2 * np.pi * p.lag_pole_hz)
    c[H, A] = -1 / (2 * np.pi * p.lag_zero_hz)

    # far pole: v_g = v_h / (1 + s / w2)
    g[G, G] = 1.0
    g[G, H] = -1.0
    c[G, G] = 1 / (2 * np.pi * p.pole2_hz)

    # output falls as a rises: gm2 v_g leaves o; half the differential load per side
    g[O, G] += p.gm2_s
    g[O, O] += p.g2_s + 2 / p.rload_ohm
    c[O, O] += p.c2_f + p.cload_f + p.cshunt_f
    return g, c


def solve(p, freq, node, current=1.0):
    """Node voltages (frequencies x nodes) for a current injected into one node."""
    g, c = matrices(p)
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    system = g[None, :, :] + 2j * np.pi * freq[:, None, None] * c[None, :, :]
    source = np.zeros((len(freq), len(NODES), 1), dtype=complex)
    source[:, node, 0] = current
    return np.linalg.solve(system, source)[:, :, 0]


def transimpedance(p, freq):
    """Differential transimpedance vod / i_in in ohm, complex."""
    return 2 * solve(p, freq, I)[:, O]


def poles(p):
    """Closed-loop poles in Hz (complex), slowest first."""
    g, c = matrices(p)
    roots = np.linalg.eigvals(-np.linalg.solve(c, g)) / (2 * np.pi)
    return roots[np.argsort(np.abs(roots))]


def bandwidth(p, reference_hz=10e3, stop_hz=100e6):
    """Frequency in Hz where |Z_T| first falls 3 dB below its value at reference_hz."""
    edge = 20 * np.log10(abs(transimpedance(p, reference_hz)[0])) - 3
    freq = np.logspace(np.log10(reference_hz), np.log10(stop_hz), 2001)
    level = 20 * np.log10(np.abs(transimpedance(p, freq)))
    below = np.nonzero(level < edge)[0]
    if len(below) == 0:
        raise ValueError(f"no -3 dB point below {stop_hz:g} Hz")
    low, high = freq[below[0] - 1], freq[below[0]]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if 20 * np.log10(abs(transimpedance(p, middle)[0])) < edge:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def input_noise(p, freq):
    """Input-referred differential current noise in A/rtHz, total and by source.

    A source of density S at node k gives S |H_k / H_i|^2 at the input, where
    H_k is the output's response to a unit current at k. Each feedback
    resistor's current enters i and o together, as one half-circuit source of
    2kT/Rf. The differential load gives 4kT/R_L at o.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    kt = BOLTZMANN * (p.temp_c + KELVIN)
    h_i = solve(p, freq, I)[:, O]
    h_a = solve(p, freq, A)[:, O]
    h_o = solve(p, freq, O)[:, O]

    power = {"feedback resistors": 2 * kt / p.rf_ohm * np.abs(1 + h_o / h_i) ** 2,
             "output load": 4 * kt / p.rload_ohm * np.abs(h_o / h_i) ** 2}
    for group, fit in p.noise_a.items():
        power[group] = fit.density(freq) * np.abs(h_a / h_i) ** 2
    for group, fit in p.noise_o.items():
        power[f"{group} (output)"] = fit.density(freq) * np.abs(h_o / h_i) ** 2
    total = np.sqrt(sum(power.values()))
    return total, {name: np.sqrt(value) for name, value in power.items()}


# ------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------

SAMPLES = 256


def distortion(p, output_stage, first_stage, freq=50e3, vppd=1.0, harmonics=range(2, 10)):
    """Harmonics of vod at a given output level, by harmonic injection.

    The linear half circuit gives v_a, v_o and v_i at the fundamental. The
    stages' curves, less their linear parts, are run over one period, and
    each harmonic of the remainder is injected back into the linear circuit
    at its own frequency, which applies the loop gain there.
    output_stage(x, y) is the current drawn from o at a = x, o = y and
    first_stage(v) the current into a at i = v, both about the operating
    point. Returns {k: |V_k| / |V_1|} and the THD in dB.
    """
    drive = vppd / 2 / abs(transimpedance(p, freq)[0])
    fundamental = solve(p, freq, I, drive)[0]
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    wave = lambda node: np.real(fundamental[node] * np.exp(1j * phase))
    x, y, v = wave(A), wave(O), wave(I)

    # remainders of both curves, as currents leaving o and a
    step = 1e-4
    slope_x = (output_stage(step, 0.0) - output_stage(-step, 0.0)) / (2 * step)
    slope_y = (output_stage(0.0, step) - output_stage(0.0, -step)) / (2 * step)
    slope_v = (first_stage(step) - first_stage(-step)) / (2 * step)
    leaving_o = output_stage(x, y) - slope_x * x - slope_y * y
    leaving_a = -(first_stage(v) - slope_v * v)

    spectrum_o = 2 * np.fft.rfft(leaving_o) / SAMPLES
    spectrum_a = 2 * np.fft.rfft(leaving_a) / SAMPLES
    ratios = {}
    for k in harmonics:
        from_o = solve(p, k * freq, O, -spectrum_o[k])[0, O]
        from_a = solve(p, k * freq, A, -spectrum_a[k])[0, O]
        ratios[k] = abs(from_o + from_a) / abs(fundamental[O])
    total = np.sqrt(sum(value ** 2 for value in ratios.values()))
    return ratios, 20 * np.log10(total)
