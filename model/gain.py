import numpy as np


def conversion(core, intermediate, network=None, loading=True):
    """Differential IF voltage over differential RF pin voltage, RF at f_lo + f_IF, from the solved network.

    With loading, the pin voltage includes the part that the source and IF nodes feed back to the input."""
    network = network or core.networks["dm"]
    frequency = network.frequencies(intermediate)
    rf = network.index(1)
    injection = np.zeros((2, len(frequency)), dtype=complex)
    injection[:, rf] = core.source("r", frequency[rf])
    voltages = network.solve(intermediate, injection)
    pins = core.inner("r", "pin", frequency[rf])
    if loading:
        pins = pins + core.inner("y", "pin", frequency[rf]) * voltages[0, rf] + core.inner("i", "pin", frequency[rf]) * voltages[1, rf]
    return 2 * voltages[1, network.index(0)] / pins


def resonant_tail(transconductance, share, load_ohms, tank_ohms):
    """G = (2/pi) Gm k_in k_o [RL || (8/pi^2) Zt], with Gm k_in given as one transconductance and k_o as share."""
    commutated = 8 / np.pi**2 * tank_ohms
    return 2 / np.pi * transconductance * share * load_ohms * commutated / (load_ohms + commutated)


def expression_terms(core, intermediate):
    """Gm k_in, k_o, RL and Zt as the expression takes them, from the same frozen runs at the RF frequency.

    Gm k_in is the short-circuit current into the source node per pin volt. k_o is the share of it that the
    core's own loss at the source node, with the quad idle, leaves to RL || (8/pi^2) Zt."""
    rf = core.lo + intermediate
    transconductance = abs(2 * core.source("r", rf)[0] / core.inner("r", "pin", rf))
    load_ohms = 1 / core.outer["load"](intermediate).real
    tank_ohms = 1 / core.outer["tank"](rf).real
    own = 1 / core.idle_matrix("y", "i")(np.array([rf]))[0, 0, 0].real
    commutated = 8 / np.pi**2 * tank_ohms
    external = load_ohms * commutated / (load_ohms + commutated)
    return transconductance, own / (own + external), load_ohms, tank_ohms


def error_budget(core, intermediate):
    """Change of the model's gain in dB when each approximation of the solution is taken coarser or left out."""
    reference = 20 * np.log10(abs(conversion(core, intermediate)))
    variants = {
        "harmonics K-2": dict(network=core.network("dm", harmonics=core.harmonics - 2)),
        "half the LO phases, K-1": dict(network=core.network("dm", harmonics=core.harmonics - 1, every=2)),
        "capacitance at the column frequency": dict(network=core.network("dm", charge=False)),
        "no input loading": dict(loading=False),
    }
    return {label: 20 * np.log10(abs(conversion(core, intermediate, **options))) - reference
            for label, options in variants.items()}
