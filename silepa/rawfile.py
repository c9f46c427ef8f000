"""Reader for ngspice raw files, binary and ASCII."""

from collections.abc import Mapping
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


KNOWN_FLAGS = {"real"}


class RawData(Mapping):
    """Vectors of one plot, keyed by lower-case name such as 'v(rf_out)'."""

    def __init__(self, path, title, plotname, vectors):
        self.path = Path(path)
        self.title = title
        self.plotname = plotname
        self._vectors = vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self._vectors:
            raise KeyError(f"{self.path}: no vector {key}")
        return self._vectors[key]

    def __iter__(self):
        return iter(self._vectors)

    def __len__(self):
        return len(self._vectors)

    @property
    def time(self):
        return self._vectors["time"]


def read_raw(path):
    """Read the first plot of an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    data = path.read_bytes()

    header = {}
    names = []
    position = 0
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a Binary: or Values: line")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        keyword = line.strip().lower()
        if keyword in ("binary:", "values:"):
            body_format = keyword[:-1]
            break
        if in_variables and line[:1].isspace() and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise RawFileError(f"{path}: bad variable line {line.strip()!r}")
            names.append(fields[1].lower())
            continue
        in_variables = False
        if ":" not in line:
            if line.strip():
                raise RawFileError(f"{path}: unexpected header line {line!r}")
            continue
        key, value = line.split(":", 1)
        key = key.strip().lower()
        header[key] = value.strip()
        if key == "variables":
            in_variables = True

    # header checks
    flags = set(header.get("flags", "").lower().split())
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    if flags - KNOWN_FLAGS:
        raise RawFileError(f"{path}: unknown flags {header.get('flags')!r}")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: missing or bad No. Variables / No. Points") from None
    if count != len(names):
        raise RawFileError(f"{path}: header lists {len(names)} variables, expects {count}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: duplicate vector names")
    if "time" not in names:
        raise RawFileError(f"{path}: no time vector, not a transient plot")
    if points < 1:
        raise RawFileError(f"{path}: no points")

    # values
    if body_format == "binary":
        size = count * points * 8
        if len(data) - position < size:
            raise RawFileError(
                f"{path}: truncated, {(len(data) - position) // (8 * count)} of {points} points")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
    else:
        tokens = data[position:].split()
        if len(tokens) < points * (count + 1):
            raise RawFileError(
                f"{path}: truncated, {len(tokens) // (count + 1)} of {points} points")
        rows = np.array(tokens[: points * (count + 1)]).reshape(points, count + 1)
        try:
            indices = rows[:, 0].astype(int)
            table = rows[:, 1:].astype(float)
        except ValueError:
            raise RawFileError(f"{path}: unparseable value in Values: section") from None
        if not np.array_equal(indices, np.arange(points)):
            raise RawFileError(f"{path}: point indices out of sequence")

    vectors = {name: np.array(table[:, column]) for column, name in enumerate(names)}
    return RawData(path, header.get("title", ""), header.get("plotname", ""), vectors)
