import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from piglux import raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ramp_files(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed to write the raw files under test")
    folder = tmp_path_factory.mktemp("ramp")
    shutil.copy(CASES / "rc_ramp.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_ramp.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("name", ["ramp_binary.raw", "ramp_ascii.raw"])
def test_ramp_reads_back(ramp_files, name):
    plot = raw.read_one(ramp_files / name, "transient")
    time, volts = plot["time"], plot["ramp"]
    assert time[-1] == pytest.approx(1e-3, rel=1e-6)
    slope = np.polyfit(time, volts, 1)[0]
    assert slope == pytest.approx(1e3, rel=1e-3)


@pytest.mark.parametrize("name", ["ramp_binary.raw", "ramp_ascii.raw"])
def test_truncated_file_fails(ramp_files, tmp_path, name):
    data = (ramp_files / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: int(len(data) * 0.7)])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_header_cut_fails(ramp_files, tmp_path):
    data = (ramp_files / "ramp_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:40])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_header_fails(ramp_files, tmp_path):
    text = (ramp_files / "ramp_ascii.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("No. Points:", "No. Pointz:"))
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_garbled_number_fails(ramp_files, tmp_path):
    lines = (ramp_files / "ramp_ascii.raw").read_text().split("\n")
    start = lines.index("Values:")
    lines[start + 5] = "\t1.0e-0x3"
    bad = tmp_path / "bad.raw"
    bad.write_text("\n".join(lines))
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_garbled_binary_fails(ramp_files, tmp_path):
    data = bytearray((ramp_files / "ramp_binary.raw").read_bytes())
    start = data.index(b"Binary:\n") + 8
    data[start + 8: start + 16] = b"\xff" * 8  # a NaN in the data
    bad = tmp_path / "bad.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(raw.RawError):
        raw.read(empty)


def test_missing_vector_fails(ramp_files):
    with pytest.raises(raw.RawError):
        raw.read_one(ramp_files / "ramp_ascii.raw")["outp"]
