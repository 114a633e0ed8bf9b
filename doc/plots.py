"""Draws the README's plots from the last `make conversion` and `make tank` runs at tt."""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.waveform import load_table  # noqa: E402

BUILD = "build/signoff"
HERE = os.path.dirname(__file__)


def run_folder(bench):
    folders = glob.glob(f"{BUILD}/mixer.sim.{bench}/spec/{bench}/tt")
    if not folders:
        sys.exit(f"no tt run of {bench}: run make {bench} first")
    return folders[0]


def conversion():
    data = load_table(os.path.join(run_folder("conversion"), "conversion.dat"))
    time = data["time"] * 1e9
    figure, (gates, output) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    shown = (time > 200) & (time < 201.25)
    gates.plot(time[shown], data["lop"][shown], label="lop")
    gates.plot(time[shown], data["lon"][shown], label="lon")
    gates.plot(time[shown], data["vth"][shown], "k--", label="unit threshold")
    gates.set_xlabel("time (ns)")
    gates.set_ylabel("gate (V)")
    gates.legend(loc="upper right", fontsize=8)
    gates.set_title("Quad gate drive at tt, LO 2.40 GHz (extracted core)")
    output.plot(time, data["vif"] * 1e3)
    output.set_xlabel("time (ns)")
    output.set_ylabel("ifp - ifn (mV)")
    output.set_title("IF output, RF 2.41 GHz at -40 dBm (extracted core)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "conversion.png"), dpi=80)


def tank():
    node = load_table(os.path.join(run_folder("tank"), "tank_node.dat"))
    drive = load_table(os.path.join(run_folder("tank"), "tank_drive.dat"))
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(node["frequency"] / 1e9, np.hypot(node["znr"], node["zni"]) / 1e3, label="source node, quad idle")
    axis.plot(drive["frequency"] / 1e9, 2 * np.hypot(drive["ztr"], drive["zti"]) / 1e3, label="tank alone")
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("impedance a side (kohm)")
    axis.set_title("Tank at tt (extracted core)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "tank.png"), dpi=80)


if __name__ == "__main__":
    conversion()
    tank()
