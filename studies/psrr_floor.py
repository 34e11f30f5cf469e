#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gmc_cell.toml"
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "sf", "fs")
FIGURES = ("vdd_diff_db", "vdd_diff_fft_db", "method_delta_db")


def parse(output, corner):
    """Figures of the one nominal run that signoff sim prints as `psrr CORNER: name=value, ...`."""
    match = re.search(rf"^psrr {corner}: (.+)$", output, re.M)
    if not match:
        raise ValueError(f"signoff sim printed no nominal psrr line at {corner}")
    found = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"unparsed figure {item!r} at {corner}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} at {corner}")
    return found


def run(corner):
    command = ["signoff", "sim", CONFIG, "psrr", "--schematic", "--corner", corner, "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}: {(done.stderr or done.stdout)[-400:]}")
    return parse(done.stdout, corner)


if __name__ == "__main__":
    print("psrr on the schematic without mismatch, whose true differential supply response is zero by symmetry")
    print("| Corner | .ac (dB) | transient FFT (dB) | difference (dB) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        try:
            found = run(corner)
        except (ValueError, RuntimeError) as error:
            sys.exit(str(error))
        print(f"| {corner} | {found['vdd_diff_db']:.1f} | {found['vdd_diff_fft_db']:.1f} | "
              f"{found['method_delta_db']:.3g} |")
