import numpy as np

from .spice import ModelError

# A periodically switched linear network, solved over the LO harmonics. A signal at base frequency f has
# components at f + k f_lo for k = -K..K. An admittance that follows the LO phase, y(t) = sum_m Y_m e^{j m w t},
# couples component l into component k through Y_{k-l}. The conversion matrix of the whole half circuit is
# solved for the two port voltages at every harmonic.

Y, I = 0, 1


def fourier(samples, orders):
    """Coefficients c_m of a waveform sampled at N equal phases, for m in orders (|m| < N/2)."""
    samples = np.asarray(samples)
    count = samples.shape[0]
    if np.max(np.abs(orders)) >= count / 2:
        raise ModelError(f"{count} phases cannot resolve order {np.max(np.abs(orders))}")
    theta = 2 * np.pi * (np.arange(count) + 0.5) / count
    kernel = np.exp(-1j * np.outer(orders, theta)) / count
    return np.tensordot(kernel, samples, axes=(1, 0))


def fit_switched(frequency, change):
    """Conductance and capacitance that give a phase's change of admittance, G + j 2 pi f C, by least squares."""
    conductance = np.mean(change.real, axis=-1)
    omega = 2 * np.pi * frequency
    capacitance = np.sum(change.imag * omega, axis=-1) / np.sum(omega**2)
    model = conductance[..., None] + 1j * omega * capacitance[..., None]
    scale = np.max(np.abs(change)) or 1.0
    return conductance, capacitance, float(np.max(np.abs(change - model)) / scale)


class Network:
    """One mode of the half circuit: ports y (source node) and i (IF node).

    idle(f): 2x2 admittance of the core with the quad idle, a function of frequency.
    conductance, capacitance: [phase, 2, 2] change from idle at each LO phase.
    outer(f): admittances of the tank at y and the load at i, each a function of frequency.
    """

    def __init__(self, lo, harmonics, idle, conductance, capacitance, outer, charge=True):
        self.lo = lo
        self.harmonics = harmonics
        self.idle = idle
        self.outer = outer
        self.charge = charge
        orders = np.arange(-2 * harmonics, 2 * harmonics + 1)
        self.conductance = dict(zip(orders, fourier(conductance, orders)))
        self.capacitance = dict(zip(orders, fourier(capacitance, orders)))

    @property
    def orders(self):
        return np.arange(-self.harmonics, self.harmonics + 1)

    def frequencies(self, base):
        return base + self.orders * self.lo

    def matrix(self, base):
        size = len(self.orders)
        frequency = self.frequencies(base)
        idle = self.idle(frequency)
        tank, load = self.outer(frequency)
        matrix = np.zeros((2 * size, 2 * size), dtype=complex)
        # A capacitance that follows the LO carries d(C v)/dt, so it takes the frequency of the row. The other
        # choice, that of the column, is kept for the error budget.
        for row, k in enumerate(self.orders):
            for column, l in enumerate(self.orders):
                at = frequency[row] if self.charge else frequency[column]
                block = self.conductance[k - l] + 2j * np.pi * at * self.capacitance[k - l]
                if row == column:
                    block = block + idle[:, :, row] + np.diag([tank[row], load[row]])
                matrix[2 * row:2 * row + 2, 2 * column:2 * column + 2] = block
        return matrix

    def solve(self, base, injection):
        """Port voltages [2, harmonics] for currents injected into the ports, injection [2, harmonics]."""
        injection = np.asarray(injection, dtype=complex)
        if injection.shape != (2, len(self.orders)):
            raise ModelError(f"injection of shape {injection.shape} for {len(self.orders)} harmonics")
        voltages = np.linalg.solve(self.matrix(base), injection.T.reshape(-1))
        return voltages.reshape(len(self.orders), 2).T

    def transfer(self, base):
        """Output transfer: the IF voltage at k = 0 per unit current injected at each port and harmonic."""
        inverse = np.linalg.inv(self.matrix(base))
        centre = self.harmonics
        return inverse[2 * centre + I, :].reshape(len(self.orders), 2).T

    def index(self, k):
        return k + self.harmonics
