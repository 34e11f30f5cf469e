import argparse
import math
import os
import sys
from pathlib import Path

RAMP = "swing_ramp.txt"  # the falling ramp of d, in time order
GAIN_DB = 40.0     # the gain row's limit
PEAK_WINDOW_DB = 1.0
START_CM_V = 0.05  # how far the output common mode may sit from VCM at d = 0


class SwingError(RuntimeError):
    pass


def read_ramp(path):
    """Points (d, vod, vid, cm_error) of the ramp in rising d, from a wrdata file of time and value
    per vector, written in time order while d falls."""
    path = Path(path)
    if not path.is_file():
        raise SwingError(f"ramp file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SwingError(f"{path.name} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(values) != 8:
            raise SwingError(f"{path.name} line {number} has {len(values)} columns, not time and value for d, vod, "
                             "vid and cm_error")
        if any(not math.isfinite(value) for value in values):
            raise SwingError(f"{path.name} line {number} holds a value that is not finite")
        if any(values[k] != values[0] for k in (2, 4, 6)):
            raise SwingError(f"{path.name} line {number}: the vectors are on different time points")
        rows.append(tuple(values[1::2]))
    if len(rows) < 3:
        raise SwingError(f"ramp file {path} holds {len(rows)} points, not 3 or more")
    if any(later[0] >= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise SwingError(f"d does not fall at every point of {path.name}")
    if not rows[-1][0] < 0 < rows[0][0]:
        raise SwingError(f"the ramp in {path.name} does not pass through d = 0")
    start = min(rows, key=lambda row: abs(row[0]))
    if abs(start[3]) > START_CM_V:
        raise SwingError(f"the output common mode sits {start[3] * 1e3:.1f} mV from VCM at d = 0: the cell is on a "
                         "false operating point")
    return list(reversed(rows))


def gains_db(points):
    """vod and the incremental gain in dB at each inner point; a step with no input change or a
    falling input gives no gain (minus infinity)."""
    result = []
    for before, point, after in zip(points, points[1:], points[2:]):
        output, middle = after[1] - before[1], after[2] - before[2]
        gain = output / middle if middle != 0 else 0.0
        result.append((point[1], 20 * math.log10(gain) if gain > 0 else -math.inf))
    return result


def edge(curve, peak, threshold, step):
    """vod where the gain falls through threshold, walking from the peak by step (+1 or -1)."""
    k = peak
    while 0 <= k + step < len(curve):
        inside, outside = curve[k], curve[k + step]
        if outside[1] < threshold:
            if math.isinf(outside[1]):
                return inside[0]
            return inside[0] + (outside[0] - inside[0]) * (inside[1] - threshold) / (inside[1] - outside[1])
        k += step
    raise SwingError(f"the gain is still at or above {threshold:.2f} dB at the end of the sweep "
                     f"(vod {curve[k][0]:.3f} V); the sweep is too short to find the swing")


def lobe_peak(curve, gain_db):
    """Index of the peak gain of the lobe that holds the operating point (vod nearest 0).

    Past the edges of the swing the cell saturates, and there the input can stall or turn back, so
    a ratio of two tiny steps can read any gain. The peak is therefore sought only where the gain
    holds gain_db without a break from the operating point, or, when the operating point itself
    lies under gain_db, by climbing from it to the nearest maximum.
    """
    start = min(range(len(curve)), key=lambda k: abs(curve[k][0]))
    if curve[start][1] >= gain_db:
        low = high = start
        while low > 0 and curve[low - 1][1] >= gain_db:
            low -= 1
        while high < len(curve) - 1 and curve[high + 1][1] >= gain_db:
            high += 1
        return max(range(low, high + 1), key=lambda k: curve[k][1])
    peak = start
    while True:
        better = [k for k in (peak - 1, peak + 1) if 0 <= k < len(curve) and curve[k][1] > curve[peak][1]]
        if not better:
            return peak
        peak = max(better, key=lambda k: curve[k][1])


def measure(folder, gain_db=GAIN_DB, window_db=PEAK_WINDOW_DB):
    folder = Path(folder)
    curve = gains_db(read_ramp(folder / RAMP))
    peak = lobe_peak(curve, gain_db)
    peak_db = curve[peak][1]
    if math.isinf(peak_db):
        raise SwingError("the input never follows the output at the operating point: the gain there is not finite")
    result = {"peak_gain_db": peak_db}
    for name, threshold in (("swing_vppd", gain_db), ("swing_1db_vppd", peak_db - window_db)):
        if peak_db < threshold:
            result[name] = 0.0
            continue
        high, low = edge(curve, peak, threshold, 1), edge(curve, peak, threshold, -1)
        result[name] = high - low
        if name == "swing_vppd":
            # how far the middle of the gain_db range sits from vod = 0, in mV: a symmetric cell's two
            # outputs reach their low sides at opposite vod, so one output stack short of headroom
            # moves one edge alone; with no range it is not printed, and a row on it fails
            result["swing_skew_mv"] = abs(high + low) / 2 * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="differential output swing of the swing bench: the range of vod "
                                                 "over which the incremental DC gain holds")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--gain-db", type=float, default=GAIN_DB, help="the gain the swing must hold")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("swing: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = measure(arguments.folder, arguments.gain_db)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
