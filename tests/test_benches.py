import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from scout_zero import netlist, spice

BOLTZMANN = 1.380649e-23


def crossings(frequency, gain_db):
    level = gain_db[0] - 3
    below = gain_db < level
    return [(frequency[i], "down" if below[i] else "up") for i in range(1, len(frequency)) if below[i] != below[i - 1]]


def test_dip_case_crosses_three_times():
    # Hand model of the stand-in: pole 150 MHz, zero 375 MHz, pole pair 1 GHz with Q 2.
    frequency = np.logspace(7, 10, 30001)
    s = 2j * np.pi * frequency
    wp, wz, w0 = 2 * np.pi * 150e6, 2 * np.pi * 375e6, 2 * np.pi * 1e9
    response = (1 + s / wz) / ((1 + s / wp) * (1 + s / (2 * w0) + (s / w0) ** 2))
    found = crossings(frequency, 20 * np.log10(abs(response)))
    assert [sense for _, sense in found] == ["down", "up", "down"]
    assert found[0][0] == pytest.approx(198.6e6, rel=0.01)
    assert found[-1][0] == pytest.approx(1104e6, rel=0.01)


def test_ac_bench_takes_the_first_crossing(tmp_path):
    cells = (CASES / "dip_response.spice").read_text()
    result = spice.bench(ROOT / "benches/core_ac.sp", cells, tmp_path)
    assert result.figure("zt_05_dbohm") == pytest.approx(60.0, abs=0.05)
    assert result.figure("bw_05_mhz") == pytest.approx(198.6, rel=0.02)
    assert result.figure("bw_10_mhz") == pytest.approx(198.6, rel=0.02)
    assert result.figure("ratio") == pytest.approx(1.0, rel=1e-3)
    assert result.figure("peak_05_db") < 0.01


@pytest.mark.parametrize("ohms", [1e3, 4e3])
def test_noise_bench_prints_4kt_over_r(tmp_path, ohms):
    cells = (CASES / "lone_resistor.spice").read_text().replace("rlone IN VSS 1k", f"rlone IN VSS {ohms:g}")
    result = spice.bench(ROOT / "benches/core_noise.sp", cells, tmp_path, temp=27)
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) / ohms) * 1e12
    assert result.figure("in_avg_pa") == pytest.approx(expected, rel=0.02)


def test_noise_bench_fails_without_the_cell(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.bench(ROOT / "benches/core_noise.sp", "* no cell\n", tmp_path)


def test_op_bench_finds_the_live_point(tmp_path):
    result = spice.bench(ROOT / "benches/core_op.sp", netlist.render(), tmp_path)
    assert result.figure("r5_drop_mv") > 50
    assert abs(result.figure("f_in_mv")) < 1


def test_startup_bench_leaves_the_dead_state(tmp_path):
    result = spice.bench(ROOT / "benches/core_startup.sp", netlist.render(), tmp_path, params={"vos": "-5m"})
    assert result.figure("r5_drop_mv") > 50
