import re
from pathlib import Path

import numpy as np

from .spice import ModelError
from .switched import I, Y, fourier

# With no DC current in the quad, a DC output needs a switch whose conductance follows the LO to rectify a
# voltage at the LO rate across it. The LO reaches the source and IF nodes through the gate capacitances, in
# common mode, so a balanced quad gives no differential DC. A unit's threshold or mobility mismatch unbalances
# it. The change of a unit's current, g(t) v_ds(t) with the node waveforms of the transistor run, is injected at
# every LO harmonic and carried to the DC output by the solved network, which commutates it as it does a signal.

UNITS = {  # switch: gate, source-node terminal, IF terminal, sign at y and at i of its current in the half circuit
    "A": ("lop", "yp", "ifp", -1, +1), "B": ("lon", "yp", "ifn", -1, -1),
    "C": ("lop", "yn", "ifn", +1, -1), "D": ("lon", "yn", "ifp", +1, +1),
}


def kit_mismatch(header_text):
    """Threshold and mobility mismatch coefficients of sg13_lv_nmos from the kit's mismatch file (V um, um)."""
    library = re.search(r"^\.lib\s+(\S*cornerMOSlv\.lib)", header_text, re.M)
    if not library:
        raise ModelError("the header names no cornerMOSlv.lib")
    text = (Path(library.group(1)).parent / "sg13g2_moslv_mismatch.lib").read_text()

    def parameter(name):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ModelError(f"the kit's mismatch file has no {name}")
        return float(found.group(1))
    return parameter("sg13g2_lv_nmos_delvto_mm"), parameter("sg13g2_lv_nmos_factuo_mm")


def unit_area_um2(width=5.0, length=0.13):
    return width * length


def to_output(network, waveform, switch):
    """Differential DC output per unit of a current waveform from a unit's source-node terminal to its IF terminal."""
    _, _, _, at_y, at_i = UNITS[switch]
    transfer = network.transfer(1e3)
    harmonics = fourier(waveform, network.orders)
    return float(np.real(np.sum((at_y * transfer[Y] + at_i * transfer[I]) * harmonics)))


def estimate(core, unit, transistor, phases, header_text):
    """Offset of the balanced quad and its 3 sigma spread from unit mismatch, both in mV of differential IF."""
    swing = slice(2 * phases, None)
    order = np.argsort(unit.gates[swing])
    grid, g_grid = unit.gates[swing][order], unit.g1[swing][order]
    slope_grid = np.gradient(g_grid, grid)
    network = core.networks["dm"]
    nodes = transistor["nodes"]
    delvto, factuo = kit_mismatch(header_text)
    sigma_vt = delvto / np.sqrt(unit_area_um2())
    sigma_mobility = factuo / np.sqrt(unit_area_um2())

    systematic, variances = 0.0, {}
    for switch, (gate, source, drain, _, _) in UNITS.items():
        across = nodes[source] - nodes[drain]
        conductance = np.interp(transistor[gate], grid, g_grid)
        slope = np.interp(transistor[gate], grid, slope_grid)
        systematic += 2 * to_output(network, conductance * across, switch)
        per_volt = to_output(network, -slope * across, switch)
        per_mobility = to_output(network, conductance * across, switch)
        variances[f"threshold, switch {switch}"] = 2 * (per_volt * sigma_vt) ** 2
        variances[f"mobility, switch {switch}"] = 2 * (per_mobility * sigma_mobility) ** 2
    variance = sum(variances.values())
    return {"systematic_mv": 1e3 * systematic, "sigma3_mv": 3e3 * np.sqrt(variance), "sigma_vt_mv": 1e3 * sigma_vt,
            "variance_shares": {label: value / variance for label, value in variances.items()}}
