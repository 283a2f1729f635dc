"""Comparator trim reach at the end of the range"""

import argparse
import glob
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from offset import COMPARATORS, TRIM_END, OffsetError, read_value  # noqa: E402

SIGMAS = 5
TRIMS = (("zero", 0), ("plus", TRIM_END), ("minus", -TRIM_END))
BENCH = "trim_reach"

# A bound this close to its search edge never moved
EDGE_MV = 1e-3


class TrimReachError(OffsetError):
    pass


def edges(text):
    """Each trim's search edges in a comparator's own input, in mV."""
    zero = read_value(text, "span_zero_mv")
    far = read_value(text, "span_far_mv")
    near = read_value(text, "span_near_mv")
    return {"zero": (-zero, zero), "plus": (-far, near), "minus": (-near, far)}


def flip_points(text):
    """Flip point and band (mV) of each comparator at each trim, from the deck's bounds.

    The other comparators' kickback moves a flip point by a mV or two with their decisions, so the lowest
    input that gave a 1 can lie below the highest that gave a 0. The flip point is then the middle of the
    crossed bounds and its band their distance. A bound still at its search edge never moved, so the flip
    point may lie beyond it, and that is an error.
    """
    found = {}
    for name, trim in TRIMS:
        low_edge, high_edge = edges(text)[name]
        found[name] = []
        for index in range(COMPARATORS):
            low = read_value(text, f"{name}{index}_low_mv")
            high = read_value(text, f"{name}{index}_high_mv")
            if not (low_edge <= low <= high_edge and low_edge <= high <= high_edge):
                raise TrimReachError(f"comparator {index} at trim {trim:+d} has bounds {low:.3f} and {high:.3f} mV "
                                     f"outside its search of {low_edge:.0f} to {high_edge:.0f} mV")
            if low - low_edge < EDGE_MV or high_edge - high < EDGE_MV:
                raise TrimReachError(f"comparator {index} at trim {trim:+d} flips at the edge of its search of "
                                     f"{low_edge:.0f} to {high_edge:.0f} mV")
            found[name].append(((low + high) / 2, abs(high - low)))
    return found


def reaches(found):
    """Untrimmed offset and the reach at +15 and -15 (mV) of each comparator.

    The offset is the negative of the flip point at trim 0. Trim +15 moves the flip point down and -15 up,
    and each reach is that move, positive when the trim works.
    """
    result = []
    for index in range(COMPARATORS):
        zero, zero_band = found["zero"][index]
        plus, plus_band = found["plus"][index]
        minus, minus_band = found["minus"][index]
        result.append({"offset": -zero, "plus": zero - plus, "minus": minus - zero,
                       "plus_doubt": (zero_band + plus_band) / 2, "minus_doubt": (zero_band + minus_band) / 2})
    return result


def summary(comparators):
    """Figures of a mismatch run from every comparator's offset and reaches."""
    if len(comparators) < 2:
        raise TrimReachError("a sigma needs two comparators or more")
    offsets = [one["offset"] for one in comparators]
    sigma = statistics.stdev(offsets)
    systematic = statistics.fmean(offsets)
    result = {"comparators": len(comparators), "sigma": sigma, "systematic": systematic,
              "need": SIGMAS * sigma + abs(systematic)}
    for side in ("plus", "minus"):
        values = [one[side] for one in comparators]
        surest = [one[side] - one.get(f"{side}_doubt", 0.0) for one in comparators]
        result[side] = {"mean": statistics.fmean(values), "smallest": min(values), "surest": min(surest)}
    result["smallest"] = min(result["plus"]["smallest"], result["minus"]["smallest"])
    result["surest"] = min(result["plus"]["surest"], result["minus"]["surest"])
    result["met"] = result["surest"] >= result["need"]
    return result


def sample_logs(folder):
    """The run log of every sample of a signoff sim run of this bench, in seed order."""
    logs = glob.glob(os.path.join(folder, "spec", BENCH, "*", "run.log"))
    if not logs:
        raise TrimReachError(f"{folder} holds no {BENCH} run")

    def seed(path):
        words = os.path.basename(os.path.dirname(path)).split("_")
        return int(words[-1]) if words[-1].isdigit() else -1

    return sorted(logs, key=seed)


def read_sample(path):
    with open(path) as handle:
        text = handle.read()
    found = flip_points(text)
    band = max(width for name, _ in TRIMS for _, width in found[name])
    return reaches(found), band


def post():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        comparators, band = read_sample(os.path.join(folder, "run.log"))
    except (OSError, OffsetError) as error:
        print(f"trim_reach: {error}", file=sys.stderr)
        sys.exit(1)

    # Report each comparator
    for index, one in enumerate(comparators):
        print(f"trim_reach: comparator {index} offset {one['offset']:+.3f} mV, "
              f"reach {one['plus']:.3f} mV at +{TRIM_END} and {one['minus']:.3f} mV at -{TRIM_END}")
        print(f"offset{index}_mv = {one['offset']:.4f}")
        print(f"reach_plus{index}_mv = {one['plus']:.4f}")
        print(f"reach_minus{index}_mv = {one['minus']:.4f}")
    print(f"trim_reach: flip points known within {band:.3f} mV")
    print(f"band_mv = {band:.4f}")


def report(folder, corner):
    try:
        logs = sample_logs(folder)
        comparators, bands = [], []
        for path in logs:
            print(f"trim_reach: reading {path}", flush=True)
            found, band = read_sample(path)
            comparators += found
            bands.append(band)
        figures = summary(comparators)
    except (OSError, OffsetError) as error:
        print(f"trim_reach: {error}", file=sys.stderr)
        sys.exit(1)

    # Print the corner's figures
    print(f"trim_reach {corner}: {len(logs)} samples, {figures['comparators']} comparators, "
          f"flip points known within {max(bands):.3f} mV")
    print(f"trim_reach {corner}: untrimmed offset sigma {figures['sigma']:.2f} mV, "
          f"systematic (mean) {figures['systematic']:+.2f} mV")
    for side, trim in (("plus", TRIM_END), ("minus", -TRIM_END)):
        print(f"trim_reach {corner}: reach at {trim:+d}, mean {figures[side]['mean']:.1f} mV, "
              f"smallest {figures[side]['smallest']:.1f} mV ({figures[side]['smallest'] / figures['sigma']:.2f} sigma)")
    print(f"trim_reach {corner}: {SIGMAS} sigma plus the systematic offset is {figures['need']:.1f} mV")

    # Judge the smallest reach, each less half the bands of its two flip points
    verdict = "met" if figures["met"] else "missed"
    print(f"trim_reach {corner}: {verdict}, smallest reach {figures['smallest']:.1f} mV "
          f"({figures['surest']:.1f} mV less its bands) against {figures['need']:.1f} mV "
          f"({figures['surest'] - figures['need']:+.1f} mV)")
    return figures["met"]


def main():
    parser = argparse.ArgumentParser(description="trim reach of the comparators; with no argument, the post of one run")
    parser.add_argument("--summary", metavar="FOLDER", help="a signoff sim run of the trim_reach bench, with its samples")
    parser.add_argument("--corner", default="", help="the corner's name for the printed lines")
    arguments = parser.parse_args()
    if arguments.summary:
        sys.exit(0 if report(arguments.summary, arguments.corner or "run") else 1)
    post()


if __name__ == "__main__":
    main()
