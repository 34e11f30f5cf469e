import shutil
import subprocess
from pathlib import Path

from .. import kit
from . import devices, floorplan, tcl
from .geometry import LayoutError, read_mag

__all__ = ["LayoutError", "build", "run_magic"]


def magicrc():
    path = kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic startup file at {path}")
    return path


def run_magic(script):
    script = Path(script).resolve()
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    # stdin closed, so a Tcl error ends Magic instead of leaving it waiting for input
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = script.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"magic failed on {script.name} (exit {result.returncode}), see {log}")
    if tcl.DONE not in result.stdout:
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if "error" in line.lower()][:5]
        detail = "; ".join(errors) or "no error message"
        raise LayoutError(f"magic stopped before the end of {script.name}: {detail} (see {log})")
    return log


def _clear(folder, cell):
    for path in folder.glob("*.mag"):
        path.unlink()
    for suffix in (".gds",):
        target = folder / f"{cell}{suffix}"
        if target.exists():
            target.unlink()


def survey(device_list, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cell = "survey"
    _clear(folder, cell)
    script = folder / f"{cell}.tcl"
    script.write_text(tcl.survey_script(device_list, cell))
    run_magic(script)
    top = read_mag(folder / f"{cell}.mag")
    uses = {use.instance: use for use in top.uses}
    cells = {}
    footprints = []
    for index, device in enumerate(device_list):
        if device.instance not in uses:
            raise LayoutError(f"survey: Magic placed no {device.instance}")
        use = uses[device.instance]
        if use.cell not in cells:
            cells[use.cell] = read_mag(folder / f"{use.cell}.mag")
        origin = use.transform.moved(-index * tcl.SURVEY_STEP, 0)
        footprints.append(floorplan.footprint(device, cells[use.cell], origin))
    return footprints


def _verify(plan, path):
    top = read_mag(path)
    uses = {use.instance: use for use in top.uses}
    for item in plan.footprints:
        name = item.device.instance
        if name not in uses:
            raise LayoutError(f"{path.name} has no {name}")
        if uses[name].transform != item.transform:
            raise LayoutError(f"{name} landed at {uses[name].transform}, planned {item.transform}")


def build(build_dir):
    build_dir = Path(build_dir)
    cell = build_dir.name
    bands = floorplan.arrange(devices.read(build_dir / f"{cell}.spice"))

    footprints = survey(floorplan.devices_of(bands), build_dir / "survey")
    plan = floorplan.plan(bands, footprints)

    _clear(build_dir, cell)
    script = build_dir / f"{cell}.tcl"
    script.write_text(tcl.layout_script(plan, cell))
    run_magic(script)
    mag = build_dir / f"{cell}.mag"
    gds = build_dir / f"{cell}.gds"
    for path in (mag, gds):
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"magic did not write {path}")
    _verify(plan, mag)
    return plan, {"tcl": script, "mag": mag, "gds": gds}
