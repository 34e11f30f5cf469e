#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))
from keigm import kit, mismatch  # noqa: E402
from keigm.layout.estimate import estimate  # noqa: E402
from swing_attempts import StudyError, sizes_variant  # noqa: E402

SIZES = ROOT / "design/gmc_cell/sizes.toml"
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
HAND = ("total_ua", "gm1_us", "c_out_pf", "ugf_mhz", "fold_pole_mhz", "pm_deg", "noise_nv", "cmfb_pm_deg",
        "cmfb_gm_db")

# ATTEMPTS
# the native pair has no model bin past L 0.905 um, so a larger gate area comes from more fingers of the
# same width at the same current, and its gm/ID rises instead of staying at 22
ATTEMPTS = {
    "adopted": ("the sizes of design/gmc_cell/sizes.toml", {}),
    "pair_2x": ("input pair xm1, xm2 from 41.12 / 0.89 um in 4 fingers to 82.24 / 0.905 um in 8 fingers",
                {"m1": {"w": 82.24, "l": 0.905, "nf": 8}, "m2": {"w": 82.24, "l": 0.905, "nf": 8}}),
    "pair_1p5x": ("input pair xm1, xm2 to 61.68 / 0.905 um in 6 fingers",
                  {"m1": {"w": 61.68, "l": 0.905, "nf": 6}, "m2": {"w": 61.68, "l": 0.905, "nf": 6}}),
    "pair_1p25x": ("input pair xm1, xm2 to 51.4 / 0.905 um in 5 fingers",
                   {"m1": {"w": 51.4, "l": 0.905, "nf": 5}, "m2": {"w": 51.4, "l": 0.905, "nf": 5}}),
}


def render(changes, folder, base=SIZES):
    """The netlist of the sizes file base with changes, rendered by keigm netlist into folder."""
    folder = Path(folder)
    sizes = folder / "sizes.toml"
    sizes.write_text(sizes_variant(Path(base).read_text(), changes))
    result = subprocess.run([sys.executable, "-m", "keigm", "netlist", str(sizes), "--out", str(folder / "cell")],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"keigm netlist failed: {result.stderr.strip()}")
    return folder / "cell" / "gmc_cell.spice"


def split(term_list, figure="offset_mv"):
    """Sigma of a figure and the shares of the input pair, the folding sources, the sinks and the rest."""
    sigma, parts = mismatch.budget(term_list, figure)
    groups = {"pair": ("xm1", "xm2"), "sources": ("xm3", "xm4"), "sinks": ("xm9", "xm10")}
    shares = dict.fromkeys([*groups, "rest"], 0.0)
    for name, variance in mismatch.group(parts):
        where = next((key for key, names in groups.items() if name in names), "rest")
        shares[where] += variance / sigma ** 2
    return sigma, shares


def hand_figures(output):
    """The hand model's printed figures by corner."""
    result, corner = {}, None
    for line in output.splitlines():
        match = re.match(r"hand model of \w+ at (\w+)", line)
        if match:
            corner = match[1]
            result[corner] = {}
            continue
        match = re.match(rf"(\w+) = ({NUMBER})$", line.strip())
        if match and corner is not None and match[1] in HAND:
            result[corner].setdefault(match[1], float(match[2]))
    if not result:
        raise StudyError("the hand model printed no corner")
    missing = [f"{name} at {corner}" for corner, figures in result.items() for name in HAND if name not in figures]
    if missing:
        raise StudyError("the hand model printed no " + ", ".join(missing[:4]))
    return result


def attempt(name, corners, base=SIZES):
    about, changes = ATTEMPTS[name]
    with tempfile.TemporaryDirectory() as folder:
        netlist = render(changes, folder, base)
        _, term_list = mismatch.run(netlist, kit.corners()["tt"])
        hand = subprocess.run([sys.executable, "-m", "keigm", "hand", str(netlist.parent), "--corners", corners],
                              cwd=ROOT, capture_output=True, text=True)
        if hand.returncode:
            raise StudyError(f"keigm hand failed on {name}: {hand.stderr.strip()}")
        outline = estimate(netlist.read_text())
    sigma, shares = split(term_list)
    return about, sigma, shares, hand_figures(hand.stdout), outline


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset sigma of gmc_cell's attempts by the linear budget at tt, "
                                                 "the hand model's rows and the estimated outline")
    parser.add_argument("names", nargs="*", default=list(ATTEMPTS))
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--sizes", default=str(SIZES), help="the sizes that the attempts change")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.names:
            if name not in ATTEMPTS:
                raise StudyError(f"no attempt {name}; known: {', '.join(ATTEMPTS)}")
            about, sigma, shares, hand, outline = attempt(name, arguments.corners, arguments.sizes)
            print(f"== {name}: {about}")
            print(f"offset sigma at tt {sigma:.3f} mV; " + ", ".join(f"{key} {100 * value:.1f} %"
                                                                      for key, value in shares.items()))
            print(f"outline by estimate {outline.width:.2f} x {outline.height:.2f} um, {outline.area:.0f} um2")
            for corner, figures in hand.items():
                print(f"{corner}: " + ", ".join(f"{key}={value:.4g}" for key, value in figures.items()))
    except (StudyError, mismatch.MismatchError, kit.KitError) as error:
        print(f"offset_attempts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
