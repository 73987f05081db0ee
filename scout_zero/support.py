"""The core's support cell: servo, start-up, VB1 and VB2 decoupling, photocurrent sink and its integrator."""

import math

from . import passives

RANGES = {
    "k_max": (0.0, 0.5), "k_typical": (0.0, 0.5), "decap_finger_w": (1.1999, 20.0), "decap_l": (0.1299, 10.0), "mim_w": (1.1399, 100.0),
    "mim_l": (1.1399, 100.0), "vb1_mim_count": (0.0, 10.0), "vb2_mos_w": (1.1999, 500.0), "vb2_mim_count": (0.0, 10.0),
    "replica_w": (1.1999, 200.0), "replica_ratio": (0.0, 5.0), "replica_res_w": (0.4999, 20.0), "sink_w": (1.1999, 200.0),
    "sink_l": (0.1299, 10.0), "degeneration_ohms": (0.0, 1e5), "degeneration_w": (0.4999, 50.0),
    "integrator_mim_l": (1.1399, 100.0), "photocurrent_ua": (0.0, 1000.0),
}
# thin-oxide NMOS gate capacitance in inversion at VGS 0.75 V, from an ngspice .op of a 5 x 1 um device at tt
MOS_CAP_DENSITY = 12.4e-15  # F/um2
FINGER = 2.0

# OTAs and start-up: PMOS pair, NMOS diodes, a 1:B NMOS mirror and a PMOS mirror to the output. The servo's
# mirror length sets its transconductance and so its corner; the sink integrator's mirror divides ten times more, so its
# loop at 50 uA stays a hundredth of the servo's.
FIXED = {
    "MV1": ("sg13_lv_pmos", 1.2, 4.8, 1), "MV2": ("sg13_lv_pmos", 2.4, 0.5, 2), "MV3": ("sg13_lv_pmos", 2.4, 0.5, 2),
    "MV4": ("sg13_lv_nmos", 4.0, 0.5, 2), "MV5": ("sg13_lv_nmos", 4.0, 0.5, 2), "MV6": ("sg13_lv_nmos", 1.2, 4.0, 1),
    "MV7": ("sg13_lv_nmos", 1.2, 4.0, 1), "MV8": ("sg13_lv_pmos", 1.2, 2.4, 1), "MV9": ("sg13_lv_pmos", 1.2, 2.4, 1),
    "MT1": ("sg13_lv_nmos", 1.2, 0.5, 1), "MT2": ("sg13_lv_pmos", 1.2, 38.0, 1), "MT3": ("sg13_lv_nmos", 1.2, 0.5, 1),
    "MT4": ("sg13_lv_pmos", 1.2, 38.0, 1), "MT5": ("sg13_lv_pmos", 1.2, 0.5, 1),
    "MS1": ("sg13_lv_pmos", 1.2, 31.0, 1), "MS2": ("sg13_lv_pmos", 2.4, 0.5, 2), "MS3": ("sg13_lv_pmos", 2.4, 0.5, 2),
    "MS4": ("sg13_lv_nmos", 8.0, 0.5, 4), "MS5": ("sg13_lv_nmos", 8.0, 0.5, 4), "MS6": ("sg13_lv_nmos", 1.2, 38.0, 1),
    "MS7": ("sg13_lv_nmos", 1.2, 38.0, 1), "MS8": ("sg13_lv_pmos", 1.2, 2.4, 1), "MS9": ("sg13_lv_pmos", 1.2, 2.4, 1),
    "MH": ("sg13_lv_nmos", 1.2, 1.2, 1),
}
ORDER = ("MV1", "MV2", "MV3", "MV4", "MV5", "MV6", "MV7", "MV8", "MV9", "MT1", "MT2", "MT3", "MT4", "MT5", "MD1", "CD1a",
         "CD1b", "CD1c", "MD2", "CD2", "MR1", "RR1", "MK", "RK", "MS1", "MS2", "MS3", "MS4", "MS5", "MS6", "MS7", "MS8", "MS9",
         "CS", "MH")


class SupportError(ValueError):
    pass


def _length(ohms, w, step):
    return passives.stepped(passives.rppd_length(ohms, w), step)


def decap_needed(cgs, cgd, k_max):
    """The decoupling that holds VB1's share of IN, Cgs / (Cgs + Cgd + Cd), to k_max."""
    return cgs * (1 - k_max) / k_max - cgd


def divider(cgs, cgd, decap):
    return cgs / (cgs + cgd + decap)


def geometry(choices, core_devices, typical_m1, step):
    """Drawn devices; typical_m1 is M1 at the typical point (its cgs and cgd size MD1)."""
    mim = passives.cmim_farads(choices["mim_w"], choices["mim_l"], "typ", 27)
    count = round(choices["vb1_mim_count"])
    if count != 3 or round(choices["vb2_mim_count"]) != 1:
        raise SupportError("core_support draws three MIM units on VB1 and one on VB2")
    finger_area = choices["decap_finger_w"] * choices["decap_l"]
    mos = decap_needed(typical_m1.cgs, typical_m1.cgd, choices["k_typical"]) - count * mim
    fingers = max(1, math.ceil(mos / (MOS_CAP_DENSITY * finger_area)))
    devices = {name: {"model": model, "w": w, "l": l, "ng": ng} for name, (model, w, l, ng) in FIXED.items()}
    devices["MD1"] = {"model": "sg13_lv_nmos", "w": fingers * choices["decap_finger_w"], "l": choices["decap_l"], "ng": fingers}
    devices["MD2"] = {"model": "sg13_lv_nmos", "w": choices["vb2_mos_w"], "l": choices["decap_l"],
                      "ng": round(choices["vb2_mos_w"] / choices["decap_finger_w"])}
    for name in ("CD1a", "CD1b", "CD1c", "CD2"):
        devices[name] = {"model": "cap_cmim", "w": choices["mim_w"], "l": choices["mim_l"]}
    devices["CS"] = {"model": "cap_cmim", "w": choices["mim_w"], "l": choices["integrator_mim_l"]}

    # the replica's source sits a few mV above IN at zero light, so the sink stays off without it
    rin = passives.rppd_ohms(core_devices["Rin"]["w"], core_devices["Rin"]["l"], "typ", 27)
    replica = choices["replica_ratio"] * rin * core_devices["M1"]["w"] / choices["replica_w"]
    devices["MR1"] = {"model": "sg13_lv_nmos", "w": choices["replica_w"], "l": core_devices["M1"]["l"],
                      "ng": round(choices["replica_w"] / FINGER)}
    devices["RR1"] = {"model": "rppd", "w": choices["replica_res_w"], "l": _length(replica, choices["replica_res_w"], step)}
    devices["MK"] = {"model": "sg13_lv_nmos", "w": choices["sink_w"], "l": choices["sink_l"],
                     "ng": round(choices["sink_w"] / FINGER)}
    devices["RK"] = {"model": "rppd", "w": choices["degeneration_w"],
                     "l": _length(choices["degeneration_ohms"], choices["degeneration_w"], step)}
    return {name: devices[name] for name in ORDER}


def decoupling(devices, corner):
    """VB1's decoupling at a corner, F: MD1 at its typical density and the MIM units at the corner."""
    return sum(returns(devices, corner)["VB1"])


def returns(devices, corner):
    """VB1's and VB2's decoupling split by where it returns: {node: (F to VSS, F to VDD)}."""
    def mim(names):
        return sum(passives.cmim_farads(devices[name]["w"], devices[name]["l"], corner.cap, corner.temp) for name in names)

    def mos(name):
        return devices[name]["w"] * devices[name]["l"] * MOS_CAP_DENSITY

    return {"VB1": (mos("MD1"), mim(("CD1a", "CD1b", "CD1c"))), "VB2": (mos("MD2"), mim(("CD2",)))}
