# ------------------------------------------------------------------------------
# test_raw.py   Binary raw files written by ngspice
# ------------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from jigsaw.raw import RawError, read_raw

DECK = """\
* rc
vin in 0 pwl(0 0 100p 0 150p 1)
r1 in out 1k
c1 out 0 100f
.control
set num_threads=1
tran 1p 1n
write out.raw v(out) v(in)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "out.raw"


def first_above(time, value, level):
    return time[np.argmax(value >= level)]


def garbled(tmp_path, data):
    path = tmp_path / "garbled.raw"
    path.write_bytes(data)
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_vectors_and_length(raw_path):
    waves = read_raw(raw_path)
    header = raw_path.read_bytes().split(b"Binary:\n")[0].decode()
    points = int(header.split("No. Points:")[1].split()[0])
    assert list(waves) == ["time", "v(out)", "v(in)"]
    assert all(len(wave) == points for wave in waves.values())
    assert points > 100
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(1e-9)
    assert np.all(np.diff(waves["time"]) > 0)


def test_output_lags_input(raw_path):
    waves = read_raw(raw_path)
    time, source, target = waves["time"], waves["v(in)"], waves["v(out)"]
    assert source.max() == pytest.approx(1.0)
    assert first_above(time, source, 0.5) == pytest.approx(125e-12, abs=2e-12)
    lag = first_above(time, target, 0.5) - first_above(time, source, 0.5)
    assert 50e-12 < lag < 120e-12
    assert np.all(target <= source + 1e-9)
    assert target[-1] == pytest.approx(1.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------

def test_truncated_body_fails(raw_path, tmp_path):
    data = raw_path.read_bytes()
    with pytest.raises(RawError):
        read_raw(garbled(tmp_path, data[:-8]))


def test_truncated_mid_value_fails(raw_path, tmp_path):
    data = raw_path.read_bytes()
    with pytest.raises(RawError):
        read_raw(garbled(tmp_path, data[:-3]))


def test_truncated_header_fails(raw_path, tmp_path):
    data = raw_path.read_bytes()
    with pytest.raises(RawError):
        read_raw(garbled(tmp_path, data[:data.find(b"Variables:")]))


def test_missing_binary_marker_fails(raw_path, tmp_path):
    data = raw_path.read_bytes().replace(b"Binary:\n", b"Values:\n")
    with pytest.raises(RawError, match="binary"):
        read_raw(garbled(tmp_path, data))


def test_wrong_variable_count_fails(raw_path, tmp_path):
    for count in (b"2", b"4"):
        data = raw_path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: " + count)
        with pytest.raises(RawError, match="variables"):
            read_raw(garbled(tmp_path, data))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")
