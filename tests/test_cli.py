import pytest

from scout_zero import cli


def test_unknown_command_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["nosuch"])
    assert stop.value.code == 2
    assert capsys.readouterr().err.startswith("scout-zero: ")


def test_unknown_option_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["netlist", "--bogus"])
    assert stop.value.code == 2


def test_netlist_with_missing_sizes_fails(tmp_path, capsys):
    assert cli.main(["netlist", "--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "no such file" in err and len(err.strip().splitlines()) == 1
    assert not list(tmp_path.glob("*.spice"))


def test_netlist_writes_the_cell(tmp_path):
    assert cli.main(["netlist", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "tia_core.spice").read_text().startswith("* tia_core")
