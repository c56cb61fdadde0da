"""Start-up envelope of the tank from the seed to the settled amplitude."""

import numpy as np
from scipy.integrate import solve_ivp


def growth_rate(conductance, susceptance_slope):
    """Envelope rate -G / (dB/domega) of a tank with net conductance G; 1/s."""
    return -conductance / susceptance_slope


def limited_conductance(small_signal, alpha, beta, knee):
    """Net conductance against amplitude: G(A) = alpha + beta / A down to the knee,
    then straight to the small-signal value at A = 0."""
    at_knee = alpha + beta / knee

    def conductance(amplitude):
        if amplitude >= knee:
            return alpha + beta / amplitude
        return small_signal + (at_knee - small_signal) * amplitude / knee

    return conductance


def envelope(time, seed, tail, rate_off, conductance, susceptance_slope):
    """Envelope at each time from the seed, as the tail current wakes.

    tail(t) is the tail current's share of its final value. The pair's
    negative conductance follows it, so the rate blends the disabled tank's
    decay, rate_off, with the growth that conductance(A) gives once the tail
    is full, where the envelope settles.
    """
    time = np.asarray(time, dtype=float)

    def derivative(t, state):
        share = min(max(tail(t), 0.0), 1.0)
        grown = growth_rate(conductance(np.exp(state[0])), susceptance_slope)
        return [(1 - share) * rate_off + share * grown]

    solution = solve_ivp(derivative, (time[0], time[-1]), [np.log(seed)], t_eval=time,
                         max_step=(time[-1] - time[0]) / 2000, rtol=1e-8, atol=1e-10)
    if not solution.success:
        raise RuntimeError(f"envelope: {solution.message}")
    return np.exp(solution.y[0])


def step(wake_time):
    """A tail that is off until wake_time and full after it."""
    return lambda t: 1.0 if t >= wake_time else 0.0


def sampled(time, current):
    """A tail from a sampled current, as its share of the mean of the last fifth of the run."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = float(np.mean(current[time >= time[0] + 0.8 * (time[-1] - time[0])]))
    if not np.isfinite(final) or final <= 0:
        raise ValueError("the tail current has no positive final value")
    share = current / final
    return lambda t: float(np.interp(t, time, share, right=1.0))


def rise_time(time, value, final, enable_time, fraction=0.9):
    """Time from enable to the first point where value reaches fraction of final."""
    above = np.nonzero(value >= fraction * final)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return max(time[0] - enable_time, 0.0)
    level = fraction * final
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    reached = time[index - 1] + share * (time[index] - time[index - 1])
    return reached - enable_time
