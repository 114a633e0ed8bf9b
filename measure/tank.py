import numpy as np

from .waveform import MeasureError


def resonance(frequency, impedance):
    """Frequency of the largest impedance magnitude, refined by a parabola through three points."""
    magnitude = np.abs(impedance)
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise MeasureError("the resonance lies at the edge of the sweep")
    left, centre, right = magnitude[index - 1 : index + 2]
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    return float(frequency[index] + offset * (frequency[index + 1] - frequency[index]))


def plan_gain(gm, k_in, k_o, rl, zt):
    """(2/pi) Gm k_in k_o [RL || (8/pi^2) Zt], the commutated resonant-tail gain for 50% windows."""
    tank = 8 / np.pi**2 * zt
    return 2 / np.pi * gm * k_in * k_o * rl * tank / (rl + tank)


def output_share(node, tank, rl, zt):
    """Share of the transconductor's current that is not lost in its own output, at resonance."""
    other = 1 / node - 1 / tank
    if np.real(other) <= 0:
        raise MeasureError("the node loses less than the tank alone")
    own = 1 / np.real(other)
    external = rl * (8 / np.pi**2 * zt) / (rl + 8 / np.pi**2 * zt)
    return own / (own + external)
