#!/usr/bin/env python3
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent.parent))
from keigm import spice  # noqa: E402

CLOCK = 50e6
WINDOW = (60e-9, 160e-9)  # those of benches/aggressor.sp
BEFORE = (5e-9, 20e-9)
HARMONICS = 60

# the supply gets an AC source, and the transient and the rejection at every harmonic go to files
EXTRA = f"""set wr_singlescale
set wr_vecnames
wrdata aggressor_tran.txt v(vdda) diff
ac lin {HARMONICS} {CLOCK:g} {HARMONICS * CLOCK:g}
let rejection = mag((v(outp) - v(outn))/v(vdda))
wrdata aggressor_ac.txt rejection
ac lin 1 1meg 1meg
let rejection_1meg = mag((v(outp) - v(outn))/v(vdda))
print rejection_1meg
"""


def patch(deck):
    lines = deck.splitlines()
    supply = [number for number, line in enumerate(lines) if line.split()[:1] == ["vsupply"]]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(supply) != 1 or len(ends) != 1:
        raise ValueError("the deck needs one vsupply line and one .endc")
    lines[supply[0]] = "vsupply supply 0 dc {vdd} ac 1"
    lines[ends[0]:ends[0]] = EXTRA.splitlines()
    return "\n".join(lines) + "\n"


def analyse(tran, ac, rejection_1meg):
    """The simulated peaks against the bounce times the rejection at the bounce's largest harmonic,
    and against the bounce times the rejection at 1 MHz."""
    time, vdda, diff = tran[:, 0], tran[:, 1], tran[:, 2]
    before = (time >= BEFORE[0]) & (time <= BEFORE[1])
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if before.sum() < 10 or window.sum() < 10:
        raise ValueError("the transient does not cover the quiet interval and the window")
    bounce = vdda - vdda[before].mean()
    disturbance = diff - diff[before].mean()
    periods = round((WINDOW[1] - WINDOW[0]) * CLOCK)
    points = periods * 400
    grid = WINDOW[0] + np.arange(points) * (WINDOW[1] - WINDOW[0]) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, bounce))) * 2 / points
    harmonics = spectrum[periods::periods][:HARMONICS]
    strongest = int(np.argmax(harmonics))
    frequency, rejection = ac[strongest, 0], ac[strongest, 1]
    if abs(frequency - (strongest + 1) * CLOCK) > 1e-3 * CLOCK:
        raise ValueError(f"the rejection file holds {frequency:g} Hz where harmonic {strongest + 1} should be")
    bounce_peak = np.abs(bounce[window]).max()
    disturbance_peak = np.abs(disturbance[window]).max()
    return {
        "bounce_peak_mv": 1e3 * bounce_peak,
        "diff_peak_uv": 1e6 * disturbance_peak,
        "harmonic_mhz": frequency / 1e6,
        "rejection_db": -20 * np.log10(rejection),
        "hand_uv": 1e6 * bounce_peak * rejection,
        "rejection_1meg_db": -20 * np.log10(rejection_1meg),
        "hand_1meg_uv": 1e6 * bounce_peak * rejection_1meg,
    }


def run(sample_folder, work):
    sample_folder, work = Path(sample_folder), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(sample_folder / "cells.spice", work / "cells.spice")
    result = spice.run(patch((sample_folder / "run.sp").read_text()), work, "aggressor_hand.sp")
    rejection_1meg = result.figures(["rejection_1meg"])["rejection_1meg"]
    tran = np.loadtxt(work / "aggressor_tran.txt", skiprows=1)
    ac = np.loadtxt(work / "aggressor_ac.txt", skiprows=1)
    return analyse(tran, ac, rejection_1meg)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: aggressor_hand.py SAMPLE_FOLDER WORK_FOLDER")
    figures = run(sys.argv[1], sys.argv[2])
    print(f"sample {Path(sys.argv[1]).name}: bounce on VDDA {figures['bounce_peak_mv']:.4g} mV, "
          f"differential disturbance {figures['diff_peak_uv']:.4g} uV")
    print(f"largest harmonic of the bounce {figures['harmonic_mhz']:.0f} MHz, rejection there {figures['rejection_db']:.2f} dB, "
          f"hand {figures['hand_uv']:.4g} uV, simulation over hand {figures['diff_peak_uv'] / figures['hand_uv']:.3f}")
    print(f"rejection at 1 MHz {figures['rejection_1meg_db']:.2f} dB, hand {figures['hand_1meg_uv']:.4g} uV, "
          f"simulation over hand {figures['diff_peak_uv'] / figures['hand_1meg_uv']:.3f}")
