import pytest

from scout_zero import prbs


def test_prbs7_is_maximal():
    bits = prbs.prbs(7)
    assert len(bits) == 127
    assert sum(bits) == 64
    runs = "".join(map(str, bits * 2))
    assert "1" * 7 in runs and "1" * 8 not in runs
    assert "0" * 6 in runs and "0" * 7 not in runs


def test_prbs_repeats_after_one_period():
    assert prbs.prbs(7, periods=2)[:127] == prbs.prbs(7, periods=2)[127:]


def test_prbs_refuses_unknown_order_and_seed():
    with pytest.raises(ValueError):
        prbs.prbs(9)
    with pytest.raises(ValueError):
        prbs.prbs(7, seed=0)


def test_pwl_edges_and_levels():
    points = prbs.pwl([1, 1, 0], 0.8e-9, 0.1e-9, 0.0, 20e-6)
    expected = [(0.0, 0.0), (0.1e-9, 20e-6), (1.6e-9, 20e-6), (1.7e-9, 0.0), (2.4e-9, 0.0)]
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected):
        assert time == pytest.approx(want_time) and value == want_value
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_pwl_refuses_edge_past_unit_interval():
    with pytest.raises(ValueError):
        prbs.pwl([1], 0.8e-9, 0.8e-9, 0.0, 1.0)


def test_committed_tran_deck_is_generated():
    from conftest import ROOT

    assert (ROOT / "benches/core_tran.sp").read_text() == prbs.tran_deck()


def test_an_option_is_refused_and_writes_no_file(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, "-m", "scout_zero.prbs", "--help"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode != 0 and "usage" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_the_deck_is_written_where_it_is_asked(tmp_path):
    import subprocess
    import sys
    target = tmp_path / "deck.sp"
    subprocess.run([sys.executable, "-m", "scout_zero.prbs", str(target)], check=True, capture_output=True)
    assert target.read_text() == prbs.tran_deck()
