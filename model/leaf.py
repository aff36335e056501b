# ---------------------------------------------------------------------------
# leaf.py   leaf-cell runs that give the model its parameters
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import MeasureError, read_table  # noqa: E402

from oscillator import Compression, ModelError, Side, fundamental  # noqa: E402

DECKS = os.path.join(ROOT, "model", "decks")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class LeafError(Exception):
    """A leaf run that failed or left output the model cannot read."""


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
# name = value, where a braced expression may hold spaces
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")


def header_parameters(header):
    names = set()
    with open(header) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                names.update(name for name, _ in PARAMETER.findall(line[6:]))
    return names


def compose(deck, header, netlist, parameters=None):
    """Deck text with the corner's header, the listed cells and the top level.

    Parameters that the header sets are dropped from the deck, and
    parameters given here override the deck's own defaults.
    """
    with open(deck) as handle:
        lines = handle.read().splitlines()
    fixed = header_parameters(header)
    parameters = parameters or {}
    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            if words[1] == "cells/daubar.spice":
                out += [f".include {header}", f".include {netlist}",
                        f".include {os.path.join(ROOT, 'cells', 'daubar.spice')}"]
            else:
                out.append(f".include {os.path.join(ROOT, words[1])}")
            continue
        if words[:1] == [".param"]:
            pairs = PARAMETER.findall(line[6:])
            kept = [f"{name}={parameters.get(name, value)}" for name, value in pairs if name not in fixed]
            if kept:
                out.append(".param " + " ".join(kept))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LeafError("PDK_ROOT is not set")
    folder = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise LeafError(f"{path}: no such OSDI model")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def simulate(name, text, folder):
    """Run one deck in folder; a non-zero exit or an error line fails."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line.strip() for line in handle if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise LeafError(f"{name}: ngspice exit {result.returncode}; {errors[:3]}; see {log}")
    return log


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------
def read(path, names):
    try:
        return read_table(path, names)
    except MeasureError as error:
        raise LeafError(str(error)) from None


def read_single(path, names):
    """One row of named values, as op written by wrdata leaves it."""
    if not os.path.isfile(path):
        raise LeafError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        row = handle.readline().split()
    if len(row) != len(header):
        raise LeafError(f"{path}: {len(row)} fields, header has {len(header)}")
    try:
        values = dict(zip(header, (float(field) for field in row)))
    except ValueError:
        raise LeafError(f"{path}: not a number in {row}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise LeafError(f"{path}: no column {missing[0]}")
    if not all(math.isfinite(values[name]) for name in names):
        raise LeafError(f"{path}: non-finite values")
    return {name: values[name] for name in names}


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def at_frequency(table, names, frequency):
    index = int(np.argmin(np.abs(table["scale"] - frequency)))
    if abs(table["scale"][index] / frequency - 1.0) > 1e-6:
        raise LeafError(f"no point at {frequency:.6g} Hz in the port data")
    return {name: complex_column(table, name)[index] for name in names}


# ---------------------------------------------------------------------------
# block-level figures
# ---------------------------------------------------------------------------
PORTS = ["y11", "y21", "y22", "y12", "hp", "hn", "gp", "ygp", "gn", "ygn"]


def sides(ports, frequency):
    """Each side's gm, output node, Cc, Rb and Cg, and the pins' own coupling.

    H = jwCc/(jwCc + Yg) with res_n held, and jwCc + Yg is the admittance
    into the gate with both pins held, so jwCc = H (jwCc + Yg). What Y12 and
    Y21 hold beyond Gside H is coupling straight between the pins.
    """
    w = 2.0 * math.pi * frequency
    values = at_frequency(ports, PORTS, frequency)
    found = {}
    for label, coupling, gate in (("p", "hp", "ygp"), ("n", "hn", "ygn")):
        cc = values[coupling] * values[gate] / (1j * w)
        if abs(cc.imag) > 0.05 * abs(cc.real) or cc.real <= 0:
            raise LeafError(f"side {label}: coupling capacitance {cc:.4g} F is not a capacitor")
        yg = values[gate] - 1j * w * cc.real
        found[label] = {"cc": cc.real, "yg": yg, "gside": values[f"g{label}"]}

    pins = -(values["y12"] - found["p"]["gside"] * values["hp"] + values["y21"] - found["n"]["gside"] * values["hn"]) / 2.0

    result = {}
    for label, own, other in (("p", "y11", "n"), ("n", "y22", "p")):
        cc_other = found[other]["cc"]
        yg_other = found[other]["yg"]
        load = 1j * w * cc_other * yg_other / (1j * w * cc_other + yg_other)
        node = values[own] - load - pins
        gside = found[label]["gside"]
        yg = found[label]["yg"]
        try:
            result[label] = Side(gm=abs(gside), phase=float(np.angle(gside)), go=node.real, cnode=node.imag / w,
                                 cc=found[label]["cc"], rb=1.0 / yg.real, cg=yg.imag / w)
        except ModelError as error:
            raise LeafError(f"side {label}: {error}") from None
    return result["p"], result["n"], pins


def drive(path, copies, frequency):
    """Differential peak amplitude and large-signal admittance of each copy."""
    names = [f"{kind}{k}" for k in range(1, copies + 1) for kind in ("vd", "id")]
    table = read(path, names)
    amplitude = []
    admittance = []
    for k in range(1, copies + 1):
        voltage = fundamental(table["scale"], table[f"vd{k}"], frequency)
        current = fundamental(table["scale"], table[f"id{k}"], frequency)
        amplitude.append(abs(voltage))
        admittance.append(current / voltage)
    return np.array(amplitude), np.array(admittance)


def compression(amplitude, admittance, small, passive):
    """Active part of each large-signal admittance over the small-signal one."""
    try:
        return Compression(amplitude=amplitude, scale=(admittance - passive) / (small - passive))
    except ModelError as error:
        raise LeafError(f"drive: {error}") from None
