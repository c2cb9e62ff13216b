#!/usr/bin/env python3
"""Code error of the staircase run after an endpoint gain and offset fit."""

import argparse
import os
import re
import sys
from pathlib import Path

FULL_SCALE_CODES = (0, 1023)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StaircaseError(Exception):
    pass


def read_parameters(deck_text):
    """The staircase's .param values: level1.., first_sample, dwell, period."""
    values = {}
    for name, value in re.findall(rf"(?im)^\.param\s+(level\d+|first_sample|dwell|period)\s*=\s*({NUMBER})\s*$",
                                  deck_text):
        values[name.lower()] = float(value)
    levels = [values[key] for key in sorted((k for k in values if k.startswith("level")), key=lambda k: int(k[5:]))]
    missing = [key for key in ("first_sample", "dwell", "period") if key not in values]
    if missing or len(levels) < 3:
        raise StaircaseError(f"the deck lacks staircase parameters: {', '.join(missing) or 'levels'}")
    return levels, values["first_sample"], values["dwell"], values["period"]


def read_codes(text):
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[0]) or not re.fullmatch(r"\d+", fields[1]):
            raise StaircaseError(f"codes line {number} can't be read: {line!r}")
        codes.append((float(fields[0]), int(fields[1])))
    if not codes:
        raise StaircaseError("no codes were written")
    return codes


def assign(levels, first_sample, dwell, period, codes, latency_periods=11):
    """The code of each level: the conversion whose sampling instant falls in that level's dwell.

    The input is sampled at the end of P0's amplify half and the wrapper writes the code at the end
    of P11's amplify half, 11 periods later.
    """
    found = {}
    for time, code in codes:
        sampled = time - latency_periods * period
        index = round((sampled - first_sample) / dwell)
        if 0 <= index < len(levels) and abs(sampled - first_sample - index * dwell) < dwell / 4:
            if index in found:
                raise StaircaseError(f"two conversions sampled level {index + 1}")
            found[index] = code
    missing = [str(index + 1) for index in range(len(levels)) if index not in found]
    if missing:
        raise StaircaseError(f"no conversion sampled level {', '.join(missing)}")
    return [found[index] for index in range(len(levels))]


def endpoint_errors(levels, codes):
    """Error of each code against the line through the lowest and highest levels' codes."""
    low = min(range(len(levels)), key=lambda i: levels[i])
    high = max(range(len(levels)), key=lambda i: levels[i])
    if levels[high] == levels[low]:
        raise StaircaseError("the staircase has no span")
    slope = (codes[high] - codes[low]) / (levels[high] - levels[low])
    if slope <= 0:
        raise StaircaseError(f"codes fall as the input rises (slope {slope:.1f} codes/V)")
    return [code - (codes[low] + slope * (level - levels[low])) for level, code in zip(levels, codes)]


def worst(errors):
    return max(errors, key=abs)


def evaluate(deck_text, codes_text):
    levels, first_sample, dwell, period = read_parameters(deck_text)
    if levels[0] in (min(levels), max(levels)):
        raise StaircaseError(f"the first conversion after reset samples {levels[0]:+.3f} V, an end of the fit line, "
                             "so its error reads zero whatever the reset state")
    codes = assign(levels, first_sample, dwell, period, read_codes(codes_text))
    clipped = [f"{level:+.3f} V" for level, code in zip(levels, codes) if code in FULL_SCALE_CODES]
    if clipped:
        raise StaircaseError(f"a level reads a full-scale code, so the endpoint fit is not valid: {', '.join(clipped)}")
    errors = endpoint_errors(levels, codes)
    return levels, codes, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--codes", default="codes.txt")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir)
    try:
        deck_text = (folder / arguments.deck).read_text()
        codes_text = (folder / arguments.codes).read_text()
        levels, codes, errors = evaluate(deck_text, codes_text)
    except (OSError, StaircaseError) as problem:
        print(f"staircase: {problem}", file=sys.stderr)
        return 1
    for level, code, error in zip(levels, codes, errors):
        print(f"level {level:+.3f} V  code {code:4d}  error {error:+.2f} LSB")
    print(f"code_error_lsb = {abs(worst(errors)):.3f}")
    print(f"first_conversion_error_lsb = {errors[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
