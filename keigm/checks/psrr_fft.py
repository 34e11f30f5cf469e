import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

WAVEFORM = "psrr_tran.txt"
LOG = "run.log"
STEP_TOLERANCE = 1e-3     # of the step: how far a sample may sit off the uniform grid
PERIOD_TOLERANCE = 1e-3   # of the step: how far the record may be from a whole number of periods
MIN_PERIODS = 2


class FftError(RuntimeError):
    pass


def read_waveform(path):
    """Time and the columns of an ngspice wrdata file (time and value repeated per vector)."""
    path = Path(path)
    if not path.is_file():
        raise FftError(f"waveform file {path} is missing")
    times, columns = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FftError(f"{path.name} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(values) < 4 or len(values) % 2:
            raise FftError(f"{path.name} line {number} has {len(values)} columns, not pairs of time and value "
                           "for at least two vectors")
        if any(not math.isfinite(value) for value in values):
            raise FftError(f"{path.name} line {number} holds a value that is not finite")
        if any(abs(values[k] - values[0]) > 1e-15 + 1e-9 * abs(values[0]) for k in range(2, len(values), 2)):
            raise FftError(f"{path.name} line {number}: the vectors are on different time points")
        if columns is None:
            columns = [[] for _ in range(len(values) // 2)]
        elif len(columns) != len(values) // 2:
            raise FftError(f"{path.name} line {number} has {len(values) // 2} vectors, not {len(columns)}")
        times.append(values[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if columns is None:
        raise FftError(f"waveform file {path} is empty")
    return times, columns


def whole_periods(times, frequency):
    """The number of samples that span a whole number of periods; anything else is refused.

    The record must be on a uniform grid whose last point lies a whole number of periods after its
    first, as ngspice's linearize writes it; the last point repeats the first in phase and is left out.
    """
    if frequency <= 0:
        raise FftError(f"frequency {frequency} is not positive")
    if len(times) < 3:
        raise FftError(f"the record has {len(times)} points")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0:
        raise FftError("the record's time does not increase")
    for k, time in enumerate(times):
        if abs(time - (times[0] + k * step)) > STEP_TOLERANCE * step:
            raise FftError(f"the record is not on a uniform grid (point {k} at {time:.6g} s)")
    periods = (times[-1] - times[0]) * frequency
    whole = round(periods)
    if whole < MIN_PERIODS or abs(periods - whole) / frequency > PERIOD_TOLERANCE * step:
        raise FftError(f"the record spans {periods:.6g} periods of {frequency:.6g} Hz, not a whole number of at "
                       f"least {MIN_PERIODS}")
    return len(times) - 1, whole


def tone(values, samples, periods):
    """Complex amplitude of the tone that makes `periods` cycles over `samples` points (rectangular window)."""
    total = sum(value * cmath.exp(-2j * math.pi * periods * k / samples) for k, value in enumerate(values[:samples]))
    return 2 * total / samples


def figures_in_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise FftError(f"simulator log {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FftError(f"{path.name}: {match.group(1)} is not a number: {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FftError(f"{path.name} prints no {', '.join(missing)}")
    return found


def supply_gain_db(times, supply, plus, minus, frequency):
    """Gain from the supply tone to the differential output tone, in dB."""
    samples, periods = whole_periods(times, frequency)
    ripple = tone(supply, samples, periods)
    output = tone([p - m for p, m in zip(plus, minus)], samples, periods)
    if abs(ripple) == 0:
        raise FftError("the supply carries no tone at the signal frequency")
    if abs(output) == 0:
        raise FftError("the differential output carries no tone at all, not even a numerical one")
    return 20 * math.log10(abs(output) / abs(ripple))


def measure(folder, frequency):
    """PSRR from VDDA to the differential output by FFT, and its difference from the .ac figure."""
    folder = Path(folder)
    times, columns = read_waveform(folder / WAVEFORM)
    if len(columns) != 3:
        raise FftError(f"{WAVEFORM} holds {len(columns)} vectors, not v(vdda), v(outp) and v(outn)")
    gain_db = supply_gain_db(times, *columns, frequency)
    log = figures_in_log(folder / LOG, ("diff_gain_db", "vdd_diff_db"))
    psrr_fft = log["diff_gain_db"] - gain_db
    return {"vdd_diff_fft_db": psrr_fft, "method_delta_db": abs(psrr_fft - log["vdd_diff_db"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="PSRR from VDDA to the differential output by a coherent FFT "
                                                 "of the psrr bench's transient, against its .ac figure")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=1e6, help="the supply sine, Hz")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("psrr_fft: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = measure(arguments.folder, arguments.frequency)
    except FftError as error:
        print(f"psrr_fft: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
