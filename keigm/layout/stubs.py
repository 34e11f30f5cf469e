from dataclasses import replace

from .geometry import Rect
from .rules import (METAL1_PAD, METAL2_PAD, METAL2_WIDTH, METAL3_PAD_HEIGHT, METAL3_PAD_WIDTH,
                    METAL4_WIDTH, STUB_END, STUB_PITCH, VIA1, VIA2, VIA3)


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
