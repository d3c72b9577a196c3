# ----------------------------------------------------------------------------
# helpers.py  writers of wrdata-style tables for the tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_table(path, names, columns):
    """Writes COLUMNS under NAMES as ngspice wrdata does (nine digits, padded)."""
    data = np.column_stack(columns)
    header = "".join(f" {name:<15}" for name in names)
    body = "\n".join("".join(f" {value: .8e} " for value in row) for row in data)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(header + "\n" + body + "\n")


def edit_line(path, number, change):
    """Applies CHANGE to line NUMBER (1 is the header) of the file at PATH."""
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    lines[number - 1] = change(lines[number - 1])
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def figures(text):
    """The "name = number" lines of a module's output."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def run_module(module, *arguments, environment=None):
    """Runs python3 -m MODULE from the project root."""
    settings = dict(os.environ)
    settings.pop("SIGNOFF_DIR", None)
    settings.pop("SIGNOFF_FLO", None)
    settings.update(environment or {})
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=settings,
                          capture_output=True, text=True, timeout=60)
