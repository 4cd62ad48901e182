import pytest

from piglux import cpu_table

LOG = """\
100.5 0.5 140.0 /x/build/signoff/piglux/spec/dark/tt_sample_1
60.0 0.0 70.0 /x/build/signoff/piglux/spec/dark/slow_cold_sample_12
200.0 10.0 300.0 /x/build/signoff/piglux/spec/frames/fast_hot/frame_25n_0u
30.0 0.0 31.0 /x/build/signoff/piglux/spec/model/tt/model/loop
5.0 0.0 5.0 /x/build/seq
3.0 0.0 3.0 /x/build/signoff/piglux_ota/spec/ota_gain/fast_hot
""".splitlines()


def test_runs_are_summed_by_bench_and_corner():
    found, other = cpu_table.table(LOG)
    assert found["dark"]["tt"] == [pytest.approx(101.0), 1]
    assert found["dark"]["slow_cold"] == [pytest.approx(60.0), 1]
    assert found["frames"]["fast_hot"] == [pytest.approx(210.0), 1]
    assert found["model"]["tt"][1] == 1
    assert found["piglux_ota: ota_gain"]["fast_hot"] == [pytest.approx(3.0), 1]
    assert other == ["/x/build/seq"]


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        cpu_table.table(["100.5 /x/spec/dark/tt_sample_1"])


def test_main_prints_a_table(tmp_path, capsys):
    path = tmp_path / "times.log"
    path.write_text("\n".join(LOG) + "\n")
    assert cpu_table.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "| frames | 1 | 0.0 | 0.0 | 3.5 | 0.0 | 3.5 |" in out
    assert "| dark | 2 | 1.7 | 1.0 | 0.0 | 0.0 | 2.7 |" in out
