import argparse
import io
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from ..views import model

OSDI = model.ROOT / "build/gmc_cell/views/gmc_cell.osdi"

# figure: (kind of difference, limit, unit)
TOLERANCES = {
    "dc_gain_db": ("abs", 1.0, "dB"),
    "ugf_mhz": ("rel", 0.10, "MHz"),
    "pm_deg": ("abs", 5.0, "deg"),
    "out_cm_mv": ("abs", 10.0, "mV"),
    "total_ua": ("rel", 0.05, "uA"),
}
BENCH_FIGURES = {"diff_loop": ("dc_gain_db", "ugf_mhz", "pm_deg"), "op": ("out_cm_mv", "total_ua")}


class MatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    corner: str
    figure: str
    transistor: float
    model: float

    @property
    def difference(self):
        kind = TOLERANCES[self.figure][0]
        if kind == "abs":
            return self.model - self.transistor
        if self.transistor == 0:
            return math.inf
        return (self.model - self.transistor) / abs(self.transistor)

    @property
    def passed(self):
        limit = TOLERANCES[self.figure][1]
        return math.isfinite(self.difference) and abs(self.difference) <= limit

    def line(self):
        kind, limit, unit = TOLERANCES[self.figure]
        if kind == "abs":
            apart = f"{self.difference:+.3g} {unit} (limit {limit:g} {unit})"
        else:
            apart = f"{self.difference * 100:+.3g} % (limit {limit * 100:g} %)"
        return (f"{self.corner} {self.figure}: transistor {self.transistor:.5g} {unit}, model {self.model:.5g} "
                f"{unit}, {apart}: {'PASS' if self.passed else 'FAIL'}")


def compare(corner, figure, transistor, model_value):
    if figure not in TOLERANCES:
        raise MatchError(f"no tolerance for figure {figure}")
    return Comparison(corner, figure, transistor, model_value)


# DECKS

def model_header(values, corner):
    """The corner's .model card and a gmc_cell subcircuit around the OSDI instance."""
    return (model.model_card(corner, values)
            + f".subckt {model.MODULE} {model.PORTS}\nndut {model.PORTS} {model.model_name(corner)}\n"
            + f".ends {model.MODULE}\n")


def without_inner_nodesets(circuit):
    """The bench's circuit with the nodesets on the transistor netlist's inner nodes left out."""
    lines = []
    for line in circuit.splitlines():
        if line.lower().startswith(".nodeset"):
            terms = [term for term in re.findall(r"v\([^)]*\)\s*=\s*\S+", line, re.I) if "." not in term.split(")")[0]]
            line = ".nodeset " + " ".join(terms) if terms else "* nodesets on inner nodes left out"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bench_decks(corner, netlist_text, values, osdi):
    """{(view, bench): deck} of the diff_loop and op benches on the transistor netlist and on the model."""
    result = {}
    for name in BENCH_FIGURES:
        title, circuit, control = model.bench(name, corner)
        if name == "op":
            control = model.op_control(control)
        result[("transistor", name)] = model.transistor_deck(title, netlist_text, circuit, control, corner)
        result[("model", name)] = (f"{title}\n.temp {corner.temp:g}\n{model_header(values, corner.name)}"
                                   f"{without_inner_nodesets(circuit)}.control\npre_osdi {Path(osdi).resolve()}\n"
                                   f"{control}.endc\n.end\n")
    return result


def run_corner(corner, netlist_text, values, osdi, folder, workers=2):
    """{view: {figure: value}} at one corner."""
    decks = bench_decks(corner, netlist_text, values, osdi)
    jobs = [(f"{view}_{name}", text) for (view, name), text in decks.items()]
    batch = spice.Batch(Path(folder) / corner.name, workers=workers, label=f"model match at {corner.name}",
                        stream=io.StringIO())

    def read(run):
        bench = run.deck.stem.split("_", 1)[1]
        return run.figures(BENCH_FIGURES[bench])

    figures = {"transistor": {}, "model": {}}
    for (view, _), found in zip(decks, batch.map(jobs, read)):
        figures[view].update(found)
    return figures


def inputs(netlist, params, osdi):
    """The netlist's text and the parameter cards; a MatchError says which input is missing or unreadable."""
    if not Path(osdi).is_file():
        raise MatchError(f"compiled model {osdi} is missing; make model-check compiles views/gmc_cell.va with openvaf")
    try:
        return model.read_netlist(netlist), model.read_params(params)
    except model.ModelError as error:
        raise MatchError(str(error)) from None


def check_corner(name, netlist_text, cards, osdi, folder, workers=2):
    """The comparisons of one corner; a MatchError says why the corner cannot run."""
    try:
        corner = kit.corners().get(name)
    except kit.KitError as error:
        raise MatchError(str(error)) from None
    if corner is None:
        raise MatchError(f"unknown corner '{name}'")
    if name not in cards:
        raise MatchError(f"the parameter file has no card for corner {name}")
    try:
        figures = run_corner(corner, netlist_text, cards[name], osdi, folder, workers)
    except (spice.SpiceError, model.ModelError, kit.KitError) as error:
        raise MatchError(str(error)) from None
    return [compare(name, figure, figures["transistor"][figure], figures["model"][figure]) for figure in TOLERANCES]


def verdict(comparisons, failures=()):
    """PASS only with at least one comparison, every one within its tolerance, and no corner that could not run."""
    return bool(comparisons) and not failures and all(comparison.passed for comparison in comparisons)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the gmc_cell Verilog-A model with the transistor "
                                                 "netlist on the diff_loop and op benches")
    parser.add_argument("--netlist", default=str(model.NETLIST))
    parser.add_argument("--params", default=str(model.PARAMS))
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--corners", default=",".join(model.CORNERS))
    parser.add_argument("--out", help="folder for the decks and logs (default a temporary one)")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]

    comparisons, failures = [], []
    try:
        if not corners:
            raise MatchError("no corner given")
        netlist_text, cards = inputs(arguments.netlist, arguments.params, arguments.osdi)
    except MatchError as error:
        print(f"model match: cannot run: {error}")
        print("model match: FAIL")
        return 1

    with tempfile.TemporaryDirectory(prefix="keigm-model-match-") as scratch:
        for name in corners:
            try:
                found = check_corner(name, netlist_text, cards, arguments.osdi, arguments.out or scratch,
                                     arguments.workers)
            except MatchError as error:
                failures.append(name)
                print(f"{name}: cannot run: {error}: FAIL", flush=True)
                continue
            for comparison in found:
                print(comparison.line(), flush=True)
            comparisons += found
    passed = verdict(comparisons, failures)
    print(f"model match: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
