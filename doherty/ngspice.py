import os
import re
import subprocess
from pathlib import Path

import numpy

FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open input file|undefined parameter|too (few|many) parameters for subcircuit|"
                     r"is not a valid .* line|measure .* failed", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that stopped, printed an error, or wrote no usable result."""


def signoff_inputs():
    """The run folder, header and cell netlist (path and text) that signoff hands a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        text = netlist.read_text()
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set; signoff runs this bench") from None
    except OSError as error:
        raise SpiceError(f"cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpiceError("the netlist is not UTF-8 text") from None
    return folder, header, netlist, text


def run(deck, folder, name, timeout=1800):
    """Run one deck in batch mode in its own folder and return what ngspice printed.

    Every run is one thread, so that the workers of a sign-off run share the cores evenly.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish within {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {done.returncode}; see {name}.out")
    if failure := FAILURE.search(text):
        raise SpiceError(f"{path}: ngspice printed '{failure.group(0).strip()}'; see {name}.out")
    return text


def values(text):
    """The figures that a deck printed as 'name = number', by lower-case name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def table(path, columns, header=False):
    """The numbers that wrdata wrote, as an array of rows with the given column count.

    With header, the first line holds the vector names (set wr_vecnames) and is passed over.
    """
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SpiceError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    if header:
        lines = lines[1:]
    for number, line in enumerate(lines, start=1 + header):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SpiceError(f"{path}, line {number}: {len(fields)} columns, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path}, line {number}: not a row of numbers") from None
    if not rows:
        raise SpiceError(f"{path}: no data")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return data


def subcircuit(text, cell, error):
    """The netlist's lines, continuations joined, with the index of the .subckt line of cell and of its
    .ends. A missing line raises error, the caller's own exception class."""
    lines = text.replace("\n+", " ").split("\n")
    header = re.compile(rf"\.subckt\s+{re.escape(cell)}\s", re.I)
    start = next((index for index, line in enumerate(lines) if header.match(line)), None)
    if start is None:
        raise error(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise error(f"the subcircuit {cell} has no .ends")
    return lines, start, end
