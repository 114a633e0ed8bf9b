import re
from pathlib import Path

import numpy as np

from .switched import I

# With no DC current in the quad, a DC output needs a switch whose conductance follows the LO to rectify a
# voltage at the LO rate across it. The LO reaches the source and IF nodes through the gate capacitances, in
# common mode, so a balanced quad gives no differential DC. A unit's threshold or mobility mismatch unbalances
# it. Each unit's DC current is the mean of g(t) v_ds(t) over the period, with the node waveforms of the
# transistor run.

UNITS = {  # switch: gate, source node, IF node, sign of its current in the differential IF
    "A": ("lop", "yp", "ifp", +1), "B": ("lon", "yp", "ifn", -1),
    "C": ("lop", "yn", "ifn", -1), "D": ("lon", "yn", "ifp", +1),
}


def kit_mismatch(header_text):
    """Threshold and mobility mismatch coefficients of sg13_lv_nmos from the kit's mismatch file (V um, um)."""
    library = re.search(r"^\.lib\s+(\S*cornerMOSlv\.lib)", header_text, re.M)
    if not library:
        raise ValueError("the header names no cornerMOSlv.lib")
    text = (Path(library.group(1)).parent / "sg13g2_moslv_mismatch.lib").read_text()

    def parameter(name):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ValueError(f"the kit's mismatch file has no {name}")
        return float(found.group(1))
    return parameter("sg13g2_lv_nmos_delvto_mm"), parameter("sg13g2_lv_nmos_factuo_mm")


def unit_area_um2(width=5.0, length=0.13):
    return width * length


def currents(conductance, slope, nodes):
    """Nominal DC current of one unit of each switch, and its change per volt of threshold and per unit of mobility."""
    result = {}
    for switch, (gate_name, source, drain, sign) in UNITS.items():
        across = nodes[source] - nodes[drain]
        nominal = np.mean(conductance[gate_name] * across)
        per_volt = -np.mean(slope[gate_name] * across)
        result[switch] = (sign * nominal, sign * per_volt, sign * nominal)
    return result


def estimate(core, unit, transistor, phases, header_text):
    """Systematic offset and its 3 sigma spread from unit mismatch, both in mV of differential IF."""
    grid = np.linspace(unit.gates[2 * phases:].min(), unit.gates[2 * phases:].max(), len(unit.gates[2 * phases:]))
    order = np.argsort(unit.gates[2 * phases:])
    g_grid = unit.g1[2 * phases:][order]
    derivative = np.gradient(g_grid, grid)
    conductance = {name: np.interp(transistor[name], grid, g_grid) for name in ("lop", "lon")}
    slope = {name: np.interp(transistor[name], grid, derivative) for name in ("lop", "lon")}
    per_unit = currents(conductance, slope, transistor["nodes"])

    # Differential DC output per ampere of DC current into ifp and out of ifn
    network = core.networks["dm"]
    transresistance = float(np.real(2 * network.transfer(1e3)[I, network.index(0)]))
    delvto, factuo = kit_mismatch(header_text)
    sigma_vt = delvto / np.sqrt(unit_area_um2())
    sigma_mobility = factuo / np.sqrt(unit_area_um2())

    scale = transresistance / 2
    systematic = sum(2 * nominal for nominal, _, _ in per_unit.values()) * scale
    variances = {}
    for switch, (_, per_volt, mobility) in per_unit.items():
        variances[f"threshold, switch {switch}"] = 2 * (per_volt * sigma_vt * scale) ** 2
        variances[f"mobility, switch {switch}"] = 2 * (mobility * sigma_mobility * scale) ** 2
    variance = sum(variances.values())
    return {"systematic_mv": 1e3 * systematic, "sigma3_mv": 3e3 * np.sqrt(variance), "sigma_vt_mv": 1e3 * sigma_vt,
            "variance_shares": {label: value / variance for label, value in variances.items()}}
