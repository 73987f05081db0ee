import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from scout_zero import netlist, spice

sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

STUBS = (CASES / "support_stubs.spice").read_text()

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
    cells = (CASES / "dip_response.spice").read_text() + STUBS
    result = spice.bench(ROOT / "benches/core_ac.sp", cells, tmp_path)
    assert result.figure("zt_05_dbohm") == pytest.approx(60.0, abs=0.05)
    assert result.figure("bw_05_mhz") == pytest.approx(198.6, rel=0.02)
    assert result.figure("bw_10_mhz") == pytest.approx(198.6, rel=0.02)
    assert result.figure("ratio") == pytest.approx(1.0, rel=1e-3)
    assert result.figure("peak_05_db") < 0.01


def dip_cells(zero_hz):
    """The dip stand-in with its zero moved; the poles stay at 150 MHz and a 1 GHz pair with Q 2."""
    wp, wz, w0 = 2 * np.pi * 150e6, 2 * np.pi * zero_hz, 2 * np.pi * 1e9
    first, second = [1 / wp, 1], [1 / w0**2, 1 / (2 * w0), 1]
    denominator = np.polymul(first, second)
    text = (CASES / "dip_response.spice").read_text()
    start, end = text.index("num_coeff="), text.index("\n+ int_ic")
    coefficients = f"num_coeff=[{1 / wz:.6e} 1] den_coeff=[{' '.join(f'{value:.6e}' for value in denominator)}]"
    return text[:start] + coefficients + text[end:] + STUBS


@pytest.mark.parametrize("zero_hz, dip_db, first_mhz", [(273.42e6, -2.9, 1224.1), (283.90e6, -3.1, 294.7)])
def test_ac_bench_at_a_dip_just_either_side_of_3_db(tmp_path, zero_hz, dip_db, first_mhz):
    # Hand model: the dip reaches dip_db, so only the deeper one crosses the level near 295 MHz.
    frequency = np.logspace(7, 10, 200001)
    s = 2j * np.pi * frequency
    response = (1 + s / (2 * np.pi * zero_hz)) / ((1 + s / (2 * np.pi * 150e6)) * (1 + s / (4 * np.pi * 1e9) + (s / (2 * np.pi * 1e9)) ** 2))
    gain = 20 * np.log10(abs(response))
    band = (frequency > 150e6) & (frequency < 800e6)
    assert (gain - gain[0])[band].min() == pytest.approx(dip_db, abs=0.01)
    assert crossings(frequency, gain)[0][0] == pytest.approx(first_mhz * 1e6, rel=0.005)

    result = spice.bench(ROOT / "benches/core_ac.sp", dip_cells(zero_hz), tmp_path)
    assert result.figure("bw_05_mhz") == pytest.approx(first_mhz, rel=0.02)


FLAT = """.subckt tia_core VDD VSS IN OUT VB1 VB2 F G4
vsense IN F 0
rtie F VSS 1m
hflat OUT VSS vsense 1k
rd1 D1 VSS 1k
rs1 S1 VSS 1k
.ends tia_core
"""


def test_ac_bench_fails_without_a_crossing(tmp_path):
    with pytest.raises(spice.SpiceError, match="bw_05"):
        spice.bench(ROOT / "benches/core_ac.sp", FLAT + STUBS, tmp_path)


def two_peaks(first_ohms, second_ohms):
    text = (CASES / "two_peaks.spice").read_text()
    return text.replace("rpa=60 fb=900meg rpb=150", f"rpa={first_ohms} fb=900meg rpb={second_ohms}") + STUBS


def two_peaks_model(frequency, first_ohms, second_ohms):
    s = 2j * np.pi * frequency

    def tank(ohms, centre):
        inductance, capacitance = ohms / (4 * np.pi * centre), 1 / (np.pi * centre * ohms)
        return 1 / (1 / ohms + 1 / (s * inductance) + s * capacitance)

    chain = 1e3 + tank(first_ohms, 300e6) + tank(second_ohms, 900e6)
    return 20 * np.log10(abs(chain / (1 + s * 1.59155e-11)))


@pytest.mark.parametrize("first_ohms, second_ohms", [(60, 150), (150, 60)])
def test_ac_bench_peak_is_the_greatest(tmp_path, first_ohms, second_ohms):
    frequency = np.logspace(7, np.log10(20e9), 100001)
    gain = two_peaks_model(frequency, first_ohms, second_ohms)
    relative = gain - np.interp(10e6, frequency, gain)
    expected = relative.max()
    smaller = relative[(frequency > 200e6) & (frequency < 450e6) if first_ohms < second_ohms else (frequency > 600e6) & (frequency < 1.5e9)].max()
    assert expected - smaller > 0.5

    result = spice.bench(ROOT / "benches/core_ac.sp", two_peaks(first_ohms, second_ohms), tmp_path)
    assert result.figure("peak_05_db") == pytest.approx(expected, abs=0.02)
    assert result.figure("peak_10_db") == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("ohms", [1e3, 4e3])
def test_noise_bench_prints_4kt_over_r(tmp_path, ohms):
    cells = (CASES / "lone_resistor.spice").read_text().replace("rlone IN VSS 1k", f"rlone IN VSS {ohms:g}") + STUBS
    result = spice.bench(ROOT / "benches/core_noise.sp", cells, tmp_path, temp=27)
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) / ohms) * 1e12
    assert result.figure("in_avg_pa") == pytest.approx(expected, rel=0.02)


def test_noise_bench_fails_without_the_cell(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.bench(ROOT / "benches/core_noise.sp", "* no cell\n", tmp_path)


def drawn_cells():
    return "\n".join(netlist.render(cell) for cell in ("tia_core", "core_support", "bias"))


def test_op_bench_finds_the_live_point(tmp_path):
    result = spice.bench(ROOT / "benches/core_op.sp", drawn_cells(), tmp_path)
    assert result.figure("r5_drop_mv") > 50
    assert abs(result.figure("f_in_mv")) < 30


@pytest.mark.parametrize("offset, rail", [("-3n", 1), ("3n", 0)])
def test_startup_bench_settles_from_the_dead_state(tmp_path, offset, rail):
    result = spice.bench(ROOT / "benches/core_startup.sp", drawn_cells(), tmp_path, params={"ioff": offset, "sg0": rail})
    assert settle.settle_pct(settle.read(result.log)) < 2
