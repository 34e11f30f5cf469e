from collections import defaultdict

from . import channels
from .devices import GROUND, PORTS, SUPPLY
from .geometry import LayoutError, Rect, units
from .rules import (METAL2_WIDTH, METAL3_PAD_HEIGHT, METAL3_PAD_WIDTH, METAL4_WIDTH, SPINE_REACH, SPINE_STEP,
                    STUB_END, TAP_STEP, TRACK_GAP, TRACK_OVERHANG, TRACK_WIDTH, VIA2, VIA3)
from .stubs import _row_pins, _stack, _stub_down_metal2, _stub_metal4, _stub_up_metal2, _via1

CRITICAL = ("fp", "fn", "VOUTP", "VOUTN", "x")  # first choice of spine columns and track sides


# CHANNELS

def _cap_columns(item):
    dx = item.offset[0]
    columns = []
    for layer, rect, net in item.metal:
        if layer == "metal4":
            columns += [(x + dx, net) for x in range(rect.x0, rect.x1 + 1, SPINE_REACH // 2)]
    return columns


def channel_nets(bands, below, above):
    track_pins = [defaultdict(list) for _ in bands]  # net -> [(x, side)]
    columns = [[] for _ in bands]
    for index, band in enumerate(bands):
        if band.bottom:
            for item, pin, on_rail, column in _row_pins(band.bottom, below[index]):
                if not on_rail:
                    track_pins[index][pin.net].append((column, -1))
                    if pin.layer == "metal4":
                        columns[index].append((pin.x, pin.net))
            for item in band.bottom.items:
                columns[index] += _cap_columns(item)
        if band.top:
            for item, pin, on_rail, column in _row_pins(band.top, above[index]):
                if not on_rail:
                    track_pins[index][pin.net].append((column, 1))
                    columns[index].append((column, pin.net))
            for item in band.top.items:
                columns[index] += _cap_columns(item)
    return track_pins, columns


def rail_taps(track_pins, below, above, left):
    count = len(track_pins)
    taps = {}
    for index in range(count):
        for step, net in enumerate((GROUND, SUPPLY), start=1):
            if net not in track_pins[index]:
                continue
            if below[index] == net:
                side = "below"
            elif above[index] == net:
                side = "above"
            else:
                raise LayoutError(f"band {index}: a pin on {net} reaches neither rail of its band")
            taps[index, net] = (left - step * TAP_STEP, side)
    return taps


def place_spines(track_pins, columns, left, right):
    count = len(track_pins)
    bands_of = defaultdict(list)
    for index in range(count):
        for net in track_pins[index]:
            bands_of[net].append(index)
    linked = [net for net, found in bands_of.items() if len(found) > 1 and net not in (GROUND, SUPPLY)]
    linked.sort(key=lambda net: (net not in CRITICAL, -sum(len(track_pins[i][net]) for i in bands_of[net]), net))
    spines = []
    for net in linked:
        low, high = bands_of[net][0], bands_of[net][-1]
        lands = {}
        for index in bands_of[net]:
            xs = [x for x, _ in track_pins[index][net]]
            lands[index] = (min(xs), max(xs))
        blocked = {index: sorted(columns[index]) for index in range(low, high + 1)}
        spines.append(channels.place_spine(net, low, high, lands, blocked, spines, left, right,
                                           SPINE_STEP, SPINE_REACH, METAL4_WIDTH // 2))
    return spines


def pack_tracks(track_pins, spines, taps):
    count = len(track_pins)
    spine_of = {spine.net: spine for spine in spines}
    slots, counts, spans = [], [], []
    for index in range(count):
        band_spans = {}
        for net, entries in track_pins[index].items():
            xs = [x for x, _ in entries]
            lean = sum(side for _, side in entries)
            spine = spine_of.get(net)
            if spine:
                xs.append(spine.x)
                lean += 2 * ((index < spine.high) - (index > spine.low))
            if (index, net) in taps:
                xs.append(taps[index, net][0])
            if net in CRITICAL:
                lean *= 10
            band_spans[net] = channels.Span(net, min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG, lean)
        slot, tracks = channels.pack(list(band_spans.values()), TRACK_GAP)
        slots.append(slot)
        counts.append(tracks)
        spans.append(band_spans)
    return slots, counts, spans


# WIRING

def draw_stubs(result, bands, below, above, rail_below, rail_above, track_y):
    for index, band in enumerate(bands):
        if band.bottom:
            rail = rail_below[index][1]
            for item, pin, on_rail, column in _row_pins(band.bottom, below[index]):
                group = item.device.instance
                if on_rail:
                    _stub_down_metal2(result, pin, rail.y1, group)
                elif pin.layer == "metal1":
                    _stub_up_metal2(result, pin, track_y[index, pin.net], group, True, column)
                else:
                    _stub_metal4(result, pin.x, pin.y, track_y[index, pin.net], pin.net, group)
        if band.top:
            for item, pin, on_rail, column in _row_pins(band.top, above[index]):
                group = item.device.instance
                if on_rail:
                    _stub_up_metal2(result, pin, rail_above[index][1].y0, group, False)
                    continue
                if pin.layer == "metal1":
                    _via1(result, pin, group)
                    _stack(result, pin.x, pin.y, column, pin.net, group)
                _stub_metal4(result, column, pin.y, track_y[index, pin.net], pin.net, group)


def draw_spines(result, spines, track_y):
    for spine in spines:
        landings = [track_y[index, spine.net] for index in range(spine.low, spine.high + 1)
                    if (index, spine.net) in track_y]
        result.paint("metal4", Rect(spine.x - METAL4_WIDTH // 2, min(landings) - STUB_END,
                                    spine.x + METAL4_WIDTH // 2, max(landings) + STUB_END), spine.net, "spines")
        for y in landings:
            result.paint("via3", Rect.around(spine.x, y, VIA3, VIA3), spine.net, "spines")


def draw_taps(result, taps, track_y, rail_below, rail_above):
    for (index, net), (x, side) in taps.items():
        y = track_y[index, net]
        if side == "below":
            rail = rail_below[index][1]
            result.paint("metal2", Rect(x - METAL2_WIDTH // 2, rail.y1 - STUB_END,
                                        x + METAL2_WIDTH // 2, y + STUB_END), net, "taps")
            result.paint("via2", Rect.around(x, y, VIA2, VIA2), net, "taps")
        else:
            rail = rail_above[index][1]
            landing = rail.center[1]
            _stub_metal4(result, x, landing, y, net, "taps")
            result.paint("via2", Rect.around(x, landing, VIA2, VIA2), net, "taps")
            result.paint("metal3", Rect.around(x, landing, METAL3_PAD_WIDTH, METAL3_PAD_HEIGHT), net, "taps")
            result.paint("via3", Rect.around(x, landing, VIA3, VIA3), net, "taps")


def draw_tracks(result, spans, track_y):
    count = len(spans)
    for index in range(count):
        for net, span in spans[index].items():
            y = track_y[index, net]
            result.paint("metal3", Rect(span.x0, y - TRACK_WIDTH // 2, span.x1, y + TRACK_WIDTH // 2), net, "tracks")


def label_ports(result, rail_rects, spans, track_y):
    count = len(spans)
    label_size = units(0.2)
    for port in PORTS:
        if port in (GROUND, SUPPLY):
            found = [rect for net, rect, _, _ in rail_rects if net == port]
            if not found:
                raise LayoutError(f"no {port} rail")
            rect = min(found, key=lambda rect: rect.y0) if port == GROUND else max(found, key=lambda rect: rect.y0)
            result.labels.append((port, "metal2", Rect.around(rect.x0 + units(1.0), rect.center[1],
                                                              label_size, label_size)))
            continue
        found = [index for index in range(count) if (index, port) in track_y]
        if not found:
            raise LayoutError(f"port {port} reaches no device")
        index = found[0]
        x = spans[index][port].x0 + units(0.2)
        result.labels.append((port, "metal3", Rect.around(x, track_y[index, port], label_size, label_size)))
