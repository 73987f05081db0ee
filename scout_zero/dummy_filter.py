"""The dummy core's RC low-pass ahead of the pair: one rppd and a row of MIM units split between VDD and VSS."""

import math

from . import passives

RANGES = {"corner_mhz": (0.0, 100.0), "units": (0.0, 100.0), "unit_w": (1.1399, 100.0), "unit_l": (1.1399, 100.0),
          "res_w": (0.4999, 20.0), "lowest_mhz": (0.0, 100.0), "highest_mhz": (0.0, 100.0)}
UNITS = 10
DEVICES = ("RF", "MA") + tuple(f"CF{index}" for index in range(1, UNITS + 1))
# An NMOS held off, whose drain is the antenna diode of OUT: the pair's gates meet the MIM top plates' TopMetal1
# there with no diffusion on the net. The kit's dantenna crashes Magic's resistance extraction.
DIODE = {"model": "sg13_lv_nmos", "w": 2.0, "l": 0.5, "ng": 1}
# rppd and cmim corners of the locked corners, for the corner check
SPREADS = (("typ", 27), ("wcs", 85), ("wcs", 0), ("bcs", 0), ("bcs", 85))


class FilterError(ValueError):
    pass


def capacitance(choices, corner="typ", temp=27, devices=None):
    """The filter's capacitance; before the split, ten units of the VDD side's size."""
    if devices is None:
        return choices["units"] * passives.cmim_farads(choices["unit_w"], choices["unit_l"], corner, temp)
    return sum(passives.cmim_farads(device["w"], device["l"], corner, temp) for device in devices.values() if device["model"] == "cap_cmim")


def split(gain, units=UNITS):
    """MIM units returned to VDD; the VSS units are then sized so that the filtered node follows VDD by gain.

    The count is rounded down, so that the VSS units come out no longer than the VDD ones and fit their places.
    """
    if not 0 < gain < 1:
        raise FilterError(f"the core output follows VDD by {gain:.3f} at tt; a split can only give 0 to 1")
    return min(units - 1, max(1, math.floor(gain * units + 1e-9)))


def corners(choices, devices):
    """The filter's corner at each spread of rppd and cmim, Hz."""
    found = {}
    for corner, temp in SPREADS:
        ohms = passives.rppd_ohms(devices["RF"]["w"], devices["RF"]["l"], corner, temp)
        found[(corner, temp)] = 1 / (2 * math.pi * ohms * capacitance(choices, corner, temp, devices))
    return found


def geometry(choices, gain, step):
    """Drawn sizes and the number of units to VDD; gain is OUT over VDD at 10 MHz at tt from the model.

    The first units go to VDD at the chosen size and the rest to VSS, shortened so that the VDD share of the
    capacitance equals gain. RF then sets the corner on the total.
    """
    if round(choices["units"]) != UNITS:
        raise FilterError(f"dummy_filter draws {UNITS} MIM units")
    to_vdd = split(gain)
    upper = passives.cmim_farads(choices["unit_w"], choices["unit_l"])
    lower = upper * to_vdd * (1 - gain) / gain / (UNITS - to_vdd)
    lower_l = passives.stepped(passives.cmim_length(lower, choices["unit_w"]), step)
    devices = {"RF": {"model": "rppd", "w": choices["res_w"], "l": 1.0}, "MA": dict(DIODE)}
    for index in range(1, UNITS + 1):
        devices[f"CF{index}"] = {"model": "cap_cmim", "w": choices["unit_w"], "l": choices["unit_l"] if index <= to_vdd else lower_l}
    ohms = 1 / (2 * math.pi * choices["corner_mhz"] * 1e6 * capacitance(choices, devices=devices))
    devices["RF"]["l"] = passives.stepped(passives.rppd_length(ohms, choices["res_w"]), step)
    for (corner, temp), hertz in corners(choices, devices).items():
        if not choices["lowest_mhz"] * 1e6 <= hertz <= choices["highest_mhz"] * 1e6:
            raise FilterError(f"the filter's corner is {hertz / 1e6:.2f} MHz with rppd and cmim {corner} at {temp} C, "
                              f"outside {choices['lowest_mhz']:g} to {choices['highest_mhz']:g} MHz")
    return devices, to_vdd
