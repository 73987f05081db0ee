"""Reading and checking the committed sizes file."""

import math
import tomllib
from pathlib import Path

MODELS = {
    "sg13_lv_nmos": ("w", "l", "ng"),
    "sg13_lv_pmos": ("w", "l", "ng"),
    "rppd": ("w", "l"),
    "cap_cmim": ("w", "l"),
}

# smallest drawn sizes of the kit's PCells, um
MINIMUM = {
    "sg13_lv_nmos": {"w": 0.15, "l": 0.13},
    "sg13_lv_pmos": {"w": 0.15, "l": 0.13},
    "rppd": {"w": 0.5, "l": 0.5},
    "cap_cmim": {"w": 1.14, "l": 1.14},
}

TIA_CORE_DEVICES = ("M1", "M2", "M3", "M4", "Rbleed", "R3", "Rin", "R4", "R5", "R1", "C1", "R2", "C2")
TIA_STAGE_DEVICES = ("M5a", "M5b", "M6a", "M6b", "MXL", "MXR", "M7", "M8", "RL1", "RL2", "CL1", "CL2")
DUMMY_FILTER_DEVICES = ("RF", "MA") + tuple(f"CF{index}" for index in range(1, 11))
DUMMY_INPUT_DEVICES = ("CDUM",)
DIVIDER_UNITS = (2, 8)  # the bias cell's divider on MRB2's gate: RDA units from VB2R to the gate, RDB from it to HR
BIAS_DEVICES = (("MN1", "MN2", "RS", "MP1", "MP2", "MSA", "MSB", "MSC", "MP3", "MN3", "MP4a", "MP4b", "MP4c", "MP4d", "MP4e",
                 "MRB1", "MN4", "MP5", "MRB2", "RH", "MPRa", "MPRb", "MPRc", "MPRd")
                + tuple(f"RDA{index}" for index in range(1, DIVIDER_UNITS[0] + 1))
                + tuple(f"RDB{index}" for index in range(1, DIVIDER_UNITS[1] + 1)))
CORE_SUPPORT_DEVICES = ("MV1", "MV2", "MV3", "MV4", "MV5", "MV6", "MV7", "MV8", "MV9", "MT1", "MT2", "MT3", "MT4", "MT5",
                        "MD1", "CD1a", "CD1b", "CD1c", "MD2", "CD2", "MR1", "RR1", "MK", "RK", "MS1", "MS2", "MS3", "MS4",
                        "MS5", "MS6", "MS7", "MS8", "MS9", "CS", "MH")
OCL_DEVICES = (tuple(f"RA{index}" for index in range(1, 21)) + tuple(f"RB{index}" for index in range(1, 21))
               + ("CA1", "CA2", "CB1", "CB2", "MBP", "MBN", "MBC", "MBD", "MI1", "MI2", "MT", "MFA", "MFB", "MCA", "MCB",
                  "MYA", "MYB", "MQ", "MX", "MO", "RS", "CS", "RX"))
CELLS = {"tia_core": TIA_CORE_DEVICES, "tia_stage": TIA_STAGE_DEVICES, "bias": BIAS_DEVICES,
         "core_support": CORE_SUPPORT_DEVICES, "dummy_filter": DUMMY_FILTER_DEVICES, "dummy_input": DUMMY_INPUT_DEVICES, "ocl": OCL_DEVICES}


class SizesError(ValueError):
    pass


def _device(cell, name, entry):
    where = f"{cell}.{name}"
    if not isinstance(entry, dict):
        raise SizesError(f"{where}: not a table")
    model = entry.get("model")
    if model not in MODELS:
        raise SizesError(f"{where}: unknown model {model!r}")
    keys = set(MODELS[model]) | {"model"}
    extra = set(entry) - keys
    if extra:
        raise SizesError(f"{where}: unknown key {sorted(extra)[0]!r}")
    for key in MODELS[model]:
        if key not in entry:
            raise SizesError(f"{where}: missing {key!r}")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizesError(f"{where}.{key}: not a number")
        if key == "ng":
            if not isinstance(value, int) or value < 1:
                raise SizesError(f"{where}.ng: must be a whole number of at least 1")
        elif value < MINIMUM[model][key]:
            raise SizesError(f"{where}.{key}: {value} um is below the kit's minimum of {MINIMUM[model][key]} um")
    if "ng" in entry and entry["w"] / entry["ng"] < MINIMUM[model]["w"]:
        raise SizesError(f"{where}: finger width {entry['w'] / entry['ng']:.3f} um is below the kit's minimum")
    return dict(entry)


def load(path="design/tia.sizes.toml", cell="tia_core"):
    """The devices of one cell, keyed by instance name, and the cell's own scalars."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    if cell not in data or not isinstance(data[cell], dict):
        raise SizesError(f"{path}: no [{cell}] table")
    devices, scalars = {}, {}
    for key, value in data[cell].items():
        if isinstance(value, dict):
            devices[key] = _device(cell, key, value)
        else:
            scalars[key] = value
    expected = CELLS.get(cell)
    if expected is None:
        raise SizesError(f"{path}: no device list for cell {cell}")
    missing = [name for name in expected if name not in devices]
    if missing:
        raise SizesError(f"{path}: {cell} lacks {missing[0]}")
    extra = [name for name in devices if name not in expected]
    if extra:
        raise SizesError(f"{path}: {cell} has an unknown device {extra[0]}")
    return devices, scalars
