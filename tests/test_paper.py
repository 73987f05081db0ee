import math

import numpy as np
import pytest

from scout_zero import cli, macromodel, paper

KT4 = 4 * paper.BOLTZMANN * 300.15  # 1.65761e-20 J


# EQUATIONS (3) TO (7)
def test_gain_reads_gm1_as_gm1_plus_gmb1():
    # (10 mS + 1 mS) x 2 kOhm x 5 mS x 3 kOhm = 22 x 15 = 330; without gmb1, 20 x 15 = 300
    assert paper.gain(10e-3, 2e3, 5e-3, 3e3, gmb1=1e-3) == pytest.approx(330, rel=1e-12)
    assert paper.gain(10e-3, 2e3, 5e-3, 3e3) == pytest.approx(300, rel=1e-12)


def test_miller_equivalents():
    # R1 = 10 k, C1 = 20 fF, R2 = 3.3 k, C2 = 190 fF, A = 30:
    # Reff1 = 10 k / 31 = 322.58 Ohm, Ceff1 = 31 x 20 fF = 620 fF,
    # Reff2 = 10 k x 3.3 k / 13.3 k = 2481.2 Ohm, Ceff2 = 210 fF
    reff1, ceff1, reff2, ceff2 = paper.miller(10e3, 20e-15, 3.3e3, 190e-15, 30)
    assert reff1 == pytest.approx(322.58, rel=1e-4)
    assert ceff1 == pytest.approx(620e-15, rel=1e-12, abs=0)
    assert reff2 == pytest.approx(2481.2, rel=1e-4)
    assert ceff2 == pytest.approx(210e-15, rel=1e-12, abs=0)


# EQUATIONS (8) TO (10)
def test_cancelling_c2_from_the_hand_example():
    # R1/R2 = 3.0303: 3.0303 x 20 fF = 60.606 fF, plus 4.0303 x 1 pF / 31 = 130.01 fF, so 190.62 fF.
    # C1 in place of C2's own terms would give 20 fF or 80.6 fF, far outside the tolerance.
    assert paper.cancelling_c2(10e3, 3.3e3, 20e-15, 1e-12, 30) == pytest.approx(190.62e-15, rel=1e-4, abs=0)


def test_flat_gain_from_the_hand_example():
    # 30/31 x 500 Ohm x (1 + 3.0303) = 0.96774 x 2015.15 = 1950.1 Ohm;
    # without the (1 + R1/R2) factor it would be 483.9 Ohm
    assert paper.flat_gain(30, 500, 10e3, 3.3e3) == pytest.approx(1950.1, rel=1e-4)


def test_transfer_is_flat_once_c2_cancels():
    # With a constant A and an ideal buffer the zero sits on the pole, so |H| is
    # the flat gain of equation (10) at 1 MHz and at 1 GHz alike, and H is negative.
    values = dict(r1=10e3, c1=20e-15, r2=3.3e3, r5=500, cpd=1e-12, a0=30)
    c2 = paper.cancelling_c2(10e3, 3.3e3, 20e-15, 1e-12, 30)
    for frequency in (1e6, 1e9):
        h = paper.transfer(2j * math.pi * frequency, c2=c2, **values)
        assert abs(h) == pytest.approx(1950.1, rel=1e-4)
    assert paper.transfer(0, c2=c2, **values).real < 0


def test_transfer_with_c2_halved_settles_at_the_capacitor_ratio():
    # Far above both corners H -> A R5 Ceff2 / (Ceff1 + Cpd):
    # C2 = 95.31 fF, Ceff2 = 115.31 fF, Ceff1 + Cpd = 1.62 pF, 30 x 500 x 115.31 / 1620 = 1067.7 Ohm
    c2 = paper.cancelling_c2(10e3, 3.3e3, 20e-15, 1e-12, 30) / 2
    h = paper.transfer(2j * math.pi * 1e12, r1=10e3, c1=20e-15, r2=3.3e3, c2=c2, r5=500, cpd=1e-12, a0=30)
    assert abs(h) == pytest.approx(1067.7, rel=1e-3)


def test_one_pole_gain():
    # at s = j wa, A = 30 / (1 + j), |A| = 21.213
    assert abs(paper.amplifier(1j * 1e10, 30, 1e10)) == pytest.approx(21.213, rel=1e-4)
    assert paper.amplifier(1j * 1e10, 30) == 30


def test_bandwidth_of_a_single_pole():
    # C2 = 0 and C1 = 0 leave one pole at 1 / (2 pi Reff1 Cpd) = 1 / (2 pi 322.58 x 1 pF) = 493.4 MHz,
    # and the ideal buffer's zero at Reff2 Ceff2 = 0 is gone
    bw = paper.bandwidth(r1=10e3, c1=0, r2=3.3e3, c2=0, r5=500, cpd=1e-12, a0=30)
    assert bw == pytest.approx(493.4e6, rel=1e-3)


# DEFINITIONS (11), (12) AND NOISE (18), (19)
def test_feedback_definitions():
    # Rf = 10 k + 3.3 k = 13.3 k; Ct = 20 x 190 / 210 = 18.095 fF
    assert paper.feedback_resistance(10e3, 3.3e3) == 13.3e3
    assert paper.feedback_capacitance(20e-15, 190e-15) == pytest.approx(18.095e-15, rel=1e-4, abs=0)


BASE = dict(rf=10e3, ct=0.0, gm1=10e-3, cgs1=0.0, r3=1e3, gm3=10e-3, cgs3=0.0, r4=1e3, gamma=1.0)


def test_noise_density_at_low_frequency():
    # 4kT/Rf = 4kT x 1e-4. Drain bracket: 4kT (gm1 + 1/R3) = 4kT x 0.011, plus
    # 4kT (gm3 + 1/R4) / (gm3 R3)^2 = 4kT x 0.011 / 100; together 4kT x 0.01111.
    # Times (1/gm1^2)(1/Rf^2) = 1e4 x 1e-8 = 1e-4 gives 4kT x 1.111e-6.
    # S = 4kT x 1.01111e-4 = 1.67603e-24 A^2/Hz.
    assert paper.noise_density(0.0, **BASE) == pytest.approx(1.67603e-24, rel=1e-4, abs=0)


def test_noise_density_capacitive_terms():
    # At 1 GHz a Cgs1 of 1/(2 pi 1 GHz 10 k) = 15.915 fF makes w^2 Cgs1^2 = 1/Rf^2, so the
    # amplifier part doubles: 4kT (1e-4 + 2 x 1.111e-6) = 4kT x 1.02222e-4 = 1.69444e-24.
    # Cgs3 = 1/(2 pi 1 GHz 1 k) = 159.15 fF doubles the M3 part instead:
    # 4kT (1e-4 + 1e-4 x (0.011 + 2 x 1.1e-4)) = 4kT x 1.01122e-4 = 1.67621e-24.
    cgs1 = 1 / (2 * math.pi * 1e9 * 10e3)
    assert paper.noise_density(1e9, **{**BASE, "cgs1": cgs1}) == pytest.approx(1.69444e-24, rel=1e-4, abs=0)
    assert paper.noise_density(1e9, **{**BASE, "ct": cgs1}) == pytest.approx(1.69444e-24, rel=1e-4, abs=0)
    cgs3 = 1 / (2 * math.pi * 1e9 * 1e3)
    assert paper.noise_density(1e9, **{**BASE, "cgs3": cgs3}) == pytest.approx(1.67621e-24, rel=1e-4, abs=0)


def test_noise_integral_closed_form():
    # A flat density integrates to S x (f2 - f1): 1.67603e-24 x (1e9 - 1e6) = 1.67435e-15 A^2
    assert paper.noise_integral(1e6, 1e9, **BASE) == pytest.approx(1.67435e-15, rel=1e-4, abs=0)
    circuit = {**BASE, "ct": 20e-15, "cgs1": 50e-15, "cgs3": 30e-15}
    assert paper.noise_integral(1e6, 1e9, **circuit) == pytest.approx(
        paper.noise_integral_numeric(1e6, 1e9, **circuit), rel=1e-6, abs=0)


def test_average_density():
    # sqrt(1.67603e-24) = 1.29462e-12 A/rtHz for a flat density
    assert paper.average_density(1e6, 1e9, **BASE) == pytest.approx(1.29462e-12, rel=1e-4, abs=0)


# EQUATIONS (20) AND (21)
def test_q_at_one_in_a_billion():
    # Printed form at 6.2895: exp(-19.779) / 2.5066 x (1 - 0.02528) = 1.000e-9.
    # 1/Q form at 6.0020: exp(-18.012) / (6.0020 x 2.5066) = 1.000e-9.
    assert paper.q_for_ber(1e-9) == pytest.approx(6.2895, abs=5e-5)
    assert paper.q_for_ber(1e-9, "one_over_q") == pytest.approx(6.0020, abs=5e-5)
    # exp(-18) / (6 x 2.5066) = 1.0126e-9
    assert paper.ber(6.0, "one_over_q") == pytest.approx(1.0126e-9, rel=1e-4, abs=0)


def test_q_falls_as_the_rate_rises():
    assert paper.q_for_ber(1e-12) > paper.q_for_ber(1e-9) > paper.q_for_ber(1e-3)
    assert paper.q_for_ber(1e-300, "one_over_q") < 40


def test_sensitivity():
    # Q = 6, 100 nA rms, 0.04 A/W: 6 x 1e-7 / 0.04 = 15 uW = 10 log10(0.015) = -18.239 dBm
    watts, dbm = paper.sensitivity(6, 100e-9, 0.04)
    assert watts == pytest.approx(15e-6, rel=1e-12, abs=0)
    assert dbm == pytest.approx(-18.239, abs=1e-3)


# DOMAINS
@pytest.mark.parametrize("call, reason", [
    (lambda: paper.gain(-1e-3, 2e3, 5e-3, 3e3), "gm1 = -0.001 must be above zero"),
    (lambda: paper.miller(10e3, -1e-15, 3.3e3, 0, 30), "c1 = -1e-15 must not be negative"),
    (lambda: paper.cancelling_c2(-10e3, 3.3e3, 20e-15, 1e-12, 30), "r1 = -10000 must be above zero"),
    (lambda: paper.cancelling_c2(10e3, 3.3e3, 20e-15, -1e-12, 30), "cpd = -1e-12 must not be negative"),
    (lambda: paper.flat_gain(30, 0, 10e3, 3.3e3), "r5 = 0 must be above zero"),
    (lambda: paper.feedback_capacitance(0, 190e-15), "c1 = 0 must be above zero"),
    (lambda: paper.noise_integral(1e9, 1e9, **BASE), "needs f2 above f1"),
    (lambda: paper.noise_integral(1e9, 1e6, **BASE), "needs f2 above f1"),
    (lambda: paper.noise_density(1e6, **{**BASE, "r3": -1.0}), "r3 = -1 must be above zero"),
    (lambda: paper.q_for_ber(0.0), "outside 0 to 0.5"),
    (lambda: paper.q_for_ber(0.5), "outside 0 to 0.5"),
    (lambda: paper.q_for_ber(-1e-9), "outside 0 to 0.5"),
    (lambda: paper.q_for_ber(float("nan")), "not a finite number"),
    (lambda: paper.q_for_ber(0.1), "reaches at most 0.07338"),
    (lambda: paper.q_for_ber(1e-9, "other"), "unknown form"),
    (lambda: paper.sensitivity(6, 1e-7, 0), "responsivity = 0 must be above zero"),
    (lambda: paper.transfer(1j, r1=10e3, c1=20e-15, r2=3.3e3, c2=0, r5=500, cpd=1e-12, a0=30, wa=-1), "wa = -1"),
    (lambda: paper.gain("10m", 2e3, 5e-3, 3e3), "not a finite number"),
])
def test_values_outside_the_domain_fail(call, reason):
    with pytest.raises(paper.PaperError, match=reason):
        call()


# SECOND SIMULATIONS
NOISE_POINT = dict(rf=13.3e3, ct=paper.feedback_capacitance(20e-15, 190e-15), gm1=2e-3, cgs1=100e-15,
                   r3=2e3, gm3=5e-3, cgs3=10e-15, r4=2e3, gamma=1.0)


def test_noise_equation_against_ngspice(tmp_path):
    # Equation (18) adds Ct and Cgs1 in power, while the circuit adds them as
    # admittances, so at this point the equation reads about 16 % under ngspice.
    simulated = macromodel.noise(tmp_path, 1e6, 1e9, **NOISE_POINT)
    assert paper.noise_integral(1e6, 1e9, **NOISE_POINT) == pytest.approx(simulated, rel=0.25, abs=0)
    # with the two capacitances merged, the same sources agree to the integration error
    merged = {**NOISE_POINT, "ct": NOISE_POINT["ct"] + NOISE_POINT["cgs1"], "cgs1": 0.0}
    assert paper.noise_integral(1e6, 1e9, **merged) == pytest.approx(simulated, rel=0.03, abs=0)


def test_transfer_against_ngspice_ac(tmp_path):
    r1, r2, c1, cpd, a0 = 10e3, 3.3e3, 20e-15, 1e-12, 30
    gm4 = 1 / (0.01 * r1 * r2 / (r1 + r2))
    values = dict(r1=r1, c1=c1, r2=r2, c2=paper.cancelling_c2(r1, r2, c1, cpd, a0), r5=500, cpd=cpd,
                  a0=a0, wa=2 * math.pi * 1.5e9, gm4=gm4)
    frequency, simulated = macromodel.ac(tmp_path, **values)
    bandwidth = paper.bandwidth(**values)
    band = frequency <= 2 * bandwidth
    predicted = np.array([abs(paper.transfer(2j * math.pi * f, **values)) for f in frequency[band]])
    assert np.max(np.abs(predicted / np.abs(simulated[band]) - 1)) < 0.05
    assert frequency[band][-1] > 1.9 * bandwidth


# COMMAND LINE
def test_paper_q_prints_both_forms_beside_six(capsys):
    assert cli.main(["paper", "q"]) == 0
    out = capsys.readouterr().out
    assert "Q = 6.2895" in out and "as printed" in out
    assert "Q = 6.0020" in out and "1/Q factor" in out
    assert "Q = 6 " in out


@pytest.mark.parametrize("words", [
    ["paper", "q", "--ber", "x"],
    ["paper", "q", "--bogus"],
    ["paper", "nosuch"],
    ["paper", "c2", "--r1", "10e3"],
])
def test_paper_refuses_garbled_words(words, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(words)
    assert stop.value.code == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_paper_refuses_a_value_outside_its_domain(capsys):
    assert cli.main(["paper", "q", "--ber", "0.6"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip() == "scout-zero: BER = 0.6 is outside 0 to 0.5"
