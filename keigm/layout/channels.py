from bisect import bisect_left
from dataclasses import dataclass

from .geometry import LayoutError


@dataclass
class Span:
    net: str
    x0: int
    x1: int
    lean: float = 0.0  # above zero the net serves the row above the channel more than the one below


@dataclass
class Spine:
    net: str
    x: int
    low: int  # lowest band it lands in
    high: int  # highest band it lands in


# TRACK PACKING

def least_tracks(spans, gap):
    ends = []
    for span in sorted(spans, key=lambda span: span.x0):
        for index, end in enumerate(ends):
            if end + gap <= span.x0:
                ends[index] = span.x1
                break
        else:
            ends.append(span.x1)
    return len(ends)


def _preference(lean, count):
    if lean > 0:
        return list(range(count - 1, -1, -1))
    if lean < 0:
        return list(range(count))
    middle = (count - 1) / 2
    return sorted(range(count), key=lambda index: (abs(index - middle), index))


def _fits(occupied, span, gap):
    return all(span.x0 >= x1 + gap or span.x1 + gap <= x0 for x0, x1 in occupied)


def pack(spans, gap):
    """Track index from the bottom for every net; spans on one track keep gap between them.

    Nets that lean hardest are placed first, each on the free track nearest the row it serves.
    """
    nets = [span.net for span in spans]
    if len(set(nets)) != len(nets):
        raise LayoutError("a channel has two spans of one net")
    if not spans:
        return {}, 0
    order = sorted(spans, key=lambda span: (-abs(span.lean), span.x0 - span.x1, span.net))
    count = least_tracks(spans, gap)
    while True:
        occupied = [[] for _ in range(count)]
        result = {}
        for span in order:
            for index in _preference(span.lean, count):
                if _fits(occupied[index], span, gap):
                    occupied[index].append((span.x0, span.x1))
                    result[span.net] = index
                    break
            else:
                break
        if len(result) == len(spans):
            return result, count
        count += 1


# SPINES

def _clear(columns, x, net, reach, width):
    """No column within reach of x, except one of the same net close enough to merge.

    columns are sorted (x, net) pairs; two lines of one net that neither merge nor keep
    the spacing break the spacing rule as surely as two nets do.
    """
    start = bisect_left(columns, (x - reach + 1, ""))
    for column_x, column_net in columns[start:]:
        if column_x >= x + reach:
            return True
        if column_net != net or abs(column_x - x) > width:
            return False
    return True


def place_spine(net, low, high, lands, columns, spines, left, right, step, reach, width):
    """Column of the vertical link between the tracks of one net in bands low to high.

    lands maps each band where the net has a track to the extent of its pins there.
    columns maps each band to the sorted (x, net) metal4 columns in it.
    The cheapest column is the one that lengthens the tracks least.
    """
    centres = [(x0 + x1) / 2 for x0, x1 in lands.values()]
    middle = sum(centres) / len(centres)

    def cost(x):
        extension = sum(max(0, x0 - x) + max(0, x - x1) for x0, x1 in lands.values())
        return (extension, abs(x - middle))

    candidates = sorted(range(left, right + 1, step), key=cost)
    for x in candidates:
        if not all(_clear(columns.get(band, []), x, net, reach, width) for band in range(low, high + 1)):
            continue
        if any(abs(other.x - x) < reach and other.low <= high and low <= other.high
               for other in spines):
            continue
        return Spine(net, x, low, high)
    raise LayoutError(f"no free metal4 column for the {net} link between bands {low} and {high}")
