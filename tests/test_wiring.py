import pytest

from conftest import CASES, ROOT
from scout_zero import cli, sizing, wiring

NET = (CASES / "wiring_net.spice").read_text()


def test_series_resistance_shares_the_current_among_the_pins():
    found = wiring.series(CASES / "wiring_net.spice", ("IN", "OUT"))
    # IN: 1 A through 10 ohm, then 2/3 A and 1/3 A through 20 ohm each; the pins weighted 2 and 1
    assert found["IN"] == pytest.approx((2 * (10 + 20 * 2 / 3) + (10 + 20 / 3)) / 3, rel=1e-12)
    assert found["OUT"] == pytest.approx(15.0, rel=1e-12)


def test_series_resistance_just_above_zero_is_read(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NET.replace("Rw3 OUT OUT__label1xt0 30", "Rw3 OUT OUT__label1xt0 1e-6"))
    assert wiring.series(path, ("OUT",))["OUT"] == pytest.approx(1e-6 * 30 / (30 + 1e-6), rel=1e-9)


@pytest.mark.parametrize("change, reason", [
    (("Rw1 IN__label0xn1 IN__label0xt1 20", "Rw1 IN__label0xn1 IN__label0xt1 2O"), "does not parse"),
    (("Rw1 IN__label0xn1 IN__label0xt1 20", "Rw1 IN__label0xn1 IN__label0xt1 0"), "not above zero"),
    (("Rw1 IN__label0xn1 IN__label0xt1 20", "Rw1 IN__label0xn1"), "fewer than four fields"),
    (("Rw1 IN__label0xn1 IN__label0xt1 20", "Rw1 IN__label0xn1 OUT__label1xt0 20"), "another net"),
    (("Rw2 IN__label0xn1 IN__label0xt2 2e1", "Rw2 IN__label0xn9 IN__label0xt2 2e1"), "is not joined to IN"),
    (("Rw0 IN IN__label0xn1 10", "Rw0 IN__label0xn2 IN__label0xn1 10"), "no node named IN"),
    (("Rw3 OUT OUT__label1xt0 30\nRw4 OUT OUT__label1xt0 0.03k", ""), "no extracted resistors on OUT"),
    (("X3 OUT__label1xt0 VDD VSS", "X3 OUT__label1xn0 VDD VSS"), "no device pin on the resistors of OUT"),
    ((".subckt tia_core", "+ .subckt tia_core"), "continuation line with nothing to continue"),
])
def test_series_resistance_refuses_a_garbled_netlist(tmp_path, change, reason):
    path = tmp_path / "net.spice"
    path.write_text(NET.replace(*change))
    with pytest.raises(wiring.WiringError, match=reason):
        wiring.series(path, ("IN", "OUT"))


def test_series_resistance_refuses_a_missing_netlist(tmp_path, capsys):
    with pytest.raises(wiring.WiringError, match="no such netlist"):
        wiring.series(tmp_path / "none.spice", ("IN",))
    # a netlist extracted without resistance fails the command
    assert cli.main(["wiring", str(CASES / "extracted_core.spice")]) == 1
    assert "no extracted resistors" in capsys.readouterr().err


# THE CHOICES
CHOICES = (ROOT / "design/tia.toml").read_text()


def test_the_choices_carry_the_series_resistance():
    choices = sizing.load_choices()
    assert set(choices.series) == set(sizing.NETS) | {"VB1", "VB2"}
    assert all(ohms > 0 for ohms in choices.series.values())


@pytest.mark.parametrize("change, reason", [
    (("IN_ohms = 2.228\n", ""), "missing 'IN_ohms'"),
    (("IN_ohms = 2.228", "IN_ohms = 1000.1"), "IN_ohms = 1000.1 is outside"),
    (("IN_ohms = 2.228", "IN_ohms = -0.001"), "IN_ohms = -0.001 is outside"),
    (("IN_ohms = 2.228", 'IN_ohms = "2.2"'), "is not a number"),
])
def test_the_choices_refuse_a_missing_or_garbled_resistance(tmp_path, change, reason):
    assert change[0] in CHOICES
    path = tmp_path / "tia.toml"
    path.write_text(CHOICES.replace(*change))
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.load_choices(path)


def test_the_choices_take_a_resistance_just_inside_the_range(tmp_path):
    path = tmp_path / "tia.toml"
    path.write_text(CHOICES.replace("IN_ohms = 2.228", "IN_ohms = 999.9"))
    assert sizing.load_choices(path).series["IN"] == 999.9
