import shutil
from pathlib import Path

import numpy as np
import pytest

from piglux import loop, raw

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_margin():
    frequency = np.logspace(0, 8, 801)
    # dc 1e4, poles at 40 Hz and 1 MHz: crossover near 400 kHz
    phase, crossover, dc = loop.margin(frequency, two_pole(frequency, 1e4, 40, 1e6))
    expected_fc = 400e3 / np.sqrt(1 + (400e3 / 1e6) ** 2) ** 1  # first guess
    for _ in range(20):
        expected_fc = 1e4 * 40 / np.sqrt(1 + (expected_fc / 1e6) ** 2)
    expected_pm = 180 - np.degrees(np.arctan(expected_fc / 40) + np.arctan(expected_fc / 1e6))
    assert crossover == pytest.approx(expected_fc, rel=1e-2)
    assert phase == pytest.approx(expected_pm, abs=0.5)
    assert dc == pytest.approx(80, abs=0.01)


def test_positive_feedback_fails():
    frequency = np.logspace(0, 8, 101)
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, -two_pole(frequency, 1e4, 40, 1e6))


def test_no_crossover_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, two_pole(frequency, 1e4, 40, 1e6))


def test_railed_operating_point_fails():
    with pytest.raises(loop.LoopError):
        loop.check_operating_point(raw.read_one(CASES / "railed_op_raw.txt"))


def test_settled_operating_point_passes():
    assert loop.check_operating_point(raw.read_one(CASES / "good_op_raw.txt")) == pytest.approx(3e-3, abs=1e-9)


def _ac_file(path, frequency, gain):
    lines = ["Title: loop", "Date: test", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tloopgain\tvoltage", "Values:"]
    for index, (f, t) in enumerate(zip(frequency, gain)):
        lines += [f" {index}\t{f:.9e},0.000000e+00", f"\t{t.real:.9e},{t.imag:.9e}"]
    path.write_text("\n".join(lines) + "\n")


def test_main_refuses_railed_deck(tmp_path, capsys):
    frequency = np.logspace(0, 8, 161)
    _ac_file(tmp_path / "cm_ac.raw", frequency, two_pole(frequency, 1e3, 400, 1e6))
    shutil.copy(CASES / "railed_op_raw.txt", tmp_path / "cm_op.raw")
    assert loop.main(["--common-mode", str(tmp_path)]) == 1
    assert "operating point is off" in capsys.readouterr().err
    shutil.copy(CASES / "good_op_raw.txt", tmp_path / "cm_op.raw")
    assert loop.main(["--common-mode", str(tmp_path)]) == 0
    assert "pm_deg = " in capsys.readouterr().out
