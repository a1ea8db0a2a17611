"""ngspice output files"""

import re
from pathlib import Path

import numpy as np


class SpiceFileError(ValueError):
    pass


def read_raw(path):
    """Read an ASCII raw file (ngspice `write` with filetype=ascii) into {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceFileError(f"{path}: missing")
    lines = path.read_text().splitlines()

    # header
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        complex_values = "complex" in header["Flags"]
    except (KeyError, ValueError):
        raise SpiceFileError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise SpiceFileError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise SpiceFileError(f"{path}: no Values section")

    # values, one per line after the point number
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise SpiceFileError(f"{path}: expected {points * (count + 1)} fields, found {len(tokens)}")
    data = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        try:
            if complex_values:
                data[point] = [complex(*map(float, token.split(","))) for token in row]
            else:
                data[point] = [float(token) for token in row]
        except (TypeError, ValueError):
            raise SpiceFileError(f"{path}: unreadable value in point {point}") from None
    if not np.all(np.isfinite(data)):
        raise SpiceFileError(f"{path}: NaN or infinite value")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_show_rows(path):
    """Read the tables that ngspice's `show` writes into a list of (device prefix, {parameter: value}).

    show cuts device names to 21 characters, so two devices can share a prefix. The rows keep both.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceFileError(f"{path}: missing")
    rows = []
    current = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith(" ") and fields[0].endswith(":") or fields[0] == "model":
            continue
        if fields[0] == "device":
            current = [(name, {}) for name in fields[1:]]
            rows += current
            continue
        if not current or ":" in fields[0]:
            continue
        if len(fields) != len(current) + 1:
            raise SpiceFileError(f"{path}: row {fields[0]} has {len(fields) - 1} values for {len(current)} devices")
        for (name, values), value in zip(current, fields[1:]):
            try:
                values[fields[0]] = float(value)
            except ValueError:
                raise SpiceFileError(f"{path}: unreadable {fields[0]} of {name}: {value!r}") from None
    if not rows:
        raise SpiceFileError(f"{path}: no device table")
    return rows


def read_show(path):
    """Read a `show` table of devices whose cut names all differ into {device prefix: {parameter: value}}."""
    devices = {}
    for name, values in read_show_rows(path):
        if name in devices:
            raise SpiceFileError(f"{path}: two devices are both shown as {name}")
        devices[name] = values
    return devices


def instance_rows(rows, prefix):
    """The rows of every device inside one instance, such as r.xdut.xcore.xrl. for both parts of R_L.

    A name that show cut inside the instance's own name could belong to another instance, so it fails.
    """
    prefix = prefix.lower()
    found = []
    for name, values in rows:
        key = name.lower()
        if key.startswith(prefix):
            found.append((name, values))
        elif prefix.startswith(key):
            raise SpiceFileError(f"show cut {name} too short to tell whether it lies in {prefix}")
    return found
