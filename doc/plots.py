"""Draws the README's and the datasheet's plots from the runs at tt."""
import argparse
import glob
import os
import re
import shlex
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.linearity import available_dbm  # noqa: E402
from measure.waveform import MeasureError, load_table, tone  # noqa: E402

HERE = os.path.dirname(__file__)
SIZE = (6.4, 3.4)
BAND = (2.40, 2.48)
TOP_DBM = 6  # top of the divider_curve search

# A run lies in the folder of its make target or under an --out folder, given whole or named after the bench
LAYOUTS = ("{root}/mixer.sim.{bench}/spec/{bench}", "{root}/{bench}/spec/{bench}", "{root}/spec/{bench}")
TYPICAL = ("tt", "tt_temp_27*_vdd_1.2")


class Run:
    def __init__(self, folder):
        self.folder = folder
        self.corner = self.point()
        self.netlist = self.core()

    def path(self, name):
        return os.path.join(self.folder, name)

    def first_line(self, name):
        try:
            with open(self.path(name)) as handle:
                return handle.readline().strip()
        except OSError:
            return ""

    def point(self):
        deck, header = self.first_line("run.sp"), self.first_line("header.spice")
        if deck.startswith("* run at "):
            return deck[len("* run at "):]
        if header.startswith("* "):
            return header[2:]
        return os.path.basename(self.folder)

    def core(self):
        try:
            with open(self.path("cells.spice")) as handle:
                text = handle.read()
        except OSError:
            return ""
        return "extracted core" if re.search(r"^\* fold_core, extracted", text, re.M) else "schematic core"

    def label(self):
        return f"{self.corner} ({self.netlist})" if self.netlist else self.corner

    def figures(self):
        found = {}
        try:
            with open(self.path("post.log")) as handle:
                for line in handle:
                    match = re.match(r"\s*(\w+) = (\S+)", line)
                    if match:
                        try:
                            found[match[1]] = float(match[2])
                        except ValueError:
                            pass
        except OSError:
            pass
        return found

    def options(self):
        """The frequencies and span that the post-processing of this run was given."""
        parser = argparse.ArgumentParser(add_help=False)
        for name in ("--lo", "--start", "--stop", "--intermediate"):
            parser.add_argument(name, type=float)
        parser.add_argument("--rf", type=float, nargs="+")
        parser.add_argument("--count", type=int)
        try:
            with open(self.path("post.log.cmd")) as handle:
                words = shlex.split(handle.read())
        except OSError:
            words = []
        command = next((shlex.split(word) for word in words if word.startswith("python3 -m measure")), [])
        return parser.parse_known_args(command)[0]


def find(root, bench, corners=TYPICAL):
    for layout in LAYOUTS:
        for corner in corners:
            folders = sorted(glob.glob(os.path.join(layout.format(root=root, bench=bench), corner)))
            if folders:
                return Run(folders[0])
    return None


def need(root, bench, target, files):
    """A transistor run at tt with its post-processing figures, or the command that makes it."""
    run = find(root, bench)
    if run is None:
        return None, f"no tt run of {bench} under {root}: run {target} first"
    missing = [name for name in files if not os.path.isfile(run.path(name))]
    if missing:
        return None, f"the {bench} run in {run.folder} lacks {', '.join(missing)}: run {target} again"
    return run, None


def model_table(root, name, columns):
    """A curve that the model run wrote, or the reason that there is none."""
    run = find(root, "model")
    if run is None:
        return None, None, f"no tt run of the model under {root}"
    path = run.path(name)
    if not os.path.isfile(path):
        return None, None, f"the model run in {run.folder} wrote no {name}"
    try:
        table = np.genfromtxt(path, delimiter=",", names=True)
    except ValueError as error:
        return None, None, f"{path} cannot be read: {error}"
    if table.dtype.names is None or any(column not in table.dtype.names for column in columns):
        return None, None, f"{path} lacks the columns {', '.join(columns)}"
    table = np.sort(np.atleast_1d(table), order=columns[0])
    values = [np.asarray(table[column], dtype=float) for column in columns]
    if len(values[0]) < 2 or not all(np.all(np.isfinite(value)) for value in values):
        return None, None, f"{path} holds fewer than two points or a nan"
    return run, values, None


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=80)
    plt.close(figure)
    print(f"wrote doc/{name}")


# README PLOTS

def conversion(run):
    data = load_table(run.path("conversion.dat"))
    time = data["time"] * 1e9
    figure, (gates, output) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    shown = (time > 200) & (time < 201.25)
    gates.plot(time[shown], data["lop"][shown], label="lop")
    gates.plot(time[shown], data["lon"][shown], label="lon")
    gates.plot(time[shown], data["vth"][shown], "k--", label="unit threshold")
    gates.set_xlabel("time (ns)")
    gates.set_ylabel("gate (V)")
    gates.legend(loc="upper right", fontsize=8)
    gates.set_title(f"Quad gate drive, LO 2.40 GHz, {run.label()}", fontsize=10)
    output.plot(time, data["vif"] * 1e3)
    output.set_xlabel("time (ns)")
    output.set_ylabel("ifp - ifn (mV)")
    output.set_title(f"IF output, RF 2.41 GHz at -40 dBm, {run.label()}", fontsize=10)
    save(figure, "conversion.png")


def tank(run):
    node = load_table(run.path("tank_node.dat"))
    drive = load_table(run.path("tank_drive.dat"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(node["frequency"] / 1e9, np.hypot(node["znr"], node["zni"]) / 1e3, label="source node, quad idle")
    axis.plot(drive["frequency"] / 1e9, 2 * np.hypot(drive["ztr"], drive["zti"]) / 1e3, label="tank alone")
    axis.axvspan(*BAND, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("impedance a side (kohm)")
    axis.set_title(f"Tank, {run.label()}", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, "tank.png")


# DATASHEET PLOTS

def gain_rf(run):
    figures = run.figures()
    points = sorted((int(match[1]) / 1e3, value) for name, value in figures.items()
                    if (match := re.fullmatch(r"gain_(\d+)mhz_db", name)))
    if not points:
        sys.exit(f"plots: {run.path('post.log')} prints no gain_NNNNmhz_db: run make flatness again")
    frequency, gain = np.array(points).T

    figure, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(*BAND, color="0.9")
    axis.plot(frequency, gain, "o-", label=f"transistors, spread {np.ptp(gain):.2f} dB")
    low, high = axis.get_xlim()
    axis.set_xlim(min(low, BAND[0] - 0.02), max(high, BAND[1] + 0.02))
    low, high = axis.get_ylim()
    middle = (low + high) / 2
    axis.set_ylim(min(low, middle - 1), max(high, middle + 1))
    axis.set_xlabel("RF frequency (GHz), LO 10 MHz below")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(f"Conversion gain at 10 MHz IF, {run.label()}", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, "gain_rf.png")


def noise_if(root):
    model, curve, reason = model_table(root, "nf_if.csv", ("if_hz", "nf_db"))
    if curve is None:
        print(f"noise_if: skipped, because {reason}. No curve is drawn without the model.")
        return
    frequency, noise = curve
    shown = (frequency >= 10e3) & (frequency <= 10e6)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[shown], noise[shown], label="estimate from .noise at frozen switch states")
    axis.axhline(15, color="0.5", linestyle="--", label="limit, worst corner and end")
    axis.axhline(13, color="0.5", linestyle=":", label="stretch limit, tt")
    axis.set_xlim(10e3, 10e6)
    axis.set_ylim(0, 20)
    axis.set_xlabel("IF frequency (Hz)")
    axis.set_ylabel("DSB noise figure (dB)")
    axis.set_title(f"Noise figure from 50 ohm, model, {model.label()}", fontsize=10)
    axis.grid(True, which="both", color="0.85")
    axis.legend(fontsize=8)
    save(figure, "noise_if.png")


def dbv(amplitude):
    return 20 * np.log10(abs(amplitude))


def linearity(compression, twotone):
    # single tone, one file per level
    options = compression.options()
    intermediate = abs(options.rf[0] - options.lo)
    levels, outputs = [], []
    for index in range(1, options.count + 1):
        data = load_table(compression.path(f"compression{index}.dat"))
        source = tone(data["time"], data["vrf"], options.rf[0], options.start, options.stop)
        levels.append(available_dbm(abs(source)))
        outputs.append(dbv(tone(data["time"], data["vif"], intermediate, options.start, options.stop)))
    levels, outputs = np.array(levels), np.array(outputs)
    order = np.argsort(levels)
    levels, outputs = levels[order], outputs[order]
    compressed = compression.figures()
    if "p1db_dbm" not in compressed:
        sys.exit(f"plots: {compression.path('post.log')} prints no p1db_dbm: run make compression again")
    p1db = compressed["p1db_dbm"]
    small = outputs[0] - levels[0]

    # two tones, the pair of the worse product
    options = twotone.options()
    intercepts = twotone.figures()
    names = ("tone_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm")
    if any(name not in intercepts for name in names):
        sys.exit(f"plots: {twotone.path('post.log')} lacks one of {', '.join(names)}: run make iip3 again")
    first, second = options.rf
    spacing = second - first
    if intercepts["iip3_low_dbm"] <= intercepts["iip3_high_dbm"]:
        fundamental, product = abs(first - options.lo), abs(first - options.lo) - spacing
    else:
        fundamental, product = abs(second - options.lo), abs(second - options.lo) + spacing
    data = load_table(twotone.path("twotone.dat"))
    level = intercepts["tone_dbm"]
    fundamental_db = dbv(tone(data["time"], data["vif"], fundamental, options.start, options.stop))
    product_db = dbv(tone(data["time"], data["vif"], product, options.start, options.stop))
    iip3 = intercepts["iip3_dbm"]
    oip3 = fundamental_db + (iip3 - level)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(levels, outputs, "o-", color="C0", label=f"single tone, {intermediate / 1e6:.0f} MHz IF")
    reach = np.array([levels[0], p1db + 3])
    axis.plot(reach, small + reach, ":", color="C0")
    axis.plot(p1db, small + p1db - 1, "s", color="C3", label=f"1 dB compression, {p1db:.1f} dBm")
    span = np.array([level - 10, iip3])
    axis.plot(span, fundamental_db + span - level, "--", color="C2")
    axis.plot(span, product_db + 3 * (span - level), "--", color="C1")
    axis.plot(level, fundamental_db, "^", color="C2", label=f"two tones, {fundamental / 1e6:.0f} MHz fundamental")
    axis.plot(level, product_db, "v", color="C1", label=f"two tones, {product / 1e6:.0f} MHz product")
    axis.plot(iip3, oip3, "*", color="k", markersize=10, label=f"intercept, IIP3 {iip3:.1f} dBm")
    axis.set_xlabel("available RF power, each tone (dBm)")
    axis.set_ylabel("IF output (dBV, differential)")
    if twotone.label() == compression.label():
        axis.set_title(f"Compression and two-tone intercept, {compression.label()}", fontsize=10)
    else:
        axis.set_title(f"Compression, {compression.label()}; two tones, {twotone.label()}", fontsize=9)
    axis.grid(True, color="0.85")
    axis.legend(fontsize=7, loc="lower right")
    save(figure, "linearity.png")


def divider_curve(roots):
    """doc/divider_curve.png from the divider_curve runs' logs, 99 marking a failure at the top power."""
    figure, axis = plt.subplots(figsize=SIZE)
    drawn = 0
    failed = duty_marked = False
    for root in roots:
        for log in sorted(glob.glob(os.path.join(root, "spec", "divider_curve", "*", "run.log"))):
            run = Run(os.path.dirname(log))
            points, duties = [], {}
            with open(log) as handle:
                for line in handle:
                    match = re.match(r"least_dbm_(\d+)mhz = (\S+)", line)
                    if match:
                        points.append((float(match[1]) / 1e3, float(match[2])))
                    match = re.match(r"top_duty_i_(\d+)mhz_pct = (\S+)", line)
                    if match:
                        duties[float(match[1]) / 1e3] = float(match[2])
            if not points:
                continue
            color = f"C{drawn}"
            divided = [(ghz, dbm) for ghz, dbm in sorted(points) if dbm < 99]
            if divided:
                ghz, dbm = zip(*divided)
                axis.plot(ghz, dbm, marker="o", color=color, label=run.corner)
            else:
                axis.plot([], [], marker="o", color=color, label=run.corner)

            # locked and in order, but i's duty at the top power outside the iq_divider row's 50 +- 5 %
            skewed = [(ghz, dbm) for ghz, dbm in divided if ghz in duties and abs(duties[ghz] - 50) > 5]
            if skewed:
                ghz, dbm = zip(*skewed)
                axis.plot(ghz, dbm, "o", color="w", markeredgecolor=color, markersize=7, zorder=3)
                duty_marked = True

            # no division at the top power, drawn on the top edge
            top = [ghz for ghz, dbm in points if dbm >= 99]
            if top:
                axis.plot(top, [TOP_DBM] * len(top), "x", color=color, markersize=8)
                failed = True
            drawn += 1
    if not drawn:
        plt.close(figure)
        sys.exit("plots: no divider_curve run found: run make divider-curve")
    if duty_marked:
        axis.plot([], [], "o", color="w", markeredgecolor="k", label=f"duty of i off 50 +- 5 % at {TOP_DBM:+.0f} dBm")
    if failed:
        axis.plot([], [], "x", color="k", label=f"no division at {TOP_DBM:+.0f} dBm")
    axis.axvspan(4.80, 4.96, color="0.9")
    axis.axhline(-6, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_ylim(top=TOP_DBM + 2)
    axis.set_xlabel("2 x LO frequency (GHz)")
    axis.set_ylabel("least power (dBm from 50 ohm)")
    axis.set_title("Divider sensitivity, locked and in order", fontsize=9)
    axis.grid(True, color="0.85")
    axis.legend(fontsize=6, loc="lower right")
    save(figure, "divider_curve.png")


def ends(root):
    """Noise figure and gain of the model's runs at every corner and end, against temperature."""
    import json
    points = []
    for path in sorted(glob.glob(os.path.join(root, "*", "model.json"))):
        try:
            with open(path) as handle:
                report = json.load(handle)
            points.append((report["corner"], float(report["vdd"]), float(report["temp"]),
                           float(report["noise"]["nf_dsb_db"]), float(report["gain"]["model_db"]),
                           float(report["gain"]["transistor_db"])))
        except (OSError, ValueError, KeyError, TypeError) as error:
            sys.exit(f"plots: {path} cannot be read: {error}")
    ended = [point for point in points if point[2] in (-40.0, 125.0)]
    if len(ended) < 2:
        print(f"ends: skipped, because {root} holds no model runs at the temperature ends. Run signoff run signoff/mixer.toml first.")
        return
    netlist = Run(os.path.dirname(glob.glob(os.path.join(root, "*", "model.json"))[0])).netlist
    figure, (noise, gain) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    styles = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
    process = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff"}
    for corner, color in styles.items():
        for vdd, line in ((1.08, "--"), (1.32, "-")):
            chosen = sorted(point for point in ended if point[0] == corner and point[1] == vdd)
            if not chosen:
                continue
            temps = [point[2] for point in chosen]
            name = f"{process[corner]}, {vdd:.2f} V"
            noise.plot(temps, [point[3] for point in chosen], line, color=color, marker="o", label=name)
            gain.plot(temps, [point[5] for point in chosen], line, color=color, marker="o", label=name)
    noise.axhline(15, color="0.5", linestyle=":", label="limit")
    gain.axhline(5, color="0.5", linestyle=":", label="limit")
    noise.set_ylabel("DSB noise figure at 1 MHz IF (dB)")
    gain.set_ylabel("conversion gain at 10 MHz IF (dB)")
    noise.set_title(f"Model estimate from .noise, {netlist}", fontsize=9)
    gain.set_title(f"Transistors, {netlist}", fontsize=9)
    for axis in (noise, gain):
        axis.set_xlabel("temperature (C)")
        axis.set_xticks([-40, 125])
        axis.grid(True, color="0.85")
    noise.set_ylim(0, 16)
    gain.set_ylim(0, 16)
    gain.legend(fontsize=7, loc="lower right")
    save(figure, "ends.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("--build", default="build/signoff", help="root of the run folders (default build/signoff)")
    parser.add_argument("--divider", nargs="+", help="draw doc/divider_curve.png alone from these run roots")
    parser.add_argument("--ends", help="draw doc/ends.png alone from the model runs under this folder")
    args = parser.parse_args(argv)
    if args.divider:
        divider_curve(args.divider)
        return
    if args.ends:
        ends(args.ends)
        return

    wanted = {
        "conversion": ("make conversion", ["conversion.dat"]),
        "tank": ("make tank", ["tank_node.dat", "tank_drive.dat"]),
        "flatness": ("make flatness", ["post.log"]),
        "compression": ("make compression", ["compression1.dat", "post.log", "post.log.cmd"]),
        "twotone": ("make iip3", ["twotone.dat", "post.log", "post.log.cmd"]),
    }
    runs, missing = {}, []
    for bench, (target, files) in wanted.items():
        runs[bench], reason = need(args.build, bench, target, files)
        if reason:
            missing.append(reason)
    if missing:
        sys.exit("plots: transistor runs are missing\n  " + "\n  ".join(missing))

    try:
        conversion(runs["conversion"])
        tank(runs["tank"])
        gain_rf(runs["flatness"])
        noise_if(args.build)
        ends(os.path.join(args.build, "mixer", "spec", "model"))
        linearity(runs["compression"], runs["twotone"])
    except MeasureError as error:
        sys.exit(f"plots: {error}")
    if not os.path.isfile(os.path.join(HERE, "layout.png")):
        print("doc/layout.png is missing: run make layout-picture")


if __name__ == "__main__":
    main()
