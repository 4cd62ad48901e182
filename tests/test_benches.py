import re

import pytest

from piglux import benches, model
from piglux.frames import HOLD_DELAY
from piglux.frame_runs import SET_POINTS

# The end sample of a frame falls 34.1 + 8N ticks after its start (a run of
# the dark deck at tt: start at 5.005 us, end sample at 87.607 us with N = 4).
END_SAMPLE_TICKS = 34.1


def end_sample(deck, index):
    return deck.starts()[index] + (END_SAMPLE_TICKS + 8 * deck.cycles) * benches.TICK


@pytest.mark.parametrize("name", ["dark", "dark_full", "frame_25n"])
def test_deck_ends_after_its_last_sample_is_read(name):
    deck = benches.DECKS[name]
    last = end_sample(deck, len(deck.frames) - 1)
    assert last + HOLD_DELAY < deck.stop < last + 2 * benches.TICK


def test_set_points_change_while_the_sequencer_sleeps():
    deck = benches.DECKS["dark"]
    # back in SLEEP 36.1 + 8N ticks after the start, as rst closes
    asleep = deck.starts()[0] + (36.1 + 8 * deck.cycles) * benches.TICK
    change = deck.starts()[1] - 4e-6
    assert end_sample(deck, 0) + HOLD_DELAY < asleep < change < deck.starts()[1]


def test_single_frame_deck():
    deck = benches.single_frame(6.25, 0.3)
    assert deck.name == "frame_6p25n_0p3u"
    assert deck.frames == [(6.25, 0.3)] and deck.cycles == 32
    text = benches.write(deck)
    assert "PWL(0.0000u 6.25)" in text and "PWL(0.0000u 0.3)" in text
    assert len(re.findall(r"^\.tran ", text, re.M)) == 1


def test_frame_benches_hold_the_rows_set_points():
    assert sorted(SET_POINTS["frames"]) == sorted((led, ambient) for led in (0, 6.25, 12.5, 25) for ambient in (0, 0.3))
    assert sorted(SET_POINTS["ambient_hi"]) == [(0, 0), (0, 0.5), (25, 0), (25, 0.5)]
    names = [benches.single_frame(*point).name for point in SET_POINTS["frames"]]
    assert len(set(names)) == len(names)


def fake_proc(root, names):
    for number, name in enumerate(names, 100):
        folder = root / str(number)
        folder.mkdir()
        (folder / "stat").write_text(f"{number} ({name}) R 1 2 3\n")
    (root / "self").mkdir()
    return root


def test_running_simulators_counts_ngspice_only(tmp_path):
    proc = fake_proc(tmp_path, ["ngspice", "bash", "ngspice", "ngspice-x", "python3", "ngspice"])
    assert model.running_simulators(proc) == 3


def test_running_simulators_on_an_empty_machine(tmp_path):
    assert model.running_simulators(fake_proc(tmp_path, ["init"])) == 0


def test_decks_side_by_side_all_run(tmp_path):
    decks = [(tmp_path / f"d{index}", f"d{index}", f"* divider {index}\nv1 a 0 {index}\nr1 a b 1k\nr2 b 0 1k\n"
              f".control\nop\necho half = $&v(b)\n.endc\n.end\n") for index in (1, 2, 3)]
    logs = model.run_side_by_side(decks, cores=1, poll_seconds=0.1)
    assert [model.echoed(logs[f"d{index}"], ["half"])["half"] for index in (1, 2, 3)] == pytest.approx([0.5, 1.0, 1.5])


def test_a_failed_deck_fails_the_bench(tmp_path):
    decks = [(tmp_path / "good", "good", "* good\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"),
             (tmp_path / "bad", "bad", "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nquit 3\n.endc\n.end\n")]
    with pytest.raises(model.ModelError):
        model.run_side_by_side(decks, cores=4, poll_seconds=0.1)
