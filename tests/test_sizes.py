import pytest

from conftest import ROOT
from scout_zero import netlist, sizes

GOOD = (ROOT / "design/tia.sizes.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_committed_sizes_load():
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    assert set(devices) == set(sizes.TIA_CORE_DEVICES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such file"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError):
        sizes.load(write(tmp_path, GOOD.replace("[tia_core.M1]", "[tia_core.M1")))


def test_unknown_key_fails(tmp_path):
    text = GOOD.replace('[tia_core.M1]\nmodel = "sg13_lv_nmos"', '[tia_core.M1]\nmodel = "sg13_lv_nmos"\nmult = 2')
    with pytest.raises(sizes.SizesError, match="unknown key 'mult'"):
        sizes.load(write(tmp_path, text))


def test_unknown_model_fails(tmp_path):
    text = GOOD.replace('[tia_core.M1]\nmodel = "sg13_lv_nmos"', '[tia_core.M1]\nmodel = "nokit_nmos"')
    with pytest.raises(sizes.SizesError, match="unknown model"):
        sizes.load(write(tmp_path, text))


def test_missing_device_fails(tmp_path):
    start = GOOD.index("[tia_core.C2]")
    with pytest.raises(sizes.SizesError, match="lacks C2"):
        sizes.load(write(tmp_path, GOOD[:start]))


M3_LENGTH = '[tia_core.M3]\nmodel = "sg13_lv_nmos"\nw = 8.0\nl = 0.13'
R1_WIDTH = '[tia_core.R1]\nmodel = "rppd"\nw = 1.0'


@pytest.mark.parametrize("old, new, device, key, value, passes", [
    (M3_LENGTH, M3_LENGTH.replace("l = 0.13", "l = 0.13"), "M3", "l", 0.13, True),
    (M3_LENGTH, M3_LENGTH.replace("l = 0.13", "l = 0.129"), "M3", "l", 0.129, False),
    (R1_WIDTH, R1_WIDTH.replace("w = 1.0", "w = 0.5"), "R1", "w", 0.5, True),
    (R1_WIDTH, R1_WIDTH.replace("w = 1.0", "w = 0.49"), "R1", "w", 0.49, False),
])
def test_size_limits(tmp_path, old, new, device, key, value, passes):
    assert old in GOOD
    path = write(tmp_path, GOOD.replace(old, new))
    if passes:
        assert sizes.load(path)[0][device][key] == value
    else:
        with pytest.raises(sizes.SizesError, match="below the kit's minimum"):
            sizes.load(path)


def test_fractional_fingers_fail(tmp_path):
    text = GOOD.replace("w = 8.0\nl = 0.13\nng = 4", "w = 8.0\nl = 0.13\nng = 4.5")
    assert text != GOOD
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.load(write(tmp_path, text))


def test_netlist_equals_committed_view():
    assert netlist.render() == (ROOT / "views/tia_core.spice").read_text()


def test_netlist_has_each_device_once_and_no_multiplier():
    text = netlist.render()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert sorted(instances) == sorted(f"X{name}" for name in sizes.TIA_CORE_DEVICES)
    assert " m=" not in text


def test_netlist_refuses_bad_sizes(tmp_path):
    with pytest.raises(sizes.SizesError):
        netlist.render(sizes_path=tmp_path / "none.toml")
