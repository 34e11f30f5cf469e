from collections import defaultdict
from dataclasses import dataclass, field

from .geometry import LayoutError, Rect
from .rules import MIM_SPACING, SPACING, VIA_METALS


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
