#!/usr/bin/env python3
import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keigm import handmodel, kit, lookup, netlist, settling, spice  # noqa: E402
from keigm.topology import folded_cascode as topology  # noqa: E402

WORK = ROOT / "build" / "study_cm_settling"
ATTEMPTS = ("tpe_seed7", "pymoo_seed7", "pymoo_seed11")
SIZING_CORNERS = ("tt", "ss", "ss_cold", "ff_hot")
TRACED = ("pymoo_seed11", 160, "fs", 13)  # attempt, trial, corner, sample
NODES = ("vdda", "outp", "outn", "x", "xd", "bpc", "bnc", "nbt", "bp", "ca", "cb", "na", "nb", "su")
SHOWN = ("cm", "x", "xd", "nb", "ca", "cb", "bnc", "bpc", "nbt", "bp", "su")
CYCLE_UV = 1e4  # peak to peak of the common mode over the last 2 us that marks a limit cycle
WORKERS = 3
PORTS = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"


class StudyError(RuntimeError):
    pass


# TRIALS OF THE ATTEMPTS

def on_target(path, statuses=("on target",)):
    """{trial: (variables, CMFB phase margin, status)} of the seed and every trial of a trials.csv whose status
    is one of statuses (by default those on target at every sizing corner)."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    names = [variable.name for variable in topology.VARIABLES]
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"trial", "status", "worst_cmfb_pm_deg", *names} - set(reader.fieldnames or ())
        if missing:
            raise StudyError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, row in enumerate(reader, 2):
            if row["status"] not in statuses and row["trial"] != "0":
                continue
            try:
                values = {variable.name: (int(float(row[variable.name])) if variable.integer
                                          else float(row[variable.name])) for variable in topology.VARIABLES}
                found[int(row["trial"])] = (values, float(row["worst_cmfb_pm_deg"]), row["status"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}, line {number}: cannot read the trial") from None
    if 0 not in found:
        raise StudyError(f"{path} holds no seed (trial 0)")
    return found


def settle_at_corners(name, sizes, corners):
    verdict, figures = settling.check(sizes, corners, WORK / "step" / name)
    return verdict, {corner: figures[corner]["cm_step.tail_pp_uv"] for corner in corners}


# THE TRACED SAMPLE

def write_config(folder, schematic, benches):
    entries = "".join(f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n' + (
        'post = "python3 -m keigm.checks.psrr_fft"\n' if bench == "psrr" else "") for bench in benches)
    path = folder / "signoff.toml"
    path.write_text(f'include = "signoff/gmc_cell.limits.toml"\nname = "study_cm_settling"\n\n[[cell]]\n'
                    f'name = "gmc_cell"\nschematic = "{schematic.relative_to(ROOT)}"\nports = "{PORTS}"\n{entries}')
    return path


def signoff_sim(config, bench, corner, out, samples=30):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", "--corner", corner,
               "--samples", str(samples), "-j", str(WORKERS), "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout:
        raise StudyError(f"{' '.join(command)} exited with {done.returncode}: {(done.stderr or done.stdout)[-400:]}")
    return " ".join(command), done.stdout


def rerun(sample, folder, control, edits=()):
    """The sample's own deck (cells and mismatch seed as signoff wrote them) with another control block."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(sample / "cells.spice", folder / "cells.spice")
    text = (sample / "run.sp").read_text()
    for old, new in edits:
        if old not in text:
            raise StudyError(f"{sample}/run.sp holds no '{old}'")
        text = text.replace(old, new)
    text, count = re.subn(r"^\.control\n.*?^\.endc\n", lambda _: f".control\n{control.strip()}\n.endc\n", text,
                          flags=re.S | re.M)
    if count != 1:
        raise StudyError(f"{sample}/run.sp has {count} control blocks, not one")
    path = folder / "run.sp"
    path.write_text(text)
    spice.write_spiceinit(folder)
    # HOME points at the run folder so that no user .spiceinit is read
    done = subprocess.run([spice.ngspice(), "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(folder.resolve())})
    spice.check(path, done.stderr + "\n" + done.stdout, done.returncode)
    return done.stdout


def read_columns(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise StudyError(f"{path} holds {data.shape} values, not time and value of {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def printed_nodes(log, names):
    """Node voltages of a `print all` after op, by the names given."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^v\(([\w.#]+)\)\s*=\s*(\S+)$", line.strip()) or re.match(r"^([\w.#]+)\s*=\s*(\S+)$",
                                                                                 line.strip())
        if match:
            found[match.group(1).removeprefix("xdut.")] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"the op printed no {', '.join(missing)}")
    return found


def fit_mode(times, values, start, stop):
    """Frequency and exponent of the damped or growing sine that the record holds between start and stop."""
    from scipy.optimize import curve_fit
    window = (times >= start) & (times <= stop)
    t, y = times[window] - start, values[window]
    if len(t) < 50:
        raise StudyError(f"{len(t)} points between {start} and {stop} s")
    y = y - y.mean()
    if not np.any(y):
        raise StudyError("the record is flat")
    spectrum = np.abs(np.fft.rfft(y * np.hanning(len(y))))
    frequency = np.fft.rfftfreq(len(y), t[1] - t[0])[np.argmax(spectrum[1:]) + 1]

    def model(t, amplitude, sigma, omega, phase, offset):
        return amplitude * np.exp(sigma * t) * np.cos(omega * t + phase) + offset

    best = None
    for phase in np.linspace(0, 2 * np.pi, 6, endpoint=False):
        for sigma in (-2e6, -3e5, 1e6):
            try:
                found, _ = curve_fit(model, t, y, p0=[np.abs(y).max(), sigma, 2 * np.pi * frequency, phase, 0],
                                     maxfev=20000)
            except RuntimeError:
                continue
            residual = np.sum((model(t, *found) - y) ** 2)
            if best is None or residual < best[0]:
                best = (residual, found)
    if best is None:
        raise StudyError("no damped sine fits the record")
    residual, (amplitude, sigma, omega, _, _) = best
    return omega / 2 / math.pi, sigma, abs(amplitude), math.sqrt(residual / np.sum(y ** 2))


def trace(out):
    attempt, trial, corner, sample = TRACED
    folder = WORK / "trace"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    values = on_target(ROOT / "studies/search_attempts" / attempt / "trials.csv")[trial][0]
    tables = handmodel.Tables(kit.corners()["tt"], lookup.TABLES)
    sizes = topology.design(values, tables)
    schematic = folder / "gmc_cell.spice"
    schematic.write_text(netlist.render(sizes))
    config = write_config(folder, schematic, ("psrr", "cmfb_loop"))

    command, printed = signoff_sim(config, "psrr", corner, folder / "psrr")
    out(f"Trial {trial} of {attempt}, drawn again from its variables: {command}")
    for line in printed.splitlines():
        if line.startswith("row psrr_methods_agree"):
            out(f"  {line}")
    run_folder = folder / "psrr" / "spec" / "psrr" / f"{corner}_sample_{sample}"
    post = dict(re.findall(r"^(\w+) = (\S+)$", (run_folder / "post.log").read_text(), re.M))
    log = dict(re.findall(r"^(\w+) = (\S+)$", (run_folder / "run.log").read_text(), re.M))
    out(f"  {corner} sample {sample}: .ac {float(log['vdd_diff_db']):.1f} dB, transient FFT "
        f"{float(post['vdd_diff_fft_db']):.1f} dB, difference {float(post['method_delta_db']):.1f} dB")

    # op against the start of the transient, with and without the supply sine
    vectors = " ".join(f"v({name})" if name in ("vdda", "outp", "outn") else f"v(xdut.{name})" for name in NODES)
    control = f"op\nprint {vectors}\ntran 5n 12u 0 5n\nlinearize {vectors}\nwrdata nodes.txt {vectors}\n"
    runs = {}
    for label, ripple in (("with the 10 mV sine", "10m"), ("without the sine", "0")):
        sub = folder / f"sample_{ripple}"
        log_text = rerun(run_folder, sub, control, [("ripple=10m", f"ripple={ripple}")])
        op = printed_nodes(log_text, NODES)
        times, columns = read_columns(sub / "nodes.txt", NODES)
        columns["cm"] = (columns["outp"] + columns["outn"]) / 2
        start = max(abs(columns[name][0] - op[name]) for name in NODES)
        out(f"\nSample {sample} {label}: the transient starts within {start * 1e6:.3g} uV of the .op on every node "
            f"(X {op['x'] * 1e3:.3f} mV, output common mode {(op['outp'] + op['outn']) / 2 * 1e3:.3f} mV)")
        out("Mean and, in brackets, peak to peak of each 0.5 us, mV")
        out("| t (us) | " + " | ".join(SHOWN) + " |")
        out("|---" * (len(SHOWN) + 1) + "|")
        step = int(round(0.5e-6 / (times[1] - times[0])))
        for index in range(0, len(times) - 1, step):
            part = slice(index, index + step)
            out(f"| {times[index] * 1e6:.1f} | " + " | ".join(
                f"{columns[name][part].mean() * 1e3:.3f} ({np.ptp(columns[name][part]) * 1e3:.3g})" for name in SHOWN)
                + " |")
        runs[ripple] = (times, columns)

    times, columns = runs["0"]
    out("\nThe mode that grows without the sine, fitted from 6 to 9.5 us as A exp(sigma t) cos(2 pi f t + phi)")
    for name in ("x", "cm", "nb", "xd"):
        frequency, sigma, amplitude, residual = fit_mode(times, columns[name], 6e-6, 9.5e-6)
        out(f"  {name}: f {frequency / 1e6:.2f} MHz, sigma {sigma:+.3g} /s (1/sigma {1e6 / sigma:+.2f} us), "
            f"{amplitude * 1e6:.3g} uV at 6 us, residual {residual:.2g}")

    # the loop gain of the cmfb_loop bench on the same sample
    command, printed = signoff_sim(config, "cmfb_loop", corner, folder / "cmfb_loop")
    loop_folder = folder / "cmfb_loop" / "spec" / "cmfb_loop" / f"{corner}_sample_{sample}"
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", (loop_folder / "run.log").read_text(), re.M))
    bench_control = (ROOT / "benches/cmfb_loop.sp").read_text().split(".control\n")[1].split(".endc")[0]
    rerun(loop_folder, folder / "loop", bench_control + "wrdata loop.txt loop_db loop_deg\n")
    times_loop, loop = read_columns(folder / "loop" / "loop.txt", ("db", "deg"))
    out(f"\ncmfb_loop on sample {sample} ({command}): ugf {float(figures['ugf_mhz']):.2f} MHz, "
        f"pm {float(figures['pm_deg']):.1f} deg at that first crossing")
    out("| f (MHz) | loop gain (dB) | phase (deg) |")
    out("|---|---|---|")
    for frequency, gain, phase in zip(times_loop, loop["db"], loop["deg"]):
        if 2e6 <= frequency <= 2e7:
            out(f"| {frequency / 1e6:.2f} | {gain:.2f} | {phase:.1f} |")


# THE FIGURE OVER THE ATTEMPTS

def survey(out):
    corners = {name: kit.corners()[name] for name in SIZING_CORNERS}
    tables = handmodel.Tables(kit.corners()["tt"], lookup.TABLES)
    jobs = [("adopted", "design/gmc_cell/sizes.toml", netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml"), None,
             "in place")]
    for attempt in ATTEMPTS:
        for trial, (values, cmfb_pm, status) in on_target(ROOT / "studies/search_attempts" / attempt
                                                          / "trials.csv").items():
            if trial == 0 and attempt != ATTEMPTS[0]:
                continue  # the same seed in every attempt
            jobs.append((f"{attempt}_{trial}", f"{attempt} {trial}", topology.design(values, tables), cmfb_pm,
                         status))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: settle_at_corners(job[0], job[2], corners), jobs))

    out(f"\ncm_step at {', '.join(SIZING_CORNERS)} without mismatch: the longest settle_us over the four corners "
        f"against {settling.LIMIT_US:g} us; a limit cycle is a common mode of more than {CYCLE_UV:g} uV peak to peak "
        "over the last 2 us")
    out("| Design | Status | CMFB phase margin of the search (deg) | settle_us | at | limit cycle at |")
    out("|---|---|---|---|---|---|")
    count = {"held": 0, "missed": 0, "cycles": 0}
    for (_, label, _, cmfb_pm, status), (verdict, tails) in zip(jobs, results):
        cycles = [corner for corner, tail in tails.items() if tail > CYCLE_UV]
        pm = "" if cmfb_pm is None else f"{cmfb_pm:.1f}"
        out(f"| {label} | {status} | {pm} | {verdict.value:.2f} | {verdict.corner} | {', '.join(cycles) or 'none'} |")
        if status == "on target":
            count["held" if verdict.hit else "missed"] += 1
            count["cycles"] += bool(cycles)
    out(f"\nOf {count['held'] + count['missed']} trials on target, {count['held']} settle within "
        f"{settling.LIMIT_US:g} us at every sizing corner, {count['missed']} do not, and {count['cycles']} of them "
        "hold a limit cycle at one corner or more.")


def scatter(out):
    """cm_step at tt on every trial simulated off target, by the CMFB phase margin that the search read."""
    corners = {"tt": kit.corners()["tt"]}
    tables = handmodel.Tables(corners["tt"], lookup.TABLES)
    jobs = []
    for attempt in ATTEMPTS:
        for trial, (values, cmfb_pm, status) in on_target(ROOT / "studies/search_attempts" / attempt / "trials.csv",
                                                          ("off target",)).items():
            if trial:
                jobs.append((f"{attempt}_{trial}_off", topology.design(values, tables), cmfb_pm))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: settle_at_corners(job[0], job[1], corners), jobs))
    bins = ((-180, 0), (0, 80), (80, 82.1), (82.1, 85), (85, 90), (90, 180))
    out(f"\ncm_step at tt without mismatch on the {len(jobs)} trials simulated off target, by the worst CMFB phase "
        "margin that the search read at the sizing corners (its target is 82.1 deg)")
    outside = [pm for _, _, pm in jobs if not any(low <= pm < high for low, high in bins)]
    if outside:
        raise StudyError(f"CMFB phase margins outside the table: {outside}")
    out("| CMFB phase margin (deg) | trials | settle within 4 us | limit cycle |")
    out("|---|---|---|---|")
    for low, high in bins:
        chosen = [(verdict, tails) for (_, _, pm), (verdict, tails) in zip(jobs, results) if low <= pm < high]
        out(f"| {low:g} to {high:g} | {len(chosen)} | {sum(verdict.hit for verdict, _ in chosen)} | "
            f"{sum(tails['tt'] > CYCLE_UV for _, tails in chosen)} |")


def run_deck(text, folder, name):
    shutil.rmtree(folder, ignore_errors=True)
    return spice.run(text, folder, name)


def damping(out):
    """The ringing of the common mode after the step on the adopted design and the seed, fitted from 0.6 to 4 us."""
    tables = handmodel.Tables(kit.corners()["tt"], lookup.TABLES)
    designs = {"adopted": netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml"),
               "seed": topology.design(on_target(ROOT / "studies/search_attempts" / ATTEMPTS[0] / "trials.csv")[0][0],
                                       tables)}
    out("\nThe ringing after the step, fitted from 0.6 to 4 us as A exp(sigma t) cos(2 pi f t + phi) + c")
    out("| Design | Corner | settle_us | f (MHz) | 1/sigma (us) | damping ratio | residual |")
    out("|---|---|---|---|---|---|---|")
    for name, sizes in designs.items():
        for corner in SIZING_CORNERS:
            text = settling.deck(netlist.render(sizes), kit.corners()[corner])
            text = text.replace("print settle_us tail_pp_uv\n", "print settle_us tail_pp_uv\nlinearize cm\nwrdata step.txt cm\n")
            folder = WORK / "damping" / name / corner
            run = run_deck(text, folder, "cm_step.sp")
            times, columns = read_columns(folder / "step.txt", ("cm",))
            frequency, sigma, _, residual = fit_mode(times, columns["cm"], 0.6e-6, 4e-6)
            ratio = -sigma / math.hypot(sigma, 2 * math.pi * frequency)
            out(f"| {name} | {corner} | {run.figures(['settle_us'])['settle_us']:.2f} | {frequency / 1e6:.2f} | "
                f"{-1e6 / sigma:.3f} | {ratio:.3f} | {residual:.2g} |")


VARIANTS = (
    ("as drawn", None),
    ("50 fF more on X", lambda text: text.replace(".ends gmc_cell", "cstudy x VSSA 50f\n.ends gmc_cell")),
    ("200 fF more on X", lambda text: text.replace(".ends gmc_cell", "cstudy x VSSA 200f\n.ends gmc_cell")),
    ("50 fF more on nb", lambda text: text.replace(".ends gmc_cell", "cstudy nb VSSA 50f\n.ends gmc_cell")),
    ("compensation capacitors at half", lambda text: re.sub(
        r"^(xcc[ab] .* w=)(\S+) l=(\S+)", lambda m: f"{m[1]}{float(m[2]) / 2 ** 0.5:.2f} l={float(m[3]) / 2 ** 0.5:.2f}",
        text, flags=re.M)),
    ("compensation capacitors at twice", lambda text: re.sub(
        r"^(xcc[ab] .* w=)(\S+) l=(\S+)", lambda m: f"{m[1]}{float(m[2]) * 2 ** 0.5:.2f} l={float(m[3]) * 2 ** 0.5:.2f}",
        text, flags=re.M)),
)


def variants(out):
    """Which capacitance sets the ringing: one change at a time on the netlist, at tt."""
    tt = kit.corners()["tt"]
    designs = {"adopted": netlist.read_sizes(ROOT / "design/gmc_cell/sizes.toml"),
               "trial 160": netlist.read_sizes(ROOT / "tests/cases/sizes_trial160.toml")}
    out("\nOne change at a time on the netlist at tt: cm_step and the first crossing that cmfb_loop reads")
    out("| Design | Change | settle_us | tail_pp_uv | cmfb_loop ugf_mhz | cmfb_loop pm_deg |")
    out("|---|---|---|---|---|---|")
    for name, sizes in designs.items():
        base = netlist.render(sizes)
        for label, change in VARIANTS:
            text = change(base) if change else base
            if change and text == base:
                raise StudyError(f"{label} changes nothing in the netlist of {name}")
            folder = WORK / "variants" / re.sub(r"\W+", "_", f"{name} {label}")
            step = run_deck(settling.deck(text, tt), folder / "step", "cm_step.sp").figures(settling.FIGURES)
            loop = run_deck(settling.deck(text, tt, bench=ROOT / "benches/cmfb_loop.sp"), folder / "loop",
                            "cmfb_loop.sp").figures(["ugf_mhz", "pm_deg"])
            out(f"| {name} | {label} | {step['settle_us']:.2f} | {step['tail_pp_uv']:.3g} | {loop['ugf_mhz']:.2f} | "
                f"{loop['pm_deg']:.1f} |")


def mismatch(out):
    """cm_step through signoff sim on 30 samples: the adopted design at tt and ss_cold, trial 160 at fs."""
    runs = (("adopted", ROOT / "design/gmc_cell/sizes.toml", "tt,ss_cold"),
            ("trial160", ROOT / "tests/cases/sizes_trial160.toml", "fs"))
    for name, sizes, corners in runs:
        folder = WORK / f"samples_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        schematic = folder / "gmc_cell.spice"
        schematic.write_text(netlist.render(netlist.read_sizes(sizes)))
        config = write_config(folder, schematic, ("cm_step",))
        config.write_text(config.read_text() + f'\n[[spec]]\nname = "cm_settling"\nfigure = "cm_step.settle_us"\n'
                          f'max = {settling.LIMIT_US:g}\nunit = "us"\nsamples = 30\n'
                          "corners = [" + ", ".join(f'"{corner}"' for corner in corners.split(",")) + "]\n")
        command, printed = signoff_sim(config, "cm_step", corners, folder / "sim")
        rows = [line for line in printed.splitlines() if line.startswith("row cm_settling")]
        if not rows:
            raise StudyError(f"{command} printed no row cm_settling")
        out(f"\n{sizes.relative_to(ROOT)} on 30 samples: {command}")
        for line in rows:
            out(f"  {line}")


if __name__ == "__main__":
    lines = []

    def out(text):
        print(text, flush=True)
        lines.append(text)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out(f"# studies/cm_settling.py at commit {commit or 'unknown'}, started {started}, {WORKERS} ngspice at a time")
    try:
        trace(out)
        damping(out)
        variants(out)
        survey(out)
        scatter(out)
        mismatch(out)
    except (StudyError, settling.SettlingError, spice.SpiceError, OSError, KeyError) as error:
        sys.exit(f"cm_settling: {error}")
