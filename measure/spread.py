import re
from pathlib import Path

import numpy as np

from .quadrature import GATES
from .waveform import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
BUDGET_PS = {"centre": 0.6, "width": 0.8}  # one sigma


def printed_figures(text):
    """Every "name = number" line; a later line of the same name wins."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            continue
    return figures


def sample_runs(folder):
    """Figures of each mismatch sample under a signoff sim --out folder, by bench and corner."""
    root = Path(folder) / "spec"
    if not root.is_dir():
        raise MeasureError(f"{folder} holds no runs")
    runs = {}
    for run in sorted(root.glob("*/*")):
        found = SAMPLE.match(run.name)
        if not run.is_dir() or not found:
            continue
        figures = {}
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                figures.update(printed_figures((run / log).read_text(errors="replace")))
        key = (run.parent.name, found.group("corner"))
        runs.setdefault(key, {})[int(found.group("number"))] = figures
    if not runs:
        raise MeasureError(f"{folder} holds no mismatch samples")
    return runs


def window_figures(samples):
    """Each width and centre over the samples as an array; every sample must print all of them."""
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"samples {numbers} are not 1 to {len(numbers)}")
    if len(numbers) < 2:
        raise MeasureError("a spread needs two samples or more")
    names = sorted({name for figures in samples.values() for name in figures if kind_of(name)}, key=reading_order)
    if not names:
        raise MeasureError("no width or centre figures in the samples")
    table = {}
    for name in names:
        missing = [number for number in numbers if name not in samples[number]]
        if missing:
            raise MeasureError(f"{name} is missing from samples {missing}")
        table[name] = np.array([samples[number][name] for number in numbers])
    return table


def kind_of(name):
    for kind in BUDGET_PS:
        if name.startswith(f"{kind}_") and name.endswith("_ps"):
            return kind
    return None


def reading_order(name):
    """Widths before centres, each in the order of the gates."""
    kind = kind_of(name)
    gate = name[len(kind) + 1:-3]
    return (kind != "width", GATES.index(gate) if gate in GATES else len(GATES), name)


def spread(values):
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "low": float(values.min()), "high": float(values.max())}
