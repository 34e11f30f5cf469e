from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, netlist
from .geometry import LayoutError

PORTS = ("VINP", "VINN", "VOUTP", "VOUTN", "CMSENSEP", "CMSENSEN", "VCM", "VDDA", "VSSA")
SUPPLY = "VDDA"
GROUND = "VSSA"

KINDS = {
    "nfet_01v8_lvt": "nmos",
    "nfet_03v3_nvt": "native",
    "pfet_01v8_lvt": "pmos",
    "res_high_po_0p35": "resistor",
    "res_xhigh_po_0p35": "resistor",
    "cap_mim_m3_1": "capacitor",
}
NODE_COUNTS = {"nmos": 4, "native": 4, "pmos": 4, "resistor": 3, "capacitor": 2}


@dataclass
class Device:
    instance: str
    nodes: list
    model: str  # full kit name, also the generator name
    kind: str
    parameters: dict = field(default_factory=dict)  # generator overrides
    rotation: int = 0  # degrees, applied after the generator
    facing: str = "up"  # the channel its pins reach: up from a row on a rail, down into it
    dummy: bool = False  # drawn only, every terminal on ground

    @property
    def generator(self):
        return f"sky130::{self.model}"

    @property
    def body(self):
        if self.kind in ("nmos", "native", "pmos"):
            return self.nodes[3]
        if self.kind == "resistor":
            return self.nodes[2]
        return None


def _number(value):
    return float(f"{value:.6g}")


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist {path} is missing: render it first with keigm netlist")
    text = path.read_text()
    if ".subckt" not in text.lower():
        raise LayoutError(f"netlist {path} has no .subckt")
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    ports = tuple(header.split()[2:])
    if ports != PORTS:
        raise LayoutError(f"netlist {path}: ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    return netlist.devices(text)


def classify(records):
    devices = []
    for instance, nodes, model, params in records:
        short = model[len(kit.PREFIX):] if model.startswith(kit.PREFIX) else model
        if short not in KINDS:
            raise LayoutError(f"{instance}: no generator rule for {model}")
        kind = KINDS[short]
        if len(nodes) != NODE_COUNTS[kind]:
            raise LayoutError(f"{instance}: {model} needs {NODE_COUNTS[kind]} nodes, has {len(nodes)}")
        for key in ("w", "l"):
            if key not in params:
                raise LayoutError(f"{instance}: no {key}")
        device = Device(instance, list(nodes), kit.PREFIX + short, kind)
        if kind in ("nmos", "native", "pmos"):
            # every schematic instance is one drawn finger, so layout and schematic simulate alike
            device.parameters = {"w": _number(params["w"]), "l": _number(params["l"]),
                                 "nf": 1, "m": 1, "guard": 1}
            expected = SUPPLY if kind == "pmos" else GROUND
            if device.body != expected:
                raise LayoutError(f"{instance}: body on {device.body}, the ring here ties it to {expected}")
        elif kind == "resistor":
            device.parameters = {"w": _number(params["w"]), "l": _number(params["l"]), "guard": 1}
            if device.body != GROUND:
                raise LayoutError(f"{instance}: resistor body on {device.body}, expected {GROUND}")
        else:
            device.parameters = {"w": _number(params["w"]), "l": _number(params["l"])}
        face(device, "down" if kind in ("pmos", "capacitor") else "up")
        devices.append(device)
    names = [device.instance for device in devices]
    if len(set(names)) != len(names):
        raise LayoutError("netlist repeats an instance name")
    return devices


def face(device, facing):
    """Turn the gate contacts and the ring vias of a device to suit its row."""
    if facing not in ("up", "down"):
        raise LayoutError(f"{device.instance}: no facing {facing}")
    device.facing = facing
    if device.kind in ("nmos", "native", "pmos"):
        # gate contacts face the channel; the ring contacts to the rail are drawn along a whole run
        if facing == "up":
            device.parameters.update(topc=1, botc=0, viagb=0, viagt=0)
        else:
            device.parameters.update(topc=0, botc=1, viagt=0, viagb=0)
    elif device.kind == "resistor":
        # drawn upright and turned a quarter clockwise, so its right ring side becomes the bottom
        device.rotation = 90
        device.parameters.pop("viagr", None)
        device.parameters.pop("viagl", None)
        device.parameters["viagr" if facing == "up" else "viagl"] = 100
    return device


def dummy(model_device, instance):
    """A copy of a finger with every terminal on ground, which LVS drops as a shorted dummy."""
    if model_device.kind not in ("nmos", "native"):
        raise LayoutError(f"{instance}: dummies are drawn for NMOS fingers only")
    return Device(instance, [GROUND] * 4, model_device.model, model_device.kind,
                  dict(model_device.parameters), model_device.rotation, model_device.facing, True)


def read(netlist_path):
    return classify(read_netlist(netlist_path))
