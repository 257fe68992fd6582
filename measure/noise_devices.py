"""Noise factor shares by device group."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import cli
from measure.errors import MeasureError

SOURCE = "rs"
# generators inside one device, summed already in its own total
PART = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|1overf|thermal)$| ")
TOP = "elbal"
BIAS = "xbias"
SCHEMATIC = "build/netlist/elbal.spice"
MOS = re.compile(r"sg13_(hv|lv)_[np]mos$")
# resistors that signoff ties from floating nets of the extracted netlist to ground
FLOAT = re.compile(r"rfloat\d+$")


def read_raw(text, where="noise_devices.raw"):
    """Vectors of an ASCII raw file of real values: {name: array}."""
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise MeasureError(f"{where}: not an ASCII raw file")
    header, values = text.split("\nValues:", 1)
    try:
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", header).group(1))
    except AttributeError:
        raise MeasureError(f"{where}: no variable or point count") from None
    names = [line.split("\t")[2] for line in header.split("\nVariables:", 1)[1].splitlines()
             if line.count("\t") >= 3]
    if len(names) != count:
        raise MeasureError(f"{where}: {len(names)} variables named, {count} counted")
    numbers = values.split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{where}: {len(numbers)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{where}: a value is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def subcircuits(text, where="netlist"):
    """{name: (ports, [element lines])} of a SPICE netlist, continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or current is not None:
                raise MeasureError(f"{where}: bad .subckt line: {line}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(line)
    return found


def element(line):
    """Name, nets and model (None for a plain R or C) of an element line."""
    words = [word.lower() for word in line.split() if "=" not in word]
    if words[0].startswith("x"):
        return words[0], words[1:-1], words[-1]
    return words[0], words[1:3], None


def signature(nets, model):
    """What identifies a device across netlists: model, gate and the channel ends, bulk left out."""
    if len(nets) < (3 if MOS.match(model) else 2):
        raise MeasureError(f"a {model} with {len(nets)} nets")
    if MOS.match(model):
        return model, nets[1], frozenset((nets[0], nets[2]))
    return model, frozenset(nets[:2])


def schematic_devices(text, where=SCHEMATIC):
    """(group, signature) of every device of the schematic, flattened with x1/n named x1_n."""
    cells = subcircuits(text, where)
    if TOP not in cells:
        raise MeasureError(f"{where}: no subcircuit {TOP}")
    found = []
    for line in cells[TOP][1]:
        instance, nets, cell = element(line)
        if cell not in cells:
            raise MeasureError(f"{where}: {instance} is a {cell}, which the file does not define")
        ports, body = cells[cell]
        if len(ports) != len(nets):
            raise MeasureError(f"{where}: {instance} has {len(nets)} nets, {cell} {len(ports)} ports")
        outer = dict(zip(ports, nets))
        for device in body:
            name, inner, model = element(device)
            if model is None or model in cells:
                raise MeasureError(f"{where}: {cell} holds {name}, which is not a kit device")
            group = "bias" if instance == BIAS else re.sub(r"\[\d+\]$", "", name).removeprefix("x")
            flat = [outer.get(net, f"{instance}_{net}") for net in inner]
            found.append((group, signature(flat, model)))
    return found


def device_groups(extracted, schematic, where="extracted netlist"):
    """{device name: group} of a flat extracted netlist, matched to the schematic by nets.

    A device whose nets match no schematic device belongs to the bias block when every net of it
    is a bias net or one that the schematic does not name (Magic's own names inside the RN1 chain).
    """
    cells = subcircuits(extracted, where)
    if TOP not in cells:
        raise MeasureError(f"{where}: no subcircuit {TOP}")
    known = {}
    bias_nets = set()
    schematic_nets = set()
    for group, key in schematic:
        known.setdefault(key, set()).add(group)
        nets = {key[1], *key[2]} if len(key) == 3 else set(key[1])
        schematic_nets |= nets
        if group == "bias":
            bias_nets |= nets
    found = {}
    for line in cells[TOP][1]:
        name, nets, model = element(line)
        if model is None:
            if FLOAT.match(name):
                found[name] = "float"
            continue
        groups = known.get(signature(nets, model), set())
        if len(groups) == 1:
            found[name] = next(iter(groups))
        elif groups:
            raise MeasureError(f"{where}: {name} matches {', '.join(sorted(groups))}")
        elif len(set(nets)) == 1:
            found[name] = "dummy"
        elif all(net in bias_nets or net not in schematic_nets for net in nets):
            found[name] = "bias"
        else:
            raise MeasureError(f"{where}: {name} ({' '.join(nets)} {model}) matches no schematic device")
    return found


def is_flat(text, where="netlist"):
    """True when the top cell instantiates no subcircuit of its own file (an extracted netlist)."""
    cells = subcircuits(text, where)
    if TOP not in cells:
        raise MeasureError(f"{where}: no subcircuit {TOP}")
    return not any(element(line)[2] in cells for line in cells[TOP][1])


def group_of(vector, devices=None):
    """Device group of an onoise_ vector, or None for a part of a device or a total.

    devices maps the names of a flat netlist's devices to their groups.
    """
    if not vector.startswith("onoise_") or vector == "onoise_spectrum" or PART.search(vector):
        return None
    path = vector[len("onoise_"):].lower().split(".")
    # drop the element letter of a device inside a subcircuit (n. or r.)
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    if len(path) == 1:
        return path[0]
    if devices is not None:
        if path[0] != "xdut" or path[1] not in devices:
            raise MeasureError(f"unexpected noise source {vector}")
        return devices[path[1]]
    if path[0] != "xdut" or len(path) < 3:
        raise MeasureError(f"unexpected noise source {vector}")
    if path[1] == "xbias":
        return "bias"
    return re.sub(r"\[\d+\]$", "", path[2]).removeprefix("x")


def shares(vectors, devices=None):
    """{group: F-1 share per frequency}, from each group's output noise over the source's."""
    if f"onoise_{SOURCE}" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError(f"the record lacks onoise_{SOURCE} or onoise_spectrum")
    source = vectors[f"onoise_{SOURCE}"] ** 2
    if np.any(source <= 0):
        raise MeasureError("the source resistor makes no noise")
    found = {}
    for name, values in vectors.items():
        group = group_of(name, devices)
        if group is None or group == SOURCE:
            continue
        found[group] = found.get(group, 0) + values**2 / source
    found["total"] = vectors["onoise_spectrum"] ** 2 / source - 1
    return found


def measure_noise_devices(vectors, devices=None):
    frequency = vectors.get("frequency")
    if frequency is None:
        raise MeasureError("the record has no frequency")
    result = cli.Result()
    table = shares(vectors, devices)
    for index, hertz in enumerate(frequency):
        mhz = int(round(hertz / 1e6))
        ranked = sorted(((value[index], group) for group, value in table.items() if group != "total"), reverse=True)
        result.note(f"{mhz} MHz: F - 1 = {table['total'][index]:.3f}, of which "
                    + ", ".join(f"{group} {value:.3f}" for value, group in ranked[:8]))
        for group, value in table.items():
            result.figure(f"f1_{group}_{mhz}", value[index])
    return result


def main(argv=None):
    parser = cli.parser("noise_devices", __doc__)
    parser.add_argument("--schematic", default=SCHEMATIC,
                        help=f"schematic netlist that names the devices of a flat run (default: {SCHEMATIC})")
    args = parser.parse_args(argv)

    def measure(folder):
        path = folder / "noise_devices.raw"
        if not path.is_file():
            raise MeasureError(f"{path}: not found")
        vectors = read_raw(path.read_text(errors="replace"), str(path))

        # Name the devices of an extracted run after the schematic's
        devices = None
        cells = folder / "cells.spice"
        if cells.is_file() and is_flat(cells.read_text(errors="replace"), str(cells)):
            schematic = Path(args.schematic)
            if not schematic.is_file():
                raise MeasureError(f"{schematic}: not found, and {cells} is flat")
            devices = device_groups(cells.read_text(errors="replace"),
                                    schematic_devices(schematic.read_text(errors="replace"), str(schematic)),
                                    str(cells))
            print(f"noise_devices: {len(devices)} extracted devices grouped by their nets", flush=True)
        return measure_noise_devices(vectors, devices)

    return cli.run("noise_devices", args, measure)


if __name__ == "__main__":
    sys.exit(main())
