import numpy as np
import pytest

from model.blocks import fit_curve, fit_surface, fit_volume, switch_unit, transconductor, virtual_supply
from model.spice import ModelError, read_blocks


def write_table(handle, columns):
    names = list(columns)
    handle.write(" ".join(names) + "\n")
    for row in np.column_stack([columns[name] for name in names]):
        handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


class TableSimulator:
    """Stands in for ngspice: each run writes the tables that a function of the deck name gives."""

    def __init__(self, folder, tables):
        self.folder, self.tables, self.temp, self.vdd = folder, tables, 27.0, 1.2

    def path(self, name):
        return self.folder / name

    def run(self, name, body):
        for file, blocks in self.tables[name]().items():
            with open(self.path(file), "w") as handle:
                for columns in blocks:
                    write_table(handle, columns)
        return ""


# FITS

def known_surface():
    rng = np.random.default_rng(7)
    c = np.zeros((6, 6))
    for a in range(6):
        for b in range(6 - a):
            c[a, b] = rng.uniform(0.5, 2.0) * rng.choice([-1, 1]) * 1e-3
    return c


def evaluate(c, x, y):
    return sum(c[a, b] * x**a * y**b for a in range(c.shape[0]) for b in range(c.shape[1]))


def test_surface_fit_recovers_a_known_polynomial():
    c = known_surface()
    x, y = [grid.ravel() for grid in np.meshgrid(np.linspace(-0.1, 0.1, 21), np.linspace(-0.1, 0.1, 21))]
    np.testing.assert_allclose(fit_surface(x, y, evaluate(c, x, y)), c, rtol=1e-6)


def known_volume(seed):
    rng = np.random.default_rng(seed)
    c = np.zeros((6, 6, 6))
    for a in range(6):
        for b in range(6 - a):
            for d in range(6 - a - b):
                c[a, b, d] = rng.uniform(0.5, 2.0) * rng.choice([-1, 1]) * 1e-3
    return c


def evaluate_volume(c, x, y, z):
    return sum(c[a, b, d] * x**a * y**b * z**d for a in range(6) for b in range(6) for d in range(6))


def test_volume_fit_recovers_a_known_polynomial():
    c = known_volume(11)
    x, y, z = [grid.ravel() for grid in np.meshgrid(*[np.linspace(-0.1, 0.1, 9)] * 3)]
    np.testing.assert_allclose(fit_volume(x, y, z, evaluate_volume(c, x, y, z)), c, rtol=1e-6)


# Listed miss: with numpy 2.4.6 on this machine c[5] reads 1.5e-12, because dividing by 0.05**5
# lifts the rounding of the data itself above the 1e-12 bound. It passed on earlier runs.
@pytest.mark.xfail(reason="c[5] reads 1.5e-12 against 1e-12 with numpy 2.4.6, rounding of the data", strict=False)
def test_curve_fit_recovers_a_known_cubic():
    v = np.linspace(-0.05, 0.05, 21)
    c = fit_curve(v, 5.7e-3 * v - 6.6e-3 * v**2 - 2.35e-2 * v**3)
    np.testing.assert_allclose(c[1:4], [5.7e-3, -6.6e-3, -2.35e-2], rtol=1e-6)
    np.testing.assert_allclose(c[[0, 4, 5]], 0, atol=1e-12)


def test_curve_fit_adds_no_higher_terms_at_the_edge():
    v = np.linspace(-0.05, 0.05, 21)
    c = fit_curve(v, 5.7e-3 * v - 6.6e-3 * v**2 - 2.35e-2 * v**3)
    np.testing.assert_allclose(c[1:4], [5.7e-3, -6.6e-3, -2.35e-2], rtol=1e-6)
    edge = np.abs(v).max() ** np.array([0, 4, 5])
    np.testing.assert_allclose(c[[0, 4, 5]] * edge, 0, atol=1e-15)


# TABLES

def test_garbled_table_raises(tmp_path):
    path = tmp_path / "gm_grid.txt"
    path.write_text(" v(in) v(out) i(vout)\n 4.5e-01 4.5e-01 1.1e-03\n 4.6e-01 4.5e-01 nonsense\n")
    with pytest.raises(ModelError):
        read_blocks(path)
    path.write_text(" v(in) v(out) i(vout)\n 4.5e-01 4.5e-01\n")
    with pytest.raises(ModelError):
        read_blocks(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(ModelError):
        read_blocks(tmp_path / "absent.txt")


# BLOCKS ON SYNTHETIC TABLES

def supply_grids(c, s, supply, levels, points=21, span=0.1):
    x, y = [grid.ravel() for grid in np.meshgrid(np.linspace(-span, span, points), np.linspace(-span, span, points))]
    return [{"v(in)": 0.5524 + x, "v(out)": 0.5523 + y, "v(vgm)": np.full(x.size, supply + z),
             "i(vout)": evaluate_volume(c, x, y, z), "i(vsup)": evaluate_volume(s, x, y, z)} for z in levels]


def test_transconductor_takes_the_supply_pin_as_a_third_terminal(tmp_path):
    c, s = known_volume(3), known_volume(5)
    c[1, 0, 0], c[0, 1, 0], c[0, 0, 1], c[0, 0, 0] = -7.9e-3, -2.9e-4, 1.3e-4, 0.0
    s[0, 0, 0] = -5.4e-4
    bias = {"gm_bias.txt": [{"i(vsup)": [-5.4e-4], "v(in)": [0.5524], "v(out)": [0.5523]}]}
    grids = {"gm_grid.txt": supply_grids(c, s, 1.16, np.linspace(-0.1, 0.1, 11))}
    block = transconductor(TableSimulator(tmp_path, {"gm_bias": lambda: bias, "gm_grid": lambda: grids}), 1.16)
    assert block.bias_v == pytest.approx(0.5523)
    assert block.supply_v == pytest.approx(1.16)
    assert block.supply_ma == pytest.approx(0.54)
    assert block.gm == pytest.approx(7.9e-3, rel=1e-6)
    assert block.go == pytest.approx(2.9e-4, rel=1e-6)
    kept = np.add.outer(np.add.outer(np.arange(4), np.arange(4)), np.arange(4)) <= 3
    np.testing.assert_allclose(block.g[kept], c[:4, :4, :4][kept], rtol=1e-6, atol=1e-9)
    s[0, 0, 0] = 0
    np.testing.assert_allclose(block.s[kept], s[:4, :4, :4][kept], rtol=1e-6, atol=1e-9)
    assert np.all(block.g[~kept] == 0) and np.all(block.s[~kept] == 0)

    held = block.without_supply()
    assert held.g[0, 0, 1] == block.g[0, 0, 1] and held.g[1, 0, 0] == block.g[1, 0, 0]
    assert held.g[1, 0, 1] == 0 and held.g[0, 0, 2] == 0 and held.g[2, 0, 0] == block.g[2, 0, 0]
    assert np.all(held.s == 0)


def test_transconductor_needs_the_whole_grid(tmp_path):
    bias = {"gm_bias.txt": [{"i(vsup)": [-5.4e-4], "v(in)": [0.55], "v(out)": [0.55]}]}
    c, s = known_volume(3), known_volume(5)
    levels = np.linspace(-0.1, 0.1, 11)
    short = {"gm_grid.txt": supply_grids(c, s, 1.16, levels)[:-1]}
    with pytest.raises(ModelError):
        transconductor(TableSimulator(tmp_path, {"gm_bias": lambda: bias, "gm_grid": lambda: short}), 1.16)
    cut = supply_grids(c, s, 1.16, levels)
    cut[4] = {name: column[:-1] for name, column in cut[4].items()}
    with pytest.raises(ModelError):
        transconductor(TableSimulator(tmp_path, {"gm_bias": lambda: bias, "gm_grid": lambda: {"gm_grid.txt": cut}}), 1.16)
    unstepped = {"gm_grid.txt": supply_grids(c, s, 1.16, np.zeros(11))}
    with pytest.raises(ModelError):
        transconductor(TableSimulator(tmp_path, {"gm_bias": lambda: bias, "gm_grid": lambda: unstepped}), 1.16)


# VIRTUAL SUPPLY READING

def conversion_nodes(vgm, nbias=0.62, drift=0.0, lo=2.4e9):
    time = np.linspace(0, 300e-9, 30001)
    ripple = 2e-3 * np.sin(2 * np.pi * lo * time)
    return {"time": time, "v(ifp)": np.zeros_like(time), "v(xdut.xcore.vgm)": vgm + ripple + drift * time / 300e-9,
            "v(xdut.nbias)": np.full_like(time, nbias)}


def test_virtual_supply_is_read_over_the_gain_interval():
    supply = virtual_supply(conversion_nodes(1.153), 1.2, 2.4e9, 100e-9, 300e-9)
    assert supply.vgm == pytest.approx(1.153, abs=1e-5)
    assert supply.nbias == pytest.approx(0.62)
    assert abs(supply.drift_mv) < 0.05


@pytest.mark.parametrize("nodes", [
    {name: values for name, values in conversion_nodes(1.15).items() if name != "v(xdut.xcore.vgm)"},
    {name: values for name, values in conversion_nodes(1.15).items() if name != "v(xdut.nbias)"},
    {**conversion_nodes(1.15), "v(xdut.xcore.vgm)": np.full(30001, np.nan)},
    conversion_nodes(0.0),
    conversion_nodes(1.35),
    conversion_nodes(1.15, nbias=1.4),
    conversion_nodes(1.15, drift=0.1),
    {**conversion_nodes(1.15), "time": np.linspace(0, 200e-9, 30001)},
], ids=["no vgm", "no nbias", "nan", "at ground", "over vdd", "nbias over vdd", "drifting", "too short"])
def test_missing_or_garbled_vgm_reading_fails(nodes):
    with pytest.raises(ModelError):
        virtual_supply(nodes, 1.2, 2.4e9, 100e-9, 300e-9)


def test_garbled_vgm_column_fails(tmp_path):
    from measure.waveform import MeasureError, load_table
    path = tmp_path / "nodes.dat"
    path.write_text(" time v(ifp) v(xdut.xcore.vgm) v(xdut.nbias)\n 0 0 1.15 0.62\n 1e-9 0 garbled 0.62\n")
    with pytest.raises(MeasureError):
        load_table(path)


def terminal_grids(gates, surfaces, span=0.01, points=7):
    y, i = [grid.ravel() for grid in np.meshgrid(np.linspace(-span, span, points), np.linspace(-span, span, points))]
    return [{"v(yp)": y, "v(ifp)": i, "v(lop)": np.full(y.size, gate), "i(vyp)": -2 * evaluate(c, y, i)}
            for gate, c in zip(gates, surfaces)]


def test_switch_unit_is_half_the_pair(tmp_path):
    gates = [0.5, 1.0]
    v = np.linspace(-0.05, 0.05, 21)
    g1 = np.array([3.8e-4, 5.7e-3])

    def deck():
        sweeps = [{"v(yp)": v, "v(lop)": np.full(21, gate), "i(vyp)": -2 * (g * v - 0.5 * g * v**2)}
                  for gate, g in zip(gates, g1)]
        noises = [{"frequency": [1e6], "onoise_spectrum": [np.sqrt(2 * 4.14e-21 * g)]} for g in g1]
        surfaces = [np.array([[0.0, -g], [g, 0.0]]) for g in g1]
        return {"switch_unit.txt": sweeps, "switch_noise.txt": noises,
                "switch_terminal.txt": terminal_grids(gates, surfaces)}

    unit = switch_unit(TableSimulator(tmp_path, {"switch_unit": deck}), gates)
    np.testing.assert_allclose(unit.g1, g1, rtol=1e-6)
    np.testing.assert_allclose(unit.g2, -0.5 * g1, rtol=1e-6)
    np.testing.assert_allclose(unit.noise, 4.14e-21 * g1, rtol=1e-6)
    np.testing.assert_allclose(unit.terminal[:, 1, 0], g1, rtol=1e-6)
    np.testing.assert_allclose(unit.terminal[:, 0, 1], -g1, rtol=1e-6)


def test_switch_unit_fits_both_terminals(tmp_path):
    gates = [0.3, 0.7, 1.0]
    surfaces = []
    for scale in (4e-6, 2.1e-3, 5.7e-3):
        c = known_surface() * scale / 1e-3
        c[0, 0] = 0.0
        surfaces.append(c)
    v = np.linspace(-0.05, 0.05, 21)

    def deck():
        sweeps = [{"v(yp)": v, "v(lop)": np.full(21, gate), "i(vyp)": -2 * evaluate(c, v, 0 * v)}
                  for gate, c in zip(gates, surfaces)]
        noises = [{"frequency": [1e6], "onoise_spectrum": [1e-12]} for _ in gates]
        return {"switch_unit.txt": sweeps, "switch_noise.txt": noises,
                "switch_terminal.txt": terminal_grids(gates, surfaces, span=0.1, points=11)}

    unit = switch_unit(TableSimulator(tmp_path, {"switch_unit": deck}), gates, terminal_span=0.1, terminal_points=11)
    kept = np.add.outer(np.arange(4), np.arange(4)) <= 3
    assert unit.terminal.shape == (3, 4, 4)
    for a, c in zip(unit.terminal, surfaces):
        np.testing.assert_allclose(a[kept], c[:4, :4][kept], rtol=1e-6, atol=1e-9 * np.abs(c).max())
        assert np.all(a[~kept] == 0)
    np.testing.assert_allclose(unit.g1, [c[1, 0] for c in surfaces], rtol=1e-6)


def test_switch_unit_needs_the_whole_terminal_grid(tmp_path):
    v = np.linspace(-0.05, 0.05, 21)
    surface = np.array([[0.0, -1e-3], [1e-3, 0.0]])
    grid = terminal_grids([0.5], [surface])[0]
    short = {"switch_unit.txt": [{"v(yp)": v, "v(lop)": np.full(21, 0.5), "i(vyp)": -2e-3 * v}],
             "switch_noise.txt": [{"frequency": [1e6], "onoise_spectrum": [1e-12]}],
             "switch_terminal.txt": [{name: column[:-1] for name, column in grid.items()}]}
    with pytest.raises(ModelError):
        switch_unit(TableSimulator(tmp_path, {"switch_unit": lambda: short}), [0.5])


def test_switch_unit_counts_its_gates(tmp_path):
    v = np.linspace(-0.05, 0.05, 21)
    one = {"switch_unit.txt": [{"v(yp)": v, "v(lop)": np.zeros(21), "i(vyp)": -v}],
           "switch_noise.txt": [{"frequency": [1e6], "onoise_spectrum": [1e-12]}],
           "switch_terminal.txt": terminal_grids([0.0], [np.array([[0.0, -0.5], [0.5, 0.0]])])}
    with pytest.raises(ModelError):
        switch_unit(TableSimulator(tmp_path, {"switch_unit": lambda: one}), [0.5, 1.0])
