import re
from dataclasses import dataclass, field
from pathlib import Path

UNIT_UM = 0.005  # Magic internal unit at magscale 1 2


class LayoutError(RuntimeError):
    pass


def units(um):
    return int(round(um / UNIT_UM))


def microns(value):
    return f"{value * UNIT_UM:.3f}"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @classmethod
    def around(cls, x, y, width, height):
        half_width, half_height = width // 2, height // 2
        return cls(x - half_width, y - half_height, x - half_width + width, y - half_height + height)

    @classmethod
    def span(cls, x0, y0, x1, y1):
        return cls(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    @property
    def center(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def shift(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grow(self, amount):
        return Rect(self.x0 - amount, self.y0 - amount, self.x1 + amount, self.y1 + amount)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def gap(self, other):
        """Edge to edge distance, zero or less when the two touch or overlap."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1)
        dy = max(other.y0 - self.y1, self.y0 - other.y1)
        if dx > 0 and dy > 0:
            return (dx * dx + dy * dy) ** 0.5
        return max(dx, dy)


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise LayoutError("no shapes to bound")
    result = rects[0]
    for rect in rects[1:]:
        result = result.union(rect)
    return result


@dataclass(frozen=True)
class Transform:
    a: int = 1
    b: int = 0
    c: int = 0
    d: int = 0
    e: int = 1
    f: int = 0

    def point(self, x, y):
        return (self.a * x + self.b * y + self.c, self.d * x + self.e * y + self.f)

    def rect(self, rect):
        x0, y0 = self.point(rect.x0, rect.y0)
        x1, y1 = self.point(rect.x1, rect.y1)
        return Rect.span(x0, y0, x1, y1)

    def moved(self, dx, dy):
        return Transform(self.a, self.b, self.c + dx, self.d, self.e, self.f + dy)


# MAGIC FILES

@dataclass
class Use:
    cell: str
    instance: str
    transform: Transform


@dataclass
class MagCell:
    name: str
    layers: dict = field(default_factory=dict)
    uses: list = field(default_factory=list)
    fixed_bbox: Rect | None = None

    def rects(self, *layers):
        return [rect for layer in layers for rect in self.layers.get(layer, [])]


def read_mag(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"Magic did not write {path}")
    cell = MagCell(path.stem)
    layer = None
    use = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        section = re.fullmatch(r"<< (\S+) >>", line.strip())
        if section:
            layer = section.group(1)
            use = None
        elif words[0] == "rect" and layer:
            cell.layers.setdefault(layer, []).append(Rect(*map(int, words[1:5])))
        elif words[0] == "use":
            layer = None
            use = Use(words[1], words[2] if len(words) > 2 else words[1], Transform())
            cell.uses.append(use)
        elif words[0] == "transform" and use:
            use.transform = Transform(*map(int, words[1:7]))
        elif words[:2] == ["string", "FIXED_BBOX"]:
            cell.fixed_bbox = Rect(*map(int, words[2:6]))
    return cell
