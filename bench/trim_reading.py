#!/usr/bin/env python3
"""Trims of the sampled readings printed by the function bench."""

import math
import os
import re
import sys

import trim_constants

TRIM = trim_constants.TRIM
ROOM = 27.0
READ = (-40.0, 27.0, 85.0)
TAGS = {-40.0: "m40", -20.0: "m20", 27.0: "27", 70.0: "70", 85.0: "85"}
LINE = re.compile(r"^\s*(vptat|vref)_(m40|m20|27|70|85)\s*=\s*(\S+)")


def readings(text):
    """{(signal, tag): volts}; a value printed twice or not a finite number is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        key = (match[1], match[2])
        try:
            value = float(match[3])
        except ValueError:
            raise ValueError(f"{match[1]}_{match[2]} is not a number: {match[3]!r}") from None
        if not math.isfinite(value) or key in found:
            raise ValueError(f"{match[1]}_{match[2]} is not one finite number")
        found[key] = value
    missing = [f"{signal}_{tag}" for tag in TAGS.values() for signal in ("vptat", "vref") if (signal, tag) not in found]
    if missing:
        raise ValueError("missing " + " ".join(missing))
    return found


def ratios(found):
    ratio = {}
    for temp, tag in TAGS.items():
        if found[("vref", tag)] <= 0:
            raise ValueError(f"vref_{tag} is not positive")
        ratio[temp] = found[("vptat", tag)] / found[("vref", tag)]
    low, high = TRIM
    if ratio[high] == ratio[low]:
        raise ValueError("the two trim readings are equal, so no trim line exists")
    return ratio


def errors(found):
    """Reading error in C at each reading temperature, after the trim line through T1 and T2."""
    ratio = ratios(found)
    low, high = TRIM
    gain = (high - low) / (ratio[high] - ratio[low])
    return {temp: low + (ratio[temp] - ratio[low]) * gain - temp for temp in READ}


def corrected_errors(found, constants):
    """Reading errors of the product's trims, in real numbers on the code: the two-point trim
    with the fixed correction, and the one-point trim at 27 C with the design gain."""
    ratio = ratios(found)
    code = {temp: trim_constants.CODES * value for temp, value in ratio.items()}
    cold, hot = constants["TRIM_CODE_COLD"], constants["TRIM_CODE_HOT"]
    curvature = constants["CURVATURE"] / (16 * 2 ** constants["CURVATURE_SHIFT"])

    def correction(x):
        return trim_constants.correction(x, cold, hot, curvature)

    two_point = {temp: trim_constants.trimmed(code[temp], cold, hot, curvature, ratio.items())[0] - temp
                 for temp in READ}
    design_gain = constants["DESIGN_GAIN"] / (16 * trim_constants.CODES)
    one_point = {temp: ROOM - correction(code[ROOM]) + design_gain * (code[temp] - code[ROOM]) + correction(code[temp])
                 - temp for temp in READ}
    return two_point, one_point


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    constants_path = os.environ.get("TRIM_CONSTANTS", trim_constants.SVH)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            found = readings(handle.read())
        error = errors(found)
        two_point, one_point = corrected_errors(found, trim_constants.read(constants_path))
    except (OSError, ValueError) as problem:
        print(f"trim_reading: {problem}", file=sys.stderr)
        return 1
    for temp, value in error.items():
        print(f"error_{TAGS[temp]}_c = {value:.9g}")
    print(f"temp_error_c = {max(abs(value) for value in error.values()):.9g}")
    for temp, value in two_point.items():
        print(f"error_corrected_{TAGS[temp]}_c = {value:.9g}")
    print(f"temp_error_corrected_c = {max(abs(value) for value in two_point.values()):.9g}")
    print(f"temp_error_1pt_corrected_c = {max(abs(value) for value in one_point.values()):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
