import re
from dataclasses import dataclass, field

from .devices import GROUND, SUPPLY, dummy, face
from .drawing import Plan, check
from .geometry import LayoutError, bounding
from .pitches import along
from .placer import place_rows, stack_bands
from .rings import draw_rails, draw_wells, tie_deep_nwell
from .router import (channel_nets, draw_spines, draw_stubs, draw_taps, draw_tracks, label_ports, pack_tracks,
                     place_spines, rail_taps)
from .rules import RING_HALF

# callers and tests reach these through the floorplan
from .footprints import footprint
from .geometry import units
from .rules import DNW_RING_INSIDE, DNW_RING_OUTSIDE, METAL2_WIDTH, MIM_SPACING, ROW_GAP, SPACING, SPINE_REACH

ROW_KIND = {"nmos": "n", "native": "n", "resistor": "n", "pmos": "p", "capacitor": "c"}
BODY = {"n": GROUND, "p": SUPPLY, "c": None}

# FLOORPLAN

PAIR = "input pair"  # one row of the common-centroid quad of xm1 and xm2, dummies at both ends
PAIR_BASES = ("xm1", "xm2")
# bands from the bottom, each a row on its lower rail and a row hung from its upper rail
BANDS = (
    # bias resistor and sinks; degeneration resistors and CMFB sinks
    ("n", [("xrb",), ("xm9", "xm10")], "n", [("xrda", "xrdb"), ("xsa", "xsb")]),
    # input pair and CMFB input pairs; input pair, tail and NMOS bias
    ("n", [PAIR, ("xca1", "xcb2", "xca2", "xcb1")], "n", [PAIR, ("xmt",), ("xmb2",)]),
    # cascode sinks, CMFB tails, NMOS bias and start-up; PMOS bias and CMFB loads
    ("n", [("xm7", "xm8"), ("xna", "xnb"), ("xta1", "xtb2", "xta2", "xtb1"), ("xmb1", "xmnp", "xms1", "xms3")],
     "p", [("xmp1", "xmp2"), ("xms2",), ("xla", "xlb")]),
    # folding sources; cascodes, CMFB cascodes, cascode bias and the CMFB compensation
    ("p", [("xm3", "xm4")], "p", [("xm5", "xm6"), ("xka", "xkb"), ("xmpc", "xmpn"), ("xcca", "xccb")]),
)
# The NMOS cascode bias diode matches nothing, so it ends the narrower of the two rows that
# can take it (row numbers count from the bottom, from 0).
EITHER = {"xmnc": (3, 4)}


@dataclass
class Row:
    kind: str  # n or p
    facing: str  # up: sits on the rail below; down: hangs from the rail above
    groups: list = field(default_factory=list)  # lists of devices, later of footprints

    @property
    def body(self):
        return BODY[self.kind]

    @property
    def items(self):
        return [item for group in self.groups for item in group]


@dataclass
class Band:
    bottom: Row | None
    top: Row | None


def base(name):
    return re.sub(r"_\d+$", "", name)


def _finger(name):
    found = re.search(r"_(\d+)$", name)
    return int(found.group(1)) if found else 0


def interleave(first, second):
    """Two equal sets of fingers laid ABBA ABBA, so both share a centroid."""
    result = []
    for position in range(len(first)):
        pattern = (first, second) if position % 2 == 0 else (second, first)
        result += [pattern[0][position], pattern[1][position]]
    return result


def centroid_rows(first, second):
    """Two rows ABBA over BAAB of two equal sets of fingers, the first set A."""
    if len(first) != len(second) or not first:
        raise LayoutError("the common-centroid pair needs two equal, non-empty sets of fingers")
    pattern = "ABBA" * len(first)
    lower = pattern[:len(first)]
    upper = lower.translate(str.maketrans("AB", "BA"))
    queues = {"A": list(first), "B": list(second)}
    return [[queues[letter].pop(0) for letter in row] for row in (lower, upper)]


def _same(devices):
    return all(device.model == devices[0].model and device.parameters == devices[0].parameters
               for device in devices)


def _group(spec, by_base):
    present = [by_base.pop(name) for name in spec if name in by_base]
    if len(present) == 2 and len(present[0]) == len(present[1]) > 1 and _same(present[0] + present[1]):
        return interleave(*present)
    return [device for fingers in present for device in fingers]


def arrange(device_list, bands=BANDS):
    """Rows of device groups by function, with the pair dummies; sets each device's facing."""
    by_base = {}
    for device in sorted(device_list, key=lambda device: _finger(device.instance)):
        by_base.setdefault(base(device.instance), []).append(device)

    pair_rows = None
    if all(name in by_base for name in PAIR_BASES):
        first, second = (by_base.pop(name) for name in PAIR_BASES)
        if not _same(first + second):
            raise LayoutError("the input pair fingers differ in model or size")
        # Every drawn finger is a schematic instance, so the quad is ABBA over BAAB
        # only when sizes give each side four fingers or more.
        pair_rows = centroid_rows(first, second)

    rows = []
    dummies = 0
    for bottom_kind, bottom_groups, top_kind, top_groups in bands:
        for kind, facing, specs in ((bottom_kind, "up", bottom_groups), (top_kind, "down", top_groups)):
            row = Row(kind, facing)
            for spec in specs:
                if spec == PAIR:
                    if pair_rows is None:
                        continue
                    units_row = pair_rows.pop(0)
                    ends = []
                    for _ in range(2):
                        dummies += 1
                        ends.append(dummy(units_row[0], f"xdummy_{dummies}"))
                    group = [ends[0], *units_row, ends[1]]
                else:
                    group = _group(spec, by_base)
                if group:
                    row.groups.append(group)
            rows.append(row)
    if pair_rows:
        raise LayoutError("the floorplan places only one row of the input pair")

    # the bias diode, in the narrower of its rows
    for name, choices in EITHER.items():
        if name in by_base and max(choices) < len(rows):
            spans = [sum(along(device) for device in rows[index].items) for index in choices]
            rows[choices[spans.index(min(spans))]].groups.append(by_base.pop(name))

    # devices the floorplan does not name: NMOS in the first row of its kind, PMOS in the last
    for name, fingers in by_base.items():
        kind = ROW_KIND[fingers[0].kind]
        eligible = [row for row in rows if row.kind == kind]
        if not eligible:
            raise LayoutError(f"{name}: no row of kind {kind}")
        row = eligible[0] if kind == "n" else eligible[-1]
        row.groups.append(list(fingers))

    for row in rows:
        for group in row.groups:
            for device in group:
                face(device, row.facing)
    return pair_bands(rows)


def pair_bands(rows):
    """Bands from the rows left after the empty ones are dropped; a rail joins one body only."""
    rows = [row for row in rows if row.groups]
    capacitor_rows = [row for row in rows if row.kind == "c"]
    if capacitor_rows and (capacitor_rows != rows[-1:] or rows[-1].facing != "down"):
        raise LayoutError("capacitors go in one row hung at the top of the cell, which has no rail above it")
    bands = []
    index = 0
    while index < len(rows):
        row = rows[index]
        if row.facing == "up":
            following = rows[index + 1] if index + 1 < len(rows) else None
            if following is not None and following.facing == "down":
                bands.append(Band(row, following))
                index += 2
                continue
            bands.append(Band(row, None))
        else:
            bands.append(Band(None, row))
        index += 1
    for lower, upper in zip(bands, bands[1:]):
        nets = {row.body for row in (lower.top, upper.bottom) if row is not None}
        if len(nets) > 1:
            raise LayoutError("a rail would join rows of two bodies")
    return bands


def devices_of(bands):
    return [device for band in bands for row in (band.bottom, band.top) if row for device in row.items]


# DRAWING

def _rail_nets(bands):
    count = len(bands)
    below, above = [], []
    for index, band in enumerate(bands):
        lower = band.bottom or (bands[index - 1].top if index else None)
        upper = band.top or (bands[index + 1].bottom if index + 1 < count else None)
        below.append(lower.body if lower else None)
        above.append(upper.body if upper else None)
    return below, above


def plan(bands, footprints):
    by_name = {item.device.instance: item for item in footprints}
    for device in devices_of(bands):
        if device.instance not in by_name:
            raise LayoutError(f"no footprint for {device.instance}")

    def rows_of(row):
        if row is None:
            return None
        return Row(row.kind, row.facing, [[by_name[device.instance] for device in group] for group in row.groups])

    bands = [Band(rows_of(band.bottom), rows_of(band.top)) for band in bands]
    if not bands:
        raise LayoutError("the floorplan has no devices")
    placed = [item for band in bands for row in (band.bottom, band.top) if row for item in row.items]

    # placement
    runs, left, right = place_rows(bands, placed)
    below, above = _rail_nets(bands)

    # channel routes
    track_pins, columns = channel_nets(bands, below, above)
    taps = rail_taps(track_pins, below, above, left)
    spines = place_spines(track_pins, columns, left, right)
    slots, counts, spans = pack_tracks(track_pins, spines, taps)
    rails, track_y, lines, mixed_band = stack_bands(bands, slots, counts, above)

    result = Plan(footprints, bands=bands, tracks=track_y, spines=spines)

    dnw, ring = draw_wells(result, bands, placed, lines, mixed_band, left, right)
    rail_rects, rail_below, rail_above = draw_rails(result, rails, ring, bands, runs, below, above, left, right)
    tie_deep_nwell(result, dnw, rail_rects)
    draw_stubs(result, bands, below, above, rail_below, rail_above, track_y)
    draw_spines(result, spines, track_y)
    draw_taps(result, taps, track_y, rail_below, rail_above)
    draw_tracks(result, spans, track_y)
    label_ports(result, rail_rects, spans, track_y)

    outlines = [item.placed_outline for item in placed] + [rect for _, rect, _, _ in rail_rects]
    result.size = bounding(outlines + [ring.grow(RING_HALF)])
    check(result)
    return result
