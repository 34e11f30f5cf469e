from collections import defaultdict
from dataclasses import dataclass

from .geometry import LayoutError, Rect, Transform, bounding

DIFFUSION_CONTACTS = ("ndiffc", "pdiffc", "mvndiffc", "mvpdiffc")
LOCAL_LAYERS = ("locali", "viali", "psubdiffcont", "nsubdiffcont", "mvpsubdiffcont", "mvnsubdiffcont")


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
