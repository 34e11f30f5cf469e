#!/usr/bin/env python3
import re
import sys
from pathlib import Path

FIGURES = [  # figure, heading, worst is the least
    ("vdd_diff_db", "VDDA to differential, .ac (dB)", True),
    ("vdd_diff_fft_db", "VDDA to differential, transient FFT (dB)", True),
    ("method_delta_db", "difference of the two methods (dB)", False),
    ("vdd_cm_db", "VDDA to common mode (dB)", True),
    ("vss_diff_db", "VSSA to differential (dB)", True),
    ("vss_cm_db", "VSSA to common mode (dB)", True),
]
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "sf", "fs")
FOLDER = re.compile(r"(\w+?)_sample_(\d+)")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_run(folder):
    """Every `name = value` line of one run's simulator and post-script logs."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        for line in path.read_text().splitlines():
            match = LINE.match(line)
            if match and match.group(1) in {figure for figure, _, _ in FIGURES}:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{path}: unparsed value {match.group(2)!r} of {match.group(1)}") from None
    missing = [figure for figure, _, _ in FIGURES if figure not in found]
    if missing:
        raise ValueError(f"{folder} prints no {', '.join(missing)}")
    return found


def read(bench_folder, samples=30):
    """{(figure, corner): [(value, sample)]} from the sample folders of one signoff psrr run."""
    values = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        match = FOLDER.fullmatch(folder.name)
        if not folder.is_dir() or not match:
            continue
        for figure, value in read_run(folder).items():
            values.setdefault((figure, match.group(1)), []).append((value, int(match.group(2))))
    for corner in CORNERS:
        for figure, _, _ in FIGURES:
            count = len(values.get((figure, corner), []))
            if count != samples:
                raise ValueError(f"{figure} at {corner} has {count} samples, not {samples}")
    return values


def worst(pairs, least):
    return (min if least else max)(pairs)


def table(values):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for figure, heading, least in FIGURES:
        cells = []
        for corner in CORNERS:
            value, sample = worst(values[figure, corner], least)
            cells.append(f"{value:.3g} (#{sample})" if figure == "method_delta_db" else f"{value:.1f} (#{sample})")
        lines.append(f"| {heading} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gmc_cell/spec/psrr")
    if not path.is_dir():
        sys.exit(f"{path} is missing: run signoff first")
    try:
        print(table(read(path)))
    except ValueError as error:
        sys.exit(str(error))
