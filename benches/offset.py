"""Residual comparator offset after calibration"""

import math
import os
import re
import sys

COMPARATORS = 4

# Half-width of the deck's bisection of each input, in mV
SEARCH_SPAN_MV = 16.0
SEARCH_STEP_MV = SEARCH_SPAN_MV * 2 / 2 ** 6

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
    except (OSError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)

    # Report each comparator
    for index, (code, offset) in enumerate(zip(codes, offsets)):
        sign = -1 if code & 0x10 else 1
        print(f"offset: comparator {index} trim {sign * (code & 0xF):+d} (code 0x{code:02X}), residual {offset:+.3f} mV")
        print(f"residual{index}_mv = {offset:.4f}")
        if abs(offset) > SEARCH_SPAN_MV - SEARCH_STEP_MV:
            print(f"offset: comparator {index} flips at the edge of the +-{SEARCH_SPAN_MV:.0f} mV search, so its offset is at least that")

    # Judge the worst
    index, value = worst(offsets)
    print(f"offset: worst is comparator {index}")
    print(f"offset_mv = {value:.4f}")


if __name__ == "__main__":
    main()
