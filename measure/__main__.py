"""Bench post-processing: python3 -m measure KIND [options], run in the bench's folder."""
import argparse
import os
import sys

import numpy as np

from . import linearity, loop, quadrature, spread, tank, tones, waveform
from .waveform import MeasureError

WINDOW_AGREEMENT_DB = 1.0  # two reads of a settled figure


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def table(name):
    return waveform.load_table(os.path.join(folder(), name))


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name}")
    return data[name]


def conversion_gain(data, rf, lo, start, stop):
    time = column(data, "time")
    intermediate = abs(rf - lo)
    output = waveform.tone(time, column(data, "vif"), intermediate, start, stop)
    source = waveform.tone(time, column(data, "vrf"), rf, start, stop)
    if abs(source) == 0:
        raise MeasureError("no RF tone at the input")
    return 20 * np.log10(abs(output) / abs(source))


def conversion(args):
    data = table(args.file)
    gain = conversion_gain(data, args.rf, args.lo, args.start, args.stop)
    print(f"gain_db = {gain:.4f}")
    gates(data, args.lo, args.start, args.stop)


def gates(data, lo, start, stop):
    time = column(data, "time")
    threshold = column(data, "vth")
    positive = waveform.window(time, column(data, "lop"), threshold, lo, start, stop)
    negative = waveform.window(time, column(data, "lon"), threshold, lo, start, stop)
    level = waveform.mean_over(time, column(data, "lop"), lo, start, stop)
    delay = waveform.skew(time, column(data, "lop"), column(data, "lon"), level, lo, start, stop)
    swing = np.ptp(column(data, "lop")[(time >= start) & (time <= stop)]) / 2
    print(f"window_pct = {50 * (positive + negative):.3f}")
    print(f"window_lop_pct = {100 * positive:.3f}")
    print(f"window_lon_pct = {100 * negative:.3f}")
    print(f"skew_ps = {delay * 1e12:.3f}")
    print(f"amp_v = {swing:.4f}")


def drive(args):
    gates(table(args.file), args.lo, args.start, args.stop)


def flatness(args):
    gains = []
    for index, rf in enumerate(args.rf):
        data = table(f"{args.stem}{index + 1}.dat")
        gain = conversion_gain(data, rf, rf - args.intermediate, args.start, args.stop)
        gains.append(gain)
        print(f"gain_{rf / 1e6:.0f}mhz_db = {gain:.4f}")
    print(f"spread_db = {max(gains) - min(gains):.4f}")


def twotone(args):
    data = table(args.file)
    figures = third_order(data, args, args.start, args.stop)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    agreement(args, "iip3_dbm", figures, lambda start, stop: third_order(data, args, start, stop))


def third_order(data, args, start, stop):
    time = column(data, "time")
    first, second = args.rf
    spacing = second - first
    low, high = abs(first - args.lo), abs(second - args.lo)

    def amplitude(name, frequency):
        return abs(waveform.tone(time, column(data, name), frequency, start, stop))

    input_dbm = linearity.available_dbm(amplitude("vrf", first))
    figures = {"tone_dbm": input_dbm}
    worst = []
    for name in args.output:
        intercepts = [linearity.intercept_dbm(input_dbm, amplitude(name, fundamental), amplitude(name, product))
                      for fundamental, product in ((low, low - spacing), (high, high + spacing))]
        prefix = "" if args.output == ["vif"] else f"{name}_"
        figures[f"{prefix}iip3_low_dbm"] = intercepts[0]
        figures[f"{prefix}iip3_high_dbm"] = intercepts[1]
        worst.append(min(intercepts))
    figures["iip3_dbm"] = min(worst)
    return figures


def agreement(args, name, figures, reading):
    """With a second window, its reading of the figure must agree with the first within 1 dB."""
    if args.second is None:
        return
    difference = reading(*args.second)[name] - figures[name]
    stem = name[:-4] if name.endswith("_dbm") else name
    print(f"{stem}_window_difference_db = {difference:.3f}")
    if abs(difference) > WINDOW_AGREEMENT_DB:
        raise MeasureError(f"{name} moves {difference:.2f} dB from the first window to the second, "
                           f"more than {WINDOW_AGREEMENT_DB} dB: the output has not settled")


def compression(args):
    levels, gains = [], []
    for index in range(args.count):
        data = table(f"{args.stem}{index + 1}.dat")
        time = column(data, "time")
        source = abs(waveform.tone(time, column(data, "vrf"), args.rf, args.start, args.stop))
        levels.append(linearity.available_dbm(source))
        gains.append(conversion_gain(data, args.rf, args.lo, args.start, args.stop))
        print(f"gain_at_{index + 1} = {gains[-1]:.4f} dB at {levels[-1]:.2f} dBm")
    print(f"p1db_dbm = {linearity.compression_point(levels, gains):.3f}")


def tank_check(args):
    drive, node = table("tank_drive.dat"), table("tank_node.dat")
    frequency = column(drive, "frequency")

    def phasor(data, name):
        return column(data, f"{name}r") + 1j * column(data, f"{name}i")

    def at(values, where):
        return np.interp(where, frequency, np.real(values)) + 1j * np.interp(where, frequency, np.imag(values))

    side = 2 * phasor(drive, "zt")
    node_side = phasor(node, "zn")
    centre = 2 * np.pi * args.centre
    quality = np.imag(at(side, args.centre)) / np.real(at(side, args.centre))
    inductance = np.imag(at(side, args.centre)) / centre
    peak = tank.resonance(column(node, "frequency"), node_side)
    capacitance = 1 / ((2 * np.pi * peak) ** 2 * inductance)
    zt = quality / (2 * np.pi * peak * capacitance)
    k_in = abs(at(phasor(drive, "vin") / phasor(drive, "vrf"), args.rf))
    gm = abs(at(phasor(drive, "gm"), args.rf))
    rl = float(column(drive, "rl")[0])
    k_o = tank.output_share(at(node_side, peak), at(side, peak), rl, zt)
    gain = tank.plan_gain(gm, k_in, k_o, rl, zt)
    print(f"resonance_ghz = {peak / 1e9:.4f}")
    print(f"tank_q = {quality:.3f}")
    print(f"tank_l_side_nh = {inductance * 1e9:.3f}")
    print(f"c_side_ff = {capacitance * 1e15:.2f}")
    print(f"zt_ohm = {zt:.1f}")
    print(f"k_in = {k_in:.4f}")
    print(f"gm_ms = {gm * 1e3:.4f}")
    print(f"k_o = {k_o:.4f}")
    print(f"rl_ohm = {rl:.1f}")
    print(f"plan_gain_db = {20 * np.log10(gain):.3f}")


def iq_pair(data, rf, lo, start, stop):
    time = column(data, "time")
    return quadrature.channel_phasors(time, column(data, "vi"), column(data, "vq"), column(data, "vrf"),
                                      rf, lo, start, stop)


def iq_conversion(args):
    data = table(args.file)
    figures = quadrature.quadrature_figures(*iq_pair(data, args.rf, args.lo, args.start, args.stop))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    time = column(data, "time")
    gates = {name: column(data, name) for name in quadrature.GATES}
    threshold = column(data, "vth")
    gaps = quadrature.gaps(time, gates, threshold, args.lo, args.start, args.stop)
    shares = quadrature.windows(time, gates, threshold, args.lo, args.start, args.stop)
    print(f"gap_ps = {gaps.min() * 1e12:.3f}")
    print(f"gap_mean_ps = {gaps.mean() * 1e12:.3f}")
    print(f"window_min_pct = {100 * min(shares.values()):.3f}")
    print(f"window_max_pct = {100 * max(shares.values()):.3f}")


def gate_windows(args):
    data = table(args.file)
    time = column(data, "time")
    gates = {name: column(data, name) for name in quadrature.GATES}
    threshold = column(data, "vth")
    widths, errors = quadrature.gate_windows(time, gates, threshold, args.lo, args.start, args.stop)
    for name, width in widths.items():
        print(f"width_{name}_ps = {width * 1e12:.3f}")
    for name, error in errors.items():
        print(f"centre_{name}_ps = {error * 1e12:.3f}")
    shares = [100 * width * args.lo for width in widths.values()]
    print(f"window_min_pct = {min(shares):.3f}")
    print(f"window_max_pct = {max(shares):.3f}")

    # A swapped gate order leaves no gap to read, so the centres are printed first.
    gaps = quadrature.gaps(time, gates, threshold, args.lo, args.start, args.stop)
    print(f"gap_ps = {gaps.min() * 1e12:.3f}")


def window_spread(args):
    over = 0
    for path in args.folder:
        for (bench, corner), samples in spread.sample_runs(path).items():
            print(f"{bench} at {corner}, {len(samples)} samples")
            print(f"{'figure':<18} {'mean':>9} {'sigma':>7} {'low':>9} {'high':>9} {'budget':>7}")
            for name, values in spread.window_figures(samples).items():
                figures = spread.spread(values)
                budget = spread.BUDGET_PS[spread.kind_of(name)]
                verdict = "" if figures["sigma"] <= budget else "  over"
                over += bool(verdict)
                print(f"{name:<18} {figures['mean']:9.3f} {figures['sigma']:7.3f} {figures['low']:9.3f} "
                      f"{figures['high']:9.3f} {budget:7.1f}{verdict}")
    print(f"over_budget = {over}")


def iq_phasors(args):
    figures = quadrature.quadrature_figures(*iq_pair(table(args.file), args.rf, args.lo, args.start, args.stop))
    prefix = f"{args.label}_" if args.label else ""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.4f}")


def iq_flatness(args):
    gains = []
    for index, rf in enumerate(args.rf):
        pair = iq_pair(table(f"{args.stem}{index + 1}.dat"), rf, rf - args.intermediate, args.start, args.stop)
        gain = quadrature.quadrature_figures(*pair)["gain_db"]
        gains.append(gain)
        print(f"gain_{rf / 1e6:.0f}mhz_db = {gain:.4f}")
    print(f"spread_db = {max(gains) - min(gains):.4f}")


def iq_flatness_runs(args):
    from model.spice import ModelError, Simulator

    try:
        with open(args.deck) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {args.deck}: {error}") from error
    try:
        simulator = Simulator()
        for index, rf in enumerate(args.rf):
            simulator.run(f"{args.stem}{index + 1}", tones.one_tone_body(text, rf, index + 1))
    except ModelError as error:
        raise MeasureError(str(error)) from error
    iq_flatness(args)


def iq_image(args):
    wanted = iq_pair(table(args.wanted), args.rf, args.lo, args.start, args.stop)
    image = iq_pair(table(args.image), 2 * args.lo - args.rf, args.lo, args.start, args.stop)
    print(f"irr_db = {quadrature.quadrature_figures(*wanted)['irr_db']:.4f}")
    print(f"image_gain_i_db = {20 * np.log10(abs(image[0])):.4f}")
    print(f"image_gain_q_db = {20 * np.log10(abs(image[1])):.4f}")
    print(f"irr_direct_db = {quadrature.direct_rejection_db(wanted, image):.4f}")


def second_order(args):
    data = table(args.file)
    figures = beat_figures(data, args, args.start, args.stop)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    agreement(args, "iip2_dbm", figures, lambda start, stop: beat_figures(data, args, start, stop))


def beat_figures(data, args, start, stop):
    time = column(data, "time")
    figures, intercepts = {}, []
    for name in args.output:
        level, intercept = quadrature.second_order(time, column(data, name), column(data, "vrf"), args.rf,
                                                   args.lo, start, stop)
        intercepts.append(intercept)
        figures[f"iip2_{name}_dbm"] = intercept
    figures["tone_dbm"] = level
    figures["iip2_dbm"] = min(intercepts)
    return figures


def two_port(stem):
    first, second = table(f"{stem}_1.dat"), table(f"{stem}_2.dat")
    frequency = column(first, "frequency")
    if not np.allclose(frequency, column(second, "frequency")):
        raise MeasureError(f"{stem}: the two runs have other frequencies")

    def phasor(data, node):
        return column(data, f"v{node}r") + 1j * column(data, f"v{node}i")

    # unit current injected at node 1, then at node 2
    impedance = phasor(first, 1), phasor(second, 1), phasor(first, 2), phasor(second, 2)
    return frequency, loop.admittance(*impedance)


def stability(args):
    margins = []
    for stem in args.amplifier:
        frequency, admittance = two_port(stem)
        ratio = loop.device_return_ratio(*admittance)
        margins.append(loop.phase_margin(frequency, ratio))
        print(f"{stem}_dc_loop_db = {20 * np.log10(abs(ratio[0])):.3f}")
        print(f"{stem}_pm_deg = {margins[-1]:.3f}")
    if margins:
        print(f"worst_pm_deg = {min(margins):.3f}")
    for stem in args.reference:
        frequency, admittance = two_port(stem)
        ratio = loop.loop_product(*admittance)
        print(f"{stem}_loop_db = {loop.peak_db(ratio):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    kinds = parser.add_subparsers(dest="kind", required=True)
    span = argparse.ArgumentParser(add_help=False)
    span.add_argument("--start", type=float, required=True)
    span.add_argument("--stop", type=float, required=True)
    local = argparse.ArgumentParser(add_help=False)
    local.add_argument("--lo", type=float, required=True)
    settled = argparse.ArgumentParser(add_help=False)
    settled.add_argument("--second", type=float, nargs=2, metavar=("START", "STOP"))

    def kind(name, run, parents):
        sub = kinds.add_parser(name, parents=parents)
        sub.set_defaults(run=run)
        return sub

    one = kind("conversion", conversion, [span, local])
    one.add_argument("--file", default="conversion.dat")
    one.add_argument("--rf", type=float, required=True)

    kind("gates", drive, [span, local]).add_argument("--file", default="gates.dat")

    three = kind("flatness", flatness, [span])
    three.add_argument("--stem", default="flatness")
    three.add_argument("--rf", type=float, nargs="+", required=True)
    three.add_argument("--intermediate", type=float, required=True)

    pair = kind("twotone", twotone, [span, local, settled])
    pair.add_argument("--file", default="twotone.dat")
    pair.add_argument("--rf", type=float, nargs=2, required=True)
    pair.add_argument("--output", nargs="+", default=["vif"])

    sweep = kind("compression", compression, [span, local])
    sweep.add_argument("--stem", default="compression")
    sweep.add_argument("--count", type=int, required=True)
    sweep.add_argument("--rf", type=float, required=True)

    loops = kind("stability", stability, [])
    loops.add_argument("--amplifier", nargs="*", default=[])
    loops.add_argument("--reference", nargs="*", default=[])

    iq = kind("iq", iq_conversion, [span, local])
    iq.add_argument("--file", default="iq_conversion.dat")
    iq.add_argument("--rf", type=float, required=True)

    lo_path = kind("windows", gate_windows, [span, local])
    lo_path.add_argument("--file", default="lo.dat")

    spreads = kind("window-spread", window_spread, [])
    spreads.add_argument("folder", nargs="+")

    quick = kind("iq-phasors", iq_phasors, [span, local])
    quick.add_argument("--file", default="iq_quick.dat")
    quick.add_argument("--rf", type=float, required=True)
    quick.add_argument("--label", default="")

    iq_three = kind("iq-flatness", iq_flatness, [span])
    iq_three.add_argument("--stem", default="iq_flatness")
    iq_three.add_argument("--rf", type=float, nargs="+", required=True)
    iq_three.add_argument("--intermediate", type=float, required=True)

    separate = kind("iq-flatness-runs", iq_flatness_runs, [span])
    separate.add_argument("--deck", default="benches/iq_flatness.sp")
    separate.add_argument("--stem", default="iq_flatness")
    separate.add_argument("--rf", type=float, nargs="+", required=True)
    separate.add_argument("--intermediate", type=float, required=True)

    mirror = kind("iq-image", iq_image, [span, local])
    mirror.add_argument("--wanted", default="iq_wanted.dat")
    mirror.add_argument("--image", default="iq_image.dat")
    mirror.add_argument("--rf", type=float, required=True)

    beat = kind("iip2", second_order, [span, local, settled])
    beat.add_argument("--file", default="twotone.dat")
    beat.add_argument("--rf", type=float, nargs=2, required=True)
    beat.add_argument("--output", nargs="+", default=["vif"])

    resonant = kind("tank", tank_check, [])
    resonant.add_argument("--centre", type=float, default=2.44e9)
    resonant.add_argument("--rf", type=float, default=2.41e9)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
