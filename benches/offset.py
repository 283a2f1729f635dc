"""Residual comparator offset after calibration"""

import math
import os
import re
import sys

COMPARATORS = 4
TRIM_END = 15

# Half-width of the deck's search for each flip point, in mV
SEARCH_SPAN_MV = 12.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OffsetError(RuntimeError):
    pass


def read_value(text, name):
    """The last value that ngspice printed as 'name = number'."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise OffsetError(f"the log has no {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise OffsetError(f"{name} is not a number: {found[-1]!r}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise OffsetError(f"{name} is not finite")
    return value


def residuals(text):
    """Trained trim codes and input-referred residual offsets (mV) of the four comparators.

    The deck prints each comparator's flip point, the differential input at which its decision
    changes from 0 to 1, so the residual offset is its negative.
    """
    codes = []
    offsets = []
    for index in range(COMPARATORS):
        code = read_value(text, f"code{index}")
        if code != int(code) or not 0 <= code <= 31:
            raise OffsetError(f"code{index} = {code} is not a 5-bit trim code")
        codes.append(int(code))
        offsets.append(-read_value(text, f"flip{index}_mv"))
    return codes, offsets


def signed_trim(code):
    """Trim in steps of a 5-bit sign-magnitude code; the sign bit subtracts."""
    return -(code & 0xF) if code & 0x10 else code & 0xF


def at_end(codes):
    """How many codes sit at the end of the trim range, magnitude 15 of either sign."""
    return sum(1 for code in codes if code & 0xF == TRIM_END)


def worst(offsets):
    """Index and value of the largest residual by magnitude."""
    if not offsets:
        raise OffsetError("no residual to judge")
    index = max(range(len(offsets)), key=lambda position: abs(offsets[position]))
    return index, abs(offsets[index])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        codes, offsets = residuals(text)
        band = read_value(text, "band_mv")
    except (OSError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)

    # Report each comparator
    for index, (code, offset) in enumerate(zip(codes, offsets)):
        print(f"offset: comparator {index} trim {signed_trim(code):+d} (code 0x{code:02X}), residual {offset:+.3f} mV")
        print(f"trim{index} = {signed_trim(code)}")
        print(f"residual{index}_mv = {offset:.4f}")
        if abs(offset) > SEARCH_SPAN_MV - band:
            print(f"offset: comparator {index} flips at the edge of the +-{SEARCH_SPAN_MV:.0f} mV search, so its offset is at least that")
    print(f"offset: flip points known within {band:.3f} mV")
    print(f"trim_at_end = {at_end(codes)}")

    # Judge the worst
    index, value = worst(offsets)
    print(f"offset: worst is comparator {index}")
    print(f"offset_mv = {value:.4f}")


if __name__ == "__main__":
    main()
