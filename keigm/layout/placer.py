from .rules import (CHANNEL_MARGIN, DNW_RING_INSIDE, DNW_RING_OUTSIDE, GROUP_GAP, METAL2_WIDTH,
                    METAL3_PAD_WIDTH, METAL4_WIDTH, MIM_SPACING, RAIL_OVERLAP, RAIL_WIDTH, RING_SHARING,
                    ROW_GAP, SPACING, TRACK_PITCH, TRACK_WIDTH, WELL_CLEARANCE)
from .stubs import _item_pins


# ROWS

def _shares_ring(previous, item):
    return (previous is not None and item.device.kind in RING_SHARING
            and previous.device.model == item.device.model
            and previous.device.parameters == item.device.parameters)


def _row_gap(previous, item):
    if "capacitor" in (previous.device.kind, item.device.kind):
        return MIM_SPACING
    return ROW_GAP


def _place_row(row):
    """Place groups left to right and return the runs of devices that share ring sides.

    Neighbours drawn from one cell share the guard ring side between them, so their
    ring contacts fall on one pitch, unless that pitch brings their stubs too close.
    """
    cursor = 0
    runs = []
    last = None
    for group in row.groups:
        previous = None
        for item in group:
            least = None if last is None else _clear_of(last, item, row)
            shared = None if previous is None else previous.placed_frame.x1 - item.frame.x0
            if _shares_ring(previous, item) and (least is None or shared >= least):
                x = shared
                runs[-1].append(item)
            else:
                start = cursor if previous is None else previous.placed_outline.x1 + _row_gap(previous, item)
                x = start - item.outline.x0 if least is None else max(start - item.outline.x0, least)
                runs.append([item])
            item.offset = (x, 0)
            previous = last = item
        cursor = max(item.placed_outline.x1 for item in group) + GROUP_GAP
    return runs


def _clear_of(previous, item, row):
    """Least x offset that puts every stub of item to the right of those of previous."""
    least = None
    for layer, _, end in _stub_spans(previous, row):
        for other_layer, start, _ in _stub_spans(item, row):
            if layer == other_layer:
                x = end + SPACING[layer] - start
                least = x if least is None else max(least, x)
    return least


def _stub_spans(item, row):
    """(layer, x0, x1) of the metal that the stubs of one device draw, where it now stands."""
    spans = []

    def add(layer, x0, x1, width):
        spans.append((layer, min(x0, x1) - width // 2, max(x0, x1) - width // 2 + width))

    for pin, on_rail, column in _item_pins(item, row.facing, row.body):
        if pin.layer == "metal4":
            add("metal4", pin.x, pin.x, METAL4_WIDTH)
            continue
        add("metal2", pin.x, column, METAL2_WIDTH)
        if row.facing == "down" and not on_rail:
            add("metal3", column, column, METAL3_PAD_WIDTH)
            add("metal4", column, column, METAL4_WIDTH)
    return spans


def place_rows(bands, placed):
    runs = {}
    for band in bands:
        for row in (band.bottom, band.top):
            if row:
                runs[id(row)] = _place_row(row)
    left = min(item.placed_outline.x0 for item in placed)
    right = max(item.placed_outline.x1 for item in placed)
    return runs, left, right


# BANDS

def _margin(row):
    """Room between the outline of a row and the nearest track of its channel."""
    if row and any(item.device.kind == "capacitor" for item in row.items):
        return MIM_SPACING
    return CHANNEL_MARGIN


def stack_bands(bands, slots, counts, above):
    count = len(bands)
    rails = []  # (net, y0, y1, band below, band above)
    track_y = {}
    lines = []  # (bottom row top, channel top) per band
    cursor = 0
    mixed_band = None
    for index, band in enumerate(bands):
        if band.bottom:
            for item in band.bottom.items:
                item.offset = (item.offset[0], cursor - item.frame.y0)
            if index == 0:
                rails.append((band.bottom.body, cursor + RAIL_OVERLAP - RAIL_WIDTH, cursor + RAIL_OVERLAP, None, 0))
            bottom_top = max(item.placed_outline.y1 for item in band.bottom.items)
        else:
            bottom_top = cursor
        first = bottom_top + _margin(band.bottom) + TRACK_WIDTH // 2
        channel_top = first + max(counts[index] - 1, 0) * TRACK_PITCH + TRACK_WIDTH // 2 + _margin(band.top)
        if band.bottom and band.top and band.bottom.kind == "n" and band.top.kind == "p":
            # the deep n-well ring runs through this channel, under the tracks
            mixed_band = index
            channel_top = max(channel_top, bottom_top + WELL_CLEARANCE + DNW_RING_INSIDE + DNW_RING_OUTSIDE)
        for net, slot in slots[index].items():
            track_y[index, net] = first + slot * TRACK_PITCH
        lines.append((bottom_top, channel_top))
        if band.top:
            line = channel_top + max(item.frame.y1 - item.outline.y0 for item in band.top.items)
            for item in band.top.items:
                item.offset = (item.offset[0], line - item.frame.y1)
            following = index + 1 if index + 1 < count else None
            if band.top.body is None:
                cursor = line
            else:
                rails.append((band.top.body, line - RAIL_OVERLAP, line - RAIL_OVERLAP + RAIL_WIDTH,
                              index, following))
                cursor = line - 2 * RAIL_OVERLAP + RAIL_WIDTH
        elif index + 1 < count:
            rails.append((above[index], channel_top, channel_top + RAIL_WIDTH, index, index + 1))
            cursor = channel_top + RAIL_WIDTH - RAIL_OVERLAP
        else:
            cursor = channel_top
    return rails, track_y, lines, mixed_band
