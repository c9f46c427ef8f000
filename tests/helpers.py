"""Small helpers shared by the sequencer tests."""

import shutil

import pytest


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def read_wrdata(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    header, data = rows[0], [list(map(float, row)) for row in rows[1:] if row]
    columns = {name: [row[index] for row in data] for index, name in enumerate(header)}
    time = columns.pop(header[0])
    return time, {name[2:-1]: values for name, values in columns.items()}


def crossings(time, values, level):
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            when = time[index - 1] + fraction * (time[index] - time[index - 1])
            edges.append((when, "rise" if after >= 0 else "fall"))
    return edges
