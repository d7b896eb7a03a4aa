# ------------------------------------------------------------------
# transient.py
# Large-signal half circuit in the time domain
# ------------------------------------------------------------------
"""Time-domain differential half circuit with the stages' measured curves.

The nodes are i, a, z and o of the small-signal model, without its
transconductance poles and the class-AB lag pair. The first stage is its measured current over the
input plus the fitted output conductance, and a is held inside the range
that the class-AB sweep covers by a steep conductance beyond it. The
class-AB stages are their differential curve over (a, o), which caps the
current where one side can no longer follow, so the output clips there.
Many cases run side by side, each with its own sum of input tones, and
are integrated by BDF2 with a Newton solve each step.
"""

import numpy as np

from . import tia

# nodes of the small-signal model that the half circuit keeps, in this order
KEPT = [tia.I, tia.A, tia.Z, tia.O]
I, A, Z, O = range(len(KEPT))
CLAMP_S = 1e-3


class ConvergenceError(ArithmeticError):
    pass


def matrices(p):
    """Linear conductance and capacitance of the large-signal half circuit.

    They are the small-signal model's on the nodes i, a, z and o, less the
    class-AB output conductance, which the stage's measured curve carries.
    """
    g, c = tia.matrices(p)
    nodes = np.ix_(KEPT, KEPT)
    g, c = g[nodes], c[nodes]
    g[O, O] -= p.g2_s
    return g, c


def nonlinear(v, output_stage, first_stage, a_low, a_high):
    """Currents leaving each node through the stages, and their Jacobian."""
    into_a, d_input = first_stage(v[:, I], slope=True)
    drawn, d_x, d_y = output_stage(v[:, A], v[:, O], slope=True)
    beyond = np.where(v[:, A] > a_high, v[:, A] - a_high,
                      np.where(v[:, A] < a_low, v[:, A] - a_low, 0.0))
    clamp = np.where(beyond != 0, CLAMP_S, 0.0)

    current = np.zeros_like(v)
    current[:, A] = -into_a + CLAMP_S * beyond
    current[:, O] = drawn
    jacobian = np.zeros(v.shape + (4,))
    jacobian[:, A, I] = -d_input
    jacobian[:, A, A] = clamp
    jacobian[:, O, A] = d_x
    jacobian[:, O, O] = d_y
    return current, jacobian


def simulate(p, output_stage, first_stage, tones, duration_s, step_s=1e-9,
             tolerance_v=1e-9, iterations=30):
    """Half-circuit node voltages over time for each case.

    tones is (cases, tones, 2): amplitude in A and frequency in Hz of each
    sine of differential input current. Returns time (steps) and v
    (cases, steps, 4), with the output node at index O (vod = 2 v_o).
    Cases whose Newton solve does not settle are returned as NaN.
    """
    tones = np.asarray(tones, dtype=float)
    cases = tones.shape[0]
    g, c = matrices(p)
    a_low, a_high = output_stage.x[0], output_stage.x[-1]
    steps = int(round(duration_s / step_s))
    time = np.arange(steps + 1) * step_s
    v = np.zeros((cases, steps + 1, 4))
    failed = np.zeros(cases, dtype=bool)

    def source(t):
        u = np.zeros((cases, 4))
        u[:, I] = np.sum(tones[:, :, 0] * np.sin(2 * np.pi * tones[:, :, 1] * t), axis=1)
        return u

    for n in range(1, steps + 1):
        # backward Euler for the first step, BDF2 after it
        if n == 1:
            weight, history = 1.0, v[:, 0]
        else:
            weight, history = 1.5, 2.0 * v[:, n - 1] - 0.5 * v[:, n - 2]
        u = source(time[n])
        guess = v[:, n - 1] + (v[:, n - 1] - v[:, n - 2] if n > 1 else 0.0)
        for _ in range(iterations):
            current, jacobian = nonlinear(guess, output_stage, first_stage, a_low, a_high)
            residual = (weight * guess - history) @ c.T / step_s + guess @ g.T + current - u
            matrix = weight * c / step_s + g + jacobian
            update = np.linalg.solve(matrix, residual[:, :, None])[:, :, 0]
            update[failed] = 0.0
            guess = guess - update
            if np.max(np.abs(update)) < tolerance_v:
                break
        else:
            stuck = np.max(np.abs(update), axis=1) >= tolerance_v
            failed |= stuck
        v[:, n] = guess
    v[failed] = np.nan
    return time, v


def phasor(time, signal, frequency, start_s):
    """Complex amplitude of one frequency over the record from start_s (whole periods)."""
    window = time >= start_s - 1e-15
    t, x = time[window], signal[..., window]
    weights = np.full(len(t), 1.0)
    weights[0] = weights[-1] = 0.5
    span = t[-1] - t[0]
    return 2 * np.sum(weights * x * np.exp(-2j * np.pi * frequency * (t - t[0])), axis=-1) \
        * (t[1] - t[0]) / span
