import math
import zipfile
import zlib
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import char, kit

TABLES = Path("build/char")
AXES = ("w", "l", "vsb", "vds", "vgs")
KEYS = ("gm_id", "id_w", "vgs")
LOGARITHMIC = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd")
EDGE = 1e-9  # volts and um of rounding allowed at a table edge
WEIGHTLESS = 1e-9  # a grid neighbour this close to zero weight is not drawn on


class TableError(ValueError):
    pass


class Table:
    """One device at one corner: the quantities at a point of (finger W, L, Vsb, Vds) and one of gm/ID, ID/W or Vgs.

    Voltages are magnitudes, so a PMOS query uses Vsg, Vsd and Vbs as positive numbers.
    No lookup returns or interpolates from a point whose gm/ID passes 1/UT at the table's
    temperature. Tables written before keigm char stored that mark get it from their own
    gm/ID and temperature.
    """

    def __init__(self, data, source="table"):
        self.source = source
        try:
            self.device = str(data["device"])
            self.corner = str(data["corner"])
            self.kit = str(data["kit"])
            self.vdd = float(data["vdd"])
            self.l_mode = str(data["l_mode"])
            self.w_mode = str(data["w_mode"])
            fmt = int(data["format"])
            self.axes = {name: np.asarray(data[name], dtype=float) for name in AXES}
            raw = {quantity: np.asarray(data[quantity], dtype=float) for quantity in char.STORED}
            overlap = np.asarray(data["cov"], dtype=float)
        except KeyError as missing:
            raise TableError(f"{source}: table lacks {missing}") from None
        except (TypeError, ValueError) as error:
            raise TableError(f"{source}: garbled table ({error})") from None
        if fmt != char.FORMAT:
            raise TableError(f"{source}: table format {fmt}, this keigm reads {char.FORMAT}")
        for mode in (self.l_mode, self.w_mode):
            if mode not in ("range", "list"):
                raise TableError(f"{source}: size mode '{mode}' is neither range nor list")
        try:
            kit.check_kit(self.kit)
            char.short_name(self.device)
        except (kit.KitError, char.CharError) as error:
            raise TableError(f"{source}: {error}") from None
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name in AXES:
            values = self.axes[name]
            if values.ndim != 1 or len(values) < 1 or np.any(np.diff(values) <= 0) or not np.all(np.isfinite(values)):
                raise TableError(f"{source}: axis {name} is not a rising list of numbers")
        for quantity, values in raw.items():
            if values.shape != shape:
                raise TableError(f"{source}: {quantity} has shape {values.shape}, the axes give {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: {quantity} holds values that are not numbers")
        if overlap.shape != shape[:3] or not np.all(np.isfinite(overlap)):
            raise TableError(f"{source}: the overlap capacitance has shape {overlap.shape}, the axes give {shape[:3]}")
        if len(self.axes["vgs"]) < 3 or len(self.axes["vds"]) < 2:
            raise TableError(f"{source}: too few Vgs or Vds points to interpolate")
        self.raw = raw
        self._mark(data, source, shape)
        grid = (np.log(self.axes["w"]), np.log(self.axes["l"]), self.axes["vsb"], self.axes["vds"])
        # quantities that span decades are interpolated as logarithms
        stacked = np.stack([np.log(np.maximum(raw[quantity], 1e-300)) if quantity in LOGARITHMIC else raw[quantity]
                            for quantity in char.STORED], axis=-1)
        self._curves = _grid_interpolator(grid, stacked)
        self._overlap = _grid_interpolator(grid[:3], overlap)

    # PHYSICAL BOUND

    def _mark(self, data, source, shape):
        if "temp" not in data:
            raise TableError(f"{source}: table lacks its temperature 'temp', which the bound 1/UT needs; "
                             f"rebuild the tables with keigm char")
        try:
            self.temp = float(data["temp"])
            self.bound = 1 / char.thermal_voltage(self.temp)
        except (TypeError, ValueError, char.CharError) as error:
            raise TableError(f"{source}: garbled temperature ({error})") from None
        self.marked = char.over_bound(self.raw["id"], self.raw["gm"], self.temp)
        self.marks_stored = "nonphysical" in data
        if self.marks_stored:
            stored = np.asarray(data["nonphysical"])
            if stored.dtype != bool or stored.shape != shape:
                raise TableError(f"{source}: the mark of points over 1/UT is {stored.dtype} of shape {stored.shape}, "
                                 f"not bool of {shape}; rebuild the tables with keigm char")
            differ = int(np.count_nonzero(stored != self.marked))
            if differ:
                raise TableError(f"{source}: the mark of points over 1/UT disagrees with gm/ID and {self.temp:g} C "
                                 f"at {differ} points; rebuild the tables with keigm char")

    def _nodes(self, name, value):
        """Indices of the grid points that interpolation at value draws on, along one axis."""
        values = self.axes[name]
        if len(values) == 1:
            return [0]
        grid, x = (np.log(values), math.log(value)) if name in ("w", "l") else (values, value)
        k = min(max(int(np.searchsorted(grid, x, side="right")) - 1, 0), len(grid) - 2)
        fraction = (x - grid[k]) / (grid[k + 1] - grid[k])
        if fraction <= WEIGHTLESS:
            return [k]
        if fraction >= 1 - WEIGHTLESS:
            return [k + 1]
        return [k, k + 1]

    def _bound_text(self):
        return f"1/UT = {self.bound:.2f} /V at {self.temp:g} C"

    def _refuse_marked(self, where, corner_nodes, vgs_nodes):
        index = np.ix_(*corner_nodes, vgs_nodes)
        marked = self.marked[index]
        if not marked.any():
            return
        gm_id = self.raw["gm"][index] / np.maximum(self.raw["id"][index], 1e-30)
        worst = np.unravel_index(np.argmax(np.where(marked, gm_id, -np.inf)), marked.shape)
        node = {name: self.axes[name][nodes[k]] for name, nodes, k in zip(AXES, (*corner_nodes, vgs_nodes), worst)}
        raise TableError(f"{where}: the lookup draws on a table point over the physical bound, gm/ID = "
                         f"{gm_id[worst]:.2f} /V against {self._bound_text()} (W = {node['w']:g} um, "
                         f"L = {node['l']:g} um, Vsb = {node['vsb']:g} V, Vds = {node['vds']:g} V, "
                         f"Vgs = {node['vgs']:g} V)")

    # GRID

    def _check(self, name, value):
        values = self.axes[name]
        if not (values[0] - EDGE <= value <= values[-1] + EDGE):
            raise TableError(f"{self.device} at {self.corner}: {name} = {value:g} is outside the table "
                              f"({values[0]:g} to {values[-1]:g})")
        return min(max(value, values[0]), values[-1])

    def _size(self, name, value, mode):
        value = self._check(name, value)
        if mode == "list" and not np.any(np.isclose(self.axes[name], value, rtol=0, atol=1e-6)):
            listed = ", ".join(f"{item:g}" for item in self.axes[name])
            raise TableError(f"{self.device} at {self.corner}: this table holds only {name.upper()} = {listed} um, "
                             f"not {value:g}")
        return value

    def _base(self, w, l, vds, vsb):
        """The stored curves at one point, their overlap and the grid points per axis they draw on."""
        w = self._size("w", w, self.w_mode)
        l = self._size("l", l, self.l_mode)
        vds = self._check("vds", vds)
        vsb = self._check("vsb", vsb)
        values = self._curves((math.log(w), math.log(l), vsb, vds))
        base = {quantity: values[:, k] for k, quantity in enumerate(char.STORED)}
        overlap = float(self._overlap((math.log(w), math.log(l), vsb)))
        nodes = [self._nodes(name, value) for name, value in zip(AXES, (w, l, vsb, vds))]
        return base, overlap, nodes

    def curves(self, w, l, vds, vsb=0.0, marked=False):
        """Every derived quantity along the Vgs axis at (finger W, L, Vds, Vsb).

        A curve that draws on a point over 1/UT is refused, unless marked is set, which adds
        the boolean curve 'nonphysical' instead.
        """
        base, overlap, nodes = self._base(w, l, vds, vsb)
        curves = derive(_linear(base), self.axes["vgs"], w, overlap)
        over = self.marked[np.ix_(*nodes)].any(axis=(0, 1, 2, 3)) | (curves["gm_id"] > self.bound)
        if marked:
            curves["nonphysical"] = over
        elif over.any():
            where = f"{self.device} at {self.corner}, W = {w:g} um, L = {l:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V"
            vgs_nodes = [int(np.argmax(over))]
            self._refuse_marked(where, nodes, vgs_nodes)
            raise TableError(f"{where}: gm/ID = {curves['gm_id'][vgs_nodes[0]]:.2f} /V at Vgs = "
                             f"{self.axes['vgs'][vgs_nodes[0]]:g} V passes {self._bound_text()}")
        return curves

    def at(self, w, l, vds, vsb=0.0, **key):
        """Quantities at one point of a finger of width w; the key is exactly one of gm_id, id_w or vgs."""
        if len(key) != 1 or next(iter(key)) not in KEYS:
            raise TableError(f"give exactly one of {', '.join(KEYS)}, not {', '.join(key) or 'none'}")
        (name, target), = key.items()
        base, overlap, nodes = self._base(w, l, vds, vsb)
        curves = derive(_linear(base), self.axes["vgs"], w, overlap)
        vgs_axis = self.axes["vgs"]
        where = f"{self.device} at {self.corner}, W = {w:g} um, L = {l:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V"
        if name == "gm_id" and target > self.bound:
            raise TableError(f"{where}: gm/ID = {target:g} /V passes the physical bound {self._bound_text()}")
        if name == "vgs":
            vgs = self._check("vgs", target)
        elif name == "id_w":
            current = curves["id_w"]
            rising = np.maximum.accumulate(current)
            if not current[0] <= target <= current[-1] or target <= 0:
                raise TableError(f"{where}: ID/W = {target:g} A/um is outside the table "
                                 f"({current[0]:.3g} to {current[-1]:.3g})")
            vgs = float(np.interp(math.log(target), np.log(np.maximum(rising, 1e-300)), vgs_axis))
        else:
            gm_id = curves["gm_id"]
            # the branch from the weak-inversion peak towards strong inversion is monotonic
            peak = int(np.argmax(gm_id))
            branch = np.minimum.accumulate(gm_id[peak:])
            low, high = branch[-1], branch[0]
            if not low <= target <= high:
                raise TableError(f"{where}: gm/ID = {target:g} /V is outside the table ({low:.3g} to {high:.3g})")
            vgs = float(np.interp(-target, -branch, vgs_axis[peak:]))
            # gm and ID are interpolated apart, so their ratio is refined inside the grid step
            step = min(max(int(np.searchsorted(vgs_axis, vgs)) - 1, peak), len(vgs_axis) - 2)
            low, high = vgs_axis[step], vgs_axis[step + 1]
            for _ in range(40):
                middle = 0.5 * (low + high)
                if _point(base, vgs_axis, middle, w, overlap)["gm_id"] > target:
                    low = middle
                else:
                    high = middle
            vgs = 0.5 * (low + high)
        self._refuse_marked(where, nodes, self._nodes("vgs", vgs))
        point = _point(base, vgs_axis, vgs, w, overlap)
        if point["gm_id"] > self.bound:
            raise TableError(f"{where}: the interpolated gm/ID = {point['gm_id']:.2f} /V passes {self._bound_text()}")
        point.update(w=w, l=l, vds=vds, vsb=vsb)
        return point


def _point(base, vgs_axis, vgs, width, overlap):
    """Derived quantities at one Vgs; the stored logarithms are interpolated in Vgs too."""
    values = _linear({quantity: np.array([np.interp(vgs, vgs_axis, curve)]) for quantity, curve in base.items()})
    return {quantity: float(curve[0]) for quantity, curve in derive(values, np.array([vgs]), width, overlap).items()}


def _linear(base):
    return {quantity: np.exp(values) if quantity in LOGARITHMIC else values for quantity, values in base.items()}


def _grid_interpolator(grid, stacked):
    """Linear interpolation over the axes of more than one point; an axis of one point is taken as is."""
    kept = [k for k, axis in enumerate(grid) if len(axis) > 1]
    values = stacked[tuple(slice(None) if len(axis) > 1 else 0 for axis in grid)]
    if not kept:
        return lambda point: values
    inner = RegularGridInterpolator(tuple(grid[k] for k in kept), values, method="linear", bounds_error=True)
    return lambda point: inner(np.array([[point[k] for k in kept]]))[0]


def derive(base, vgs, width, overlap):
    current = np.maximum(base["id"], 1e-30)
    gm = base["gm"]
    return {
        "vgs": vgs,
        "id_w": current / width,
        "gm_id": gm / current,
        "gm_gds": gm / np.maximum(base["gds"], 1e-30),
        "gds_w": base["gds"] / width,
        "gmb_gm": base["gmbs"] / np.maximum(gm, 1e-30),
        "ft": gm / (2 * math.pi * np.maximum(base["cgg"], 1e-30)),
        "cgg_w": base["cgg"] / width,
        "cgs_w": base["cgs"] / width,
        "cgd_w": base["cgd"] / width,
        "vth": base["vth"],
        "vdsat": base["vdsat"],
        "cov_w": np.full_like(vgs, overlap / width, dtype=float),
    }


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table; run keigm char first")
    try:
        with open(path, "rb") as handle, np.load(handle, allow_pickle=False) as data:
            return Table({key: data[key] for key in data.files}, source=str(path))
    except TableError:
        raise
    except (zipfile.BadZipFile, zlib.error, OSError, ValueError, EOFError) as error:
        raise TableError(f"{path}: unreadable table ({error})") from None


@lru_cache(maxsize=64)
def _cached(path, stamp):
    return read(path)


def load(device, corner, root=TABLES, kit_name="sky130"):
    """The table of one device at one corner, as keigm char wrote it."""
    try:
        kit.check_kit(kit_name)
        name = char.short_name(device)
    except (kit.KitError, char.CharError) as error:
        raise TableError(str(error)) from None
    path = Path(root) / name / f"{corner}.npz"
    if not path.is_file():
        raise TableError(f"{path}: no table for {name} at {corner}; run keigm char first")
    table = _cached(str(path.resolve()), path.stat().st_mtime_ns)
    if table.device != name or table.corner != corner:
        raise TableError(f"{path} holds {table.device} at {table.corner}, not {name} at {corner}")
    return table


class Passives:
    """Resistance and MiM capacitance at one corner, from the two-point fits of keigm char."""

    def __init__(self, data, source="passives"):
        self.source = source
        try:
            if int(data["format"]) != char.FORMAT:
                raise TableError(f"{source}: format {data['format']}, this keigm reads {char.FORMAT}")
            kit.check_kit(str(data["kit"]))
            self.corner = str(data["corner"])
            self.resistors = {name: {key: float(value) for key, value in data[name].items()}
                              for name in char.RESISTORS}
            self.capacitor = {key: float(value) for key, value in data[char.CAPACITOR].items()}
        except KeyError as missing:
            raise TableError(f"{source}: lacks {missing}") from None
        except kit.KitError as error:
            raise TableError(f"{source}: {error}") from None
        except (TypeError, ValueError, AttributeError) as error:
            raise TableError(f"{source}: garbled ({error})") from None

    def resistance(self, model, w, l):
        name = model[len(kit.PREFIX):] if model.startswith(kit.PREFIX) else model
        if name not in self.resistors:
            raise TableError(f"{self.source}: no resistor {model}")
        fit = self.resistors[name]
        if abs(w - fit["w"]) > 1e-6:
            raise TableError(f"{self.source}: {name} is measured at W = {fit['w']:g} um only, not {w:g}")
        if not fit["l_min"] <= l <= fit["l_max"]:
            raise TableError(f"{self.source}: {name} L = {l:g} um is outside {fit['l_min']:g} to {fit['l_max']:g} um")
        return fit["ohm_fixed"] + fit["ohm_per_um"] * l

    def capacitance(self, w, l):
        fit = self.capacitor
        for side in (w, l):
            if not fit["side_min"] <= side <= fit["side_max"]:
                raise TableError(f"{self.source}: MiM side {side:g} um is outside {fit['side_min']:g} to "
                                 f"{fit['side_max']:g} um")
        return fit["f_per_um2"] * w * l + fit["f_per_um"] * 2 * (w + l)


def load_passives(corner, root=TABLES):
    import tomllib
    path = Path(root) / char.PASSIVES / f"{corner}.toml"
    if not path.is_file():
        raise TableError(f"{path}: no passives at {corner}; run keigm char --device passives first")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    passives = Passives(data, source=str(path))
    if passives.corner != corner:
        raise TableError(f"{path} holds the passives of {passives.corner}, not {corner}")
    return passives
