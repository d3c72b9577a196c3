# ----------------------------------------------------------------------------
# datasheet_table.py  electrical characteristics table from sign-off figures
# ----------------------------------------------------------------------------
"""Prints the datasheet's section 5 tables from the rows of the configurations
and the figures that signoff leaves in FOLDER/spec/values.csv. With --into, the
text between the two marker lines of that file is replaced."""

import argparse
import csv
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAIN = "signoff/aldpole.toml"
CELLS = ["signoff/aldpole_lodiv.toml", "signoff/aldpole_lodrv.toml", "signoff/aldpole_mixer.toml",
         "signoff/aldpole_bbamp.toml", "signoff/aldpole_fbnet.toml", "signoff/aldpole_bias.toml",
         "signoff/aldpole_decap.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BEGIN = "<!-- datasheet_table.py begin -->"
END = "<!-- datasheet_table.py end -->"

# model bench figures that are not the model's alone
TRANSISTOR_FIGURES = {"model.transistor_gain_db"}
AGAINST_FIGURES = {"model.agree_db"}
# words after "model" in the column "from" where the transistor receiver gives less
MODEL_ONLY = {"iip3_oob": "on transistors the receiver misses +20 dBm at ss_cold with -10 dBm tones"}


class TableError(Exception):
    """A configuration or figure file that cannot be read."""


# ---- configurations -------------------------------------------------------------

def load(path):
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def rows_of(path):
    """Rows of a configuration; own is False for the rows of its included limits."""
    config = load(path)
    rows = []
    if "include" in config:
        rows += [dict(row, own=False) for row in load(config["include"]).get("spec", [])]
    rows += [dict(row, own=True) for row in config.get("spec", [])]
    return rows


def config_name(path):
    return os.path.splitext(os.path.basename(path))[0]


# ---- figures ------------------------------------------------------------------------

def netlist_kind(folder, bench):
    """extracted, schematic, or the cells that are extracted, from the cells.spice of
    one run of BENCH; values.csv says schematic as soon as one cell is."""
    runs = os.path.join(ROOT, folder, "spec", bench)
    if not os.path.isdir(runs):
        return ""
    for run in sorted(os.listdir(runs)):
        path = os.path.join(runs, run, "cells.spice")
        if not os.path.isfile(path):
            continue
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
        cells = re.findall(r"(?m)^\.subckt\s+(\S+)", text)
        extracted = re.findall(r"(?m)^\*\s+(\S+), extracted\b", text)
        if not extracted:
            return "schematic"
        if set(cells) <= set(extracted):
            return "extracted"
        return "extracted " + ", ".join(cell.removeprefix("aldpole_") for cell in extracted)
    return ""


def figures(folder, benches):
    """Figures of FOLDER/spec/values.csv, each with its corner, condition and sample."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(os.path.join(ROOT, path)):
        raise TableError(f"no {path}")
    kinds = {bench: netlist_kind(folder, bench) for bench in set(benches.values())}
    found = []
    with open(os.path.join(ROOT, path), encoding="ascii", newline="") as handle:
        for record in csv.DictReader(handle):
            words = record["where"].split()
            sample = None
            if "sample" in words:
                at = words.index("sample")
                sample = int(words[at + 1])
                del words[at:at + 2]
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: {record['row']} has no value ({record['value']!r})") from None
            found.append({"row": record["row"], "corner": words[0], "condition": " ".join(words[1:]),
                          "sample": sample, "value": value, "unit": record["unit"],
                          "netlist": kinds.get(benches.get(record["row"])) or record["netlist"],
                          "run": folder})
    return found


# ---- text ---------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:#.3g}"
    if abs(value) < 0.01:
        return f"{value:.2g}"
    return f"{value:.3f}".rstrip("0").rstrip(".")


def condition_text(condition):
    words = []
    for item in condition.split():
        name, _, text = item.partition("=")
        value = float(text)
        if name == "flo":
            words.append(f"LO {value / 1e9:g} GHz")
        elif name == "rs":
            words.append(f"rs {value:g} ohm")
        elif name == "temp":
            words.append(f"{value:g} C")
        elif name == "vdd":
            words.append(f"{value:g} V")
        else:
            words.append(f"{name} {value:g}")
    return ", ".join(words)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    return f"<= {row['max']:g}"


def source_text(row, found):
    netlists = "/".join(sorted({item["netlist"] for item in found}))
    if row["figure"] in AGAINST_FIGURES:
        return f"model against {netlists}"
    if row["figure"].startswith("model.") and row["figure"] not in TRANSISTOR_FIGURES:
        note = MODEL_ONLY.get(row["name"])
        return f"model; {note}" if note else "model"
    return netlists


def cell_with_corner(item, samples):
    where = item["corner"] if not samples else f"{item['corner']} s{item['sample']}"
    return f"{number(item['value'])} ({where})"


def outside(row, item):
    return ("min" in row and item["value"] < row["min"]) or ("max" in row and item["value"] > row["max"])


def misses(rows):
    """Words for each figure outside its row's limit."""
    words = []
    for row, found in rows:
        for item in found:
            if item["row"] == row["name"] and outside(row, item):
                where = ", ".join(part for part in (item["corner"], condition_text(item["condition"]),
                                                   f"sample {item['sample']}" if item["sample"] else "")
                                 if part)
                stretch = ", a stretch row" if row.get("stretch") else ""
                words.append(f"{row['name']} {number(item['value'])} {row.get('unit', '')} "
                             f"({where}{stretch})")
    return words


def lines_of(row, found):
    """Table lines of one row: one for each condition it was run at."""
    name = row["name"] + (" (stretch)" if row.get("stretch") else "")
    groups = {}
    for item in found:
        groups.setdefault(item["condition"], []).append(item)
    if not groups:
        return [[name, "", "not measured", "", "", row.get("unit", ""), limit_text(row), "", ""]]

    lines = []
    for condition, items in sorted(groups.items(), key=lambda pair: condition_sort(pair[0])):
        samples = any(item["sample"] is not None for item in items)
        low = min(items, key=lambda item: item["value"])
        high = max(items, key=lambda item: item["value"])
        typical = [item["value"] for item in items if item["corner"] == "tt"]
        typ = number(statistics.mean(typical)) if typical else ""
        corners = sorted({item["corner"] for item in items}, key=corner_sort)
        where = condition_text(condition)
        if samples:
            count = len({item["sample"] for item in items})
            where = ", ".join(part for part in (where, f"{count} samples") if part)
        if corners != CORNERS:
            where = ", ".join(part for part in (where, " ".join(corners)) if part)
        runs = ", ".join(sorted({item["run"] for item in items}))
        lines.append([name, where, cell_with_corner(low, samples), typ,
                      cell_with_corner(high, samples), row.get("unit", ""), limit_text(row),
                      source_text(row, items), runs])
    return lines


def condition_sort(condition):
    return [float(item.partition("=")[2]) for item in condition.split()]


def corner_sort(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def table(rows):
    header = ["row", "condition", "min", "typ", "max", "unit", "limit", "from", "run"]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row, found in rows:
        for line in lines_of(row, [item for item in found if item["row"] == row["name"]]):
            text.append("| " + " | ".join(line) + " |")
    return "\n".join(text)


def block(groups, description):
    """The whole text: a sentence and a table for the specification, then the own rows."""
    spec = [(row, found) for rows, found in groups for row in rows if not row["own"]]
    own = [(row, found) for rows, found in groups for row in rows if row["own"]]
    missed = misses(spec + own)
    verdict = "\n".join(["The figures below are outside their limits.", ""]
                        + [f"- {words}" for words in missed]) if missed \
        else "Every figure measured is within its limit."
    return "\n".join([
        f"The figures below come from {description}. Min and max are over the corners and "
        "samples that a row runs at, with the corner (and sample) in parentheses. Typ is the "
        "figure at tt, or the mean of its samples there.",
        "",
        table(spec),
        "",
        "The project's own rows, of signoff/aldpole.toml and of the drawn cells' configurations, "
        "are given below in the same way.",
        "",
        table(own),
        "",
        verdict,
    ])


def main(argv=None):
    arguments = argparse.ArgumentParser(description="Section 5 of the datasheet from values.csv.")
    arguments.add_argument("--values", action="append", default=[], metavar="CONFIG=FOLDER",
                           help="figures of CONFIG (aldpole, aldpole_mixer, ...) from "
                                "FOLDER/spec/values.csv; may repeat; default build/signoff/CONFIG")
    arguments.add_argument("--run", default="the sign-off run (`make check`) in build/signoff",
                           help="words naming the run, for the sentence above the table")
    arguments.add_argument("--into", metavar="FILE", help="replace the text between the markers")
    options = arguments.parse_args(argv)

    try:
        folders = {}
        for item in options.values:
            name, _, folder = item.partition("=")
            if not folder:
                raise TableError(f"--values {item}: CONFIG=FOLDER expected")
            folders.setdefault(name, []).append(folder)
        groups = []
        for path in [MAIN] + CELLS:
            name = config_name(path)
            rows = rows_of(path)
            benches = {row["name"]: row["figure"].split(".")[0] for row in rows}
            found = []
            for folder in folders.pop(name, [os.path.join("build", "signoff", name)]):
                found += figures(folder, benches)
            groups.append((rows, found))
        if folders:
            raise TableError(f"no configuration named {', '.join(folders)}")
        text = block(groups, options.run)
        if options.into:
            replace(options.into, text)
        else:
            print(text)
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    return 0


def replace(path, text):
    with open(path, encoding="utf-8") as handle:
        document = handle.read()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(document):
        raise TableError(f"{path}: no lines {BEGIN} and {END}")
    document = pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", document, count=1)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(document)


if __name__ == "__main__":
    sys.exit(main())
