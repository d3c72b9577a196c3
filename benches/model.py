#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  model bench: block runs, Verilator model, transistor gain
# ----------------------------------------------------------------------------
"""Runs in $SIGNOFF_DIR at the corner signoff sets. The block decks and the
transistor gain deck include $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the block
parameters go to the model through params.txt in the run folder."""
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model as figures          # noqa: E402
from measure.tone import fit                   # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "aldpole_model")
FLO = 9e8
RS = 50.0
SETTLE = 0.25e-6

# output load of the receiver benches (benches/rx_bench.spice)
CLOAD = 1e-12
RLOAD = 10e3

MIM = "sky130_fd_pr__cap_mim_m3_1"
NETS = {"inp", "inn", "outp", "outn", "ap", "an", "yp", "yn", "vss"}


class BenchError(Exception):
    """A run or a file that cannot give the model's parameters."""


# ---- SPICE text ----------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix (3.4p, 1meg, 2.85)."""
    text = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if text.endswith(suffix):
            head = text[: -len(suffix)]
            try:
                return float(head) * SUFFIX[suffix]
            except ValueError:
                break
    return float(text)


def logical_lines(path):
    """Lines of a SPICE file with '+' continuations joined and comments dropped."""
    lines = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def subckt(path, name):
    """Body lines of .subckt NAME and its port list."""
    body, ports, inside = [], None, False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, body
        if inside:
            body.append(line)
    raise BenchError(f"{path}: no .subckt {name}")


# ---- network elements from the netlist -------------------------------------------

def network_devices(netlist):
    """The feedback network's devices: MIM and poly-resistor lines with their unit
    geometry, and the extraction's coupling capacitors."""
    ports, body = subckt(netlist, "aldpole_fbnet")
    devices, couplings = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            couplings.append((words[1], words[2], number(words[3])))
            continue
        if kind != "x":
            raise BenchError(f"aldpole_fbnet: unexpected line {line!r}")
        model_at = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise BenchError(f"aldpole_fbnet: no kit device in {line!r}")
        model = words[model_at]
        nodes = words[1:model_at]
        settings = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
        settings = {key.lower(): value for key, value in settings.items()}
        count = int(round(number(settings.get("m", "1"))))
        unit = " ".join(f"{key}={value}" for key, value in sorted(settings.items())
                        if key not in ("m", "mult", "mf"))
        if model == MIM:
            devices.append(("c", nodes[0], nodes[1], model, unit, count))
        elif model.startswith("sky130_fd_pr__res_"):
            devices.append(("r", nodes[0], nodes[1], model, unit, count))
        else:
            raise BenchError(f"aldpole_fbnet: unexpected device {model}")
    return devices, couplings


def unit_lines(devices):
    """Deck lines of one of each unit, on its own source, and their names."""
    units = sorted({(kind, model, unit) for kind, _, _, model, unit, _ in devices})
    lines, names = [], {}
    for index, (kind, model, unit) in enumerate(units):
        name = f"unit{index}"
        names[(kind, model, unit)] = name
        if kind == "c":
            lines.append(f"v{name} n{name} 0 dc 0 ac 1")
            lines.append(f"x{name} n{name} 0 {model} {unit} mult=1 m=1")
        else:
            lines.append(f"v{name} n{name} 0 dc 0.1")
            lines.append(f"x{name} n{name} 0 0 {model} {unit} mult=1 m=1")
    control = ["* ---- one unit of each network device ----",
               "op"]
    for (kind, model, unit), name in names.items():
        if kind == "r":
            control.append(f"let value = 0.1/abs(i(v{name}))")
            control.append(f'echo "{name} = $&value" >> units.txt')
    control.append("ac lin 1 1e6 1e6")
    for (kind, model, unit), name in names.items():
        if kind == "c":
            control.append(f"let value = abs(imag(i(v{name})))/(2*pi*1e6)")
            control.append(f'echo "{name} = $&value" >> units.txt')
    return lines, control, names


def network_elements(devices, couplings, unit_values, names):
    """C1, C2, Ca, Co, RF, Ra1, Ra2, Ro for one side (P and N averaged), and the
    couplings that no element holds."""
    capacitance, conductance = {}, {}
    for kind, a, b, model, unit, count in devices:
        if a == b:
            continue
        for net in (a, b):
            if net not in NETS:
                raise BenchError(f"aldpole_fbnet: net {net} is not one the model knows")
        key = frozenset((a, b))
        value = unit_values[names[(kind, model, unit)]]
        if kind == "c":
            capacitance[key] = capacitance.get(key, 0.0) + count * value
        else:
            conductance[key] = conductance.get(key, 0.0) + count / value
    for a, b, value in couplings:
        if a == b:
            continue
        for net in (a, b):
            if net not in NETS:
                raise BenchError(f"aldpole_fbnet: coupling to net {net}, not one the model knows")
        key = frozenset((a, b))
        capacitance[key] = capacitance.get(key, 0.0) + value

    def pair(table, first, second, what):
        values = [table.get(frozenset(first), 0.0), table.get(frozenset(second), 0.0)]
        if min(values) <= 0:
            raise BenchError(f"aldpole_fbnet: no {what} between {first} and {second}")
        return values

    elements, used = {}, set()
    for name, first, second in (("C1", ("inp", "outp"), ("inn", "outn")),
                                ("C2", ("inp", "an"), ("inn", "ap")),
                                ("Ca", ("ap", "an"), ("ap", "an")),
                                ("Co", ("yp", "yn"), ("yp", "yn"))):
        elements[name] = float(np.mean(pair(capacitance, first, second, name)))
        used |= {frozenset(first), frozenset(second)}
    for name, first, second in (("RF", ("inp", "outp"), ("inn", "outn")),
                                ("Ra1", ("outp", "ap"), ("outn", "an")),
                                ("Ra2", ("ap", "an"), ("ap", "an")),
                                ("Ro", ("outp", "yp"), ("outn", "yn"))):
        elements[name] = 1 / float(np.mean(pair(conductance, first, second, name)))
    extra = set(conductance) - {frozenset(p) for p in (("inp", "outp"), ("inn", "outn"),
                                                        ("outp", "ap"), ("outn", "an"),
                                                        ("ap", "an"), ("outp", "yp"),
                                                        ("outn", "yn"))}
    if extra:
        raise BenchError(f"aldpole_fbnet: resistors the model does not hold: {extra}")
    parasitics = [(*sorted(key), value) for key, value in sorted(capacitance.items(),
                                                                 key=lambda item: sorted(item[0]))
                  if key not in used]
    return elements, parasitics


# ---- block runs ---------------------------------------------------------------------

def ngspice(deck_name, text, directory):
    path = os.path.join(directory, deck_name)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    log = os.path.join(directory, deck_name.replace(".sp", ".log"))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        # a failed run in a .control section ends in ngspice's "incomplete or empty
        # netlist" message, so the lines that say why come first
        marks = ("too small", "aborted", "singular", "failed", "error")
        bad = [line.strip() for line in text.splitlines()
               if any(mark in line.lower() for mark in marks)]
        raise BenchError(f"{deck_name}: ngspice exit {result.returncode}; "
                         + "; ".join(bad[:3]) + f" (see {log})")


def scalars(path):
    values = {}
    with open(path, encoding="ascii") as handle:
        for line in handle:
            if "=" not in line:
                continue
            name, text = (part.strip() for part in line.split("=", 1))
            try:
                values[name] = float(text)
            except ValueError:
                raise BenchError(f"{path}: {name} has no value ({text!r})") from None
    return values


def sweep(directory, filename, rows):
    """Second column of a wrdata file of a nested DC sweep (its scale restarts)."""
    path = os.path.join(directory, filename)
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read: {error}") from None
    if data.shape != (rows, 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]}, {rows} of 2 expected")
    return data[:, 1]


def deck_head(title, header, netlist):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      f".include {ROOT}/spice/aldpole_lo.spice",
                      f".include {ROOT}/spice/aldpole_bb.spice",
                      f".include {ROOT}/spice/aldpole_rx.spice", ""])


def block_parameters(directory, header, netlist):
    """Amplifier table and capacitances, switch table, mixer capacitances, LO
    widths and network units at this corner."""
    devices, couplings = network_devices(netlist)
    lines, control, names = unit_lines(devices)
    with open(os.path.join(ROOT, "benches", "model_blocks.sp"), encoding="ascii") as handle:
        body = handle.read()
    body = body.replace(".control\n", "\n".join(["* ---- network units ----", *lines, "",
                                                 ".control", ""]), 1)
    body = body.replace("\n.endc", "\n" + "\n".join(control) + "\n.endc", 1)
    for stale in ("scalars.txt", "units.txt"):
        if os.path.exists(os.path.join(directory, stale)):
            os.remove(os.path.join(directory, stale))
    ngspice("blocks.sp", deck_head("aldpole model blocks", header, netlist) + body, directory)

    # the mixer and the LO chain in decks of their own, about the common mode found
    common = scalars(os.path.join(directory, "scalars.txt")).get("v0")
    if common is None:
        raise BenchError("scalars.txt: the block deck gave no v0")
    for deck, title in (("mixer", "aldpole model mixer"), ("lo", "aldpole model LO chain")):
        with open(os.path.join(ROOT, "benches", f"model_{deck}.sp"), encoding="ascii") as handle:
            body = handle.read()
        ngspice(f"{deck}.sp", deck_head(title, header, netlist)
                + f".param v0 = {common:.6g}\n" + body, directory)

    found = scalars(os.path.join(directory, "scalars.txt"))
    units = scalars(os.path.join(directory, "units.txt"))
    for name in names.values():
        if not units.get(name, 0) > 0:
            raise BenchError(f"units.txt: no value for {name}")
    needed = ["v0", "amp_gcm", "amp_cin", "amp_cfb", "amp_cout", "cport", "cbb",
              "vgate_on", "threshold"] + [f"{name}{k}" for name in ("width", "rise", "fall")
                                          for k in range(4)]
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"scalars.txt: missing {', '.join(missing)}")
    for name in needed[-12:]:
        if not 0 < found[name] < 0.25 / FLO:
            raise BenchError(f"scalars.txt: {name} = {found[name]:.4g} s is not within a quarter period")

    # amplifier: 25 vd by 21 vod, vod outer
    vd = np.round(np.linspace(-0.3, 0.3, 25), 6)
    vod = np.round(np.linspace(-1.0, 1.0, 21), 6)
    current = sweep(directory, "amp_iv.txt", vd.size * vod.size).reshape(vod.size, vd.size).T

    # switch: 17 vds by 77 vgs, vgs outer; vds = 0 from the 1 mV run. Below
    # threshold the current is leakage, so Ron is capped at 1 Gohm.
    vds = np.round(np.linspace(-0.4, 0.4, 17), 6)
    vgs = np.round(np.linspace(0.0, 1.9, 77), 6)
    switch = sweep(directory, "switch_iv.txt", vds.size * vgs.size).reshape(vgs.size, vds.size)
    small = sweep(directory, "switch_iv0.txt", vgs.size)
    ron = np.empty_like(switch)
    for row in range(vgs.size):
        for column in range(vds.size):
            volts = vds[column] if vds[column] != 0 else 1e-3
            amperes = switch[row, column] if vds[column] != 0 else small[row]
            resistance = volts / amperes if amperes != 0 else math.inf
            ron[row, column] = resistance if 0 < resistance < 1e9 else 1e9
    if not np.all(np.diff(ron[:, 8]) <= 0):
        raise BenchError("switch_iv.txt: on-resistance does not fall as Vgs rises")

    elements, parasitics = network_elements(devices, couplings, units, names)
    return {"found": found, "vd": vd, "vod": vod, "amp_i": current,
            "vgs": vgs, "vds": vds, "ron": ron,
            "elements": elements, "parasitics": parasitics}


def write_params(path, blocks):
    found, elements = blocks["found"], blocks["elements"]

    def row(name, *values):
        return f"{name:<12} " + " ".join(f"{value:.9g}" if isinstance(value, float) else str(value)
                                         for value in values)

    lines = ["# aldpole model parameters, written by benches/model.py from this run's block decks",
             row("flo", FLO), row("rs", RS), row("vgate_on", found["vgate_on"]), row("v0", found["v0"]),
             row("threshold", found["threshold"]),
             row("width", *[found[f"width{k}"] for k in range(4)]),
             row("rise", *[found[f"rise{k}"] for k in range(4)]),
             row("fall", *[found[f"fall{k}"] for k in range(4)]),
             row("switch_vgs", blocks["vgs"].size, *map(float, blocks["vgs"])),
             row("switch_vds", blocks["vds"].size, *map(float, blocks["vds"])),
             row("switch_ron", *map(float, blocks["ron"].ravel())),
             row("amp_vd", blocks["vd"].size, *map(float, blocks["vd"])),
             row("amp_vod", blocks["vod"].size, *map(float, blocks["vod"])),
             row("amp_i", *map(float, blocks["amp_i"].ravel())),
             row("amp_gcm", found["amp_gcm"]), row("amp_cin", found["amp_cin"]),
             row("amp_cfb", found["amp_cfb"]), row("amp_cout", found["amp_cout"]),
             row("cport", found["cport"]), row("cbb", found["cbb"])]
    lines += [row(name, float(value)) for name, value in elements.items()]
    lines += [row("cpar", a, b, float(value)) for a, b, value in blocks["parasitics"]]
    lines += [row("cload", CLOAD), row("rload", RLOAD)]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


# ---- transistor gain at 3 MHz ----------------------------------------------------------

def transistor_gain(directory, header, netlist):
    with open(os.path.join(ROOT, "benches", "model_gain.sp"), encoding="ascii") as handle:
        body = handle.read()
    text = deck_head("aldpole transistor gain at 3 MHz", header, netlist) \
        + f".include {ROOT}/benches/rx_bench.spice\n" + body
    ngspice("gain.sp", text, directory)
    table = read(directory, "gain.txt", "time")
    window = 0.345e-6
    source = fit(table.scale, table.column("src"), [FLO + 3e6], window, table.path)[FLO + 3e6]
    output = fit(table.scale, table.column("outip") - table.column("outin"), [3e6], window,
                 table.path)[3e6]
    return 20 * math.log10(abs(output) / (abs(source) / 2))


# ---- the bench ----------------------------------------------------------------------------

def main():
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (directory and header and netlist):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    if not os.access(MODEL, os.X_OK):
        print(f"model: {MODEL} is not built (make model)", file=sys.stderr)
        return 1
    try:
        blocks = block_parameters(directory, header, netlist)
        params = os.path.join(directory, "params.txt")
        write_params(params, blocks)
        model = figures.Model(MODEL, params, directory)
        results = figures.bench_figures(model)
        results["transistor_gain_db"] = transistor_gain(directory, header, netlist)
        results["agree_db"] = abs(results["gain3_db"] - results["transistor_gain_db"])
    except (BenchError, MeasureError, figures.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
