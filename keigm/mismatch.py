import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice

STEP = 1e-3  # volts of threshold shift per device
FIGURES = ("total_ua", "cm_mv", "offset_mv")
# A 1 mV gate step moves the outputs by a few mV at most. More means that the step's operating
# point left the base solution (ngspice found another state), so the step is tried the other way.
JUMP = {"total_ua": None, "cm_mv": 50.0, "offset_mv": 50.0}
JUMP_CURRENT = 0.05  # of the base current


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Term:
    instance: str
    sigma_vth_mv: float
    slopes: dict  # figure -> change per mV of threshold shift


def sigma_vth_mv(model, w, l):
    """Threshold sigma of one instance from the catalogue's Avt (mV um)."""
    entry = kit.device(model)
    if entry.kind not in ("nmos", "pmos"):
        raise MismatchError(f"{model} has no threshold")
    if w <= 0 or l <= 0:
        raise MismatchError(f"{model}: W and L must be positive, not {w} and {l}")
    return entry.avt_mv_um / math.sqrt(w * l)


def with_gate_sources(netlist_text):
    """The netlist with a zero-volt source in series with every MOS gate, and their names."""
    lines, names = [], []
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5]:
            instance, drain, gate, source, body = words[:5]
            inner = f"g_{instance}"
            lines.append(" ".join([instance, drain, inner, source, body, *words[5:]]))
            lines.append(f"vmm_{instance} {inner} {gate} dc 0")
            names.append((instance, words[5], words[6:]))
        else:
            lines.append(line)
    if not names:
        raise MismatchError("the netlist has no MOS instance")
    return "\n".join(lines) + "\n", names


def deck(netlist_text, corner, names, cell="gmc_cell", step=STEP):
    out = [f"* mismatch budget of {cell} at {corner.name}", *corner.library_lines(), f".temp {corner.temp}",
           netlist_text, f"vdd vdda 0 {corner.vdd}", "vcm vcm 0 0.5",
           f"xdut outn outp outp outn outp outn vcm vdda 0 {cell}", "cl1 outp 0 1p", "cl2 outn 0 1p",
           # the same start as the benches, away from the false solution with X at 0 V
           ".nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.ca)=0.8 v(xdut.cb)=0.8",
           ".control", "op", "echo base $&i(vdd) $&v(outp) $&v(outn) $&v(vcm)"]
    for instance, _, _ in names:
        source = f"@v.xdut.vmm_{instance}[dc]"
        out += [f"alter {source} = {step}", "op",
                f"echo step {instance} $&i(vdd) $&v(outp) $&v(outn) $&v(vcm)", f"alter {source} = 0"]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def _figures(current, outp, outn, vcm):
    return {"total_ua": -current * 1e6, "cm_mv": ((outp + outn) / 2 - vcm) * 1e3, "offset_mv": (outp - outn) * 1e3}


def parse(output, names):
    """Figures of the base run and of every step from the echo lines; anything missing fails."""
    base, steps = None, {}
    for line in output.splitlines():
        words = line.split()
        try:
            if words[:1] == ["base"] and len(words) == 5:
                base = _figures(*map(float, words[1:]))
            elif words[:1] == ["step"] and len(words) == 6:
                steps[words[1]] = _figures(*map(float, words[2:]))
        except ValueError:
            raise MismatchError(f"unparsed ngspice line: {line.strip()}") from None
    if base is None:
        raise MismatchError("ngspice printed no operating point")
    missing = [instance for instance, _, _ in names if instance not in steps]
    if missing:
        raise MismatchError(f"ngspice printed no step for {', '.join(missing[:5])}")
    return base, steps


def jumped(base, steps):
    """Instances whose step left the base operating point."""
    found = []
    for instance, figures in steps.items():
        if abs(figures["total_ua"] - base["total_ua"]) > JUMP_CURRENT * abs(base["total_ua"]) or any(
                abs(figures[figure] - base[figure]) > limit for figure, limit in JUMP.items() if limit):
            found.append(instance)
    return found


def terms(base, steps, names, step_of=None):
    """Slopes per mV of threshold; step_of gives the step in volts of an instance that was not stepped by STEP."""
    result = []
    for instance, model, params in names:
        sizes = dict(word.split("=", 1) for word in params if "=" in word)
        sigma = sigma_vth_mv(model, float(sizes["w"]), float(sizes["l"]))
        step = (step_of or {}).get(instance, STEP)
        slopes = {figure: (steps[instance][figure] - base[figure]) / (step * 1e3) for figure in FIGURES}
        result.append(Term(instance, sigma, slopes))
    return result


def budget(term_list, figure):
    """Sigma of a figure and every term's share, largest first."""
    if figure not in FIGURES:
        raise MismatchError(f"no figure {figure}")
    parts = sorted(((term.instance, (term.slopes[figure] * term.sigma_vth_mv) ** 2) for term in term_list),
                   key=lambda part: part[1], reverse=True)
    return math.sqrt(sum(variance for _, variance in parts)), parts


def group(parts):
    """Variance shares summed over the fingers of one device (xm3_1 to xm3_15 become xm3)."""
    totals = {}
    for instance, variance in parts:
        name = re.sub(r"_\d+$", "", instance)
        totals[name] = totals.get(name, 0.0) + variance
    return sorted(totals.items(), key=lambda item: item[1], reverse=True)


def run(netlist_path, corner):
    path = Path(netlist_path)
    if not path.is_file():
        raise MismatchError(f"netlist {path} is missing")
    text, names = with_gate_sources(path.read_text())

    def simulate(listed, step):
        with tempfile.TemporaryDirectory() as folder:
            try:
                result = spice.run(deck(text, corner, listed, step=step), Path(folder), "budget.sp")
            except spice.SpiceError as error:
                raise MismatchError(f"ngspice failed on {path.name}: {error}") from None
        return parse(result.log, listed)

    base, steps = simulate(names, STEP)
    step_of = {}
    retry = [entry for entry in names if entry[0] in jumped(base, steps)]
    if retry:
        again_base, again = simulate(retry, -STEP)
        still = jumped(again_base, again) + jumped(base, {instance: again[instance] for instance in again})
        if still:
            raise MismatchError(f"a 1 mV step on {', '.join(sorted(set(still))[:5])} leaves the operating point "
                                f"at {corner.name} either way, so the budget is not linear there")
        steps.update(again)
        step_of = {instance: -STEP for instance, _, _ in retry}
    return base, terms(base, steps, names, step_of)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="linear mismatch budget of a rendered gmc_cell")
    parser.add_argument("netlist", nargs="?", default="build/gmc_cell/gmc_cell.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--top", type=int, default=8)
    arguments = parser.parse_args(argv)
    corners = kit.corners()
    if arguments.corner not in corners:
        raise SystemExit(f"no corner {arguments.corner}; the lock names {', '.join(corners)}")
    base, term_list = run(arguments.netlist, corners[arguments.corner])
    print(f"== {arguments.corner}: total {base['total_ua']:.3f} uA, cm error {base['cm_mv']:.3f} mV")
    for figure in FIGURES:
        sigma, parts = budget(term_list, figure)
        relative = f" ({100 * sigma / base['total_ua']:.2f} % of the mean)" if figure == "total_ua" else ""
        print(f"{figure} sigma {sigma:.4g}{relative}")
        for name, variance in group(parts)[:arguments.top]:
            print(f"    {name:8s} {100 * variance / sigma ** 2:5.1f} %")


if __name__ == "__main__":
    main()
