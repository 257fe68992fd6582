"""Noise factor shares by device group."""

import re
import sys

import numpy as np

from measure import cli
from measure.errors import MeasureError

SOURCE = "rs"
# generators inside one device, summed already in its own total
PART = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|1overf|thermal)$| ")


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


def group_of(vector):
    """Device group of an onoise_ vector, or None for a part of a device or a total."""
    if not vector.startswith("onoise_") or vector == "onoise_spectrum" or PART.search(vector):
        return None
    path = vector[len("onoise_"):].lower().split(".")
    # drop the element letter of a device inside a subcircuit (n. or r.)
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    if len(path) == 1:
        return path[0]
    if path[0] != "xdut" or len(path) < 3:
        raise MeasureError(f"unexpected noise source {vector}")
    if path[1] == "xbias":
        return "bias"
    return re.sub(r"\[\d+\]$", "", path[2]).removeprefix("x")


def shares(vectors):
    """{group: F-1 share per frequency}, from each group's output noise over the source's."""
    if f"onoise_{SOURCE}" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError(f"the record lacks onoise_{SOURCE} or onoise_spectrum")
    source = vectors[f"onoise_{SOURCE}"] ** 2
    if np.any(source <= 0):
        raise MeasureError("the source resistor makes no noise")
    found = {}
    for name, values in vectors.items():
        group = group_of(name)
        if group is None or group == SOURCE:
            continue
        found[group] = found.get(group, 0) + values**2 / source
    found["total"] = vectors["onoise_spectrum"] ** 2 / source - 1
    return found


def measure_noise_devices(vectors):
    frequency = vectors.get("frequency")
    if frequency is None:
        raise MeasureError("the record has no frequency")
    result = cli.Result()
    table = shares(vectors)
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
    args = parser.parse_args(argv)

    def measure(folder):
        path = folder / "noise_devices.raw"
        if not path.is_file():
            raise MeasureError(f"{path}: not found")
        return measure_noise_devices(read_raw(path.read_text(errors="replace"), str(path)))

    return cli.run("noise_devices", args, measure)


if __name__ == "__main__":
    sys.exit(main())
