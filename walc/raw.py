# ------------------------------------------------------------------------
# raw.py  ngspice raw file reader
# ------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Vectors of the first plot of an ngspice raw file, binary or ASCII, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path.name} not found")
    data = path.read_bytes()

    # header
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path.name}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", 0))
            if count < 1:
                raise RawError(f"{path.name}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path.name}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path.name}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    # values
    flags = header.get("flags", "")
    if "complex" in flags:
        raise RawError(f"{path.name}: complex data is not read")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path.name}: no point count")
    width = len(names)
    if key == "binary":
        values = np.frombuffer(data, dtype="<f8", offset=position,
                               count=min(points * width, (len(data) - position) // 8))
        if values.size != points * width:
            raise RawError(f"{path.name}: truncated, {values.size // width} of {points} points")
        table = values.reshape(points, width)
    else:
        words = data[position:].decode("latin-1").split()
        if len(words) < points * (width + 1):
            raise RawError(f"{path.name}: truncated, {len(words) // (width + 1)} of {points} points")
        try:
            table = np.array(words[:points * (width + 1)], dtype=float).reshape(points, width + 1)[:, 1:]
        except ValueError:
            raise RawError(f"{path.name}: garbled values")
    if points < 2:
        raise RawError(f"{path.name}: {points} points")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(waves, name):
    """One vector of a read raw file, by its name in any case."""
    try:
        return waves[name.lower()]
    except KeyError:
        raise RawError(f"the raw file has no vector {name}")
