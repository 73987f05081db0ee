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


# MODEL BESIDE THE EXTRACTED FIGURES
def test_model_prints_the_front_beside_the_extracted_figures(capsys):
    from conftest import CASES

    assert cli.main(["model", "--beside", str(CASES / "front_values.csv")]) == 0
    out = capsys.readouterr().out
    assert "tia_front beside the extracted figures" in out
    assert all(f"\n{name} " in out for name in ("tt", "ss_slow", "ss_cold", "ff_fast", "ff_hot_low"))


@pytest.mark.parametrize("name, reason", [
    ("front_values_garbled.csv", "does not parse"),
    ("front_values_missing.csv", "no front_noise at ff_hot_low cpd=1.0p"),
])
def test_model_beside_a_garbled_or_incomplete_file_fails(tmp_path, capsys, name, reason):
    from conftest import CASES

    path = CASES / name
    if not path.is_file():
        lines = (CASES / "front_values.csv").read_text().splitlines()
        path = tmp_path / name
        path.write_text("\n".join(line for line in lines if not line.startswith("front_noise,ff_hot_low cpd=1.0p")) + "\n")
    assert cli.main(["model", "--beside", str(path)]) == 1
    err = capsys.readouterr().err
    assert reason in err and len(err.strip().splitlines()) == 1
