import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


class VerifyError(ValueError):
    pass


@dataclass
class Configuration:
    path: Path
    benches: list
    corners: list
    cells: list


# CONFIGURATION

def _expand(text, variables):
    # signoff replaces $NAME and ${NAME} from [vars], PDK_ROOT and FLOW_HOME, and leaves other dollar signs alone
    known = {key: os.environ[key] for key in ("PDK_ROOT", "FLOW_HOME") if key in os.environ} | variables
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", lambda match: str(known.get(match[1] or match[2], match[0])), text)


def _entries(data, key, path):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise VerifyError(f"{path}: {key} must be an array of tables ([[{key}]])")
    for entry in entries:
        if not isinstance(entry.get("name"), str) or not entry["name"]:
            raise VerifyError(f"{path}: every [[{key}]] needs a name")
    return entries


def _read(path, variables, seen, found):
    if path.resolve() in seen:
        return
    seen.append(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path} cannot be read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise VerifyError(f"{path} is not valid TOML: {error}") from None
    if not isinstance(data.get("vars", {}), dict):
        raise VerifyError(f"{path}: vars must be a table")
    variables = data.get("vars", {}) | variables
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise VerifyError(f"{path}: include must be a path or a list of paths")

    # included files first, as signoff merges them
    for other in included:
        other = Path(_expand(other, variables))
        if not other.is_file():
            raise VerifyError(f"{path} includes {other}, which is missing")
        _read(other, variables, seen, found)

    for key in ("corner", "bench", "cell"):
        for entry in _entries(data, key, path):
            if key == "cell":
                entry = {name: _expand(value, variables) if isinstance(value, str) else value
                         for name, value in entry.items()}
            found[key].append(entry)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"configuration {path} is missing")
    found = {"corner": [], "bench": [], "cell": []}
    _read(path, {}, [], found)
    benches = [entry["name"] for entry in found["bench"]]
    corners = list(dict.fromkeys(entry["name"] for entry in found["corner"]))
    if not benches:
        raise VerifyError(f"{path} names no [[bench]]")
    if not corners:
        raise VerifyError(f"{path} and its includes name no [[corner]]")
    if not found["cell"]:
        raise VerifyError(f"{path} names no [[cell]]")
    return Configuration(path, benches, corners, found["cell"])


# CHECKS BEFORE ANY SIMULATION

def _corners(text, configuration):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise VerifyError("--corners names no corner")
    unknown = [name for name in names if name not in configuration.corners]
    if unknown:
        raise VerifyError(f"--corners: {', '.join(unknown)} not among the locked corners of {configuration.path} "
                          f"and its includes ({', '.join(configuration.corners)})")
    return names


def _cells(build_dir, configuration, schematic):
    # signoff simulates the folders that the configuration names, so another folder would be verified in name only
    folder = build_dir.resolve()
    cells = [cell for cell in configuration.cells
             if any(isinstance(cell.get(key), str) and Path(cell[key]).resolve().parent == folder
                    for key in ("layout", "schematic"))]
    if not cells:
        named = sorted({str(Path(cell[key]).parent) for cell in configuration.cells for key in ("layout", "schematic")
                        if isinstance(cell.get(key), str)})
        raise VerifyError(f"{configuration.path} places no cell in {build_dir} (its cells are in {', '.join(named) or 'no folder'}); "
                          "signoff simulates only the folders that the configuration names")
    for cell in cells:
        if not isinstance(cell.get("schematic"), str) or not Path(cell["schematic"]).is_file():
            raise VerifyError(f"the schematic of {cell['name']} ({cell.get('schematic')}) is missing; run make netlist")
        if schematic:
            continue
        if not isinstance(cell.get("layout"), str) or not Path(cell["layout"]).is_file():
            raise VerifyError(f"{build_dir} holds no layout of {cell['name']} ({cell.get('layout')}); run make layout "
                              "for the extracted netlist, or give --schematic to simulate the schematic")


def commands(config, build_dir, corners=None, samples=None, seed=None, schematic=False, out=None, need_layout=True):
    if samples is not None and (samples < 0 or samples == 1):
        raise VerifyError(f"--mc takes 0 (mismatch rows left out) or 2 or more samples, not {samples}")
    build_dir = Path(build_dir)
    if not build_dir.is_dir():
        raise VerifyError(f"build folder {build_dir} is missing; run make all")
    configuration = load(config)
    names = _corners(corners, configuration) if corners is not None else None
    _cells(build_dir, configuration, schematic or not need_layout)
    program = shutil.which("signoff")
    if program is None:
        raise VerifyError("signoff is not on PATH; keigm verify runs every bench through signoff sim")

    # options common to every bench
    options = []
    if names:
        options += ["--corner", ",".join(names)]
    if schematic:
        options.append("--schematic")
    if samples is not None:
        options += ["--samples", str(samples)]
    if seed is not None:
        options += ["--seed", str(seed)]

    result = []
    for bench in configuration.benches:
        folder = ["--out", str(Path(out) / bench)] if out else []
        result.append((bench, ["signoff", "sim", str(config), bench, *options, *folder]))
    return result


# RUNS

def run(commands):
    statuses = []
    for bench, command in commands:
        print(f"== {shlex.join(command)}", flush=True)

        # signoff writes to our own stdout and stderr, so its lines appear as it prints them, with nothing held here
        process = subprocess.Popen(command)
        try:
            status = process.wait()
        except KeyboardInterrupt:
            process.wait()
            print("keigm verify: interrupted", file=sys.stderr)
            return 130
        statuses.append((bench, 128 - status if status < 0 else status))

    print("keigm verify: signoff sim exited " + ", ".join(f"{status} on {bench}" for bench, status in statuses),
          flush=True)
    return next((status for _, status in statuses if status), 0)
