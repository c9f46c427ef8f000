import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

NGSPICE = Path("/usr/local/bin/ngspice")
CASES = Path(__file__).parent / "cases"


def write_raw(path, vectors, binary=True, flags="real", points=None):
    """Write vectors in ngspice's raw format; points overrides the count in the header."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = [
        "Title: silepa test",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0] if points is None else points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as stream:
        if binary:
            header.append("Binary:")
            stream.write(("\n".join(header) + "\n").encode("ascii"))
            stream.write(table.astype("<f8").tobytes())
        else:
            header.append("Values:")
            lines = []
            for row, values in enumerate(table):
                lines.append(f" {row}\t{values[0]:.15e}")
                lines.extend(f"\t{value:.15e}" for value in values[1:])
                lines.append("")
            stream.write(("\n".join(header + lines) + "\n").encode("ascii"))
    return Path(path)


def run_ngspice(deck, folder, name="deck.sp"):
    """Run ngspice in batch mode on deck text inside folder with an empty HOME."""
    assert NGSPICE.is_file() and os.access(NGSPICE, os.X_OK), f"{NGSPICE} is required"
    folder = Path(folder)
    (folder / name).write_text(deck)
    environment = {"HOME": str(folder), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([str(NGSPICE), "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture
def raw_writer():
    return write_raw


@pytest.fixture
def ngspice():
    return run_ngspice
