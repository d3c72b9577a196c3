# ----------------------------------------------------------------------------
# wrdata.py  reader of ngspice wrdata tables, shared command-line parts
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure."""


# ---- table --------------------------------------------------------------------

class Table:
    """Columns of one wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def rows(self):
        return self.data.shape[0]

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        """A real vector, or a complex one where the name spans two columns."""
        wanted = _bare(name)
        found = [k for k, label in enumerate(self.names) if k > 0 and _bare(label) == wanted]
        if not found:
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        if len(found) == 1:
            return self.data[:, found[0]]
        if len(found) == 2 and found[1] == found[0] + 1:
            return self.data[:, found[0]] + 1j * self.data[:, found[1]]
        raise MeasureError(f"{self.path}: column {name!r} appears {len(found)} times, not as one vector")


def _bare(label):
    """v(node) and node name the same vector."""
    label = label.strip().lower()
    if label.startswith("v(") and label.endswith(")"):
        label = label[2:-1]
    return label


def read(folder, filename, scale):
    """Reads FOLDER/FILENAME, whose first column must be SCALE (time or frequency)."""
    path = os.path.join(folder, filename)
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if _bare(names[0]) != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale!r}")
    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data rows, at least two needed")

    width = len(names)
    for number, line in enumerate(body, start=2):
        if len(line.split()) != width:
            raise MeasureError(f"{path}: line {number} has {len(line.split())} fields, header has {width}")
    try:
        data = np.array(" ".join(body).split(), dtype=float).reshape(len(body), width)
    except ValueError:
        for number, line in enumerate(body, start=2):
            for field in line.split():
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}: line {number}: not a number: {field!r}") from None
        raise MeasureError(f"{path}: unreadable numbers") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: line {row + 2}: NaN or infinite value")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: line {row + 3}: {scale} does not increase")
    return Table(path, names, data)


# ---- command line -------------------------------------------------------------

def parser(description):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return arguments


def folder(options):
    where = options.dir or os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(where):
        raise MeasureError(f"run folder {where} does not exist")
    return where


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A plain or SPICE-suffixed number (4e8, 400meg, 0.4g)."""
    word = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix) and len(word) > len(suffix):
            try:
                return float(word[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def emit(name, value):
    """Prints one figure, or refuses one that is not a finite number."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def run(program, body, argv):
    """Runs BODY(argv); a MeasureError becomes a message and exit code 1."""
    try:
        return body(argv) or 0
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
