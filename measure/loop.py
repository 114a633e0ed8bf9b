import numpy as np

from .waveform import MeasureError


def admittance(z11, z12, z21, z22):
    """Invert the two-node impedance matrix taken by current injection at each node."""
    det = z11 * z22 - z12 * z21
    if np.any(det == 0):
        raise MeasureError("singular impedance matrix")
    return z22 / det, -z12 / det, -z21 / det, z11 / det


def device_return_ratio(y11, y12, y21, y22):
    """Return ratio of the transconductance from node 1 (gate) to node 2 (drain).

    The mutual term -y12 is the passive path (feedback resistor and Cgd), so the
    device's own transconductance is y21 - y12.
    """
    return (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)


def loop_product(y11, y12, y21, y22):
    """Gain around a two-node loop broken at one coupling: y12 y21 / (y11 y22)."""
    return y12 * y21 / (y11 * y22)


def unwrapped_degrees(ratio):
    return np.degrees(np.unwrap(np.angle(ratio)))


def phase_margin(frequency, ratio):
    """180 degrees plus the phase of T where |T| first falls through one."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is under one at the lowest frequency")
    if np.real(ratio[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls under one")
    index = below[0]
    phase = unwrapped_degrees(ratio)
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + crossing)


def peak_db(ratio):
    return float(20 * np.log10(np.max(np.abs(ratio))))
