"""Writes doc/error_budget.md from the model bench's model.json files of one signoff run."""
import argparse
import glob
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def point(path):
    with open(path) as handle:
        report = json.load(handle)
    report["folder"] = os.path.basename(os.path.dirname(path))
    return report


def where(report):
    return f"{report['corner']}, {report['vdd']:g} V, {report['temp']:g} C"


def noise_table(reports):
    labels = sorted({label for report in reports for label in report["noise"]["shares"]},
                    key=lambda label: -reports[0]["noise"]["shares"].get(label, 0))
    lines = ["| Source | " + " | ".join(f"{where(r)}: share of output noise | in F" for r in reports) + " |",
             "|---|" + "---|---|" * len(reports)]
    for label in labels:
        cells = []
        for report in reports:
            share = report["noise"]["shares"].get(label, 0.0)
            factor = 10 ** (report["noise"]["nf_dsb_db"] / 10)
            cells += [f"{100 * share:.2f}%", f"{share * factor:.3f}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| total (F, NF) | " + " | ".join(
        f"100% | {10 ** (r['noise']['nf_dsb_db'] / 10):.3f} ({r['noise']['nf_dsb_db']:.2f} dB)" for r in reports) + " |")
    return "\n".join(lines)


def flicker_table(reports):
    shares = [r["noise"]["flicker_shares"] for r in reports]
    labels = sorted({label for share in shares for label in share}, key=lambda label: -shares[0].get(label, 0))
    rows = [(label, lambda r, label=label: percent(r["noise"]["flicker_shares"].get(label, 0.0))) for label in labels]
    return table("Source", reports, rows + [
        ("noise figure at 10 kHz", lambda r: f"{r['noise']['curve'][0][1]:.3f} dB"),
        ("noise figure at 1 MHz", lambda r: f"{r['noise']['nf_dsb_db']:.3f} dB"),
        ("flicker corner (0.1 dB)", corner),
        ("quad mean current", lambda r: f"{r['noise']['tail_ua']:.2f} uA"),
        ("unit flicker at 10 kHz, gate-referred", lambda r: f"{r['noise']['unit_flicker_nv']['10000']:.0f} nV/rtHz at {r['noise']['unit_gate_v']:.2f} V")])


def percent(share):
    return f"{100 * share:.4f}%" if 100 * share >= 1e-3 or share == 0 else f"{100 * share:.1e}%"


def corner(report):
    frequency = report["noise"]["flicker_corner_hz"]
    return "below 10 kHz" if frequency is None else f"{frequency / 1e3:.1f} kHz"


def table(head, reports, rows):
    """Markdown table with one column per report; rows are (label, formatter of a report)."""
    lines = [f"| {head} | " + " | ".join(where(r) for r in reports) + " |", "|---|" + "---|" * len(reports)]
    lines += [f"| {label} | " + " | ".join(cell(r) for r in reports) + " |" for label, cell in rows]
    return "\n".join(lines)


def offset_table(reports):
    shares = [(label, lambda r, label=label: f"{100 * r['offset']['variance_shares'][label]:.1f}% of the variance")
              for label in reports[0]["offset"]["variance_shares"]]
    return table("Source", reports, shares + [
        ("mismatch, 3 sigma", lambda r: f"{r['offset']['sigma3_mv']:.3f} mV"),
        ("LO self-mixing of the balanced quad", lambda r: f"{r['offset']['systematic_mv']:+.4f} mV")])


def gain_table(reports):
    parts = [(label, lambda r, label=label: f"{r['gain']['budget_db'][label]:+.3f} dB")
             for label in reports[0]["gain"]["budget_db"]]
    return table("Part of the solution", reports, parts + [
        ("model gain", lambda r: f"{r['gain']['model_db']:.3f} dB"),
        ("transistor gain, same run", lambda r: f"{r['gain']['transistor_db']:.3f} dB"),
        ("model minus transistors", lambda r: f"{r['gain']['model_db'] - r['gain']['transistor_db']:+.3f} dB")])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", nargs="+", default=["build/signoff/mixer/spec/model"], help="folders of the model bench's runs")
    parser.add_argument("--name", default="signoff run signoff/mixer.toml", help="the run, as the document names it")
    args = parser.parse_args(argv)
    paths = sorted(path for runs in args.runs for path in glob.glob(os.path.join(runs, "*", "model.json")))
    if not paths:
        sys.exit(f"no model.json under {' '.join(args.runs)}: run the model bench first")

    # A corner's own supply and temperature can also be one of its ends, so each point is kept once.
    reports = {}
    for path in paths:
        report = point(path)
        if report["folder"] == "tt" or where(report) not in reports:
            reports[where(report)] = report
    reports = list(reports.values())
    typical = [r for r in reports if r["folder"] == "tt"]
    if not typical:
        sys.exit(f"no tt run under {' '.join(args.runs)}")
    worst_noise = max(reports, key=lambda r: r["noise"]["nf_dsb_db"])
    worst_offset = max(reports, key=lambda r: r["offset"]["sigma3_mv"])
    worst_gain = max(reports, key=lambda r: abs(r["gain"]["model_db"] - r["gain"]["transistor_db"]))
    text = f"""# Error budget

Generated by doc/budget.py from the model bench's runs of `{args.name}` ({len(reports)} corners and ends).
Every figure comes from the model, with the extracted core. The noise figure is an estimate from .noise at
frozen switch states.

## Noise figure

DSB noise figure at 1 MHz IF from 50 ohm. Each source's share of the differential IF output noise density,
and its part of the noise factor F, at tt and at the end with the highest noise figure. The source's own
sidebands are the part of F that is 1.

{noise_table([typical[0], worst_noise])}

## Flicker noise at 10 kHz IF

Each 1/f source that the model carries, as a share of the differential IF output noise density at 10 kHz,
at the same two points. The transconductors' 1/f noise is split into the part that reaches the IF directly,
through C2 and the tank, and the tail that the device models put around the LO harmonics, which does not
change with the IF. The LO buffer's noise and the switches' own gate-referred flicker reach the output
through eq. 4.1 of Low Flicker Noise Current-Folded Mixer (section 4.2), with the quad's mean current. The
switches' flicker comes from .noise of one quad unit that carries that current at the crest of its gate
drive, and each of the four switches has two units. The loads and the tank carry that current too, but
their noise runs hold their ports at 0 V, so their 1/f noise is not in the model. The flicker corner is the
IF below which the noise figure stands more than 0.1 dB above its floor over 10 kHz to 10 MHz.

{flicker_table([typical[0], worst_noise])}

## Offset

Differential IF offset from LO self-mixing. The balanced quad gives only the part its layout leaves, and
each unit's threshold and mobility mismatch (the kit's coefficients, two units a switch) adds a spread.
Shares of the variance at tt and at the end with the largest spread.

{offset_table([typical[0], worst_offset])}

## Gain error

The model's gain against the transistor gain of the same conversion run, and how far the model's gain moves
when each part of its solution is made coarser or left out. At tt and at the end where the two differ most.

{gain_table([typical[0], worst_gain])}
"""
    with open(os.path.join(HERE, "error_budget.md"), "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
