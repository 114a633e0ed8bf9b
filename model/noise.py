import re
from dataclasses import dataclass, field

import numpy as np

from .frozen import Sampled, bands
from .spice import ModelError, read_raw
from .switched import I, Y, fourier

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0
SOURCE_KELVIN = 290.0
SWITCHES, UNITS_PER_SWITCH = 4, 2

# Each device's noise comes from .noise with the quad idle and the core's ports held at 0 V, so the output is
# the short-circuit noise current into a port. The switches are left out there and carried as modulated white
# sources from their own block run, because their conductance follows the LO phase. The clamp's devices all
# sit on vgm, hgate or nbias, which both halves share, so their noise reaches the IF in common mode only and
# the differential output carries what the core's asymmetry lets through.

CLASSES = (
    ("transconductor NMOS", lambda kind, nets: kind == "sg13_lv_nmos" and nets[1] in ("inp", "inn")),
    ("transconductor PMOS", lambda kind, nets: kind == "sg13_lv_pmos" and nets[1] in ("inp", "inn")),
    ("clamp header", lambda kind, nets: kind == "sg13_lv_pmos" and nets[1] == "hgate" and "vgm" in nets),
    ("clamp diode and copies", lambda kind, nets: kind.startswith("sg13_lv") and nets[0] == "hgate"),
    ("quad switches", lambda kind, nets: kind.startswith("sg13_lv") and nets[1] in ("lop", "lon")),
    ("quad dummies", lambda kind, nets: kind.startswith("sg13_lv") and nets[1] == "vss"),
    ("feedback resistors", lambda kind, nets: kind == "rppd"),
    ("input capacitors", lambda kind, nets: kind == "cap_cmim" and {"rfp", "rfn"} & set(nets)),
    ("folding capacitors", lambda kind, nets: kind == "cap_cmim" and {"xp", "xn"} & set(nets)),
    ("virtual supply capacitors", lambda kind, nets: kind == "cap_cmim" and "vgm" in nets),
    ("tuning capacitors", lambda kind, nets: kind == "cap_cmim" and "vss" in nets),
    ("extracted wiring", lambda kind, nets: kind == "resistor"),
)


def subcircuits(netlist_text):
    """Ports and body lines of every .subckt in a netlist, keyed by lower-case name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", netlist_text, re.M | re.S | re.I):
        ports = [word.lower() for word in match.group(2).split() if "=" not in word]
        found[match.group(1).lower()] = (ports, match.group(3).splitlines())
    return found


def core_devices(netlist_text):
    """Class of each device of fold_core in the netlist, by its terminal nets, keyed by lower-case instance path.

    An extracted core is flat. A schematic core holds fold_gm, fold_clamp and fold_quad, which are opened here,
    so that xgmp.xn is a device with the core's own nets on its terminals."""
    cells = subcircuits(netlist_text)
    if "fold_core" not in cells:
        raise ModelError("the netlist holds no fold_core")
    devices = {}

    def walk(lines, prefix, nets_of):
        for line in lines:
            words = line.split(";")[0].split()
            if not words or words[0][0] in "*+.":
                continue
            name = prefix + words[0].lower()
            if words[0][0] in "xX":
                nets = [word.lower() for word in words[1:] if "=" not in word]
                kind, nets = nets[-1], [nets_of(net) for net in nets[:-1]]
                if kind in cells:
                    ports, body = cells[kind]
                    if len(ports) != len(nets):
                        raise ModelError(f"{name} gives {kind} {len(nets)} nets for {len(ports)} ports")
                    inside = dict(zip(ports, nets))
                    walk(body, name + ".", lambda net, inside=inside, name=name: inside.get(net, f"{name}.{net}"))
                    continue
            elif words[0][0] in "rR":
                kind, nets = "resistor", [nets_of(net.lower()) for net in words[1:3]]
            else:
                continue
            leaves = [net.rsplit(".", 1)[-1] for net in nets]
            devices[name] = next((label for label, test in CLASSES if test(kind, leaves)), "other")

    walk(cells["fold_core"][1], "", lambda net: net)
    return devices


HALF_WIDTH, STEP = 30e6, 2e6  # swept band around each LO harmonic


def deck(lo, harmonics, idle, nbias, half_width=HALF_WIDTH, step=STEP):
    """Noise at the idle gate: the core's short-circuit current at y, the tank's at y and the load's at i."""
    # nbias comes from a quiet source, because the reference's noise would reach the IF in common mode only.
    lines = ["vdd vdd 0 {vdd}", f"vlop lop 0 dc {idle:.6f}", f"vlon lon 0 dc {idle:.6f}", f"vnbias nbias 0 dc {nbias:.6f}",
             "xr rfp rfn lop lon yp yn ifp ifn nbias vdd 0 fold_core",
             "vrf erf 0 dc 0 ac 1", "erfp erfp 0 erf 0 0.5", "erfn erfn 0 erf 0 -0.5",
             "rrfp erfp rfp 25", "rrfn erfn rfn 25"]
    lines += [f"v{port} {port} 0 dc 0" for port in ("yp", "yn", "ifp", "ifn")]
    lines += ["bcore core 0 v = (i(vyp) - i(vyn)) / 2"]
    lines += ["vtp tp 0 dc 0", "vtn tn 0 dc 0", "xt tp tn 0 fold_tank",
              "xwtp tp 0 cparasitic c=10f", "xwtn tn 0 cparasitic c=10f", "btank tank 0 v = (i(vtp) - i(vtn)) / 2"]
    lines += ["vlp lp 0 dc 0", "vln ln 0 dc 0", "xl lp ln 0 fold_load",
              "xclp lp 0 cap_cmim w=25.8u l=25.8u", "xcln ln 0 cap_cmim w=25.8u l=25.8u",
              "xwlp lp 0 cparasitic c=10f", "xwln ln 0 cparasitic c=10f", "bload load 0 v = (i(vlp) - i(vln)) / 2"]
    lines += ["xlb lbp lbn vblob lopb lonb vdd 0 fold_lobuf", "xbb vblob nbiasb vdd 0 fold_bias",
              "rlbp lbp 0 25", "rlbn lbn 0 25", "xwlopb lopb 0 cparasitic c=10f", "xwlonb lonb 0 cparasitic c=10f"]
    control = [".control", "set filetype=ascii"]
    plot = 1
    for index, sweep in enumerate(bands(lo, harmonics, half_width, step)):
        for output in ("core", "tank", "load"):
            control += [f"noise v({output}) vrf {sweep[3:]} 1", f"setplot noise{plot}", f"write noise_{output}_{index}.raw"]
            plot += 2
        if index == 0:
            control += [f"noise v(lopb) vrf {sweep[3:]} 1", f"setplot noise{plot}", "write noise_lobuf_0.raw"]
            plot += 2
    control += [".endc"]
    return "\n".join(lines + control)


COPIES = {"core": ("xr", "rrfp", "rrfn"), "tank": ("xt", "xwtp", "xwtn"), "load": ("xl", "xclp", "xcln", "xwlp", "xwln"),
          "lobuf": ("xlb", "xbb", "rlbp", "rlbn", "xwlopb", "xwlonb")}


def owner(vector):
    """Top-level instance that a noise vector belongs to: onoise_n.xr.x17.nsg13_lv_nmos gives xr."""
    parts = vector[len("onoise_"):].split(".")
    return parts[1] if len(parts) >= 2 else parts[0]


# ngspice names a device's sources by the first word of their labels, in the order of the whole labels. The
# rppd model's "body 1/f noise" therefore comes as body and its "body thermal noise" as body#2.
FLICKER = re.compile(r"^(flicker(#\d+)?|1overf|body)$")


def read_sweeps(folder, output, count):
    """Per-device noise densities squared (A^2/Hz at the port) of one copy over all sweeps, joined, and their 1/f parts."""
    tables = [read_raw(folder / f"noise_{output}_{index}.raw") for index in range(count)]
    names = [name for name in tables[0] if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    totals = [name for name in totals if "#" not in name]
    frequency = np.concatenate([table["frequency"] for table in tables])

    def joined(name):
        return np.concatenate([table[name] for table in tables]) ** 2
    density = {name: joined(name) for name in totals}
    spectrum = np.concatenate([table["onoise_spectrum"] for table in tables]) ** 2
    if not np.allclose(sum(density.values()), spectrum, rtol=1e-3, atol=0):
        raise ModelError(f"the device densities of {output} do not add up to its spectrum")
    own = {name: values for name, values in density.items() if owner(name) in COPIES[output]}
    if np.any(sum(own.values()) < 0.999 * spectrum):
        raise ModelError(f"devices outside the {output} copy reach its output")
    flicker = {name: sum((joined(source) for source in names
                         if source.startswith(name + "_") and FLICKER.match(source[len(name) + 1:])), np.zeros_like(frequency))
               for name in own}
    return frequency, own, flicker


def instance(vector, devices):
    """Device of the copy of fold_core that a vector belongs to, the longest path that names one:
    onoise_n.xr.x17.nsg13_lv_nmos gives x17, onoise_n.xr.xgmp.xn.nsg13_lv_nmos gives xgmp.xn."""
    parts = vector[len("onoise_"):].split(".")
    if len(parts) < 3 or parts[1] != "xr":
        return None
    return next((".".join(parts[2:end]) for end in range(len(parts), 2, -1) if ".".join(parts[2:end]) in devices), None)


def group_core(frequency, density, devices):
    """Densities of the core's devices summed by class; the RF source's own resistors are left out."""
    groups = {}
    for vector, values in density.items():
        if vector in ("onoise_rrfp", "onoise_rrfn"):
            continue
        name = instance(vector, devices)
        if name is None:
            raise ModelError(f"noise source {vector} is not a device of fold_core")
        label = devices[name]
        if label == "quad switches":
            continue
        groups[label] = groups.get(label, 0) + values
    return {label: Sampled(frequency, values) for label, values in groups.items()}


def group_outer(frequency, density, label_of):
    groups = {}
    for vector, values in density.items():
        label = label_of(vector)
        groups[label] = groups.get(label, 0) + values
    return {label: Sampled(frequency, values) for label, values in groups.items()}


def tank_label(vector):
    return "tank loss"


def load_label(vector):
    return "loads RL" if ".xrp." in vector or ".xrn." in vector else "IF load capacitors"


def modulated(transfer, amplitude):
    """Output density of a white source of unit density whose amplitude follows the LO: sum_q |sum_k H_k M_{k-q}|^2.

    transfer: H_k, the output per unit injection at harmonic k. amplitude: M_m over orders -2K..2K.
    """
    harmonics = (len(transfer) - 1) // 2
    total = 0.0
    for q in range(-3 * harmonics, 3 * harmonics + 1):
        folded = 0j
        for k in range(-harmonics, harmonics + 1):
            if abs(k - q) <= 2 * harmonics:
                folded += transfer[k + harmonics] * amplitude[k - q + 2 * harmonics]
        total += abs(folded) ** 2
    return total


def figure(contributions, signal):
    """Noise figure in dB from the output densities of every source and of the source's two sidebands."""
    if signal <= 0:
        raise ModelError("the source's sidebands carry no output noise")
    return 10 * np.log10(sum(contributions.values()) / signal)


def flicker_corner(curve, rise):
    """IF at which the noise figure, coming down from the lowest IF, falls to within rise dB of its floor.

    None when it is within rise dB already at the lowest IF of the sweep.
    """
    frequency = np.log([point[0] for point in curve])
    figure = np.array([point[1] for point in curve])
    level = figure.min() + rise
    if figure[0] <= level:
        return None
    below = int(np.argmax(figure <= level))
    share = (figure[below - 1] - level) / (figure[below - 1] - figure[below])
    return float(np.exp(frequency[below - 1] + share * (frequency[below] - frequency[below - 1])))


def source_density():
    """Density of the 50 ohm source's differential EMF at 290 K."""
    return 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS


def thermal_current(ohms, kelvin):
    return 4 * BOLTZMANN * kelvin / ohms


def switching_pair(tail_current, slope, period, overlap):
    """Effective transconductances from a switch gate's noise voltage to the output current, eq. 4.1 and 4.2."""
    flicker = 4 * tail_current / (slope * period)
    thermal = np.sqrt(2 / (period * overlap)) * 2 * tail_current / slope
    return flicker, thermal


def switch_flicker(transfer, pair, density):
    """Output density of the switches' own gate-referred flicker through eq. 4.1.

    transfer: output per unit current injected at the IF port at the IF. density: one unit's gate-referred 1/f
    density at the IF, V^2/Hz.
    """
    gain = 4 * pair.tail / (pair.slope * pair.period)
    per_switch = density / UNITS_PER_SWITCH

    # The four switches' noise is independent, so it adds in power. A pair's differential current enters the
    # half circuit as half its value, which cancels the 4 that takes the half circuit to the differential IF.
    return abs(transfer) ** 2 * SWITCHES * gain**2 * per_switch


@dataclass
class PairTerms:
    tail: float  # mean current that the quad commutates, A
    slope: float  # gate slope at the crossing, V/s
    period: float  # LO period, s
    overlap: float  # time both switches of a pair conduct, s


@dataclass
class NoiseRun:
    core: dict
    tank: dict
    load: dict
    gate: Sampled  # noise density at a quad gate, V^2/Hz
    flicker: dict = field(default_factory=dict)  # 1/f parts of core, tank and load, grouped as they are


def run(sim, lo, harmonics, idle, nbias):
    """Every device's noise density at the idle gate, grouped by what it is."""
    sweeps = bands(lo, harmonics, HALF_WIDTH, STEP)
    for old in sim.folder.glob("noise_*.raw"):
        old.unlink()
    sim.run("noise", deck(lo, harmonics, idle, nbias))
    devices = core_devices(sim.netlist.read_text())
    frequency, density, flicker = read_sweeps(sim.folder, "core", len(sweeps))
    core, core_flicker = group_core(frequency, density, devices), group_core(frequency, flicker, devices)
    frequency, density, flicker = read_sweeps(sim.folder, "tank", len(sweeps))
    tank, tank_flicker = group_outer(frequency, density, tank_label), group_outer(frequency, flicker, tank_label)
    frequency, density, flicker = read_sweeps(sim.folder, "load", len(sweeps))
    load, load_flicker = group_outer(frequency, density, load_label), group_outer(frequency, flicker, load_label)
    gate = read_raw(sim.folder / "noise_lobuf_0.raw")
    return NoiseRun(core, tank, load, Sampled(gate["frequency"], gate["onoise_spectrum"] ** 2),
                    {"core": core_flicker, "tank": tank_flicker, "load": load_flicker})


def stationary(transfer, frequency, groups):
    """Output density of each class of sources that stay put, from (densities by class, port) pairs."""
    result = {}
    for densities, port in groups:
        for label, density in densities.items():
            result[label] = result.get(label, 0) + 4 * float(np.sum(np.abs(transfer[port]) ** 2 * np.real(density(frequency))))
    return result


def gate_drive(transfer, pair, noise_run, intermediate, phases):
    """Output density of the LO buffer's noise at the quad gates, its eq. 4.1 part and its eq. 4.2 part."""
    overlap = max(pair.overlap, pair.period / phases)
    flicker, thermal = switching_pair(pair.tail, pair.slope, pair.period, overlap)
    slow = 2 * flicker**2 * float(np.real(noise_run.gate(intermediate)))
    fast = 2 * thermal**2 * float(np.real(noise_run.gate(1e8)))
    return 4 * abs(transfer) ** 2 * slow, 4 * abs(transfer) ** 2 * fast


def flicker_parts(core, noise_run, unit_flicker, pair, intermediate, phases):
    """Output density of every 1/f source at one IF: the classes' own 1/f parts and both eq. 4.1 terms."""
    network = core.networks["dm"]
    transfer = network.transfer(intermediate)
    frequency = network.frequencies(intermediate)
    result = {}

    # The 1/f tail that the device models give around the LO harmonics does not change with the IF, so it is
    # kept apart from the part that reaches the IF directly.
    for densities, port in ((noise_run.flicker["core"], Y), (noise_run.flicker["tank"], Y), (noise_run.flicker["load"], I)):
        for label, density in densities.items():
            values = 4 * np.abs(transfer[port]) ** 2 * np.real(density(frequency))
            direct = float(values[network.index(0)])
            for part, value in ((f"{label}, at the IF", direct), (f"{label}, around the LO harmonics", float(np.sum(values)) - direct)):
                if value > 0:
                    result[part] = result.get(part, 0) + value

    result["LO drive, eq. 4.1"], _ = gate_drive(transfer[I, network.index(0)], pair, noise_run, intermediate, phases)
    result["quad switch flicker"] = switch_flicker(transfer[I, network.index(0)], pair, unit_flicker(intermediate))
    return result


def contributions(core, noise_run, unit, unit_flicker, pair, intermediate, phases):
    """Output density of the differential IF at one IF frequency from every source, and the source's sidebands."""
    network = core.networks["dm"]
    frequency = network.frequencies(intermediate)
    transfer = network.transfer(intermediate)

    # STATIONARY SOURCES
    result = stationary(transfer, frequency, ((noise_run.core, Y), (noise_run.tank, Y), (noise_run.load, I)))

    # SWITCHES, WHITE AND FOLLOWING THE LO
    orders = np.arange(-2 * network.harmonics, 2 * network.harmonics + 1)
    lop = fourier(np.sqrt(2 * unit.noise[:phases]), orders)
    lon = fourier(np.sqrt(2 * unit.noise[phases:2 * phases]), orders)
    result["quad switches"] = 2 * modulated(transfer[I] - transfer[Y], lop) + 2 * modulated(transfer[Y] + transfer[I], lon)

    # GATE DRIVE, EQ. 4.1 AND 4.2
    result["LO drive"] = sum(gate_drive(transfer[I, network.index(0)], pair, noise_run, intermediate, phases))

    # SWITCH FLICKER, EQ. 4.1
    result["quad switch flicker"] = switch_flicker(transfer[I, network.index(0)], pair, unit_flicker(intermediate))

    # SOURCE
    short = core.source("r", frequency)
    source = 4 * np.abs(transfer[Y] * short[0] + transfer[I] * short[1]) ** 2 * source_density()
    signal = float(source[network.index(1)] + source[network.index(-1)])
    result["source, both sidebands"] = signal
    result["source, other harmonics"] = float(np.sum(source)) - signal
    return result, signal
