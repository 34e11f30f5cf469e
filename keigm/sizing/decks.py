import re
import shutil
import threading
from pathlib import Path

from .. import netlist, spec, spice
from .trials import SizingError, judge_nominal

BENCHES = ("diff_loop", "cmfb_loop", "op")

BACKENDS = ("session", "batch")

FIGURES = {
    "diff_loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
    "cmfb_loop": ("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db"),
    "op": ("total_ua", "cm_error_mv"),
}



# DECKS

def bench_circuit(bench_text, corner, load_pf):
    """A bench's netlist with the corner's supply and the spec's load."""
    lines, found = [], set()
    for line in bench_text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in (("vdd", f"{corner.vdd:g}"), ("cload", f"{load_pf:g}p")):
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                if count:
                    found.add(name)
        lines.append(line)
    missing = {"vdd", "cload"} - found
    if missing:
        raise SizingError(f"the bench sets no {' or '.join(sorted(missing))} in a .param line")
    return "\n".join(lines) + "\n"


def corner_deck(bench_text, corner, load_pf, params, subcircuit):
    title, rest = bench_text.split("\n", 1)
    return "\n".join([title, *corner.library_lines(), f".temp {corner.temp:g}", netlist.param_lines(params),
                      subcircuit, bench_circuit(rest, corner, load_pf)])


class Simulator:
    """Runs the three benches of a trial at its corners, in persistent sessions or in batch runs."""

    def __init__(self, spec_data, corners, root, backend="session", workers=1, seed=spice.SEED):
        if backend not in BACKENDS:
            raise SizingError(f"unknown backend '{backend}' ({', '.join(BACKENDS)})")
        self.spec, self.corners, self.root = spec_data, corners, Path(root)
        self.backend, self.seed = backend, seed
        self.benches = {}
        for bench in BENCHES:
            path = spec.ROOT / "benches" / f"{bench}.sp"
            if not path.is_file():
                raise SizingError(f"bench {path} is missing")
            self.benches[bench] = path.read_text()
        self.sessions = {}
        self.slots = list(range(workers))
        self.lock = threading.Lock()
        self.runs = 0

    def _session(self, slot, corner, params, subcircuit):
        key = (slot, corner.name)
        if key not in self.sessions:
            circuits, controls = {}, {}
            for bench, text in self.benches.items():
                circuit, control = spice.split_bench(corner_deck(text, corner, self.spec.load_pf, params, subcircuit))
                circuits[bench], controls[bench] = circuit, control
            folder = self.root / f"worker{slot}" / corner.name
            shutil.rmtree(folder, ignore_errors=True)
            self.sessions[key] = (spice.Session(circuits, folder, seed=self.seed), controls)
        return self.sessions[key]

    def run(self, slot, sizes, corner_names):
        """{corner: {bench.figure: value}} of one trial."""
        params, subcircuit = netlist.render_parametric(sizes)
        result = {}
        for name in corner_names:
            corner = self.corners[name]
            figures = {}
            if self.backend == "session":
                session, controls = self._session(slot, corner, params, subcircuit)
                for bench in BENCHES:
                    run = session.run(bench, params, controls[bench])
                    figures.update(_figures(bench, run))
            else:
                for bench, text in self.benches.items():
                    folder = self.root / f"worker{slot}" / f"{corner.name}_{bench}"
                    shutil.rmtree(folder, ignore_errors=True)
                    run = spice.run(corner_deck(text, corner, self.spec.load_pf, params, subcircuit), folder,
                                    f"{bench}.sp", self.seed)
                    figures.update(_figures(bench, run))
            with self.lock:
                self.runs += len(BENCHES)
            result[name] = figures
        return result

    def close(self):
        for session, _ in self.sessions.values():
            session.close()
        self.sessions.clear()


def _figures(bench, run):
    values = run.figures(FIGURES[bench])
    return {f"{bench}.{name}": values[name] for name in FIGURES[bench]}


def simulate(trial, simulator, spec_data, slot, corners=None):
    trial.figures = simulator.run(slot, trial.sizes, corners or spec_data.corners)
    judge_nominal(trial, spec_data)
    return trial
