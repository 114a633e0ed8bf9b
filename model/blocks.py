import re
from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, mean_over

from .spice import ModelError, Simulator, read_blocks, read_raw

BOLTZMANN = 1.380649e-23


@dataclass
class Transconductor:
    bias_v: float
    supply_ma: float
    supply_v: float  # vdd pin, held at the virtual supply's operating voltage
    g: np.ndarray  # g[a, b, c] multiplies vi**a * vo**b * vs**c, current out of the out port
    s: np.ndarray  # same terms, current out of the vdd pin into the virtual supply

    @property
    def gm(self):
        return -self.g[1, 0, 0]

    @property
    def go(self):
        return -self.g[0, 1, 0]

    def without_supply(self):
        """The same block with every nonlinear term in vs, and the supply pin's own current, taken out."""
        g = self.g.copy()
        order = np.add.outer(np.add.outer(np.arange(4), np.arange(4)), np.arange(4))
        g[(order >= 2) & (np.arange(4)[None, None, :] >= 1)] = 0
        return Transconductor(self.bias_v, self.supply_ma, self.supply_v, g, np.zeros_like(self.s))


@dataclass
class Supply:
    vgm: float  # V, mean over the interval
    nbias: float  # V
    drift_mv: float  # vgm's change from the first to the second half of the interval


@dataclass
class SwitchUnit:
    gates: np.ndarray
    g1: np.ndarray
    g2: np.ndarray
    g3: np.ndarray
    noise: np.ndarray  # A^2/Hz, one-sided, at vds = 0
    terminal: np.ndarray  # terminal[k, m, n] multiplies vy**m * vi**n, m + n <= 3, current from y into the switch


@dataclass
class UnitFlicker:
    gate: float  # V
    current: float  # A, into the drain
    frequency: np.ndarray
    density: np.ndarray  # gate-referred 1/f part, V^2/Hz

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0] * (1 - 1e-9)) or np.any(frequency > self.frequency[-1] * (1 + 1e-9)):
            raise ModelError(f"the unit's flicker was swept from {self.frequency[0]:.3g} to {self.frequency[-1]:.3g} Hz")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))


# FITS

def fit_surface(x, y, z, degree=5):
    """Least-squares c[a, b] of z = sum c[a, b] x**a y**b over a + b <= degree."""
    scale = max(np.abs(x).max(), np.abs(y).max())
    terms = [(a, b) for a in range(degree + 1) for b in range(degree + 1 - a)]
    basis = np.column_stack([(x / scale) ** a * (y / scale) ** b for a, b in terms])
    solution = np.linalg.lstsq(basis, z, rcond=None)[0]
    c = np.zeros((degree + 1, degree + 1))
    for (a, b), value in zip(terms, solution):
        c[a, b] = value / scale ** (a + b)
    return c


def fit_volume(x, y, z, w, degree=5):
    """Least-squares c[a, b, d] of w = sum c[a, b, d] x**a y**b z**d over a + b + d <= degree."""
    scale = max(np.abs(x).max(), np.abs(y).max(), np.abs(z).max())
    terms = [(a, b, d) for a in range(degree + 1) for b in range(degree + 1 - a) for d in range(degree + 1 - a - b)]
    basis = np.column_stack([(x / scale) ** a * (y / scale) ** b * (z / scale) ** d for a, b, d in terms])
    solution = np.linalg.lstsq(basis, w, rcond=None)[0]
    c = np.zeros((degree + 1,) * 3)
    for (a, b, d), value in zip(terms, solution):
        c[a, b, d] = value / scale ** (a + b + d)
    return c


def fit_curve(x, y, degree=5):
    """Least-squares c[n] of y = sum c[n] x**n."""
    scale = np.abs(x).max()
    basis = np.vander(x / scale, degree + 1, increasing=True)
    return np.linalg.lstsq(basis, y, rcond=None)[0] / scale ** np.arange(degree + 1)


# DECKS

def bias_deck(table, supply):
    return f"""xgm in out vgm 0 fold_gm
vsup vgm 0 dc {supply:.9g}
.control
set wr_vecnames
set wr_singlescale
op
wrdata {table} i(vsup) v(in) v(out)
.endc"""


def grid_deck(table, bias_in, bias_out, supply, span, points, supply_span, supply_points):
    step = 2 * span / (points - 1)
    supplies = " ".join(f"{value:.9g}" for value in supply + np.linspace(-supply_span, supply_span, supply_points))
    return f"""xgm in out vgm 0 fold_gm
vsup vgm 0 dc {supply:.9g}
vin in 0 dc {bias_in:.9g}
vout out 0 dc {bias_out:.9g}
.control
set wr_vecnames
set wr_singlescale
set appendwrite
foreach level {supplies}
  alter vsup = $level
  dc vin {bias_in - span:.9g} {bias_in + span:.9g} {step:.9g} vout {bias_out - span:.9g} {bias_out + span:.9g} {step:.9g}
  wrdata {table} v(in) v(out) v(vgm) i(vout) i(vsup)
  destroy all
end
.endc"""


def switch_deck(sweep_table, noise_table, terminal_table, gates, span, points, terminal_span, terminal_points):
    # Switch B (lon at 0 V) stays in the yp current, so its leakage is included in every figure.
    # At a gate of 0 V it equals switch A, and the unit figures there are twice a unit's own.
    # With one frequency ngspice makes no integrated-noise plot, so the spectrum is still the
    # current plot when wrdata runs. Switch D also loads ifp in the terminal sweep, which is why
    # the current is taken from vyp and never from vifp. The terminal sweep stops half a step past
    # its last point, so a rounded step neither drops nor adds a point.
    values = " ".join(f"{gate:.6g}" for gate in gates)
    step = 2 * terminal_span / (terminal_points - 1)
    terminal = f"{-terminal_span:.9g} {terminal_span + step / 2:.9g} {step:.9g}"
    return f"""xq lop lon yp 0 ifp ifn 0 fold_quad
vlop lop 0 dc 0
vlon lon 0 dc 0
vyp yp 0 dc 0 ac 1
vifp ifp 0 dc 0
vifn ifn 0 dc 0
bsense sense 0 v = i(vyp)
.control
set wr_vecnames
set wr_singlescale
set appendwrite
foreach gate {values}
  alter vlop = $gate
  dc vyp {-span:.9g} {span:.9g} {2 * span / (points - 1):.9g}
  wrdata {sweep_table} v(yp) v(lop) i(vyp)
  noise v(sense) vyp lin 1 1e6 1e6
  wrdata {noise_table} onoise_spectrum
  dc vyp {terminal} vifp {terminal}
  wrdata {terminal_table} v(yp) v(ifp) v(lop) i(vyp)
  destroy all
end
.endc"""


def flicker_deck(unit, gate, current, raw, sweep):
    # The ideal current source leaves the drain unloaded, so inoise is the unit's own gate-referred noise at
    # exactly the mean current, whatever vds that takes.
    return f"""xunit drain gate 0 0 {unit}
vgate gate 0 dc {gate:.6f} ac 1
ibias 0 drain dc {current:.6g}
.control
set filetype=ascii
noise v(drain) vgate {sweep} 1
setplot noise1
write {raw}
.endc"""


# READERS

FLICKER = re.compile(r"_flicker(#\d+)?$")


def quad_unit(netlist_text):
    """Model and sizes of fold_quad's first switch unit, as written after its four nets."""
    body = re.search(r"^\.subckt\s+fold_quad\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ModelError("the netlist holds no fold_quad")
    for line in body.group(0).splitlines()[1:-1]:
        words = line.split(";")[0].split()
        if len(words) >= 6 and words[0][0] in "xX" and words[2] in ("lop", "lon"):
            return " ".join(words[5:])
    raise ModelError("fold_quad has no unit on lop or lon")


def read_flicker(path):
    """Frequency and gate-referred 1/f density of the unit from its .noise output."""
    table = read_raw(path)
    if "inoise_spectrum" not in table or "onoise_spectrum" not in table:
        raise ModelError(f"{path} holds no noise spectrum")
    parts = [values for name, values in table.items() if FLICKER.search(name)]
    if not parts:
        raise ModelError(f"{path} holds no flicker source")
    if np.any(table["inoise_spectrum"] <= 0) or np.any(table["onoise_spectrum"] <= 0):
        raise ModelError(f"{path} has a gate with no gain to the drain")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    density = sum(part**2 for part in parts) / gain**2
    if np.any(density <= 0):
        raise ModelError(f"{path} gives the unit no flicker")
    return table["frequency"], density


# BLOCKS

def transconductor(sim, supply, span=0.1, points=21, supply_span=0.1, supply_points=11):
    """fold_gm with its vdd pin on a source at the virtual supply's voltage, swept as a third terminal.

    The header and its MIM are left out: in a DC sweep the header would pin the PMOS current, while at RF
    the MIM holds the virtual supply and the PMOS carries most of Gm."""
    bias = read_blocks(_run(sim, "gm_bias", lambda name: bias_deck(name, supply)))[0]
    supply_ma = -1e3 * float(bias["i(vsup)"][0])

    # The gate leakage through the feedback resistor lifts in a few uV above out. Each port is
    # held at its own operating point, so the fit has no offset current.
    bias_in, bias_out = float(bias["v(in)"][0]), float(bias["v(out)"][0])
    tables = read_blocks(_run(sim, "gm_grid", lambda name: grid_deck(
        name, bias_in, bias_out, supply, span, points, supply_span, supply_points)))
    if len(tables) != supply_points or any(len(table["i(vout)"]) != points**2 for table in tables):
        raise ModelError(f"gm_grid wrote {[len(table['i(vout)']) for table in tables]} points, "
                         f"not {supply_points} grids of {points**2}")
    table = {name: np.concatenate([block[name] for block in tables]) for name in tables[0]}
    levels = supply + np.linspace(-supply_span, supply_span, supply_points)
    if not np.allclose([block["v(vgm)"][0] for block in tables], levels, atol=1e-6):
        raise ModelError("gm_grid did not step the supply pin")
    deltas = table["v(in)"] - bias_in, table["v(out)"] - bias_out, table["v(vgm)"] - supply
    g = fit_volume(*deltas, table["i(vout)"])[:4, :4, :4]
    s = fit_volume(*deltas, table["i(vsup)"])[:4, :4, :4]
    order = np.add.outer(np.add.outer(np.arange(4), np.arange(4)), np.arange(4))
    g[order > 3] = 0
    s[order > 3] = 0
    s[0, 0, 0] = 0
    return Transconductor(bias_out, supply_ma, supply, g, s)


def virtual_supply(nodes, vdd, lo, start, stop, limit_mv=20.0):
    """Operating levels of vgm and nbias from the conversion run, over the interval the gain is read in."""
    levels = {}
    for name, vector in (("vgm", "v(xdut.xcore.vgm)"), ("nbias", "v(xdut.nbias)")):
        if vector not in nodes:
            raise ModelError(f"the conversion run wrote no {vector}")
        values = np.asarray(nodes[vector], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{vector} holds nan or inf")
        try:
            levels[name] = mean_over(nodes["time"], values, lo, start, stop)
        except MeasureError as error:
            raise ModelError(str(error)) from error
    if not 0.5 * vdd < levels["vgm"] <= vdd + 1e-3:
        raise ModelError(f"vgm reads {levels['vgm']:.4f} V, outside half vdd to vdd ({vdd:.3f} V)")
    if not 0 < levels["nbias"] < vdd:
        raise ModelError(f"nbias reads {levels['nbias']:.4f} V, outside the supply")
    middle = (start + stop) / 2
    halves = [mean_over(nodes["time"], nodes["v(xdut.xcore.vgm)"], lo, first, second)
              for first, second in ((start, middle), (middle, stop))]
    drift = 1e3 * (halves[1] - halves[0])
    if abs(drift) > limit_mv:
        raise ModelError(f"vgm moves {drift:.1f} mV over the interval, so it has not settled")
    return Supply(levels["vgm"], levels["nbias"], drift)


def switch_unit(sim, gates, span=0.05, points=21, terminal_span=0.01, terminal_points=7):
    gates = np.asarray(gates, dtype=float)
    noise_file = sim.path("switch_noise.txt")
    terminal_file = sim.path("switch_terminal.txt")
    for path in (noise_file, terminal_file):
        path.unlink(missing_ok=True)
    sweeps = read_blocks(_run(sim, "switch_unit", lambda name: switch_deck(
        name, noise_file.name, terminal_file.name, gates, span, points, terminal_span, terminal_points)))
    noises = read_blocks(noise_file)
    grids = read_blocks(terminal_file)
    if not len(sweeps) == len(noises) == len(grids) == len(gates):
        raise ModelError(f"switch_unit wrote {len(sweeps)} sweeps, {len(noises)} noise points and "
                         f"{len(grids)} terminal grids for {len(gates)} gates")
    if any(len(grid["i(vyp)"]) != terminal_points**2 for grid in grids):
        raise ModelError(f"a switch_unit terminal grid is not {terminal_points}x{terminal_points}")
    for tables in (sweeps, grids):
        if not np.allclose([table["v(lop)"][0] for table in tables], gates, atol=1e-6):
            raise ModelError("switch_unit did not step the gate")

    # two units of switch A in parallel
    c = np.array([fit_curve(table["v(yp)"], -table["i(vyp)"]) for table in sweeps]) / 2
    noise = np.array([table["onoise_spectrum"][0] ** 2 for table in noises]) / 2

    # The third-order terms of the terminal fit drift about in proportion to the span, even
    # below 10 mV, so the span is kept narrow to give the derivatives at 0 V.
    terminal = np.array([fit_surface(grid["v(yp)"], grid["v(ifp)"], -grid["i(vyp)"])[:4, :4] for grid in grids]) / 2
    order = np.add.outer(np.arange(4), np.arange(4))
    terminal[:, order > 3] = 0
    return SwitchUnit(gates, c[:, 1], c[:, 2], c[:, 3], noise, terminal)


def unit_flicker(sim, gate, current, sweep="dec 10 1e3 1e7"):
    raw = sim.path("unit_flicker.raw")
    raw.unlink(missing_ok=True)
    unit = quad_unit(sim.netlist.read_text())
    sim.run("unit_flicker", flicker_deck(unit, gate, current, raw.name, sweep))
    frequency, density = read_flicker(raw)
    return UnitFlicker(gate, current, frequency, density)


def _run(sim, name, deck):
    # The switch deck appends to its tables, so old ones are removed first.
    table = sim.path(f"{name}.txt")
    table.unlink(missing_ok=True)
    sim.run(name, deck(table.name))
    return table


# HAND CHECK

if __name__ == "__main__":
    import sys
    sim = Simulator()
    gm = transconductor(sim, float(sys.argv[1]) if len(sys.argv) > 1 else sim.vdd)
    print(f"Vb {gm.bias_v:.4f} V, supply {gm.supply_ma:.4f} mA, gm {1e3 * gm.gm:.4f} mS, go {1e3 * gm.go:.4f} mS")
    for a, b, c in [(2, 0, 0), (3, 0, 0), (1, 1, 0), (0, 2, 0), (2, 1, 0), (1, 2, 0), (0, 3, 0), (0, 0, 1), (1, 0, 1), (0, 1, 1)]:
        print(f"g[{a},{b},{c}] {gm.g[a, b, c]:+.5e}  s[{a},{b},{c}] {gm.s[a, b, c]:+.5e} A/V^{a + b + c}")

    unit = switch_unit(sim, [0.0, 0.3, 0.5, 0.7, 0.9, 1.0])
    ratio = unit.noise / (4 * BOLTZMANN * (sim.temp + 273.15) * unit.g1)
    print("gate V   g1 S         g2 A/V^2     g3 A/V^3     noise A^2/Hz  noise/4kTg1")
    for row in zip(unit.gates, unit.g1, unit.g2, unit.g3, unit.noise, ratio):
        print("{:5.2f}  {:+.4e}  {:+.4e}  {:+.4e}  {:.4e}    {:.4f}".format(*row))

    terms = [(m, order - m) for order in (1, 2, 3) for m in range(order, -1, -1)]
    print("gate V " + " ".join(f"a[{m},{n}]".rjust(11) for m, n in terms))
    for gate, a in zip(unit.gates, unit.terminal):
        print(f"{gate:5.2f} " + " ".join(f"{a[m, n]:+.4e}" for m, n in terms))
