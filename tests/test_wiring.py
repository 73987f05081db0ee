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


# TIA_FRONT'S OWN WIRING
def test_the_choices_carry_the_wiring_of_tia_front():
    block = sizing.load_choices().front_wiring
    assert "11584dc" in block.run
    assert set(block.farads) == set(sizing.NETS) | {"OUTP", "OUTN"}
    assert set(block.ohms) == set(sizing.NETS) | {"VB1", "VB2", "OUTP", "OUTN"}
    assert block.farads["OUT"] == pytest.approx(23.84e-15, rel=1e-12)
    assert block.ohms["OUTN"] == 17.60


@pytest.mark.parametrize("change, reason", [
    (("[tia_front.wiring]\n", "[tia_front.layout]\n"), "tia_front: unknown key 'layout'"),
    (("OUTP = 17.78\n", ""), "tia_front.wiring: missing 'OUTP'"),
    (("OUTN_ohms = 17.60\n", ""), "tia_front.wiring: missing 'OUTN_ohms'"),
    (("OUT = 23.84", "OUT = 1000.1"), "tia_front.wiring.OUT = 1000.1 is outside"),
    (("G4_ohms = 22.60", "G4_ohms = -0.001"), "tia_front.wiring.G4_ohms = -0.001 is outside"),
    (("OUTP_ohms = 17.88", 'OUTP_ohms = "17.88"'), "tia_front.wiring.OUTP_ohms = '17.88' is not a number"),
    (('run = "signoff run signoff/tia.toml on the tree of commit 11584dc"', 'run = " "'),
     "tia_front.wiring.run must name"),
    (("OUTN = 18.61\n", "OUTN = 18.61\nDF = 112.48\n"), "unknown key 'DF'"),
])
def test_the_choices_refuse_a_missing_or_garbled_front_entry(tmp_path, change, reason):
    assert CHOICES.count(change[0]) == 1
    path = tmp_path / "tia.toml"
    path.write_text(CHOICES.replace(*change))
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.load_choices(path)


def test_the_choices_refuse_a_missing_front_table(tmp_path):
    start = CHOICES.index("# WIRING OF TIA_FRONT")
    path = tmp_path / "tia.toml"
    path.write_text(CHOICES[:start] + CHOICES[CHOICES.index("OUTN_ohms = 17.60\n") + len("OUTN_ohms = 17.60\n"):])
    with pytest.raises(sizing.SizingError, match="missing 'tia_front'"):
        sizing.load_choices(path)


def test_the_choices_take_front_wiring_just_inside_the_range(tmp_path):
    path = tmp_path / "tia.toml"
    path.write_text(CHOICES.replace("OUT = 23.84", "OUT = 999.9").replace("OUTP_ohms = 17.88", "OUTP_ohms = 0.0"))
    block = sizing.load_choices(path).front_wiring
    assert block.farads["OUT"] == pytest.approx(999.9e-15, rel=1e-12)
    assert block.ohms["OUTP"] == 0.0


def front_netlist(path, skip=None):
    """One pin on each of tia_front's nets, ohms rising by net, a capacitor of as many fF to VSS beside it."""
    lines = [".subckt tia_front VDD VSS IN OUTP OUTN DF"]
    for number, name in enumerate(wiring.FRONT.values(), 1):
        if name == skip:
            continue
        lines += [f"Rw{number} {name} {name}__label{number}xt0 {number}",
                  f"X{number} {name}__label{number}xt0 VDD VSS rppd w=1u l=10u",
                  f"Cw{number} {name}__label{number}xt0 VSS {number}f"]
    path.write_text("\n".join(lines + [".ends tia_front"]) + "\n")
    return path


def test_the_front_table_is_printed_from_an_extracted_front(tmp_path, capsys):
    assert cli.main(["wiring", "--front", str(front_netlist(tmp_path / "front.spice"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "[tia_front.wiring]"
    numbers = {net: number for number, net in enumerate(wiring.FRONT, 1)}
    assert f"OUT = {numbers['OUT']:.2f}" in lines and f"OUTN = {numbers['OUTN']:.2f}" in lines
    assert f"D1_ohms = {numbers['D1']}" in lines and f"VB1_ohms = {numbers['VB1']}" in lines
    assert not any(line.startswith("VB1 =") for line in lines)


def test_the_front_table_refuses_a_netlist_without_a_net(tmp_path, capsys):
    assert cli.main(["wiring", "--front", str(front_netlist(tmp_path / "front.spice", skip="G4M"))]) == 1
    assert "no extracted resistors on G4M" in capsys.readouterr().err
