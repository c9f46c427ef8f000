"""ngspice raw files, read through spicelib, with the checks our measurements need."""

from collections.abc import Mapping
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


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
    """Read the first plot of an ngspice raw file, which must be a real transient."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")

    # spicelib reports a short binary section as 'not enough data'
    try:
        # every trace in one pass: spicelib reads a single trace by reading the whole data
        # section, and the trace keeps that copy, so one read per trace multiplies the memory
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        header = raw.get_raw_property()
        flags = set(header.get("Flags", "").lower().split())
        if "complex" in flags:
            raise RawFileError(f"{path}: complex data is not supported")
        names = raw.get_trace_names()
        waves = [np.array(raw.get_trace(name).get_wave(0), dtype=float) for name in names]
    except SpiceReadException as error:
        kind = "truncated" if "not enough data" in str(error).lower() else "unreadable"
        raise RawFileError(f"{path}: {kind} ({error})") from None
    except RawFileError:
        raise
    except ValueError as error:
        raise RawFileError(f"{path}: unparseable value in Values: section ({error})") from None

    # header checks
    if flags - KNOWN_FLAGS:
        raise RawFileError(f"{path}: unknown flags {header.get('Flags')!r}")
    names = [name.lower() for name in names]
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: duplicate vector names")
    if "time" not in names:
        raise RawFileError(f"{path}: no time vector, not a transient plot")
    points = int(header.get("No. Points", 0))
    if points < 1 or any(len(wave) != points for wave in waves):
        raise RawFileError(f"{path}: truncated, vectors shorter than {points} points")

    return RawData(path, header.get("Title", ""), header.get("Plotname", ""), dict(zip(names, waves)))
