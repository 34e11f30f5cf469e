from itertools import groupby

from .geometry import microns, units

DONE = "keigm layout: done"
SURVEY_STEP = units(500.0)  # apart, because Magic merges identical cells placed on one spot


def _value(value):
    if isinstance(value, float) and value.is_integer():
        return str(int(value))
    return str(value)


def _box(rect):
    return f"box {microns(rect.x0)}um {microns(rect.y0)}um {microns(rect.x1)}um {microns(rect.y1)}um"


def _header(cell):
    # a rerun must not load the last result, or every gencell edits an existing instance
    return [
        "drc off",
        "snap internal",
        "cd [file dirname [file normalize [info script]]]",
        f"foreach path [glob -nocomplain {cell}.mag sky130_fd_pr__*.mag] {{ file delete $path }}",
        f"load {cell}",
        "",
    ]


def _place(device, x=0, y=0):
    overrides = " ".join(f"{key} {_value(value)}" for key, value in device.parameters.items())
    lines = [
        f"set parameters [dict merge [sky130::{device.model}_defaults] {{{overrides}}}]",
        f"box {microns(x)}um {microns(y)}um {microns(x)}um {microns(y)}um",
        f"magic::gencell {device.generator} {device.instance} {{*}}$parameters",
    ]
    if device.rotation:
        lines += [f"select cell {device.instance}", f"rotate {device.rotation}", "select clear"]
    return lines


def survey_script(devices, cell):
    """Every device on a spot of its own, for reading back the generators' own geometry."""
    lines = ["# DEVICE SURVEY", *_header(cell)]
    for index, device in enumerate(devices):
        lines += [f"# {device.instance}", *_place(device, index * SURVEY_STEP, 0), ""]
    lines += ["writeall force", f'puts "{DONE}"', "quit -noprompt", ""]
    return "\n".join(lines)


def layout_script(plan, cell):
    lines = [f"# {cell.upper()} LAYOUT", *_header(cell), "# DEVICES"]
    for item in plan.footprints:
        dx, dy = item.offset
        lines += [f"# {item.device.instance}", *_place(item.device, dx, dy), ""]

    lines.append("# WELLS AND RINGS")
    for procedure, rect in plan.helpers:
        lines += [_box(rect), procedure]
    lines.append("")

    lines.append("# ROUTING")
    lines.append("select clear")
    order = {"wells": 0, "rings": 1, "rails": 2, "tracks": 3, "spines": 4, "taps": 5}
    shapes = sorted(plan.shapes, key=lambda shape: order.get(shape[3], 4))
    for group, members in groupby(shapes, key=lambda shape: shape[3]):
        lines.append(f"# {group}")
        for layer, rect, net, _ in members:
            lines += [_box(rect), f"paint {layer}"]
        lines.append("")

    lines.append("# PORTS")
    for index, (port, layer, rect) in enumerate(plan.labels, start=1):
        lines += [_box(rect), f"label {port} c {layer}", f"port make {index}"]
    lines.append("")

    lines += [
        "# OUTPUT",
        "select top cell",
        f"save {cell}",
        "writeall force",
        f"gds write {cell}",
        f'puts "{DONE}"',
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)
