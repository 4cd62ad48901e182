import numpy as np
import pytest

from piglux import frames
from synthetic import VDD, frame_run, write_raw

EIGHT = [(0, 0), (6.25, 0), (12.5, 0), (25, 0), (0, 0.3), (6.25, 0.3), (12.5, 0.3), (25, 0.3)]


def test_ramp_of_known_slope():
    found = frames.frames(frame_run([(25, 0)]), VDD)
    assert len(found) == 1
    # 2 x 25 nA x 32 x 5 us / 10 pF
    assert found[0].out == pytest.approx(0.8, rel=2e-3)


def test_four_cycle_ramp_scales_to_32():
    found = frames.frames(frame_run([(25, 0)], cycles=4), VDD)
    assert found[0].out == pytest.approx(0.1, rel=2e-3)
    assert frames.dark_figure(found, 4) == pytest.approx(800, rel=2e-3)


def test_swapped_phase_flips_sign():
    normal = frames.frames(frame_run([(12.5, 0)]), VDD)[0].out
    swapped = frames.frames(frame_run([(12.5, 0)], swapped=True), VDD)[0].out
    assert normal == pytest.approx(0.4, rel=2e-3)
    assert swapped == pytest.approx(-normal, rel=2e-3)


def test_eight_frames_figures():
    found = frames.frames(frame_run(EIGHT, step=0.125e-6), VDD)
    assert [frame.iled_na for frame in found] == [led for led, _ in EIGHT]
    values = frames.figures(found)
    assert values["out_25n_v"] == pytest.approx(0.8, rel=5e-3)
    assert values["error_fs_pct"] < 0.5
    assert values["shift_na"] < 0.02
    assert values["active_ua"] == pytest.approx(14, rel=1e-6)


def test_gain_error_is_seen():
    found = frames.frames(frame_run([(25, 0)]), VDD)
    found[0].out *= 0.5
    assert frames.figures(found)["error_fs_pct"] == pytest.approx(50, rel=5e-3)


def test_ambient_shift_is_referred_to_led_current():
    found = frames.frames(frame_run([(25, 0), (25, 0.3)], step=0.125e-6), VDD)
    found[1].out += 0.016  # 0.5 nA at 32 mV/nA
    assert frames.figures(found)["shift_na"] == pytest.approx(0.5, rel=2e-2)


def test_missing_sample_fails():
    plot = frame_run([(25, 0)])
    plot.vectors["sample"] = np.zeros_like(plot["time"])
    with pytest.raises(frames.FrameError):
        frames.frames(plot, VDD)


def test_no_frame_fails():
    plot = frame_run([(25, 0)])
    plot.vectors["rst"] = np.full_like(plot["time"], VDD)
    with pytest.raises(frames.FrameError):
        frames.frames(plot, VDD)


def test_missing_frame_fails():
    found = frames.frames(frame_run(EIGHT, step=0.125e-6), VDD)
    with pytest.raises(frames.FrameError):
        frames.figures(found[:5] + found[6:])


def test_dark_frames_with_ambient():
    found = frames.frames(frame_run([(0, 0), (0, 0.3)], cycles=4), VDD)
    assert [frame.iamb_ua for frame in found] == [0, 0.3]
    assert frames.ambient_shift_figure(found, 4) == pytest.approx(0, abs=1e-3)
    # 2 mV on four cycles is 16 mV scaled, 0.5 nA at 32 mV/nA
    found[1].out += 0.002
    assert frames.ambient_shift_figure(found, 4) == pytest.approx(0.5, rel=1e-3)
    assert frames.dark_figure(found, 4) == pytest.approx(0, abs=1e-3)
    found[1].out -= 0.002
    found[0].out += 0.002
    assert frames.ambient_shift_figure(found, 4) == pytest.approx(-0.5, rel=1e-3)
    assert frames.dark_figure(found, 4) == pytest.approx(16, rel=1e-3)


def test_ambient_shift_of_longer_frames():
    found = frames.frames(frame_run([(0, 0), (0, 0.3)], cycles=8), VDD)
    found[1].out += 0.004
    assert frames.ambient_shift_figure(found, 8) == pytest.approx(0.5, rel=1e-3)


def test_missing_ambient_frame_fails():
    found = frames.frames(frame_run([(0, 0), (0, 0.3)], cycles=4), VDD)
    with pytest.raises(frames.FrameError):
        frames.ambient_shift_figure(found[:1], 4)
    with pytest.raises(frames.FrameError):
        frames.ambient_shift_figure(found[1:], 4)


def test_dark_main_prints_both_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_raw(frame_run([(0, 0), (0, 0.3)], cycles=4, step=0.125e-6), tmp_path / "frames.raw")
    assert frames.main(["--dark", str(tmp_path / "frames.raw")]) == 0
    out = capsys.readouterr().out
    assert "out_mv = " in out and "ambient_shift_na = " in out


def test_dark_main_fails_without_the_ambient_frame(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_raw(frame_run([(0, 0)], cycles=4, step=0.125e-6), tmp_path / "frames.raw")
    assert frames.main(["--dark", str(tmp_path / "frames.raw")]) == 1
    assert "ambient_shift_na" not in capsys.readouterr().out
