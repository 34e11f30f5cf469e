"""SKY130 kit catalogue: devices, model bins, mismatch factors, paths and the locked corners."""
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130",)
PREFIX = "sky130_fd_pr__"
LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "gmc_cell.limits.toml"


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos, pmos, resistor, capacitor
    l_min: float
    l_max: float
    w_min: float
    w_max: float = 1000.0
    avt_mv_um: float = 0.0  # threshold mismatch after the kit's scaling
    note: str = ""


# Native devices have bins only from 0.5 to 0.908 um, and the bin below 0.6 um
# has another threshold, so the usable range is cut to 0.6 um. The top bin ends at
# 0.90799 um, so ngspice finds no model at 0.908 itself; 0.905 is the last length
# on the 5 nm grid.
DEVICES = {
    d.name: d
    for d in (
        Device("nfet_01v8_lvt", "nmos", 0.15, 20.0, 0.42, avt_mv_um=5.5),
        Device("pfet_01v8_lvt", "pmos", 0.35, 20.0, 0.42, avt_mv_um=10.9),
        Device("nfet_03v3_nvt", "nmos", 0.6, 0.905, 0.42, avt_mv_um=8.05,
               note="bin below 0.6 um has vth0 -0.016 V against 0.071 V"),
        Device("res_high_po_0p35", "resistor", 0.5, 500.0, 0.35, 0.35),
        Device("res_xhigh_po_0p35", "resistor", 0.5, 500.0, 0.35, 0.35),
        Device("cap_mim_m3_1", "capacitor", 2.0, 30.0, 2.0, 30.0),
    )
}

# native mismatch is the kit's 6.0 mV um scaled by 0.974 + 0.26/W
NATIVE_AVT_SCALE = (0.974, 0.26)


def check_kit(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': this catalogue knows {', '.join(KITS)}")
    return kit


def device(name):
    short = name[len(PREFIX):] if name.startswith(PREFIX) else name
    if short not in DEVICES:
        raise KitError(f"device '{name}' is not in the sky130 catalogue")
    return DEVICES[short]


def check_size(name, w, l, fingers=1):
    """Refuse a size outside the device's model bins; return the catalogue entry."""
    entry = device(name)
    if fingers < 1 or int(fingers) != fingers:
        raise KitError(f"{name}: fingers must be a whole number of at least 1, not {fingers}")
    finger_w = w / fingers
    if not entry.l_min <= l <= entry.l_max:
        raise KitError(f"{name}: L = {l:g} um is outside {entry.l_min:g} to {entry.l_max:g} um")
    if not entry.w_min <= finger_w <= entry.w_max:
        raise KitError(f"{name}: W per finger = {finger_w:g} um is outside {entry.w_min:g} to {entry.w_max:g} um")
    return entry


# PATHS

def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "sky130A").is_dir():
        raise KitError(f"no sky130A under PDK_ROOT ({root})")
    return root


def library_path():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def magic_rc():
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    params: dict = field(default_factory=dict)

    def library_lines(self, mismatch=False):
        """SPICE lines that load this corner's FET, resistor and capacitor models together.

        The kit's library sections pair every FET corner with nominal passives, so the
        section is read and its resistor and capacitor files are swapped for the corner's.
        """
        path = library_path()
        section = self.process + ("_mm" if mismatch else "")
        lines = list(_section(path, section))
        if (self.res, self.cap) != ("nom", "nom"):
            swapped = []
            for line in lines:
                line = line.replace("res_nom", f"res_{self.res}").replace("cap_nom", f"cap_{self.cap}")
                line = line.replace("res_typical__cap_typical", f"res_{self.res}__cap_{self.cap}")
                swapped.append(line)
            lines = swapped
        for line in lines:
            if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
                raise KitError(f"corner {self.name}: the kit has no {line.split(None, 1)[1]}")
        return lines


def _section(path, name):
    text = path.read_text()
    begin = re.search(rf"^\.lib {re.escape(name)}[ \t]*$", text, re.M)
    if not begin:
        raise KitError(f"{path} has no section {name}")
    body = text[begin.end():text.index(".endl", begin.end())]
    for line in body.splitlines():
        words = line.split()
        if line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def corners(limits_file=LIMITS_FILE):
    path = Path(limits_file)
    if not path.is_file():
        raise KitError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {path} is not valid TOML: {error}") from None
    check_kit(data.get("kit", ""))
    result = {}
    for row in data.get("corner", []):
        try:
            corner = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                            row.get("res", "nom"), row.get("cap", "nom"), row.get("params", {}))
        except KeyError as missing:
            raise KitError(f"{path}: a corner lacks {missing}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise KitError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        result[corner.name] = corner
    if not result:
        raise KitError(f"{path} names no corner")
    return result
