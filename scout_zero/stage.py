"""The differential stage behind the cores: a common-centroid NMOS pair, its tail mirror, rppd loads and output MIM."""

from . import passives

RANGES = {
    "pair_w": (0.1499, 500.0), "pair_l": (0.1299, 10.0), "tail_w": (0.1499, 500.0), "reference_w": (0.1499, 500.0),
    "mirror_l": (0.1299, 10.0), "reference_ua": (0.0, 5000.0), "load_w": (0.4999, 50.0), "load_ohms": (0.0, 1e5),
    "cap_w": (1.1399, 100.0), "cap_ff": (0.0, 10000.0),
}
# Pair split ABBA in one row (M5a M6a M6b M5b) with a dummy finger at each end
DEVICES = ("M5a", "M5b", "M6a", "M6b", "MXL", "MXR", "M7", "M8", "RL1", "RL2", "CL1", "CL2")
END_SHARE = 0.03  # rppd end resistance over the load, at most


class StageError(ValueError):
    pass


def geometry(stage, finger, step):
    """Drawn sizes. Each pair device is two units of half its width, so that the pair's centroids coincide."""
    for key in ("pair_w", "tail_w", "reference_w"):
        fingers = stage[key] / finger
        if abs(fingers - round(fingers)) > 1e-9:
            raise StageError(f"tia_stage.{key} = {stage[key]:g} um is not a whole number of {finger:g} um fingers")
    half = round(stage["pair_w"] / finger) / 2
    if half != int(half):
        raise StageError(f"tia_stage.pair_w = {stage['pair_w']:g} um does not split into two equal units of whole fingers")
    ends = 2 * passives.kit().end / stage["load_w"]
    if ends > END_SHARE * stage["load_ohms"]:
        raise StageError(f"tia_stage.load_w = {stage['load_w']:g} um leaves {ends:.1f} ohm of end resistance, "
                         f"more than {END_SHARE:.0%} of the load")

    load_l = passives.stepped(passives.rppd_length(stage["load_ohms"], stage["load_w"]), step)
    cap_l = passives.stepped(passives.cmim_length(stage["cap_ff"] * 1e-15, stage["cap_w"]), step)
    devices = {}
    for name in ("M5a", "M5b", "M6a", "M6b"):
        devices[name] = {"model": "sg13_lv_nmos", "w": half * finger, "l": stage["pair_l"], "ng": int(half)}
    for name in ("MXL", "MXR"):
        devices[name] = {"model": "sg13_lv_nmos", "w": finger, "l": stage["pair_l"], "ng": 1}
    for name, w in (("M7", stage["tail_w"]), ("M8", stage["reference_w"])):
        devices[name] = {"model": "sg13_lv_nmos", "w": w, "l": stage["mirror_l"], "ng": round(w / finger)}
    for name in ("RL1", "RL2"):
        devices[name] = {"model": "rppd", "w": stage["load_w"], "l": load_l}
    for name in ("CL1", "CL2"):
        devices[name] = {"model": "cap_cmim", "w": stage["cap_w"], "l": cap_l}
    return devices


def model(stage, finger, step):
    """The pair as the small-signal model takes it, one device of the whole width a side."""
    from . import smallsignal

    devices = geometry(stage, finger, step)
    return smallsignal.Stage(
        w=stage["pair_w"], l=stage["pair_l"], fingers=2 * devices["M5a"]["ng"], reference_ua=stage["reference_ua"],
        tail_w=stage["tail_w"], reference_w=stage["reference_w"], mirror_l=stage["mirror_l"],
        load_w=stage["load_w"], load_l=devices["RL1"]["l"], cap_w=stage["cap_w"], cap_l=devices["CL1"]["l"],
    )
