import re
from collections import defaultdict
from dataclasses import dataclass, field

from .devices import GROUND, PORTS, SUPPLY
from .geometry import LayoutError, Rect, Transform, bounding, units

# CELL RULES
ROW_GAP = units(0.6)  # between neighbours in a row
GROUP_GAP = units(2.0)  # between device groups, and from the n-well to the passives
CHANNEL_MARGIN = units(1.2)  # device outline to the nearest track
TRACK_PITCH = units(0.8)
TRACK_WIDTH = units(0.4)
TRACK_OVERHANG = units(0.3)
RAIL_WIDTH = units(2.0)
RAIL_OVERLAP = units(0.15)  # rail edge past the ring centre line
RING_VIA_INSET = units(0.3)
TAP_STEP = units(1.5)

# via stacks, in Magic's contact sizes
VIA1 = units(0.26)
METAL1_PAD = units(0.32)  # via1 with its one-direction overlap
VIA2 = units(0.28)
VIA3 = units(0.32)
METAL2_WIDTH = units(0.28)
METAL2_PAD = units(0.46)
METAL3_PAD_WIDTH = units(0.34)
METAL3_PAD_HEIGHT = units(0.72)
METAL4_WIDTH = units(0.34)
STUB_END = units(0.2)  # stub past the via centre at either end

SPACING = {"metal2": units(0.14), "metal3": units(0.3), "metal4": units(0.3)}
VIA_METALS = {"via1": ("metal2",), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}

RING_SHARING = ("nmos", "pmos")  # native markers need 0.7 um between devices (hvntm.2)
DIFFUSION_CONTACTS = ("ndiffc", "pdiffc", "mvndiffc", "mvpdiffc")


@dataclass
class Pin:
    net: str
    x: int
    y: int
    layer: str  # metal1 or metal4
    role: str
    across: bool = False  # the metal1 under the pin runs horizontally


@dataclass
class Footprint:
    device: object
    origin: Transform  # the survey placement, generator at the origin
    outline: Rect
    frame: Rect
    pins: list
    metal1: list
    metal: list  # (layer, rect, net) drawn by the generator above metal2
    nwell: list
    offset: tuple = (0, 0)

    def moved(self, rect):
        return rect.shift(*self.offset)

    @property
    def placed_outline(self):
        return self.moved(self.outline)

    @property
    def placed_frame(self):
        return self.moved(self.frame)

    def placed_pins(self):
        dx, dy = self.offset
        return [Pin(pin.net, pin.x + dx, pin.y + dy, pin.layer, pin.role, pin.across) for pin in self.pins]

    @property
    def transform(self):
        return self.origin.moved(*self.offset)


# FOOTPRINTS

def _columns(rects):
    merged = defaultdict(list)
    for rect in rects:
        merged[(rect.x0, rect.x1)].append(rect)
    return sorted((bounding(group) for group in merged.values()), key=lambda rect: rect.x0)


def footprint(device, cell, origin):
    """Terminal pins of one generated device, from its cell as Magic wrote it."""
    layers = {layer: [origin.rect(rect) for rect in rects] for layer, rects in cell.layers.items()
              if layer not in ("checkpaint", "labels")}
    shapes = [rect for rects in layers.values() for rect in rects]
    if not shapes:
        raise LayoutError(f"{device.instance}: the generator drew nothing")
    outline = bounding(shapes)
    frame = origin.rect(cell.fixed_bbox) if cell.fixed_bbox else outline
    nodes = device.nodes
    pins, metal = [], []

    if device.kind in ("nmos", "native", "pmos"):
        columns = _columns([rect for layer in DIFFUSION_CONTACTS for rect in layers.get(layer, [])])
        gates = _columns(layers.get("polycont", []))
        fingers = device.parameters["nf"]
        if len(columns) != fingers + 1 or len(gates) != fingers:
            raise LayoutError(f"{device.instance}: found {len(columns)} diffusion columns and {len(gates)} "
                              f"gate contacts for {fingers} fingers")
        # columns alternate drain and source from the left, as mos_draw lays them
        for index, column in enumerate(columns):
            net, role = (nodes[0], "drain") if index % 2 == 0 else (nodes[2], "source")
            pins.append(Pin(net, *column.center, "metal1", role))
        for gate in gates:
            pins.append(Pin(nodes[1], *gate.center, "metal1", "gate", True))
    elif device.kind == "resistor":
        ends = _columns(layers.get("xpolycontact", []))
        if len(ends) != 2:
            raise LayoutError(f"{device.instance}: found {len(ends)} resistor heads")
        for net, end, role in zip(nodes[:2], ends, ("plus", "minus")):
            pins.append(Pin(net, *end.center, "metal1", role, end.width > end.height))
        pins.append(Pin(nodes[2], frame.center[0], frame.y0, "metal1", "body", True))
    elif device.kind == "capacitor":
        top = bounding(layers.get("mimcapcontact", []))
        bottom = bounding(layers.get("via3", []))
        pins.append(Pin(nodes[0], *top.center, "metal4", "top"))
        pins.append(Pin(nodes[1], *bottom.center, "metal4", "bottom"))
        for rect in layers.get("metal3", []):
            metal.append(("metal3", rect, nodes[1]))
        for rect in layers.get("metal4", []):
            metal.append(("metal4", rect, nodes[0] if rect.gap(top) <= 0 else nodes[1]))
    # a contact cut carries its own metal1 in Magic
    metal1 = layers.get("metal1", []) + layers.get("viali", [])
    return Footprint(device, origin, outline, frame, pins, metal1, metal,
                     layers.get("nwell", []))


# DRAWING

@dataclass
class Plan:
    footprints: list
    shapes: list = field(default_factory=list)  # (layer, rect, net, group)
    labels: list = field(default_factory=list)  # (port, layer, rect)
    tracks: dict = field(default_factory=dict)  # net -> centre y
    size: Rect | None = None

    def paint(self, layer, rect, net, group):
        self.shapes.append((layer, rect, net, group))


def _base(item):
    return re.sub(r"_\d+$", "", item.device.instance)


def _interleave(items):
    """Consecutive devices of one size become a pair, laid ABBA ABBA so both share a centroid."""
    bases = {}
    for item in items:
        bases.setdefault(_base(item), []).append(item)
    names = list(bases)
    result = []
    index = 0
    while index < len(names):
        first = bases[names[index]]
        second = bases[names[index + 1]] if index + 1 < len(names) else None
        if second and len(first) == len(second) and all(
                a.device.model == b.device.model and a.device.parameters == b.device.parameters
                for a, b in zip(first, second)):
            for position in range(len(first)):
                pattern = (first, second) if position % 2 == 0 else (second, first)
                result += [pattern[0][position], pattern[1][position]]
            index += 2
        else:
            result += first
            index += 1
    return result


def _row_width(items):
    return sum(item.outline.width for item in items) + ROW_GAP * max(len(items) - 1, 0)


def _shares_ring(previous, item):
    return (previous is not None and item.device.kind in RING_SHARING
            and previous.device.model == item.device.model
            and previous.device.parameters == item.device.parameters)


def _place_row(groups, align):
    """Place groups left to right and return the runs of devices that share ring sides.

    Neighbours drawn from one cell share the guard ring side between them, so their
    ring contacts fall on one pitch.
    """
    cursor = 0
    runs = []
    for group in groups:
        previous = None
        for item in group:
            if _shares_ring(previous, item):
                x = previous.placed_frame.x1 - item.frame.x0
                runs[-1].append(item)
            else:
                start = cursor if previous is None else previous.placed_outline.x1 + ROW_GAP
                x = start - item.outline.x0
                runs.append([item])
            item.offset = (x, align(item))
            previous = item
        if previous is not None:
            cursor = max(item.placed_outline.x1 for item in group) + GROUP_GAP
    return runs


def _ring_via(plan, run, side_y, net):
    """One metal1 band and via row along the ring sides of a run, bridging the gaps at shared corners."""
    first, last = run[0].placed_frame, run[-1].placed_frame
    via = Rect(first.x0 + RING_VIA_INSET, side_y - VIA1 // 2, last.x1 - RING_VIA_INSET, side_y + VIA1 // 2)
    for item in run:
        dx, dy = item.offset
        frame = item.placed_frame
        spans = sorted((rect.x0 + dx, rect.x1 + dx) for rect in item.metal1
                       if rect.y0 + dy <= side_y <= rect.y1 + dy)
        start, end = frame.x0 + RING_VIA_INSET, frame.x1 - RING_VIA_INSET
        reached = start
        for span_start, span_end in spans:
            if span_start <= reached:
                reached = max(reached, span_end)
        if reached < end:
            raise LayoutError(f"{item.device.instance}: no ring metal where the rail via goes")
    plan.paint("metal1", Rect(via.x0, side_y - METAL1_PAD // 2, via.x1, side_y + METAL1_PAD // 2), net, "rails")
    plan.paint("via1", via, net, "rails")


def _via1(plan, pin, group):
    width, height = (METAL1_PAD, VIA1) if pin.across else (VIA1, METAL1_PAD)
    plan.paint("metal1", Rect.around(pin.x, pin.y, width, height), pin.net, group)
    plan.paint("via1", Rect.around(pin.x, pin.y, VIA1, VIA1), pin.net, group)


def _stub_up_metal2(plan, pin, top, group, via_at_top):
    _via1(plan, pin, group)
    plan.paint("metal2", Rect(pin.x - METAL2_WIDTH // 2, pin.y - STUB_END,
                              pin.x + METAL2_WIDTH // 2, top + STUB_END), pin.net, group)
    if via_at_top:
        plan.paint("via2", Rect.around(pin.x, top, VIA2, VIA2), pin.net, group)


def _stub_down_metal2(plan, pin, bottom, group):
    _via1(plan, pin, group)
    plan.paint("metal2", Rect(pin.x - METAL2_WIDTH // 2, bottom - STUB_END,
                              pin.x + METAL2_WIDTH // 2, pin.y + STUB_END), pin.net, group)


def _stack(plan, pin, group):
    x, y, net = pin.x, pin.y, pin.net
    _via1(plan, pin, group)
    plan.paint("metal2", Rect.around(x, y, METAL2_WIDTH, METAL2_PAD), net, group)
    plan.paint("via2", Rect.around(x, y, VIA2, VIA2), net, group)
    plan.paint("metal3", Rect.around(x, y, METAL3_PAD_WIDTH, METAL3_PAD_HEIGHT), net, group)
    plan.paint("via3", Rect.around(x, y, VIA3, VIA3), net, group)


def _stub_metal4(plan, x, y_from, y_track, net, group):
    reach = STUB_END if y_track > y_from else -STUB_END
    plan.paint("metal4", Rect.span(x - METAL4_WIDTH // 2, y_from - reach, x + METAL4_WIDTH // 2,
                                   y_track + reach), net, group)
    plan.paint("via3", Rect.around(x, y_track, VIA3, VIA3), net, group)


def _track_order(pins_by_net):
    return sorted(pins_by_net, key=lambda net: (sum(pin.x for pin in pins_by_net[net]) / len(pins_by_net[net]), net))


def plan(footprints):
    by_kind = defaultdict(list)
    for item in footprints:
        by_kind[item.device.kind].append(item)

    # rows and groups
    lower_resistors, upper_resistors = [], []
    for kind in ("native", "nmos", "pmos"):
        by_kind[kind] = _interleave(by_kind[kind])
    lower = [by_kind["native"], by_kind["nmos"], lower_resistors]
    upper = [by_kind["pmos"], upper_resistors, by_kind["capacitor"]]
    lower_width = _row_width(by_kind["native"]) + _row_width(by_kind["nmos"]) + GROUP_GAP
    upper_width = _row_width(by_kind["pmos"]) + _row_width(by_kind["capacitor"]) + GROUP_GAP
    # resistors balance the two rows, longest first
    for item in sorted(by_kind["resistor"], key=lambda item: -item.outline.width):
        if lower_width <= upper_width:
            lower_resistors.append(item)
            lower_width += item.outline.width + ROW_GAP
        else:
            upper_resistors.append(item)
            upper_width += item.outline.width + ROW_GAP
    lower_items = [item for group in lower for item in group]
    upper_items = [item for group in upper for item in group]
    if not lower_items or not upper_items:
        raise LayoutError("the floorplan needs devices in both rows")

    # lower row on its ring bottoms, upper row hung from its ring tops
    lower_runs = _place_row(lower, lambda item: -item.frame.y0)
    upper_runs = _place_row(upper, lambda item: -item.frame.y1)

    lower_top = max(item.placed_outline.y1 for item in lower_items)
    upper_bottom = min(item.placed_outline.y0 for item in upper_items)

    # channel nets
    def routed(items, rail_net):
        return [(item, pin) for item in items for pin in item.placed_pins()
                if not (pin.role == "body" and pin.net == rail_net)]

    def on_track(pin, rail_net):
        return not (pin.net == rail_net and pin.layer == "metal1")

    channel = defaultdict(list)
    for item, pin in routed(lower_items, GROUND):
        if on_track(pin, GROUND):
            channel[pin.net].append(pin)
    for item, pin in routed(upper_items, SUPPLY):
        if on_track(pin, SUPPLY):
            channel[pin.net].append(pin)
    order = _track_order(channel)
    first_track = lower_top + CHANNEL_MARGIN + TRACK_WIDTH // 2
    tracks = {net: first_track + index * TRACK_PITCH for index, net in enumerate(order)}
    last_track = first_track + (len(order) - 1) * TRACK_PITCH
    upper_shift = last_track + TRACK_WIDTH // 2 + CHANNEL_MARGIN - upper_bottom
    for item in upper_items:
        item.offset = (item.offset[0], item.offset[1] + upper_shift)
    top = upper_shift  # ring top centre line of the upper row
    lower_pins = routed(lower_items, GROUND)
    upper_pins = routed(upper_items, SUPPLY)

    left = min(item.placed_outline.x0 for item in footprints)
    right = max(item.placed_outline.x1 for item in footprints)
    taps = {}
    if GROUND in tracks:
        taps[GROUND] = left - TAP_STEP
    if SUPPLY in tracks:
        taps[SUPPLY] = left - 2 * TAP_STEP
    rail_left = left - 3 * TAP_STEP
    rail_right = right + TAP_STEP
    ground_rail = Rect(rail_left, RAIL_OVERLAP - RAIL_WIDTH, rail_right, RAIL_OVERLAP)
    supply_rail = Rect(rail_left, top - RAIL_OVERLAP, rail_right, top - RAIL_OVERLAP + RAIL_WIDTH)

    result = Plan(footprints, tracks=tracks)

    # wells
    nwells = [item.moved(rect) for item in by_kind["pmos"] for rect in item.nwell]
    if nwells:
        result.paint("nwell", bounding(nwells), SUPPLY, "wells")

    # rails
    result.paint("metal2", ground_rail, GROUND, "rails")
    result.paint("metal2", supply_rail, SUPPLY, "rails")
    for run in lower_runs:
        if run[0].device.body == GROUND:
            _ring_via(result, run, 0, GROUND)
    for run in upper_runs:
        if run[0].device.body == SUPPLY:
            _ring_via(result, run, top, SUPPLY)

    # stubs
    reach = defaultdict(list)
    for item, pin in lower_pins:
        group = item.device.instance
        if not on_track(pin, GROUND):
            _stub_down_metal2(result, pin, ground_rail.y1, group)
        elif pin.layer == "metal1":
            _stub_up_metal2(result, pin, tracks[pin.net], group, True)
            reach[pin.net].append(pin.x)
        else:
            _stub_metal4(result, pin.x, pin.y, tracks[pin.net], pin.net, group)
            reach[pin.net].append(pin.x)
    for item, pin in upper_pins:
        group = item.device.instance
        if not on_track(pin, SUPPLY):
            _stub_up_metal2(result, pin, supply_rail.y0, group, False)
            continue
        if pin.layer == "metal1":
            _stack(result, pin, group)
        _stub_metal4(result, pin.x, pin.y, tracks[pin.net], pin.net, group)
        reach[pin.net].append(pin.x)

    # rail taps
    if GROUND in taps:
        x = taps[GROUND]
        result.paint("metal2", Rect(x - METAL2_WIDTH // 2, ground_rail.y1 - STUB_END,
                                    x + METAL2_WIDTH // 2, tracks[GROUND] + STUB_END), GROUND, "taps")
        result.paint("via2", Rect.around(x, tracks[GROUND], VIA2, VIA2), GROUND, "taps")
        reach[GROUND].append(x)
    if SUPPLY in taps:
        x = taps[SUPPLY]
        landing = supply_rail.y0 + RAIL_WIDTH // 2
        _stub_metal4(result, x, landing, tracks[SUPPLY], SUPPLY, "taps")
        result.paint("via2", Rect.around(x, landing, VIA2, VIA2), SUPPLY, "taps")
        result.paint("metal3", Rect.around(x, landing, METAL3_PAD_WIDTH, METAL3_PAD_HEIGHT), SUPPLY, "taps")
        result.paint("via3", Rect.around(x, landing, VIA3, VIA3), SUPPLY, "taps")
        reach[SUPPLY].append(x)

    # tracks
    for net, y in tracks.items():
        xs = reach[net]
        result.paint("metal3", Rect(min(xs) - TRACK_OVERHANG, y - TRACK_WIDTH // 2,
                                    max(xs) + TRACK_OVERHANG, y + TRACK_WIDTH // 2), net, "tracks")

    # port labels
    label_size = units(0.2)
    for port in PORTS:
        if port == GROUND:
            rect = Rect.around(ground_rail.x0 + units(1.0), ground_rail.center[1], label_size, label_size)
            result.labels.append((port, "metal2", rect))
        elif port == SUPPLY:
            rect = Rect.around(supply_rail.x0 + units(1.0), supply_rail.center[1], label_size, label_size)
            result.labels.append((port, "metal2", rect))
        elif port in tracks:
            x = min(reach[port]) - TRACK_OVERHANG + units(0.2)
            result.labels.append((port, "metal3", Rect.around(x, tracks[port], label_size, label_size)))
        else:
            raise LayoutError(f"port {port} reaches no device")

    outlines = [item.placed_outline for item in footprints] + [ground_rail, supply_rail]
    result.size = bounding(outlines)
    check(result)
    return result


# CHECKS

def check(result):
    """Refuse a plan where metal of two nets comes closer than the spacing rule."""
    by_layer = defaultdict(list)
    for layer, rect, net, group in result.shapes:
        for metal in VIA_METALS.get(layer, (layer,)):
            if metal in SPACING:
                by_layer[metal].append((rect, net, group))
    for item in result.footprints:
        dx, dy = item.offset
        for layer, rect, net in item.metal:
            by_layer[layer].append((rect.shift(dx, dy), net, item.device.instance))
    for layer, shapes in by_layer.items():
        shapes.sort(key=lambda shape: shape[0].x0)
        spacing = SPACING[layer]
        for index, (rect, net, group) in enumerate(shapes):
            for other, other_net, other_group in shapes[index + 1:]:
                if other.x0 - rect.x1 >= spacing:
                    break
                if other_net != net and rect.gap(other) < spacing:
                    raise LayoutError(f"{layer}: {net} ({group}) and {other_net} ({other_group}) "
                                      f"come within {rect.gap(other) * 0.005:.3f} um")
