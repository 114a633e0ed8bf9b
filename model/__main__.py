"""Noise and error model of the folded mixer: python3 -m model {model,agreement}, run as a signoff command bench."""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, load_table, mean_over, tone

from . import blocks, frozen, gain, gates, linearity, noise, offset
from .spice import ModelError, Simulator

ROOT = Path.cwd()
LO = 2.40e9
RF = 2.41e9
START, STOP = 100e-9, 300e-9
HARMONICS = 8
PHASES = 64
NOISE_IF = 1e6
FLICKER_IF = 1e4
CORNER_RISE_DB = 0.1
IF_SWEEP = (1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7)
SPACING = 2e6
TONE_EMF = 0.01  # each tone -30 dBm, as in the transistor two-tone run
COMPRESSION_EMF = 0.0316  # -20 dBm, as the fourth point of the transistor compression run
VS_TERMS = ((0, 0, 1), (1, 0, 1), (0, 1, 1), (0, 0, 2))  # output current terms in the supply pin's voltage
SUPPLY_TERMS = ((1, 0, 0), (0, 1, 0), (2, 0, 0), (1, 1, 0), (0, 2, 0))  # supply pin current terms
LISTED = ("fold_core", "fold_gm", "fold_quad", "fold_clamp", "fold_tank", "fold_load", "fold_lobuf", "fold_bias")


def conversion_deck():
    """The conversion bench's own deck, with listed cells left to the netlist and the IF nodes also written."""
    lines = (ROOT / "benches" / "conversion.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"]:
            if Path(words[1]).stem in LISTED:
                continue
            line = f".include {ROOT / words[1]}"
        if line.strip().lower() == ".end":
            continue
        if line.strip().lower() == ".endc":
            body.append("wrdata nodes.dat v(ifp) v(ifn) v(xdut.yp) v(xdut.yn) v(xdut.xcore.vgm) v(xdut.nbias)")
        body.append(line)
    return "\n".join(body)


def transistor_run(sim):
    """The conversion transient: transistor gain, gate waveform and IF levels over the gain's own interval."""
    sim.run("conversion", conversion_deck())
    data = load_table(sim.path("conversion.dat"))
    nodes = load_table(sim.path("nodes.dat"))
    time = data["time"]
    output = tone(time, data["vif"], RF - LO, START, STOP)
    source = tone(time, data["vrf"], RF, START, STOP)
    folded = {name: gates.fold(time, data[name], LO, START, STOP, PHASES) for name in ("lop", "lon")}
    levels = {name: mean_over(nodes["time"], nodes[f"v({name})"], LO, START, STOP) for name in ("ifp", "ifn")}
    supply = blocks.virtual_supply(nodes, sim.vdd, LO, START, STOP)
    waves = {name: gates.fold(nodes["time"], nodes[vector], LO, START, STOP, PHASES)
             for name, vector in (("ifp", "v(ifp)"), ("ifn", "v(ifn)"), ("yp", "v(xdut.yp)"), ("yn", "v(xdut.yn)"))}
    return {"gain_db": 20 * np.log10(abs(output) / abs(source)), "threshold": float(np.mean(data["vth"])),
            "lop": folded["lop"], "lon": folded["lon"], "levels": levels, "nodes": waves, "supply": supply}


def frozen_core(sim, transistor):
    idle = float(min(transistor["lop"].min(), transistor["lon"].min()))
    phases = list(zip(transistor["lop"], transistor["lon"]))
    for old in sim.folder.glob("phase*.dat"):
        old.unlink()
    sim.path("idle.dat").unlink(missing_ok=True)
    sim.run("frozen", frozen.deck(LO, HARMONICS, idle, phases, transistor["supply"].nbias))
    paths = sorted(sim.folder.glob("phase*.dat"), key=lambda path: int(path.stem[5:]))
    return frozen.Core(sim.path("idle.dat"), paths, phases, LO, HARMONICS, 10e6), idle


def model_gain(core):
    return 20 * np.log10(abs(gain.conversion(core, RF - LO)))


def agreement(sim):
    transistor = transistor_run(sim)
    core, _ = frozen_core(sim, transistor)
    model = model_gain(core)
    print(f"transistor_gain_db = {transistor['gain_db']:.4f}")
    print(f"model_gain_db = {model:.4f}")
    print(f"gain_error_db = {linearity.magnitude_error(model, transistor['gain_db']):.4f}")


def full(sim):
    transistor = transistor_run(sim)
    core, idle = frozen_core(sim, transistor)
    kelvin = sim.temp + 273.15
    report = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": sim.vdd, "temp": sim.temp}

    # GAIN
    model = model_gain(core)
    terms = gain.expression_terms(core, RF - LO)
    expression = 20 * np.log10(gain.resonant_tail(*terms))
    window = 50 * (gates.window(transistor["lop"], transistor["threshold"]) + gates.window(transistor["lon"], transistor["threshold"]))
    report["gain"] = {"model_db": model, "transistor_db": transistor["gain_db"], "expression_db": expression,
                      "gm_kin_ms": 1e3 * terms[0], "k_o": terms[1], "rl_ohm": terms[2], "zt_ohm": terms[3], "window_pct": window,
                      "fit_residual": core.residual, "budget_db": gain.error_budget(core, RF - LO)}

    # BLOCKS
    swing = np.linspace(min(transistor["lop"].min(), transistor["lon"].min()),
                        max(transistor["lop"].max(), transistor["lon"].max()), 41)
    unit = blocks.switch_unit(sim, np.concatenate([transistor["lop"], transistor["lon"], swing]))
    supply = transistor["supply"]
    transconductor = blocks.transconductor(sim, supply.vgm)

    # NOISE
    noise_run = noise.run(sim, LO, HARMONICS, idle, supply.nbias)
    load_ohms = terms[2]
    tail = (transistor["levels"]["ifp"] + transistor["levels"]["ifn"]) / load_ohms
    pair = noise.PairTerms(tail, gates.slope(transistor["lop"], LO), 1 / LO,
                           gates.overlap(transistor["lop"], transistor["lon"], transistor["threshold"], 1 / LO))

    # The unit sits at the crest of its gate drive, where its gate-referred flicker is highest.
    crest = float(max(transistor["lop"].max(), transistor["lon"].max()))
    unit_flicker = blocks.unit_flicker(sim, crest, abs(tail))
    shares, flicker_shares = {}, {}
    curve = []
    for intermediate in IF_SWEEP:
        contributions, signal = noise.contributions(core, noise_run, unit, unit_flicker, pair, intermediate, PHASES)
        figure = noise.figure(contributions, signal)
        curve.append((intermediate, figure))
        total = sum(contributions.values())
        if intermediate == NOISE_IF:
            nf = figure
            shares = {label: value / total for label, value in contributions.items()}
        if intermediate == FLICKER_IF:
            parts = noise.flicker_parts(core, noise_run, unit_flicker, pair, intermediate, PHASES)
            flicker_shares = {label: value / total for label, value in parts.items()}
    report["noise"] = {"nf_dsb_db": nf, "shares": shares, "curve": curve, "tail_ua": 1e6 * tail,
                       "slope_v_per_ns": pair.slope * 1e-9, "overlap_ps": pair.overlap * 1e12,
                       "gate_noise_nv": 1e9 * float(np.sqrt(np.real(noise_run.gate(NOISE_IF)))),
                       "switch_noise_ratio": float(np.max(unit.noise / (4 * noise.BOLTZMANN * kelvin * np.maximum(unit.g1, 1e-30)))),
                       "flicker_if_hz": FLICKER_IF, "flicker_shares": flicker_shares, "flicker_corner_hz": noise.flicker_corner(curve, CORNER_RISE_DB),
                       "unit_gate_v": crest, "unit_flicker_nv": {f"{f:g}": 1e9 * float(np.sqrt(unit_flicker(f))) for f in (FLICKER_IF, NOISE_IF)}}
    with open(sim.path("nf_if.csv"), "w") as handle:
        handle.write("if_hz,nf_db\n" + "".join(f"{f:.6g},{value:.4f}\n" for f, value in curve))

    # LINEARITY
    half = len(transistor["lop"])
    switches = [2 * unit.terminal[part] for part in (slice(0, half), slice(half, 2 * half))]
    volterra = linearity.Volterra(core, transconductor.g, transconductor.s, *switches, SPACING, LO)
    first, second = RF - LO, RF - LO + SPACING
    low, high = volterra.intercepts(first, second, TONE_EMF)
    supply_peak = volterra.supply_peak_v
    compressed, small, level = volterra.compressed_gain(RF - LO, COMPRESSION_EMF)
    held = transconductor.without_supply()
    held_iip3 = linearity.worse(*linearity.Volterra(core, held.g, held.s, *switches, SPACING, LO).intercepts(first, second, TONE_EMF))
    beat, total = SPACING, 2 * RF + SPACING
    impedance = {f"{frequency:g}": abs(core.inner("sc", "s", frequency)) for frequency in (beat, total, LO)}
    terms = {f"g{a}{b}{c}": transconductor.g[a, b, c] for a, b, c in VS_TERMS}
    terms.update({f"s{a}{b}{c}": transconductor.s[a, b, c] for a, b, c in SUPPLY_TERMS})
    report["linearity"] = {"iip3_low_dbm": low, "iip3_high_dbm": high, "gm_ms": 1e3 * transconductor.gm,
                           "gain_compressed_db": compressed, "gain_small_db": small, "compression_level_dbm": level,
                           "go_ms": 1e3 * transconductor.go, "iip3_vgm_held_dbm": held_iip3,
                           "vgm_peak_mv": 1e3 * supply_peak, "vgm_ohm": impedance, "vs_terms": terms,
                           "g": transconductor.g.tolist(), "s": transconductor.s.tolist()}
    report["supply"] = {"vgm_v": supply.vgm, "header_drop_mv": 1e3 * (sim.vdd - supply.vgm), "nbias_v": supply.nbias,
                        "vgm_drift_mv": supply.drift_mv, "gm_supply_ma": transconductor.supply_ma}

    # OFFSET
    report["offset"] = offset.estimate(core, unit, transistor, PHASES, sim.header.read_text())

    with open(sim.path("model.json"), "w") as handle:
        json.dump(report, handle, indent=1, default=float)
    print(f"gain_db = {model:.4f}")
    print(f"transistor_gain_db = {transistor['gain_db']:.4f}")
    print(f"expression_db = {expression:.4f}")
    print(f"window_pct = {window:.3f}")
    print(f"nf_dsb_db = {nf:.4f}")
    print("the noise figure is an estimate from .noise at frozen switch states")
    print(f"iip3_low_dbm = {low:.4f}")
    print(f"iip3_high_dbm = {high:.4f}")
    print(f"iip3_dbm = {linearity.worse(low, high):.4f}")
    print(f"iip3_vgm_held_dbm = {held_iip3:.4f}")
    print(f"gm_ms = {1e3 * transconductor.gm:.4f}")
    print(f"gm_kin_ms = {report['gain']['gm_kin_ms']:.4f}")
    print(f"vgm_v = {supply.vgm:.5f}")
    print(f"vgm_beat_ohm = {impedance[f'{beat:g}']:.3f}")
    print(f"vgm_sum_ohm = {impedance[f'{total:g}']:.4f}")
    print(f"vgm_peak_mv = {1e3 * supply_peak:.5f}")
    for name, value in terms.items():
        print(f"{name} = {value:.5e}")
    print(f"gain_compressed_db = {compressed:.4f}")
    print(f"compression_tone_dbm = {level:.3f}")
    for name in ("systematic_mv", "sigma3_mv"):
        print(f"offset_{name} = {report['offset'][name]:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("bench", choices=("model", "agreement"))
    args = parser.parse_args(argv)
    try:
        sim = Simulator()
        (full if args.bench == "model" else agreement)(sim)
    except (ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
