import numpy as np
import pytest

from model import blocks, gates, linearity, noise, offset
from model.blocks import UnitFlicker, quad_unit, read_flicker
from model.frozen import Sampled, read_phases
from model.spice import ModelError, Simulator, read_blocks, read_raw
from model.switched import I, Y, Network, fit_switched, fourier

KELVIN = 300.0


def write_raw(path, columns):
    """ASCII raw file of real vectors as ngspice writes it; repeated names are allowed."""
    names = [name for name, _ in columns]
    points = len(columns[0][1])
    lines = ["Title: noise", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t{columns[0][1][row]:.15e}")
        lines += [f"\t{values[row]:.15e}" for _, values in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def switched_pair(on_share, conductance=1e3, load=1.0, harmonics=24, phases=256, shunt=1e-9):
    """Half circuit of an ideal double-balanced quad: A ties y to i while on, B ties y to -i in the other half."""
    theta = (np.arange(phases) + 0.5) / phases
    a = np.where(theta < on_share, conductance, 0.0)
    b = np.where((theta >= 0.5) & (theta < 0.5 + on_share), conductance, 0.0)
    switches = np.zeros((phases, 2, 2))
    switches[:, 0, 0] = switches[:, 1, 1] = a + b
    switches[:, 0, 1] = switches[:, 1, 0] = b - a
    idle = lambda f: np.full((2, 2, len(f)), 1e-9 + 0j)  # noqa: E731
    outer = lambda f: (np.full(len(f), shunt + 0j), np.full(len(f), 1 / load + 0j))  # noqa: E731
    return Network(1.0, harmonics, idle, switches, np.zeros_like(switches), outer)


def test_ideal_square_windows_give_two_over_pi():
    network = switched_pair(0.5)
    injection = np.zeros((2, 2 * network.harmonics + 1), dtype=complex)
    injection[Y, network.index(1)] = 1.0
    voltages = network.solve(0.01, injection)
    assert abs(voltages[I, network.index(0)]) == pytest.approx(2 / np.pi, rel=0.01)


def test_shorter_windows_give_less():
    gains = []
    for share in (0.5, 0.35):
        network = switched_pair(share, shunt=1.0)
        injection = np.zeros((2, 2 * network.harmonics + 1), dtype=complex)
        injection[Y, network.index(1)] = 1.0
        gains.append(abs(network.solve(0.01, injection)[I, network.index(0)]))
    assert gains[1] < 0.97 * gains[0]


def test_resistor_gives_four_k_t_r():
    ohms = 7800.0
    network = switched_pair(0.5, load=ohms)
    transfer = network.transfer(1e-3)
    amplitude = np.zeros(4 * network.harmonics + 1, dtype=complex)
    amplitude[2 * network.harmonics] = np.sqrt(noise.thermal_current(ohms, KELVIN))
    density = noise.modulated(transfer[I], amplitude)
    assert density == pytest.approx(4 * noise.BOLTZMANN * KELVIN * ohms, rel=0.01)


def test_modulated_white_source_follows_its_mean_power():
    transfer = np.zeros(33, dtype=complex)
    transfer[16] = 3.0
    orders = np.arange(-32, 33)
    samples = np.where(np.arange(128) < 32, 2.0, 0.0)
    density = noise.modulated(transfer, fourier(samples, orders))
    assert density == pytest.approx(9.0 * np.mean(samples**2), rel=0.05)


def test_source_density_is_four_k_t_r_at_290_kelvin():
    assert noise.source_density() == pytest.approx(4 * 1.380649e-23 * 290 * 50)


def test_noise_figure_of_a_noiseless_stage_is_zero_db():
    assert noise.figure({"source, both sidebands": 2.0}, 2.0) == pytest.approx(0.0)
    assert noise.figure({"source, both sidebands": 2.0, "load": 2.0}, 2.0) == pytest.approx(10 * np.log10(2))
    with pytest.raises(ModelError):
        noise.figure({"load": 1.0}, 0.0)


def test_switching_pair_transfer_follows_eq_4_1():
    flicker, thermal = noise.switching_pair(100e-6, 1e9, 1e-9, 1e-10)
    assert flicker == pytest.approx(4 * 100e-6 / (1e9 * 1e-9))
    assert thermal == pytest.approx(np.sqrt(2 / (1e-9 * 1e-10)) * 2 * 100e-6 / 1e9)


def test_cubic_gives_its_known_intercept():
    g1, g3 = 10e-3, -2e-3
    grid = linearity.Grid(1.0, 100.0, per_period=8)
    amplitude = 0.01
    wave = grid.waveform({100.0 + 5: amplitude / 2, 100.0 + 6: amplitude / 2})
    spectrum = grid.spectrum(g1 * wave + g3 * wave**3)
    fundamental = 2 * abs(spectrum[grid.bin(105.0)])
    product = 2 * abs(spectrum[grid.bin(104.0)])
    intercept = amplitude * np.sqrt(fundamental / product)
    assert intercept == pytest.approx(linearity.cubic_intercept(g1, g3), rel=1e-3)
    assert linearity.cubic_intercept(g1, g3) == pytest.approx(np.sqrt(4 / 3 * 5), rel=1e-12)


def test_intercept_from_tones():
    assert linearity.intercept_dbm(-30.0, 1.0, 1e-3) == pytest.approx(0.0)
    assert linearity.available_dbm(np.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)
    with pytest.raises(ModelError):
        linearity.intercept_dbm(-30.0, 1.0, 0.0)


@pytest.mark.parametrize("low, high", [(-3.0, -5.0), (-5.0, -3.0)])
def test_worse_product_is_taken_in_either_order(low, high):
    assert linearity.worse(low, high) == -5.0


@pytest.mark.parametrize("model, transistor", [(12.0, 11.2), (11.2, 12.0)])
def test_gain_error_is_a_magnitude_in_either_order(model, transistor):
    assert linearity.magnitude_error(model, transistor) == pytest.approx(0.8)


def test_fourier_recovers_a_cosine():
    samples = 3 + 2 * np.cos(2 * np.pi * (np.arange(32) + 0.5) / 32)
    coefficients = fourier(samples, np.array([-1, 0, 1]))
    assert coefficients == pytest.approx([1.0, 3.0, 1.0])
    with pytest.raises(ModelError):
        fourier(samples, np.array([16]))


def test_switched_fit_splits_conductance_and_capacitance():
    frequency = np.array([-2e9, 1e7, 2e9, 4e9])
    change = 1e-3 + 2j * np.pi * frequency * 5e-15
    conductance, capacitance, residual = fit_switched(frequency, change)
    assert conductance == pytest.approx(1e-3)
    assert capacitance == pytest.approx(5e-15)
    assert residual < 1e-9


def test_fold_and_window_of_a_square_gate():
    lo = 1e9
    time = np.linspace(0, 20e-9, 200001)
    gate = np.where((time * lo) % 1 < 0.3, 1.0, 0.0)
    folded = gates.fold(time, gate, lo, 2e-9, 18e-9, 64)
    assert gates.window(folded, 0.5) == pytest.approx(0.3, abs=0.02)
    with pytest.raises(ModelError):
        gates.fold(time, gate, lo, 2e-9, 40e-9, 64)


def test_sampled_refuses_gaps_and_conjugates_negative_frequencies():
    sampled = Sampled(np.array([1e3, 2e3, 1e6, 1.001e6]), np.array([1 + 1j, 1 + 1j, 2 + 2j, 2 + 2j]))
    assert sampled(-1.0005e6) == pytest.approx(2 - 2j)
    with pytest.raises(ModelError):
        sampled(5e5)
    with pytest.raises(ModelError):
        sampled(2e6)


def test_offset_current_reaches_the_output_through_the_load():
    network = switched_pair(0.5, conductance=0.0, load=1000.0, shunt=1e6)
    current = np.full(64, 1e-3)
    assert offset.to_output(network, current, "A") == pytest.approx(1.0, rel=1e-3)
    assert offset.to_output(network, current, "D") == pytest.approx(1.0, rel=1e-3)
    assert offset.to_output(network, current, "B") == pytest.approx(-1.0, rel=1e-3)
    assert offset.to_output(network, current, "C") == pytest.approx(-1.0, rel=1e-3)


def test_offsets_of_mirrored_switches_cancel():
    network = switched_pair(0.4, conductance=5.0, load=1000.0, shunt=1.0)
    waveform = 1e-3 * (1 + np.sin(2 * np.pi * (np.arange(64) + 0.5) / 64))
    assert offset.to_output(network, waveform, "A") + offset.to_output(network, waveform, "C") == pytest.approx(0.0, abs=1e-12)
    assert offset.to_output(network, waveform, "B") + offset.to_output(network, waveform, "D") == pytest.approx(0.0, abs=1e-12)


def test_garbled_or_missing_outputs_fail(tmp_path):
    with pytest.raises(ModelError):
        read_blocks(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency  i(vyp_y)  i(vyp_y)\n 1e7  0.1  zero\n")
    with pytest.raises(ModelError):
        read_blocks(garbled)
    raw = tmp_path / "cut.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                   "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e3\n\t1e-9\n")
    with pytest.raises(ModelError):
        read_raw(raw)
    with pytest.raises(ModelError):
        Simulator(tmp_path / "no_header.spice", tmp_path / "no_netlist.spice", tmp_path)
    short = tmp_path / "phase0.dat"
    short.write_text(" frequency  i(vyp_y)  i(vyp_y)\n 1e7  0.1  0.2\n")
    with pytest.raises(ModelError):
        read_phases([short], 4, 2, 1e7, 2.4e9)


def test_noise_sources_are_classed_by_their_nets():
    netlist = """.subckt fold_core rfp rfn lop lon yp yn ifp ifn vdd vss
X0 vdd inp xp vdd sg13_lv_pmos w=7u l=0.3u
X1 yn lon ifp vss sg13_lv_nmos w=2.5u l=0.13u
X2 xp yp cap_cmim l=26u w=26u
X17 xp inp vss vss sg13_lv_nmos w=2.5u l=0.3u
X16 inn xn vss rppd l=23.11u w=0.5u b=7
X40 rfp inp cap_cmim l=32u w=32u
X8 vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends fold_core
"""
    devices = noise.core_devices(netlist)
    assert devices["x0"] == "transconductor PMOS"
    assert devices["x17"] == "transconductor NMOS"
    assert devices["x1"] == "quad switches"
    assert devices["x2"] == "folding capacitors"
    assert devices["x16"] == "feedback resistors"
    assert devices["x40"] == "input capacitors"
    assert devices["x8"] == "quad dummies"
    with pytest.raises(ModelError):
        noise.core_devices(".subckt fold_gm in out vdd vss\n.ends\n")


def test_clamp_devices_are_classed_through_the_schematic_hierarchy():
    netlist = """.subckt fold_clamp nbias hgate vgm vdd vss
xheada vgm hgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=60
xheadb vgm hgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=60
xdiode hgate hgate vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4
xcopy1 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcapa vgm vss cap_cmim w=30u l=30u
.ends fold_clamp
.subckt fold_gm in out vdd vss
xn out in vss vss sg13_lv_nmos w=30u l=0.3u ng=12
xp out in vdd vdd sg13_lv_pmos w=84u l=0.3u ng=12
xrf out in vss rppd w=0.5u l=23.11u b=7 ps=0.18u
.ends fold_gm
.subckt fold_core rfp rfn lop lon yp yn ifp ifn nbias vdd vss
xclamp nbias hgate vgm vdd vss fold_clamp
xgmp inp xp vgm vss fold_gm
xctp vss yp cap_cmim w=9u l=16u
.ends fold_core
"""
    devices = noise.core_devices(netlist)
    assert devices["xclamp.xheada"] == devices["xclamp.xheadb"] == "clamp header"
    assert devices["xclamp.xdiode"] == devices["xclamp.xcopy1"] == "clamp diode and copies"
    assert devices["xclamp.xcapa"] == "virtual supply capacitors"
    assert devices["xgmp.xn"] == "transconductor NMOS"
    assert devices["xgmp.xp"] == "transconductor PMOS"
    assert devices["xgmp.xrf"] == "feedback resistors"
    assert devices["xctp"] == "tuning capacitors"
    assert noise.instance("onoise_n.xr.xgmp.xn.nsg13_lv_nmos", devices) == "xgmp.xn"
    assert noise.instance("onoise_n.xr.xclamp.xheadb.nsg13_lv_pmos", devices) == "xclamp.xheadb"
    assert noise.instance("onoise_n.xr.xgmq.xn.nsg13_lv_nmos", devices) is None
    with pytest.raises(ModelError):
        noise.core_devices(netlist.replace("xgmp inp xp vgm vss fold_gm", "xgmp inp xp vss fold_gm"))


def test_flat_extracted_clamp_is_classed_by_its_labels():
    netlist = """.subckt fold_core rfp rfn lop lon yp yn ifp ifn nbias vdd vss
X3 vgm hgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=60
X4 hgate nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
X5 hgate hgate vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4
X6 vgm vss cap_cmim w=30u l=30u
X7 xp inp vgm vgm sg13_lv_pmos w=7u l=0.3u
R1 vgm vgm_1 0.2
.ends fold_core
"""
    devices = noise.core_devices(netlist)
    assert [devices[name] for name in ("x3", "x4", "x5", "x6", "x7", "r1")] == [
        "clamp header", "clamp diode and copies", "clamp diode and copies", "virtual supply capacitors",
        "transconductor PMOS", "extracted wiring"]
    assert noise.instance("onoise_r.xr.r1", devices) == "r1"
    assert noise.instance("onoise_n.xr.x3.nsg13_lv_pmos", devices) == "x3"


# SWITCH FLICKER

def test_switch_flicker_follows_eq_4_1_at_the_mean_current():
    unit = UnitFlicker(0.8, 1e-6, np.array([1e3, 1e5, 1e7]), np.array([1e-13, 1e-15, 1e-17]))  # 1e-10 V^2 / f
    pair = noise.PairTerms(1e-6, 1e10, 1e-9, 0.0)

    # eq. 4.1 gives 4 uA / (10 V/ns * 1 ns) = 0.4 uA/V. Four switches of two units each, 1 kohm at the IF:
    # 4 * (0.4 uA/V)^2 * (1 kohm)^2 * (1e-14 V^2/Hz / 2) = 3.2e-21 V^2/Hz at 10 kHz.
    assert noise.switch_flicker(1000.0, pair, unit(1e4)) == pytest.approx(3.2e-21, rel=1e-9, abs=0)
    assert noise.switch_flicker(1000j, pair, unit(1e6)) == pytest.approx(3.2e-23, rel=1e-9, abs=0)
    doubled = noise.PairTerms(2e-6, 1e10, 1e-9, 0.0)
    assert noise.switch_flicker(1000.0, doubled, unit(1e4)) == pytest.approx(12.8e-21, rel=1e-9, abs=0)
    with pytest.raises(ModelError):
        unit(1e8)


def test_unit_flicker_is_referred_to_the_gate(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    gain = 1e-3
    channel, edge = np.sqrt(0.75e-10 / frequency) * gain, np.sqrt(0.25e-10 / frequency) * gain
    white = np.full(4, 3e-6 * gain)
    output = np.sqrt(channel**2 + edge**2 + white**2)
    write_raw(tmp_path / "unit.raw", [("frequency", frequency), ("inoise_spectrum", output / gain),
                                     ("onoise_n.xunit.nsg13_lv_nmos", output),
                                     ("onoise_n.xunit.nsg13_lv_nmos_flicker", channel),
                                     ("onoise_n.xunit.nsg13_lv_nmos_flicker", edge),
                                     ("onoise_n.xunit.nsg13_lv_nmos_idid", white),
                                     ("onoise_spectrum", output)])
    read_frequency, density = read_flicker(tmp_path / "unit.raw")
    np.testing.assert_allclose(read_frequency, frequency)
    np.testing.assert_allclose(density, 1e-10 / frequency, rtol=1e-9)
    unit = UnitFlicker(0.8, 1e-6, read_frequency, density)
    assert unit(2e4) == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_missing_or_garbled_unit_noise_fails(tmp_path):
    frequency = np.array([1e3, 1e4])
    with pytest.raises(ModelError):
        read_flicker(tmp_path / "absent.raw")
    write_raw(tmp_path / "white.raw", [("frequency", frequency), ("inoise_spectrum", np.ones(2)),
                                      ("onoise_n.xunit.nsg13_lv_nmos_idid", np.ones(2)), ("onoise_spectrum", np.ones(2))])
    with pytest.raises(ModelError):
        read_flicker(tmp_path / "white.raw")
    write_raw(tmp_path / "dead.raw", [("frequency", frequency), ("inoise_spectrum", np.zeros(2)),
                                     ("onoise_n.xunit.nsg13_lv_nmos_flicker", np.ones(2)), ("onoise_spectrum", np.ones(2))])
    with pytest.raises(ModelError):
        read_flicker(tmp_path / "dead.raw")
    garbled = tmp_path / "garbled.raw"
    write_raw(garbled, [("frequency", frequency), ("inoise_spectrum", np.ones(2)),
                        ("onoise_n.xunit.nsg13_lv_nmos_flicker", np.ones(2)), ("onoise_spectrum", np.ones(2))])
    garbled.write_text(garbled.read_text().replace("1.000000000000000e+00", "nan", 1))
    with pytest.raises(ModelError):
        read_flicker(garbled)


class SilentSimulator:
    """Runs nothing, so the unit's noise file is never written."""

    def __init__(self, folder, netlist):
        self.folder, self.netlist = folder, netlist

    def path(self, name):
        return self.folder / name

    def run(self, name, body):
        return ""


def test_unit_run_without_output_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fold_quad lop lon yp yn ifp ifn vss\n"
                       "xa1 yp lop ifp vss sg13_lv_nmos w=5u l=0.13u ng=2\n"
                       "xdum1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=2\n.ends fold_quad\n")
    assert quad_unit(netlist.read_text()) == "sg13_lv_nmos w=5u l=0.13u ng=2"
    (tmp_path / "unit_flicker.raw").write_text("left from an earlier run")
    with pytest.raises(ModelError):
        blocks.unit_flicker(SilentSimulator(tmp_path, netlist), 0.8, 0.7e-6)
    with pytest.raises(ModelError):
        quad_unit(".subckt fold_gm in out vdd vss\n.ends\n")


def test_flicker_parts_are_read_by_source_name(tmp_path):
    frequency = np.array([1e3, 1e4])
    fall = np.array([1e-9, 1e-10])
    flat = np.array([2e-10, 2e-10])
    total = np.sqrt(2 * fall**2 + 2 * flat**2)
    write_raw(tmp_path / "noise_core_0.raw", [
        ("frequency", frequency), ("inoise_spectrum", total),
        ("onoise_n.xr.x1.nsg13_lv_nmos", np.sqrt(fall**2 + flat**2)),
        ("onoise_n.xr.x1.nsg13_lv_nmos_flicker", fall * 0.6), ("onoise_n.xr.x1.nsg13_lv_nmos_flicker", fall * 0.8),
        ("onoise_n.xr.x1.nsg13_lv_nmos_idid", flat),
        ("onoise_n.xr.x2.nr1", np.sqrt(fall**2 + flat**2)),
        ("onoise_n.xr.x2.nr1_body", fall), ("onoise_n.xr.x2.nr1_body", flat),
        ("onoise_spectrum", total)])
    _, density, flicker = noise.read_sweeps(tmp_path, "core", 1)
    np.testing.assert_allclose(flicker["onoise_n.xr.x1.nsg13_lv_nmos"], fall**2, rtol=1e-12)
    np.testing.assert_allclose(flicker["onoise_n.xr.x2.nr1"], fall**2, rtol=1e-12)
    np.testing.assert_allclose(density["onoise_n.xr.x2.nr1"], fall**2 + flat**2, rtol=1e-12)


def test_flicker_corner_is_where_the_figure_meets_its_floor():
    curve = [(1e4, 10.4), (1e5, 10.05), (1e6, 10.0), (1e7, 10.01)]
    assert noise.flicker_corner(curve, 0.1) == pytest.approx(10 ** (4 + 6 / 7), rel=1e-9)
    assert noise.flicker_corner([(1e4, 10.05), (1e6, 10.0)], 0.1) is None


def test_flicker_parts_keep_the_if_apart_from_the_lo_harmonics():
    network = switched_pair(0.5, load=1000.0)
    grid = np.geomspace(1e-3, 1e9, 3000)
    flicker = Sampled(grid, 1e-20 / grid)
    noise_run = noise.NoiseRun({}, {}, {}, Sampled(grid, np.full(grid.size, 1e-16)),
                               {"core": {}, "tank": {}, "load": {"loads RL": flicker}})
    unit = UnitFlicker(0.8, 1e-6, grid, 1e-10 / grid)
    pair = noise.PairTerms(1e-6, 1e10, 1e-9, 0.0)
    core = type("Core", (), {"networks": {"dm": network}})()
    parts = noise.flicker_parts(core, noise_run, unit, pair, 0.01, 64)

    transfer = network.transfer(0.01)
    direct = abs(transfer[I, network.index(0)]) ** 2
    assert parts["loads RL, at the IF"] == pytest.approx(4 * direct * 1e-18, rel=1e-3, abs=0)
    assert parts["quad switch flicker"] == pytest.approx(noise.switch_flicker(transfer[I, network.index(0)], pair, 1e-8), rel=1e-3, abs=0)
    assert 0 < parts["loads RL, around the LO harmonics"] < parts["loads RL, at the IF"]


# VIRTUAL SUPPLY IN THE VOLTERRA SOLUTION

class MemorylessCore:
    """A core whose transconductor feeds an ideal quad with no memory and no feedback from the ports.

    The half-circuit input is half the differential pin voltage, and vgm sits at ohms per ampere injected into it."""

    def __init__(self, transconductance, ohms):
        self.networks = {"dm": switched_pair(0.5, load=1000.0), "cm": switched_pair(0.5, load=1000.0)}
        self.transconductance, self.ohms = transconductance, ohms

    def source(self, name, frequency):
        into_y = {"r": -0.5 * self.transconductance, "x": 1.0, "xc": 1.0}.get(name, 0.0)
        currents = np.zeros((2,) + np.shape(frequency), dtype=complex)
        currents[0] = into_y
        return currents

    def inner(self, name, node, frequency):
        value = {("r", "in"): 0.5, ("r", "pin"): 1.0, ("sc", "s"): self.ohms}.get((name, node), 0.0)
        return np.full(np.shape(frequency), value, dtype=complex)


def supply_volterra(cubic, mixing, square, ohms):
    """i_out = -gm vi + cubic vi^3 + mixing vi vs, i_supply = square vi^2 on each half."""
    transconductance = 8e-3
    g, s = np.zeros((4, 4, 4)), np.zeros((4, 4, 4))
    g[1, 0, 0], g[3, 0, 0], g[1, 0, 1] = -transconductance, cubic, mixing
    s[2, 0, 0] = square
    switches = np.zeros((64, 4, 4))
    core = MemorylessCore(transconductance, ohms)
    return linearity.Volterra(core, g, s, switches, switches, 1 / 1200, 1.0), transconductance


@pytest.mark.parametrize("cubic, ohms", [(0.0, 125.0), (-2e-3, 125.0), (1e-3, 40.0)])
def test_supply_path_adds_its_known_cubic(cubic, ohms):
    mixing, square = 4e-3, 6e-3
    volterra, transconductance = supply_volterra(cubic, mixing, square, ohms)
    first = 10 / 2400
    low, high = volterra.intercepts(first, first + 1 / 1200, 1e-3)

    # vs = ohms * 2 square vi^2 from both halves, so mixing vi vs adds 2 ohms square mixing to the cubic.
    effective = cubic + 2 * ohms * square * mixing
    expected = linearity.available_dbm(2 * linearity.cubic_intercept(transconductance, effective))
    assert low == pytest.approx(expected, abs=0.02)
    assert high == pytest.approx(expected, abs=0.02)
    assert volterra.supply_peak_v == pytest.approx(ohms * 2 * square * (2 * 0.5e-3 * 2) ** 2, rel=0.02)


def test_supply_path_held_leaves_the_own_cubic():
    volterra, transconductance = supply_volterra(-2e-3, 0.0, 6e-3, 125.0)
    low, _ = volterra.intercepts(10 / 2400, 12 / 2400, 1e-3)
    assert low == pytest.approx(linearity.available_dbm(2 * linearity.cubic_intercept(transconductance, -2e-3)), abs=0.02)
    with pytest.raises(ModelError):
        supply_volterra(0.0, 4e-3, 6e-3, 0.0)[0].intercepts(10 / 2400, 12 / 2400, 1e-3)
    with pytest.raises(ModelError):
        linearity.Volterra(MemorylessCore(8e-3, 125.0), np.zeros((4, 4)), np.zeros((4, 4, 4)),
                           np.zeros((64, 4, 4)), np.zeros((64, 4, 4)), 1 / 1200, 1.0)
