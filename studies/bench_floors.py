#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent))
from keigm import spice  # noqa: E402
from keigm.checks import psrr_fft, swing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = re.compile(r"^\.include\s+\S*/libs\.ref/\S+$", re.M)

# BENCHES
# Each variant rewrites lines of the committed deck, each rewrite standing the given number of
# times. The first variant is the deck before the cut, against which every change is taken; a
# bench that was not cut has the committed deck there.
BENCHES = {
    "aggressor": {
        "points": ["ff_hot_sample_30", "tt_sample_1", "tt_sample_5", "ff_sample_30", "fs_sample_1",
                   "ss_sample_9", "sf_sample_7", "ss_cold_sample_12"],
        "figures": ("diff_peak_mv", "cm_peak_mv", "bounce_peak_mv"),
        "scale": 1e3,
        "units": "Figures in uV, changes in per cent of the first variant.",
        "relative": True,
        "variants": {
            "before (0.6 us, window 0.4 to 0.6 us)": [
                ("toggle=20n", "toggle=0.1u", 1),
                ("tran 10p 160n 0 100p", "tran 10p 0.6u 0 100p", 1),
                ("time ge 5n and time le 20n", "time ge 20n and time le 0.1u", 1),
                ("from=60n to=160n", "from=0.4u to=0.6u", 3),
            ],
            "adopted (160 ns, window 60 to 160 ns)": [],
            "window 40 to 140 ns": [
                ("tran 10p 160n 0 100p", "tran 10p 140n 0 100p", 1),
                ("from=60n to=160n", "from=40n to=140n", 3),
            ],
            "window 60 to 100 ns": [
                ("tran 10p 160n 0 100p", "tran 10p 100n 0 100p", 1),
                ("from=60n to=160n", "from=60n to=100n", 3),
            ],
            "adopted at reltol 1e-6": [(".options reltol=1e-5", ".options reltol=1e-6", 1)],
        },
    },
    "psrr": {
        "points": ["ss_cold_sample_18", "ss_cold_sample_25", "ss_cold_sample_3", "tt_sample_25",
                   "ss_sample_27", "ff_sample_30"],
        "figures": ("vdd_diff_fft_db", "method_delta_db", "vdd_diff_db"),
        "scale": 1,
        "units": "Figures and changes in dB.",
        "relative": False,
        "variants": {
            "before (4 us, then 8 periods at 5 ns)": [("tran 10n 6u 4u 10n", "tran 5n 12u 4u 5n", 1)],
            "adopted (4 us, then 2 periods at 10 ns)": [],
            "4 us, then 2 periods at 5 ns": [("tran 10n 6u 4u 10n", "tran 5n 6u 4u 5n", 1)],
            "4 us, then 2 periods at 20 ns": [("tran 10n 6u 4u 10n", "tran 20n 6u 4u 20n", 1)],
            "2 us, then 2 periods at 10 ns": [("tran 10n 6u 4u 10n", "tran 10n 4u 2u 10n", 1)],
        },
    },
    "startup": {
        "points": ["fs_ramp_100n_sample_4", "fs_ramp_100n_sample_20", "ss_cold_ramp_100n_sample_1",
                   "ff_hot_ramp_10u_sample_1", "tt_ramp_10u_sample_1"],
        "figures": ("settle_us", "settled"),
        "scale": 1,
        "units": "Figures and changes in us, settled as 1 or 0.",
        "relative": False,
        "variants": {
            "committed (20 ns step), not cut": [],
            "40 ns step": [("tran 10n $stop_time 0 20n", "tran 10n $stop_time 0 40n", 1)],
        },
    },
    "swing": {
        "points": ["ff_hot_sample_28", "ff_hot_sample_15", "ss_sample_18", "ss_sample_23", "tt_sample_1",
                   "ff_sample_13", "ss"],
        "figures": ("swing_vppd", "swing_1db_vppd", "peak_gain_db"),
        "scale": 1,
        "units": "Figures and changes in V, the peak gain in dB.",
        "relative": False,
        "variants": {
            "committed (rise over 90 us), not cut": [],
            "rise over 30 us": [
                ("pwl(0 0 5u 0 95u 0.9 275u -0.9)", "pwl(0 0 5u 0 35u 0.9 215u -0.9)", 1),
                ("tran 0.5u 275u 100u 0.5u", "tran 0.5u 215u 40u 0.5u", 1),
            ],
            "rise over 10 us": [
                ("pwl(0 0 5u 0 95u 0.9 275u -0.9)", "pwl(0 0 5u 0 15u 0.9 195u -0.9)", 1),
                ("tran 0.5u 275u 100u 0.5u", "tran 0.5u 195u 20u 0.5u", 1),
            ],
        },
    },
}
POST = {"psrr": lambda folder: psrr_fft.measure(folder, 1e6), "swing": swing.measure}
STATISTICS = re.compile(r"^(Transient timepoints|Transient iterations)\s*=\s*(\d+)", re.M)


def body(bench):
    """The committed deck as signoff runs it: no title line, no kit cells of its own, no .end."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    text = KIT_CELLS.sub("", "\n".join(lines))
    return re.sub(r"(?im)^\.end\s*\Z", "", text.rstrip() + "\n")


def rewritten(text, rewrites):
    for old, new, count in rewrites:
        if text.count(old) != count:
            raise ValueError(f"'{old}' stands {text.count(old)} times in the deck, not {count}")
        text = text.replace(old, new)
    return text


def deck(run_deck, bench_body):
    """signoff's deck of one point with the deck body between its models and its parameters replaced,
    and ngspice's counts of the transient printed at the end."""
    head, cells, rest = run_deck.partition(".include cells.spice\n")
    tail = rest.partition("\n.endc\n")[2]
    if not cells or not tail:
        raise ValueError("the run's deck has no '.include cells.spice' or no '.endc'")
    control = bench_body.replace("\n.endc", "\nrusage all\n.endc", 1)
    return f"{head}{cells}{control}{tail}"


def simulate(bench, point, name, text, run_folder, work):
    folder = Path(work) / bench / re.sub(r"\W+", "_", name).strip("_") / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((run_folder / "cells.spice").read_text())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(text, folder, "run.sp")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {key.lower(): value for key, value in result.figures().items()}
    if bench in POST:
        figures |= POST[bench](folder)
    counts = dict(STATISTICS.findall(result.log))
    return {
        "figures": figures,
        "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
        "timepoints": int(counts.get("Transient timepoints", 0)),
        "iterations": int(counts.get("Transient iterations", 0)),
    }


def logged(run_folder, names):
    """The figures that the run itself printed for this point, where its run.log has them."""
    found = {}
    for log in ("run.log", "post.log"):
        path = run_folder / log
        if path.is_file():
            for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.M):
                if name.lower() in names:
                    found[name.lower()] = float(value)
    return found


def study(bench, spec_folder, work):
    setup = BENCHES[bench]
    text = body(bench)
    results = {}
    for point in setup["points"]:
        run_folder = Path(spec_folder) / bench / point
        if not (run_folder / "run.sp").is_file():
            raise ValueError(f"{run_folder} holds no run.sp")
        for name, rewrites in setup["variants"].items():
            results[point, name] = simulate(bench, point, name, deck((run_folder / "run.sp").read_text(), rewritten(text, rewrites)),
                                            run_folder, work)
        results[point, "run"] = logged(run_folder, setup["figures"])
    return results


def change(setup, value, reference):
    if setup["relative"]:
        return f"{100 * (value / reference - 1):+.2f} %"
    return f"{value - reference:+.4f}"


def report(bench, results):
    setup = BENCHES[bench]
    names = list(setup["variants"])
    before = names[0]
    figures = setup["figures"]
    print(f"## {bench}")
    print()
    print(setup["units"] + " CPU is user and system time of ngspice alone, one run at a time.")
    print()
    print("| Sample | Variant | " + " | ".join(f"{name} | change" for name in figures) + " | time points | iterations | CPU (s) |")
    print("|---|---|" + "---|---|" * len(figures) + "---|---|---|")
    for point in setup["points"]:
        reference = results[point, before]["figures"]
        for name in names:
            result = results[point, name]
            cells = []
            for figure in figures:
                value = result["figures"][figure]
                cells += [f"{value * setup['scale']:.6g}", "" if name == before else change(setup, value, reference[figure])]
            print(f"| {point.replace('_sample_', ' #')} | {name} | " + " | ".join(cells)
                  + f" | {result['timepoints']} | {result['iterations']} | {result['cpu_s']:.2f} |")
    print()
    print("| Variant | " + " | ".join(f"largest change of {name}" for name in figures) + " | time points | CPU |")
    print("|---|" + "---|" * len(figures) + "---|---|")
    for name in names[1:]:
        cells = []
        for figure in figures:
            changes = [(results[point, name]["figures"][figure], results[point, before]["figures"][figure]) for point in setup["points"]]
            worst = max(changes, key=lambda pair: abs(pair[0] / pair[1] - 1) if setup["relative"] else abs(pair[0] - pair[1]))
            cells.append(change(setup, *worst))
        points = sum(results[point, name]["timepoints"] for point in setup["points"])
        cpu = sum(results[point, name]["cpu_s"] for point in setup["points"])
        points_before = sum(results[point, before]["timepoints"] for point in setup["points"])
        cpu_before = sum(results[point, before]["cpu_s"] for point in setup["points"])
        print(f"| {name} | " + " | ".join(cells) + f" | {points / points_before:.3f} of the first | {cpu / cpu_before:.3f} of the first |")
    print()
    same = [point for point in setup["points"] if results[point, "run"]
            and all(abs(results[point, before]["figures"][key] - value) <= 5e-6 * abs(value) for key, value in results[point, "run"].items())]
    print(f"The first variant gives the run's own figures to the 6 digits that it prints on {len(same)} of {len(setup['points'])} samples"
          f"{'' if len(same) == len(setup['points']) else ': ' + ', '.join(sorted(set(setup['points']) - set(same)))}.")
    print()


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="the figures of the cut benches against their decks before the cut, "
                                                 "on chosen samples of a signoff run")
    parser.add_argument("spec", help="the spec folder of a signoff run, whose decks give each sample's models and seed")
    parser.add_argument("work", help="a folder for the study's runs")
    parser.add_argument("--bench", default=",".join(BENCHES), help="benches, with commas between them")
    arguments = parser.parse_args()
    for name in arguments.bench.split(","):
        try:
            report(name, study(name, arguments.spec, arguments.work))
        except (ValueError, KeyError, spice.SpiceError, psrr_fft.FftError, swing.SwingError) as error:
            sys.exit(f"bench_floors: {name}: {error}")
