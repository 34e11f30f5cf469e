import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# GDS layers as $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp maps them
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18),
    "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
    "poly": (66, 20), "poly_res": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
    "capm": (89, 44), "capm2": (97, 44),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
}
GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record that opens every GDS stream
STACK = ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
LABEL_PURPOSES = (20, 5, 16)  # drawing, label and pin
GROUND = "VSSA"
MAX_GAP_UM = 1.0


class RingError(RuntimeError):
    pass


class CheckError(RuntimeError):
    pass


def read(path, top=None):
    if db is None:
        raise CheckError(f"the klayout module is missing from {sys.executable}; run the check with $PYTHON_EXE")
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS file {path} is missing")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path.name} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path.name} is not a readable GDS file: {str(error).split(', in file')[0]}") from None
    if top is not None:
        if not layout.has_cell(top):
            raise CheckError(f"{path.name} has no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path.name} has {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.cache = {}

    def __getitem__(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.cache[name] = region.merged()
        return self.cache[name]

    def labels(self, text):
        found = {}
        for name in STACK:
            layer, _ = LAYERS[name]
            boxes = db.Region()
            for purpose in LABEL_PURPOSES:
                index = self.layout.find_layer(layer, purpose)
                if index is None:
                    continue
                for label in db.Texts(self.cell.begin_shapes_rec(index)).each():
                    if label.string == text:
                        boxes.insert(db.Box(label.position(), label.position()).enlarged(1, 1))
            if not boxes.is_empty():
                found[name] = boxes
        return found

    def um(self, value):
        return value * self.layout.dbu


def where(shapes, region):
    box = region.bbox()
    return f"({shapes.um(box.center().x):.2f}, {shapes.um(box.center().y):.2f})"


# DEVICES

def devices(shapes):
    gates = shapes["poly"] & shapes["diff"]
    resistors = shapes["poly"].interacting(shapes["rpm"] + shapes["urpm"] + shapes["poly_res"])
    capacitors = (shapes["capm"] + shapes["capm2"]).merged()
    # every diffusion and every poly shape, so sources, drains, gate ends and resistor heads count too
    body = (shapes["diff"] + shapes["poly"] + capacitors).merged()
    counts = {"gates": gates.count(), "resistors": resistors.count(), "capacitors": capacitors.count()}
    return body, counts


# RING

def enclosure(region, half, body):
    # Every shape grows by half the limit, so two neighbours merge when neither their x nor their y
    # distance exceeds the limit. A hole of the merged loop, grown back, is the inside of the ring.
    best = None
    for polygon in region.sized(half).each_merged():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index)))).sized(half)
            inside = body.inside(hole).count()
            if best is None or inside > best[0]:
                best = (inside, polygon, hole)
    return best


def closes(contacts, half, body):
    best = enclosure(contacts, half, body)
    return best is not None and best[0] == body.count()


def largest_gap(contacts, half, body):
    low, high = 0, half  # closes at high, not at low
    if closes(contacts, low, body):
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if closes(contacts, middle, body):
            high = middle
        else:
            low = middle
    return 2 * high


def flood(shapes, seeds):
    reached = {name: shapes[name].interacting(seeds[name]) if name in seeds else db.Region() for name in STACK}
    grown = True
    while grown:
        grown = False
        for order in (STACK, STACK[::-1]):
            for name in order:
                index = STACK.index(name)
                touching = reached[name].dup()
                for neighbour in STACK[max(index - 1, 0):index + 2]:
                    touching += reached[neighbour]
                found = shapes[name].interacting(touching)
                if found.count() > reached[name].count():
                    reached[name] = found
                    grown = True
    return reached


def check(path, top=None, max_gap=MAX_GAP_UM):
    layout, cell = read(path, top)
    shapes = Shapes(layout, cell)
    # an odd limit in database units rounds down
    half = int(round(max_gap / layout.dbu)) // 2
    limit = f"{max_gap:.2f} um"

    body, counts = devices(shapes)
    if body.is_empty():
        raise RingError(f"{cell.name} holds no device (diff, poly or MiM capacitor)")

    # p+ tap under li1 outside every n-well; a p-tap in the deep n-well ties its own p-well, not the substrate
    wells = shapes["nwell"] + shapes["dnwell"]
    strip = ((shapes["tap"] & shapes["psdm"] & shapes["li1"]) - wells).merged()
    if strip.is_empty():
        raise RingError("no p+ substrate tap (tap and psdm under li1, outside every n-well)")
    contacts = shapes["licon"].inside(strip)
    if contacts.is_empty():
        raise RingError("the substrate tap has no licon contacts")

    best = enclosure(contacts, half, body)
    if best is None or best[0] == 0:
        tap_loop = enclosure(strip, half, body)
        if tap_loop is None or tap_loop[0] == 0:
            raise RingError(f"the substrate tap does not close around the devices: a side is missing or a break "
                            f"in tap or li1 is wider than {limit}")
        uncovered = strip - contacts.sized(half)
        near = max(uncovered.each(), key=lambda polygon: polygon.area()) if not uncovered.is_empty() else None
        place = f" near {where(shapes, db.Region(near))}" if near else ""
        raise RingError(f"the ring contacts leave a gap wider than {limit}{place}")
    inside, polygon, hole = best
    outside = body.not_inside(hole)
    if not outside.is_empty():
        first = min(outside.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        count = outside.count()
        subject = "1 device shape lies" if count == 1 else f"{count} device shapes lie"
        raise RingError(f"{subject} outside the ring, the first at {where(shapes, db.Region(first))}")
    ring = contacts.interacting(db.Region(polygon))

    seeds = shapes.labels(GROUND)
    if not seeds:
        raise RingError(f"no {GROUND} label on li1 or metal")
    tied = flood(shapes, seeds)["licon"]
    loose = ring.not_interacting(tied)
    if loose.count() == ring.count():
        raise RingError(f"the ring is not tied to {GROUND}: no li1 or metal path reaches it from the label")
    if not loose.is_empty():
        raise RingError(f"{loose.count()} of {ring.count()} ring contacts are not tied to {GROUND}, the first at "
                        f"{where(shapes, db.Region(next(loose.each())))}")

    gap = shapes.um(largest_gap(ring, half, body))
    box = ring.bbox()
    return (f"closed loop of {ring.count()} contacts, {shapes.um(box.width()):.2f} x {shapes.um(box.height()):.2f} "
            f"um, tied to {GROUND}, around {inside} device shapes (gates {counts['gates']}, "
            f"resistors {counts['resistors']}, MiM capacitors {counts['capacitors']}); largest gap "
            f"{gap:.3f} um, limit {limit}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="substrate guard ring of a cell: a closed loop of contacted "
                                                 "p+ tap tied to VSSA around every device")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default the one top cell)")
    parser.add_argument("--max-gap", type=float, default=MAX_GAP_UM,
                        help=f"widest gap between neighbouring ring contacts, um (default {MAX_GAP_UM})")
    arguments = parser.parse_args(argv)
    if arguments.max_gap <= 0:
        parser.error("--max-gap must be positive")
    try:
        summary = check(arguments.gds, arguments.top, arguments.max_gap)
    except CheckError as error:
        print(f"guard ring: FAIL {error}")
        return 2
    except RingError as error:
        print(f"guard ring: FAIL {error}")
        return 1
    print(f"guard ring: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
