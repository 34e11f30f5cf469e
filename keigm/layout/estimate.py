from dataclasses import dataclass

from .. import netlist
from . import devices, floorplan
from .pitches import across, along

# Spacings of the rows and bands, read off the same three layouts as pitches.py, in um.
GROUP = 0.5  # ring ends of a group
GAP = 2.5  # between the groups of a row
EDGE = 6.4  # cell outline beyond the widest row
CHANNELS = 38.5  # routing channels and rails of the four bands


@dataclass(frozen=True)
class Estimate:
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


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
