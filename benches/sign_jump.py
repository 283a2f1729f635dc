"""Comparator flip point at trim 0x10 against 0x00"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from offset import COMPARATORS, OffsetError, read_value, worst  # noqa: E402

CODES = (("zero", 0x00), ("sign", 0x10))

# A bound this close to its search edge never moved
EDGE_MV = 1e-3


class SignJumpError(OffsetError):
    pass


def flip_points(text):
    """Flip point and band (mV) of each comparator at each code, from the deck's bounds.

    Kickback from the other comparator of the phase can leave the lowest input that gave a 1 below the
    highest that gave a 0. The flip point is then the middle of the crossed bounds and its band their
    distance. A bound still at its search edge never moved, so the flip point may lie beyond it, and that
    is an error.
    """
    span = read_value(text, "span_mv")
    if not span > 0:
        raise SignJumpError(f"span_mv = {span} is not a search span")
    found = {}
    for name, code in CODES:
        found[name] = []
        for index in range(COMPARATORS):
            low = read_value(text, f"{name}{index}_low_mv")
            high = read_value(text, f"{name}{index}_high_mv")
            if not (-span <= low <= span and -span <= high <= span):
                raise SignJumpError(f"comparator {index} at code 0x{code:02X} has bounds {low:.3f} and {high:.3f} mV "
                                    f"outside its search of +-{span:.0f} mV")
            if low + span < EDGE_MV or span - high < EDGE_MV:
                raise SignJumpError(f"comparator {index} at code 0x{code:02X} flips at the edge of its search of "
                                    f"+-{span:.0f} mV")
            found[name].append(((low + high) / 2, abs(high - low)))
    return found


def jumps(found):
    """Move of each comparator's flip point from code 0x00 to 0x10 (mV), and the doubt of each move."""
    result = []
    for index in range(COMPARATORS):
        zero, zero_band = found["zero"][index]
        sign, sign_band = found["sign"][index]
        result.append((sign - zero, (zero_band + sign_band) / 2))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            text = handle.read()
        found = flip_points(text)
    except (OSError, OffsetError) as error:
        print(f"sign_jump: {error}", file=sys.stderr)
        sys.exit(1)
    moves = jumps(found)

    # Report each comparator
    for index, (move, doubt) in enumerate(moves):
        zero = found["zero"][index][0]
        sign = found["sign"][index][0]
        print(f"sign_jump: comparator {index} flips at {zero:+.3f} mV at 0x00 and {sign:+.3f} mV at 0x10, "
              f"a move of {move:+.3f} mV (within {doubt:.3f} mV)")
        print(f"flip_zero{index}_mv = {zero:.4f}")
        print(f"flip_sign{index}_mv = {sign:.4f}")
        print(f"jump{index}_mv = {move:.4f}")
    band = max(width for name, _ in CODES for _, width in found[name])
    print(f"sign_jump: flip points known within {band:.3f} mV")

    # Judge the largest move
    index, value = worst([move for move, _ in moves])
    print(f"sign_jump: largest move is comparator {index}")
    print(f"sign_jump_mv = {value:.4f}")


if __name__ == "__main__":
    main()
