from dataclasses import dataclass

from .. import netlist
from . import devices, floorplan

# Pitches read off the placed rows of three layouts (the hand design, the seed of keigm size
# and the first sized design), in um. Fingers of one group share their guard ring, so a
# transistor finger takes its L plus FINGER; the native devices keep a wider spacing.
FINGER = 1.47
NATIVE = 1.40
RESISTOR = 5.82  # plus L
MIM = 1.86  # plus W
GROUP = 0.5  # ring ends of a group
GAP = 2.5  # between the groups of a row
EDGE = 6.4  # cell outline beyond the widest row
ACROSS = {"nmos": 1.79, "native": 1.79, "pmos": 1.84, "resistor": 2.01, "capacitor": 0.40}  # across the row, plus W or L
CHANNELS = 38.5  # routing channels and rails of the four bands


@dataclass(frozen=True)
class Estimate:
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


def along(device):
    w, l = device.parameters["w"], device.parameters["l"]
    if device.kind == "resistor":
        return l + RESISTOR
    if device.kind == "capacitor":
        return w + MIM
    return l + FINGER + (NATIVE if device.kind == "native" else 0.0)


def across(device):
    w, l = device.parameters["w"], device.parameters["l"]
    if device.kind == "resistor":
        return ACROSS["resistor"]
    if device.kind == "capacitor":
        return l + ACROSS["capacitor"]
    return w + ACROSS[device.kind]


def estimate(netlist_text):
    """Cell outline from the floorplan's rows and the generators' footprints, without Magic."""
    bands = floorplan.arrange(devices.classify(netlist.devices(netlist_text)))
    widest, height = 0.0, 0.0
    for band in bands:
        for row in (band.bottom, band.top):
            if row is None:
                continue
            span = sum(sum(along(device) for device in group) + GROUP for group in row.groups)
            widest = max(widest, span + GAP * (len(row.groups) - 1))
            height += max(across(device) for device in row.items)
    return Estimate(widest + EDGE, height + CHANNELS)
