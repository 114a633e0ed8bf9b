import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, number_array


class ModelError(RuntimeError):
    pass


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit|Unknown model type|Unable to find definition", re.M)


class Simulator:
    """Runs decks at the corner that signoff gives a command bench: its header, its netlist and its folder."""

    def __init__(self, header=None, netlist=None, folder=None):
        self.header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
        self.netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"no simulation input at {path}")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    def path(self, name):
        return self.folder / name

    def run(self, name, body):
        """Run one deck and return its log. Any ngspice error raises ModelError."""
        deck = self.path(f"{name}.sp")
        log = self.path(f"{name}.log")
        deck.write_text(f"* {name}\n.include {self.header.resolve()}\n.include {self.netlist.resolve()}\n{body}\n.end\n")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        found = ERROR.search(text)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise ModelError(f"ngspice failed in {name}: {reason}; see {log}")
        return text


def read_blocks(path):
    """Tables written by wrdata with wr_vecnames, one block per analysis; repeated names are real and imaginary."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    blocks, names, rows = [], None, []

    def close():
        if names is None:
            return
        if not rows:
            raise ModelError(f"{path}: a header with no rows")
        blocks.append(columns(names, rows, path))

    for line in lines:
        words = line.split()
        if not words:
            continue
        if not _is_number(words[0]):
            close()
            names, rows = words, []
            continue
        if names is None:
            raise ModelError(f"{path}: numbers before any header")
        rows.append(words)
    close()
    if not blocks:
        raise ModelError(f"{path} holds no data")
    return blocks


def columns(names, rows, path):
    try:
        data = number_array(rows, len(names), path)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_raw(path):
    """Every vector of an ASCII raw file of real values; a repeated name gets #2, #3 appended."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise ModelError(f"{path} is not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        name = words[1] if len(words) >= 2 else ""
        copies = sum(1 for other in names if other.split("#")[0] == name)
        names.append(name if copies == 0 else f"{name}#{copies + 1}")
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if words:
            numbers.append(words[-1])
    try:
        data = np.array(numbers, dtype=float)
    except ValueError as error:
        raise ModelError(f"{path} has a value that is not a number") from error
    if data.size != count * points:
        raise ModelError(f"{path} holds {data.size} values where {count * points} were expected")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds nan or inf")
    data = data.reshape(points, count)
    return {name: data[:, column] for column, name in enumerate(names)}
