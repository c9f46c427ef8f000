import numpy as np
import pytest

from conftest import CASES
from silepa.rawfile import RawFileError, read_raw

RC_DECK = """rc ladder for the raw file reader
v1 in 0 pulse(0 1 1n 0.1n 0.1n 20n 40n)
r1 in out 1k
c1 out 0 1p
x1 out 0 section
.subckt section a b
r2 a mid 1k
c2 mid b 1p
.ends
.control
tran 0.05n 10n
set filetype=binary
write rc.raw
set filetype=ascii
write rc_ascii.raw
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    from conftest import run_ngspice
    return run_ngspice(RC_DECK, tmp_path_factory.mktemp("rc"))


def test_ngspice_binary_and_ascii_agree(rc_folder):
    binary = read_raw(rc_folder / "rc.raw")
    ascii_ = read_raw(rc_folder / "rc_ascii.raw")
    assert set(binary) == {"time", "v(in)", "v(out)", "v(x1.mid)", "i(v1)"}
    assert set(ascii_) == set(binary)
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-20)
    assert np.all(np.diff(binary.time) > 0)
    assert binary.time[-1] == pytest.approx(10e-9, abs=1e-15)
    assert binary["V(IN)"][-1] == pytest.approx(1.0)
    # The source delivers current, which ngspice counts negative into its + terminal.
    assert binary["i(v1)"][-1] < 0
    assert 0 < binary["v(x1.mid)"][-1] < binary["v(out)"][-1] < 1


def test_hand_written_ascii():
    raw = read_raw(CASES / "rc_ascii_raw.txt")
    assert list(raw) == ["time", "v(in)", "v(x1.mid)", "i(v1)"]
    assert raw.time.tolist() == [0.0, 1e-9, 3e-9]
    assert raw["v(x1.mid)"].tolist() == [0.0, 0.25, 0.75]
    assert raw["i(v1)"].tolist() == [0.0, -7.5e-4, -2.5e-4]
    assert raw.plotname == "Transient Analysis"


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "pa.raw")


def test_truncated_binary(rc_folder, tmp_path):
    data = (rc_folder / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_truncated_ascii(tmp_path):
    text = (CASES / "rc_ascii_raw.txt").read_text().rstrip().rsplit("\n", 1)[0]
    (tmp_path / "cut.raw").write_text(text + "\n")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_header_claims_more_points(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "short.raw", {"time": [0, 1e-9], "v(a)": [0, 1]}, points=3)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("flags, message", [("complex", "complex"), ("real forward", "unknown flags")])
def test_rejected_flags(tmp_path, raw_writer, flags, message):
    path = raw_writer(tmp_path / "f.raw", {"time": [0, 1e-9], "v(a)": [0, 1]}, flags=flags)
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_ac_sweep_rejected(tmp_path):
    from conftest import run_ngspice
    deck = "ac sweep\nv1 in 0 ac 1\nr1 in out 1k\nc1 out 0 1p\n" \
           ".control\nac dec 5 1meg 1g\nset filetype=binary\nwrite ac.raw\nquit\n.endc\n.end\n"
    folder = run_ngspice(deck, tmp_path)
    with pytest.raises(RawFileError, match="complex data is not supported"):
        read_raw(folder / "ac.raw")


def test_no_time_vector(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "op.raw", {"v(a)": [1.0], "v(b)": [2.0]})
    with pytest.raises(RawFileError, match="no time vector"):
        read_raw(path)


def test_garbled_ascii_value(tmp_path):
    text = (CASES / "rc_ascii_raw.txt").read_text().replace("2.500000000000000e-01", "2.5e-0x1")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(RawFileError, match="unparseable"):
        read_raw(tmp_path / "bad.raw")


def test_many_vectors_read_without_a_copy_each(tmp_path, raw_writer):
    # 60 vectors of 20000 points: 9.6 MB of data, which one copy per vector would make 576 MB
    import tracemalloc
    points = 20000
    vectors = {"time": np.arange(points) * 1e-12}
    vectors.update({f"v(n{index})": np.full(points, float(index)) for index in range(59)})
    path = raw_writer(tmp_path / "wide.raw", vectors)
    size = path.stat().st_size
    tracemalloc.start()
    try:
        raw = read_raw(path)
        _, peak = tracemalloc.get_traced_memory()
    finally:
        tracemalloc.stop()
    assert raw["v(n58)"][-1] == 58.0
    assert peak < 4 * size, f"reading took {peak / size:.1f} times the file's size"
