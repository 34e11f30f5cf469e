import re
from collections import defaultdict
from dataclasses import dataclass, field, replace

from . import channels
from .devices import GROUND, PORTS, SUPPLY, dummy, face
from .geometry import LayoutError, Rect, Transform, bounding, units

# CELL RULES
ROW_GAP = units(0.6)  # between neighbours in a row
GROUP_GAP = units(2.0)  # between device groups
CHANNEL_MARGIN = units(0.5)  # device outline to the nearest track
TRACK_PITCH = units(0.7)
TRACK_WIDTH = units(0.4)
TRACK_OVERHANG = units(0.3)
TRACK_GAP = units(0.4)  # between two spans on one track
RAIL_WIDTH = units(2.0)
RAIL_OVERLAP = units(0.15)  # rail edge past the ring centre line
RAIL_PAST = units(0.3)  # rail end past the substrate ring
RING_VIA_INSET = units(0.3)
TAP_STEP = units(0.7)
STRAP_WIDTH = units(0.6)  # metal2 between two rails of one net, at both ends
SPINE_STEP = units(0.05)

# wells and rings
WELL_CLEARANCE = units(1.0)  # NMOS outline to the ring n-well; native MV diffusion needs 0.825 (hvi.5)
DNW_RING_INSIDE = units(1.03)  # n-well ring inside the deep n-well edge, as sky130::deep_nwell_draw
DNW_RING_OUTSIDE = units(0.4)
DNW_TAP_OFFSET = units(0.03)  # ring tap centre line outside the deep n-well edge
RING_CLEARANCE = units(0.3)  # n-well to the substrate ring tap
RING_HALF = units(0.085)  # half the tap and li width of a helper ring
RING_CONTACT_INSET = units(0.3)
MCON_WIDTH = units(0.17)
MCON_END = units(0.06)  # metal1 past the end of an mcon row (m1.5)
RING_METAL1 = units(0.23)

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
# MiM bottom plate to any other metal3 (capm.2b); the cap sits 0.2 um inside it and wants 1.34 um (capm.11)
MIM_SPACING = units(1.2)
VIA_METALS = {"via1": ("metal2",), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}
SPINE_REACH = METAL4_WIDTH + SPACING["metal4"]
# centre to centre of two stubs from one row into its channel: metal2 from a standing row, metal4 from a hung one
STUB_PITCH = {"up": METAL2_WIDTH + SPACING["metal2"], "down": SPINE_REACH}

RING_SHARING = ("nmos", "pmos")  # native markers need 0.7 um between devices (hvntm.2)
DIFFUSION_CONTACTS = ("ndiffc", "pdiffc", "mvndiffc", "mvpdiffc")
LOCAL_LAYERS = ("locali", "viali", "psubdiffcont", "nsubdiffcont", "mvpsubdiffcont", "mvnsubdiffcont")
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
CRITICAL = ("fp", "fn", "VOUTP", "VOUTN", "x")  # first choice of spine columns and track sides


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
    from .estimate import along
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


@dataclass
class Pin:
    net: str
    x: int
    y: int
    layer: str  # metal1 or metal4
    role: str
    across: bool = False  # the metal1 under the pin runs horizontally
    low: int | None = None  # extent of a diffusion column, where its via may move
    high: int | None = None


@dataclass
class Footprint:
    device: object
    origin: Transform  # the survey placement, generator at the origin
    outline: Rect
    frame: Rect
    pins: list
    landing: list  # ring shapes a rail row lands on: local interconnect of a transistor, else metal1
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
        return [Pin(pin.net, pin.x + dx, pin.y + dy, pin.layer, pin.role, pin.across,
                    None if pin.low is None else pin.low + dy, None if pin.high is None else pin.high + dy)
                for pin in self.pins]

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
            pins.append(Pin(net, *column.center, "metal1", role, False, column.y0, column.y1))
        for gate in gates:
            pins.append(Pin(nodes[1], *gate.center, "metal1", "gate", True))
    elif device.kind == "resistor":
        ends = _columns(layers.get("xpolycontact", []))
        if len(ends) != 2:
            raise LayoutError(f"{device.instance}: found {len(ends)} resistor heads")
        for net, end, role in zip(nodes[:2], ends, ("plus", "minus")):
            pins.append(Pin(net, *end.center, "metal1", role, end.width > end.height))
        side = frame.y0 if device.facing == "up" else frame.y1
        pins.append(Pin(nodes[2], frame.center[0], side, "metal1", "body", True))
    elif device.kind == "capacitor":
        contacts, cuts = layers.get("mimcapcontact", []), layers.get("via3", [])
        top, bottom = bounding(contacts), bounding(cuts)
        pins.append(Pin(nodes[0], *top.center, "metal4", "top"))
        pins.append(Pin(nodes[1], *bottom.center, "metal4", "bottom"))
        # each plate as one rectangle, as the generator draws it in pieces around the contact cuts
        upper = [rect for rect in layers.get("metal4", []) if rect.gap(top) <= 0]
        lower = [rect for rect in layers.get("metal4", []) if rect.gap(top) > 0]
        metal += [("metal3", bounding(layers.get("metal3", []) + cuts), nodes[1]),
                  ("metal4", bounding(upper + contacts), nodes[0]),
                  ("metal4", bounding(lower + cuts), nodes[1])]
    if device.kind in ("nmos", "native", "pmos"):
        landing = [rect for layer in LOCAL_LAYERS for rect in layers.get(layer, [])]
    else:
        # a contact cut carries its own metal1 in Magic
        landing = layers.get("metal1", []) + layers.get("viali", [])
    return Footprint(device, origin, outline, frame, pins, landing, metal,
                     layers.get("nwell", []))


# DRAWING

@dataclass
class Plan:
    footprints: list
    bands: list = field(default_factory=list)
    shapes: list = field(default_factory=list)  # (layer, rect, net, group)
    helpers: list = field(default_factory=list)  # (Magic procedure, box), drawn before the shapes
    labels: list = field(default_factory=list)  # (port, layer, rect)
    tracks: dict = field(default_factory=dict)  # (band, net) -> centre y
    spines: list = field(default_factory=list)
    deep_nwell: Rect | None = None
    substrate_ring: Rect | None = None  # centre lines of the p+ ring
    size: Rect | None = None

    def paint(self, layer, rect, net, group):
        self.shapes.append((layer, rect, net, group))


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


def _ring_via(plan, run, side_y, net):
    """One metal1 band and via row along the ring sides of a run, bridging the gaps at shared corners.

    Transistors get their mcon row here too, as one row for the run: the generator's own
    rows of two rings that share a side meet at the corner closer than mcon spacing.
    """
    first, last = run[0].placed_frame, run[-1].placed_frame
    via = Rect(first.x0 + RING_VIA_INSET, side_y - VIA1 // 2, last.x1 - RING_VIA_INSET, side_y + VIA1 // 2)
    for item in run:
        dx, dy = item.offset
        frame = item.placed_frame
        spans = sorted((rect.x0 + dx, rect.x1 + dx) for rect in item.landing
                       if rect.y0 + dy <= side_y <= rect.y1 + dy)
        start, end = frame.x0 + RING_VIA_INSET, frame.x1 - RING_VIA_INSET
        reached = start
        for span_start, span_end in spans:
            if span_start <= reached:
                reached = max(reached, span_end)
        if reached < end:
            raise LayoutError(f"{item.device.instance}: no ring metal where the rail via goes")
    if run[0].device.kind in ("nmos", "native", "pmos"):
        plan.paint("mcon", Rect(via.x0 + MCON_END, side_y - MCON_WIDTH // 2, via.x1 - MCON_END,
                                side_y + MCON_WIDTH // 2), net, "rails")
    plan.paint("metal1", Rect(via.x0, side_y - METAL1_PAD // 2, via.x1, side_y + METAL1_PAD // 2), net, "rails")
    plan.paint("via1", via, net, "rails")


def _via1(plan, pin, group):
    width, height = (METAL1_PAD, VIA1) if pin.across else (VIA1, METAL1_PAD)
    plan.paint("metal1", Rect.around(pin.x, pin.y, width, height), pin.net, group)
    plan.paint("via1", Rect.around(pin.x, pin.y, VIA1, VIA1), pin.net, group)


def _stub_up_metal2(plan, pin, top, group, via_at_top, column=None):
    column = pin.x if column is None else column
    _via1(plan, pin, group)
    if column != pin.x:
        plan.paint("metal2", Rect(min(pin.x, column) - METAL2_WIDTH // 2, pin.y - STUB_END,
                                  max(pin.x, column) + METAL2_WIDTH // 2, pin.y + STUB_END), pin.net, group)
    plan.paint("metal2", Rect(column - METAL2_WIDTH // 2, pin.y - STUB_END,
                              column + METAL2_WIDTH // 2, top + STUB_END), pin.net, group)
    if via_at_top:
        plan.paint("via2", Rect.around(column, top, VIA2, VIA2), pin.net, group)


def _stub_down_metal2(plan, pin, bottom, group):
    _via1(plan, pin, group)
    plan.paint("metal2", Rect(pin.x - METAL2_WIDTH // 2, bottom - STUB_END,
                              pin.x + METAL2_WIDTH // 2, pin.y + STUB_END), pin.net, group)


def _stack(plan, x, y, column, net, group):
    pad = Rect.around(x, y, METAL2_WIDTH, METAL2_PAD)
    plan.paint("metal2", pad.union(pad.shift(column - x, 0)), net, group)
    plan.paint("via2", Rect.around(column, y, VIA2, VIA2), net, group)
    plan.paint("metal3", Rect.around(column, y, METAL3_PAD_WIDTH, METAL3_PAD_HEIGHT), net, group)
    plan.paint("via3", Rect.around(column, y, VIA3, VIA3), net, group)


def _stub_metal4(plan, x, y_from, y_track, net, group):
    reach = STUB_END if y_track > y_from else -STUB_END
    plan.paint("metal4", Rect.span(x - METAL4_WIDTH // 2, y_from - reach, x + METAL4_WIDTH // 2,
                                   y_track + reach), net, group)
    plan.paint("via3", Rect.around(x, y_track, VIA3, VIA3), net, group)


def _ring_metal(plan, lines, net, group):
    """Metal1 loop and mcon rows over the centre lines of a helper-drawn ring."""
    half = RING_METAL1 // 2
    cut = MCON_WIDTH // 2
    x0, y0, x1, y1 = lines.x0, lines.y0, lines.x1, lines.y1
    for y in (y0, y1):
        plan.paint("metal1", Rect(x0 - half, y - half, x1 + half, y + half), net, group)
        plan.paint("mcon", Rect(x0 + RING_CONTACT_INSET, y - cut, x1 - RING_CONTACT_INSET, y + cut), net, group)
    for x in (x0, x1):
        plan.paint("metal1", Rect(x - half, y0 - half, x + half, y1 + half), net, group)
        plan.paint("mcon", Rect(x - cut, y0 + RING_CONTACT_INSET, x + cut, y1 - RING_CONTACT_INSET), net, group)


def _rail_via(plan, x, rail, net, group):
    plan.paint("metal1", Rect(x - METAL1_PAD // 2, rail.y0 + units(0.05), x + METAL1_PAD // 2,
                              rail.y1 - units(0.05)), net, group)
    plan.paint("via1", Rect(x - VIA1 // 2, rail.y0 + units(0.1), x + VIA1 // 2, rail.y1 - units(0.1)), net, group)


# ROUTING

def _row_pins(row, rail_net):
    """(item, pin, to the rail, stub column) for every routed pin of a row."""
    return [(item, pin, on_rail, column) for item in row.items
            for pin, on_rail, column in _item_pins(item, row.facing, rail_net)]


def _item_pins(item, facing, rail_net):
    """(pin, to the rail, stub column) for every routed pin of one device.

    The drain and source columns of a short gate sit closer to the gate contact than
    two stubs may, so their stubs step outward on metal2, whose spacing is the finest.
    """
    pins = []
    for pin in item.placed_pins():
        if pin.role == "body" and pin.net == rail_net:
            continue
        pins.append((pin, pin.net == rail_net and pin.layer == "metal1"))
    gates = [pin for pin, on_rail in pins if pin.role == "gate" and not on_rail]
    pitch = STUB_PITCH[facing]
    result = []
    for pin, on_rail in pins:
        column = pin.x
        if not on_rail and pin.role in ("drain", "source"):
            for gate in gates:
                distance = pin.x - gate.x
                # a drain on the gate's own net too, whose pads would come close without merging
                if abs(distance) < pitch:
                    column = gate.x + (pitch if distance > 0 else -pitch)
        if pin.low is not None and (column == pin.x or facing == "up"):
            # via at the column end the stub leaves from, toward the channel or the rail
            upward = (facing == "up") != on_rail
            end = pin.high - METAL3_PAD_HEIGHT // 2 if upward else pin.low + METAL3_PAD_HEIGHT // 2
            if (end - pin.y) * (1 if upward else -1) > 0:
                pin = replace(pin, y=end)
        result.append((pin, on_rail, column))
    return result


def _margin(row):
    """Room between the outline of a row and the nearest track of its channel."""
    if row and any(item.device.kind == "capacitor" for item in row.items):
        return MIM_SPACING
    return CHANNEL_MARGIN


def _cap_columns(item):
    dx = item.offset[0]
    columns = []
    for layer, rect, net in item.metal:
        if layer == "metal4":
            columns += [(x + dx, net) for x in range(rect.x0, rect.x1 + 1, SPINE_REACH // 2)]
    return columns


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
    count = len(bands)
    placed = [item for band in bands for row in (band.bottom, band.top) if row for item in row.items]

    # rows left to right
    runs = {}
    for band in bands:
        for row in (band.bottom, band.top):
            if row:
                runs[id(row)] = _place_row(row)
    left = min(item.placed_outline.x0 for item in placed)
    right = max(item.placed_outline.x1 for item in placed)

    # rail nets
    below, above = [], []
    for index, band in enumerate(bands):
        lower = band.bottom or (bands[index - 1].top if index else None)
        upper = band.top or (bands[index + 1].bottom if index + 1 < count else None)
        below.append(lower.body if lower else None)
        above.append(upper.body if upper else None)

    # channel nets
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

    # rail taps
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

    # spine columns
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
    spine_of = {spine.net: spine for spine in spines}

    # track packing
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

    # rows and channels from the bottom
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

    result = Plan(footprints, bands=bands, tracks=track_y, spines=spines)

    # wells
    n_items = [item for band in bands for row in (band.bottom, band.top) if row and row.kind == "n"
               for item in row.items]
    p_items = [item for band in bands for row in (band.bottom, band.top) if row and row.kind == "p"
               for item in row.items]
    wells = []
    dnw = None
    if n_items:
        n_box = bounding(item.placed_outline for item in n_items)
        well_line = (lines[mixed_band][0] if mixed_band is not None else n_box.y1) + WELL_CLEARANCE
        margin = WELL_CLEARANCE + DNW_RING_INSIDE
        # as wide as every row, so the ring risers to the supply rails pass outside the PMOS rows
        dnw = Rect(left - margin, n_box.y0 - margin, right + margin, well_line + DNW_RING_INSIDE)
        result.deep_nwell = dnw
        result.helpers.append(("sky130::deep_nwell_draw", dnw))
        _ring_metal(result, dnw.grow(DNW_TAP_OFFSET), SUPPLY, "rings")
        wells.append(dnw.grow(DNW_RING_OUTSIDE))
    if p_items:
        p_box = bounding([item.placed_outline for item in p_items]
                         + [item.moved(rect) for item in p_items for rect in item.nwell])
        if dnw:
            outer = dnw.grow(DNW_RING_OUTSIDE)
            if p_box.y0 < dnw.y1 + DNW_RING_OUTSIDE:
                raise LayoutError("a PMOS row reaches into the deep n-well ring")
            nwell = Rect(min(p_box.x0, outer.x0), dnw.y1 - DNW_RING_INSIDE, max(p_box.x1, outer.x1), p_box.y1)
        else:
            nwell = p_box
        result.paint("nwell", nwell, SUPPLY, "wells")
        wells.append(nwell)
    everything = bounding([item.placed_outline for item in placed] + wells)
    ring = everything.grow(RING_CLEARANCE + RING_HALF)
    result.substrate_ring = ring
    result.helpers.append(("sky130::subconn_guard_draw", ring))
    _ring_metal(result, ring, GROUND, "rings")

    # rails
    rail_x0, rail_x1 = ring.x0 - RING_HALF - RAIL_PAST, ring.x1 + RING_HALF + RAIL_PAST
    rail_rects = []
    for net, y0, y1, lower, upper in rails:
        rect = Rect(rail_x0, y0, rail_x1, y1)
        rail_rects.append((net, rect, lower, upper))
        result.paint("metal2", rect, net, "rails")
        if net == GROUND:
            for x in (ring.x0, ring.x1):
                _rail_via(result, x, rect, net, "rings")
    # straps between neighbouring rails of one net
    for (net, rect, _, _), (other_net, other, _, _) in zip(rail_rects, rail_rects[1:]):
        if net != other_net:
            continue
        for x in (left - 3 * TAP_STEP, right + 3 * TAP_STEP):
            result.paint("metal2", Rect(x - STRAP_WIDTH // 2, rect.y1 - STUB_END, x + STRAP_WIDTH // 2,
                                        other.y0 + STUB_END), net, "rails")
    rail_below = {upper: (net, rect) for net, rect, lower, upper in rail_rects if upper is not None}
    rail_above = {lower: (net, rect) for net, rect, lower, upper in rail_rects if lower is not None}
    for index, band in enumerate(bands):
        if band.bottom:
            for run in runs[id(band.bottom)]:
                if below[index] and run[0].device.body == below[index]:
                    _ring_via(result, run, run[0].placed_frame.y0, below[index])
        if band.top:
            for run in runs[id(band.top)]:
                if above[index] and run[0].device.body == above[index]:
                    _ring_via(result, run, run[0].placed_frame.y1, above[index])

    # deep n-well ring up to the first supply rail above it, on metal2 over the substrate ring
    if dnw:
        supply_rails = [rect for net, rect, _, _ in rail_rects if net == SUPPLY and rect.y0 > dnw.y1]
        if not supply_rails:
            raise LayoutError("no supply rail above the deep n-well to tie its ring to")
        rail = min(supply_rails, key=lambda rect: rect.y0)
        tap_lines = dnw.grow(DNW_TAP_OFFSET)
        for x in (tap_lines.x0, tap_lines.x1):
            result.paint("metal1", Rect.around(x, tap_lines.y1, METAL1_PAD, METAL1_PAD), SUPPLY, "rings")
            result.paint("via1", Rect.around(x, tap_lines.y1, VIA1, VIA1), SUPPLY, "rings")
            result.paint("metal2", Rect(x - METAL2_WIDTH, tap_lines.y1 - METAL2_PAD // 2, x + METAL2_WIDTH,
                                        rail.y0 + STUB_END), SUPPLY, "rings")

    # stubs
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

    # spines
    for spine in spines:
        landings = [track_y[index, spine.net] for index in range(spine.low, spine.high + 1)
                    if (index, spine.net) in track_y]
        result.paint("metal4", Rect(spine.x - METAL4_WIDTH // 2, min(landings) - STUB_END,
                                    spine.x + METAL4_WIDTH // 2, max(landings) + STUB_END), spine.net, "spines")
        for y in landings:
            result.paint("via3", Rect.around(spine.x, y, VIA3, VIA3), spine.net, "spines")

    # tap stubs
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

    # tracks
    for index in range(count):
        for net, span in spans[index].items():
            y = track_y[index, net]
            result.paint("metal3", Rect(span.x0, y - TRACK_WIDTH // 2, span.x1, y + TRACK_WIDTH // 2), net, "tracks")

    # port labels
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

    outlines = [item.placed_outline for item in placed] + [rect for _, rect, _, _ in rail_rects]
    result.size = bounding(outlines + [ring.grow(RING_HALF)])
    check(result)
    return result


# CHECKS

def check(result):
    """Refuse a plan where two metal shapes come closer than the spacing rule without merging."""
    by_layer = defaultdict(list)
    for layer, rect, net, group in result.shapes:
        for metal in VIA_METALS.get(layer, (layer,)):
            if metal in SPACING:
                by_layer[metal].append((rect, net, group, SPACING[metal]))
    for item in result.footprints:
        dx, dy = item.offset
        for layer, rect, net in item.metal:
            plate = item.device.kind == "capacitor" and layer == "metal3"
            spacing = MIM_SPACING if plate else SPACING[layer]
            by_layer[layer].append((rect.shift(dx, dy), net, item.device.instance, spacing))
    for layer, shapes in by_layer.items():
        shapes = _uncovered(shapes)
        shapes.sort(key=lambda shape: shape[0].x0)
        widest = max(shape[3] for shape in shapes)
        for index, (rect, net, group, spacing) in enumerate(shapes):
            for other, other_net, other_group, other_spacing in shapes[index + 1:]:
                if other.x0 - rect.x1 >= widest:
                    break
                gap = rect.gap(other)
                needed = max(spacing, other_spacing)
                joins = layer == "metal3" and needed == SPACING[layer]
                # one net's lines must merge or keep the spacing too; metal3 joins its own on the tracks,
                # but not next to a MiM plate
                if gap < needed and (other_net != net or (gap > 0 and not joins)):
                    raise LayoutError(f"{layer}: {net} ({group}) and {other_net} ({other_group}) "
                                      f"come within {gap * 0.005:.3f} um")


def _uncovered(shapes):
    """The shapes that no other of their net and group covers, as a covered one adds no edge."""
    owners = defaultdict(list)
    for index, (rect, net, group, spacing) in enumerate(shapes):
        owners[net, group].append(index)
    covered = set()
    for indices in owners.values():
        for index in indices:
            rect, _, _, spacing = shapes[index]
            for other in indices:
                cover, _, _, other_spacing = shapes[other]
                if (other != index and other not in covered and other_spacing >= spacing
                        and cover.x0 <= rect.x0 and cover.y0 <= rect.y0
                        and rect.x1 <= cover.x1 and rect.y1 <= cover.y1):
                    covered.add(index)
                    break
    return [shape for index, shape in enumerate(shapes) if index not in covered]
