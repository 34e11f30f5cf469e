from .devices import GROUND, SUPPLY
from .geometry import LayoutError, Rect, bounding, units
from .rules import (DNW_RING_INSIDE, DNW_RING_OUTSIDE, DNW_TAP_OFFSET, MCON_END, MCON_WIDTH, METAL1_PAD,
                    METAL2_PAD, METAL2_WIDTH, RAIL_PAST, RING_CONTACT_INSET, RING_CLEARANCE, RING_HALF,
                    RING_METAL1, RING_VIA_INSET, STRAP_WIDTH, STUB_END, TAP_STEP, VIA1, WELL_CLEARANCE)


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


# WELLS AND RINGS

def draw_wells(result, bands, placed, lines, mixed_band, left, right):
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
    return dnw, ring


def tie_deep_nwell(result, dnw, rail_rects):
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


# RAILS

def draw_rails(result, rails, ring, bands, runs, below, above, left, right):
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
    return rail_rects, rail_below, rail_above
