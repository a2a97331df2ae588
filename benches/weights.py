#!/usr/bin/env python3
"""DNL and INL of the 10-bit transfer that the measured group weights of the unit array give."""

import os
import sys

from figures import FigureError, _points as line_points

BINARY = ("vb9", "vb8", "vb7", "vb6", "vb5", "vb4", "vb3", "vb2", "vb1", "vb0")
GROUPS = BINARY + ("vbt", "vbo", "vbs")
CODES = 1024
# rise and fall of one group's step must agree this closely, or the array has not settled
STEP_AGREEMENT = 0.01


class WeightError(Exception):
    pass


def read_steps(text):
    """Weight of each group: the mean of its rising and falling top-plate step."""
    try:
        rows = line_points(text, "group_step", ("rise", "fall"), keyed=True)
    except FigureError as error:
        raise WeightError(str(error)) from None
    weights = {}
    for group, steps in rows.items():
        if group not in GROUPS:
            raise WeightError("unknown group %r" % group)
        if len(steps) != 1:
            raise WeightError("group %s stepped %d times" % (group, len(steps)))
        rise, fall = steps[0]
        if rise <= 0 or fall <= 0:
            raise WeightError("group %s: no positive step (rise %g, fall %g)" % (group, rise, fall))
        if abs(rise - fall) > STEP_AGREEMENT * max(rise, fall):
            raise WeightError("group %s: rise %g and fall %g differ" % (group, rise, fall))
        weights[group] = (rise + fall) / 2
    missing = [group for group in GROUPS if group not in weights]
    if missing:
        raise WeightError("no step of %s" % ", ".join(missing))
    return weights


def transitions(weights):
    """Input (share of vref) at which each code 1 to 1023 starts.

    In conversion the termination unit is at ground and the offset units at vref, so the trial
    of code j holds while vin C_I >= vref (B(j) + offset). A SAR decision of positive weights
    reaches code k or above exactly when the input passes the lowest trial B(j) of any j >= k,
    which also gives the codes that a too light bit leaves out.
    """
    sampled = sum(weights[group] for group in BINARY) + weights["vbt"] + weights["vbo"]
    trial = [sum(weights[bit] for n, bit in enumerate(reversed(BINARY)) if code >> n & 1)
             for code in range(CODES)]
    lowest = trial[:]
    for code in range(CODES - 2, -1, -1):
        lowest[code] = min(lowest[code], lowest[code + 1])
    return [(lowest[code] + weights["vbo"]) / sampled for code in range(1, CODES)]


def linearity(weights):
    """Endpoint DNL of codes 1 to 1022 and INL of codes 1 to 1023, in LSB."""
    starts = transitions(weights)
    lsb = (starts[-1] - starts[0]) / (CODES - 2)
    if lsb <= 0:
        raise WeightError("the transfer does not rise")
    dnl = [(high - low) / lsb - 1 for low, high in zip(starts, starts[1:])]
    inl = [(start - starts[0]) / lsb - code for code, start in enumerate(starts)]
    return dnl, inl


def figures(text):
    dnl, inl = linearity(read_steps(text))
    return {"dnl_lsb": max(abs(value) for value in dnl), "inl_lsb": max(abs(value) for value in inl)}


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log) as handle:
            result = figures(handle.read())
    except (OSError, WeightError) as error:
        print("weights: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
