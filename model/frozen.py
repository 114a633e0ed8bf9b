import numpy as np

from .spice import ModelError, read_blocks
from .switched import Network, fit_switched

# The extracted core is held at each LO phase by DC sources on lop and lon, with its four ports held at 0 V
# by voltage sources. Port currents then give its admittance, and the RF source, a current into xp and a current
# into vgm its short-circuit currents. Copies of the core in one deck share the gate sources, one nbias source at
# its level in the conversion run, and one operating point.
# Differential mode (dm) drives p and n in antiphase, common mode (cm) in phase.

PORTS = ("yp", "yn", "ifp", "ifn")
DRIVES = {
    "r": {}, "x": {},
    "y": {"yp": 1, "yn": -1}, "i": {"ifp": 1, "ifn": -1},
    "yc": {"yp": 1, "yn": 1}, "ic": {"ifp": 1, "ifn": 1}, "xc": {}, "sc": {},
}
PHASED = ("y", "i", "yc", "ic")
OUTER = {"tank": ("yp", "yn"), "tankc": ("yp", "yn"), "load": ("ifp", "ifn"), "loadc": ("ifp", "ifn")}


def core_copy(name):
    drive = DRIVES[name]
    lines = [f"x{name} rfp_{name} rfn_{name} lop lon yp_{name} yn_{name} ifp_{name} ifn_{name} nbias vdd 0 fold_core"]
    if name == "r":
        lines += ["vrf erf 0 dc 0 ac 1", "erfp erfp 0 erf 0 0.5", "erfn erfn 0 erf 0 -0.5",
                  "rrfp erfp rfp_r 25", "rrfn erfn rfn_r 25"]
    else:
        lines += [f"rrfp_{name} rfp_{name} 0 25", f"rrfn_{name} rfn_{name} 0 25"]
    for port in PORTS:
        lines.append(f"v{port}_{name} {port}_{name} 0 dc 0 ac {drive.get(port, 0)}")
    if name == "x":
        lines += ["ixp_x 0 xx.xp dc 0 ac 1", "ixn_x 0 xx.xn dc 0 ac -1"]
    if name == "xc":
        lines += ["ixp_xc 0 xxc.xp dc 0 ac 1", "ixn_xc 0 xxc.xn dc 0 ac 1"]
    if name == "sc":
        lines += ["ivgm_sc 0 xsc.vgm dc 0 ac 1"]
    return lines


def outer_copy(name):
    first, second = OUTER[name]
    sign = -1 if name in ("tank", "load") else 1
    lines = [f"v{first}_{name} {first}_{name} 0 dc 0 ac 1", f"v{second}_{name} {second}_{name} 0 dc 0 ac {sign}"]
    if name.startswith("tank"):
        lines += [f"xt_{name} {first}_{name} {second}_{name} 0 fold_tank"]
    else:
        lines += [f"xl_{name} {first}_{name} {second}_{name} 0 fold_load"]
        lines += [f"xcl{node}_{name} {node}_{name} 0 cap_cmim w=25.8u l=25.8u" for node in (first, second)]
    lines += [f"xw{node}_{name} {node}_{name} 0 cparasitic c=10f" for node in (first, second)]
    return lines


def core_vectors(name):
    vectors = [f"i(v{port}_{name})" for port in PORTS]
    vectors += [f"v(x{name}.{node})" for node in ("xp", "xn", "inp", "inn", "vgm")]
    return vectors + [f"v(rfp_{name})", f"v(rfn_{name})"]


def outer_vectors(name):
    return [f"i(v{port}_{name})" for port in OUTER[name]]


def bands(lo, harmonics, half_width, step):
    """ac sweeps that cover baseband and a band around each LO harmonic."""
    sweeps = ["ac dec 20 1e3 1e8"]
    points = int(round(2 * half_width / step)) + 1
    for k in range(1, harmonics + 1):
        sweeps.append(f"ac lin {points} {k * lo - half_width:.6g} {k * lo + half_width:.6g}")
    return sweeps


def grid(base, lo, harmonics):
    """ac sweeps at base + k lo for k = 0..K and at k lo - base for k = 1..K."""
    return [f"ac lin {harmonics + 1} {base:.6g} {base + harmonics * lo:.6g}",
            f"ac lin {harmonics} {lo - base:.6g} {harmonics * lo - base:.6g}"]


def deck(lo, harmonics, idle, phases, nbias, base=10e6, half_width=30e6, step=1e6):
    """Deck text: dense sweeps of every copy at the idle gate, then the phased copies at each LO phase."""
    lines = ["vdd vdd 0 {vdd}", f"vnbias nbias 0 dc {nbias:.6f}", f"vlop lop 0 dc {idle:.6f}", f"vlon lon 0 dc {idle:.6f}"]
    for name in DRIVES:
        lines += core_copy(name)
    for name in OUTER:
        lines += outer_copy(name)
    idle_vectors = " ".join(sum((core_vectors(name) for name in DRIVES), []) + sum((outer_vectors(n) for n in OUTER), []))
    phased_vectors = " ".join(f"i(v{port}_{name})" for name in PHASED for port in PORTS)
    # Each sweep's plot is destroyed once written. ngspice keeps every plot with every node of the eight
    # extracted copies, which took over 10 GB a run and had parallel runs killed for memory.
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for sweep in bands(lo, harmonics, half_width, step):
        control += [sweep, f"wrdata idle.dat {idle_vectors}", "destroy all"]
    for index, (positive, negative) in enumerate(phases):
        control += [f"alter vlop = {positive:.6f}", f"alter vlon = {negative:.6f}"]
        for sweep in grid(base, lo, harmonics):
            control += [sweep, f"wrdata phase{index // 16}.dat {phased_vectors}", "destroy all"]
    control += [".endc"]
    return "\n".join(lines + control)


def mode(table, name, kind):
    """Half-circuit quantities of one copy: port currents out of the core and inner voltages of the p side."""
    current = {port: table[f"i(v{port}_{name})"] for port in PORTS}
    if kind == "dm":
        y = (current["yp"] - current["yn"]) / 2
        i = (current["ifp"] - current["ifn"]) / 2
        inner = {node: (table[f"v(x{name}.{node}p)"] - table[f"v(x{name}.{node}n)"]) / 2
                 for node in ("x", "in") if f"v(x{name}.{node}p)" in table}
    else:
        y = (current["yp"] + current["yn"]) / 2
        i = (current["ifp"] + current["ifn"]) / 2
        inner = {node: (table[f"v(x{name}.{node}p)"] + table[f"v(x{name}.{node}n)"]) / 2
                 for node in ("x", "in") if f"v(x{name}.{node}p)" in table}
    if f"v(rfp_{name})" in table:
        inner["pin"] = table[f"v(rfp_{name})"] - table[f"v(rfn_{name})"]

    # vgm is one node of both halves, so it is read as it is in either mode. The dm half circuit has no vgm
    # term: it takes vgm at AC ground at every LO harmonic, which holds while the halves are mirror images. Any
    # swing that an extracted core's asymmetry leaves on vgm stays in its dm port currents.
    if f"v(x{name}.vgm)" in table:
        inner["s"] = table[f"v(x{name}.vgm)"]
    return y, i, inner


class Sampled:
    """A complex quantity sampled against frequency; read at any frequency, negative ones by conjugation."""

    def __init__(self, frequency, values):
        order = np.argsort(frequency)
        self.frequency = np.asarray(frequency, dtype=float)[order]
        self.values = np.asarray(values)[order]

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        magnitude = np.abs(frequency)
        if np.any(magnitude > self.frequency[-1] * (1 + 1e-9)):
            raise ModelError(f"frequency {magnitude.max():.4g} Hz lies above the sweep")
        above = np.clip(np.searchsorted(self.frequency, magnitude), 1, len(self.frequency) - 1)
        gap = self.frequency[above] - self.frequency[above - 1]
        if np.any(gap > 0.2 * np.maximum(magnitude, self.frequency[0])):
            raise ModelError("a frequency falls between the swept bands")
        reference = np.maximum(magnitude, self.frequency[0])
        value = np.interp(reference, self.frequency, self.values.real) + 1j * np.interp(reference, self.frequency, self.values.imag)
        return np.where(frequency < 0, np.conj(value), value)


def read_idle(path):
    """Every copy at the idle gate, joined over its sweeps."""
    blocks = read_blocks(path)
    joined = {name: np.concatenate([block[name] for block in blocks]) for name in blocks[0]}
    frequency = np.real(joined["frequency"])
    return frequency, joined


def read_phases(paths, count, harmonics, base, lo):
    """Port admittances of the phased copies: arrays [phase, frequency] with frequencies base + k lo, k = -K..K."""
    blocks = []
    for path in paths:
        blocks += read_blocks(path)
    if len(blocks) != 2 * count:
        raise ModelError(f"phase runs hold {len(blocks)} sweeps where {2 * count} were expected")
    frequency = base + np.arange(-harmonics, harmonics + 1) * lo
    tables = {}
    for name in PHASED:
        kind = "cm" if name.endswith("c") else "dm"
        rows_y, rows_i = [], []
        for index in range(count):
            positive, negative = blocks[2 * index], blocks[2 * index + 1]
            y_up, i_up, _ = mode(positive, name, kind)
            y_down, i_down, _ = mode(negative, name, kind)
            # k lo - base is the conjugate of -(k lo - base) = base - k lo
            rows_y.append(np.concatenate([np.conj(y_down[::-1]), y_up]))
            rows_i.append(np.concatenate([np.conj(i_down[::-1]), i_up]))
        tables[name] = (-np.array(rows_y), -np.array(rows_i))
    return frequency, tables


class Core:
    """The frozen core and its outer networks, ready for the switched solver in each mode."""

    def __init__(self, idle_path, phase_paths, phases, lo, harmonics, base):
        frequency, table = read_idle(idle_path)
        self.frequency = frequency
        self.lo, self.harmonics, self.base = lo, harmonics, base
        self.copies = {}
        for name in DRIVES:
            kind = "cm" if name.endswith("c") else "dm"
            y, i, inner = mode(table, name, kind)
            self.copies[name] = {"y": Sampled(frequency, y), "i": Sampled(frequency, i),
                                 **{node: Sampled(frequency, value) for node, value in inner.items()}}
        self.outer = {}
        for name, (first, second) in OUTER.items():
            one, two = table[f"i(v{first}_{name})"], table[f"i(v{second}_{name})"]
            self.outer[name] = Sampled(frequency, -(one - two) / 2 if name in ("tank", "load") else -(one + two) / 2)

        grid, tables = read_phases(phase_paths, len(phases), harmonics, base, lo)
        self.residual = {}
        self.switched = {}
        self.networks = {}
        for kind, (driven_y, driven_i) in {"dm": ("y", "i"), "cm": ("yc", "ic")}.items():
            idle = self.idle_matrix(driven_y, driven_i)
            change = np.empty((len(phases), 2, 2, len(grid)), dtype=complex)
            change[:, 0, 0], change[:, 1, 0] = tables[driven_y]
            change[:, 0, 1], change[:, 1, 1] = tables[driven_i]
            change -= idle(grid)[None]
            conductance, capacitance, residual = fit_switched(grid, change)
            self.residual[kind] = residual
            self.switched[kind] = (idle, conductance, capacitance)
            self.networks[kind] = self.network(kind)

    def network(self, kind, harmonics=None, every=1, charge=True):
        """The switched network of one mode; fewer harmonics or every n-th phase for the error budget."""
        idle, conductance, capacitance = self.switched[kind]
        tank, load = ("tank", "load") if kind == "dm" else ("tankc", "loadc")

        def outer(frequency):
            return self.outer[tank](frequency), self.outer[load](frequency)
        if every > 1:
            conductance = conductance.reshape(-1, every, 2, 2).mean(axis=1)
            capacitance = capacitance.reshape(-1, every, 2, 2).mean(axis=1)
        return Network(self.lo, harmonics or self.harmonics, idle, conductance, capacitance, outer, charge)

    def idle_matrix(self, driven_y, driven_i):
        """Admittance into the core with the quad idle: minus the current out of it per port volt."""
        by_y, by_i = self.copies[driven_y], self.copies[driven_i]

        def admittance(frequency):
            return -np.array([[by_y["y"](frequency), by_i["y"](frequency)],
                              [by_y["i"](frequency), by_i["i"](frequency)]])
        return admittance

    def source(self, name, frequency):
        """Short-circuit currents out of the core into ports y and i for a unit drive of copy name."""
        return np.array([self.copies[name]["y"](frequency), self.copies[name]["i"](frequency)])

    def inner(self, name, node, frequency):
        return self.copies[name][node](frequency)
