#!/usr/bin/env python3
"""Track charge: what each self-test track takes from the ramp against single-bit restored codes.

At a track every bottom-plate net swings from its restored level to vs, and any of its
capacitance other than the MIM to the top plate passes its charge to the ramp. That charge
follows the restored code unless every net's share is in proportion to its weight. The
transistor run (benches/param_charge.sp) restores one group at a time with vs floating in the
hold and the ramp on its own 20 pF; the model's figure comes from the array's parameter runs.
"""

import itertools
import os
import sys

import params

FRAMES = ("base",) + tuple("b%d" % bit for bit in range(10)) + ("term", "zero", "again")
UNITS = dict([("b%d" % bit, 1 << bit) for bit in range(10)] + [("term", 1), ("offset", 8)])


class ChargeError(ValueError):
    pass


def frame_charges(text):
    """Charge that the ramp gains in each frame, in coulombs, and VREF."""
    charges = {}
    vref = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["charge_vref"]:
            if len(words) != 3 or words[1] != "volt" or vref is not None:
                raise ChargeError("garbled line: %r" % line)
            vref = _number(words[2], line)
        elif words[:1] == ["charge_frame"]:
            if len(words) != 6 or words[2] != "coulomb" or words[4] != "level" or words[1] not in FRAMES:
                raise ChargeError("garbled line: %r" % line)
            if words[1] in charges:
                raise ChargeError("frame %s given twice" % words[1])
            charges[words[1]] = _number(words[3], line)
    missing = [frame for frame in FRAMES if frame not in charges]
    if missing or vref is None:
        raise ChargeError("no charge of frames %s or no vref" % (missing or "") if missing else "no vref line")
    if not vref > 0:
        raise ChargeError("vref is %g V" % vref)
    return charges, vref


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise ChargeError("garbled number in: %r" % line) from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ChargeError("no number in: %r" % line)
    return value


def net_loads(charges, vref):
    """Each net's share of the track charge per volt of its restored level, in farads."""
    loads = {"b%d" % bit: (charges["b%d" % bit] - charges["base"]) / vref for bit in range(10)}
    loads["term"] = (charges["term"] - charges["base"]) / vref
    loads["offset"] = (charges["base"] - charges["zero"]) / vref
    return loads


def pattern(loads, units=UNITS):
    """The ratio r to the unit count that keeps the largest |load - r * units| least, and that departure.

    The departure is convex and piecewise linear in r, so its least lies where two nets' departures
    meet with opposite signs, or where one is zero.
    """
    if sorted(loads) != sorted(units):
        raise ChargeError("loads of %s, expected %s" % (sorted(loads), sorted(units)))
    nets = sorted(loads)
    candidates = [loads[net] / units[net] for net in nets]
    for one, other in itertools.combinations(nets, 2):
        candidates.append((loads[one] + loads[other]) / (units[one] + units[other]))
        if units[one] != units[other]:
            candidates.append((loads[one] - loads[other]) / (units[one] - units[other]))

    def worst(ratio):
        return max(abs(loads[net] - ratio * units[net]) for net in nets)

    ratio = min(candidates, key=worst)
    return ratio, worst(ratio), {net: loads[net] - ratio * units[net] for net in nets}


def model_loads(values):
    """The model's share of each net: its capacitance to fixed nodes and its part of the top plate's.

    The top plate floats from the sampling instant to the next track, so its own capacitance to
    fixed nodes and the shift units, at ground at every track, give the ramp a charge in
    proportion to each net's weight.
    """
    weight = values["weight"]
    share = (values["top_fixed"] + weight["shift"]) / (values["top_fixed"] + sum(weight.values()))
    return {group: values["fixed"][group] + share * weight[group] for group in UNITS}


def main():
    try:
        corner = params.Corner.from_environment()
        params.write_core(corner)
        text = params.simulate(corner, "charge", "param_charge.sp", "param_charge")
        charges, vref = frame_charges(text)
        loads = net_loads(charges, vref)
        ratio, worst, departures = pattern(loads)
        model = model_loads(params.array(corner))
        model_ratio, model_worst, model_departures = pattern(model)
    except (OSError, ValueError, params.ParamError) as error:
        print("track_charge: %s" % error, file=sys.stderr)
        return 1
    for net in UNITS:
        print("track_net %s units %d load_ff %.4g departure_ff %.4g model_load_ff %.4g model_departure_ff %.4g"
              % (net, UNITS[net], 1e15 * loads[net], 1e15 * departures[net], 1e15 * model[net],
                 1e15 * model_departures[net]))
    figures = {"pattern_ff": 1e15 * worst, "ratio_ff": 1e15 * ratio,
               "model_pattern_ff": 1e15 * model_worst, "model_ratio_ff": 1e15 * model_ratio,
               "model_diff_ff": 1e15 * max(abs(departures[net] - model_departures[net]) for net in UNITS),
               "loss_fc": -1e15 * charges["base"],
               "repeat_ff": 1e15 * (charges["again"] - charges["base"]) / vref}
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    for group, seconds in sorted(corner.cpu.items()):
        print("cpu_%s_s = %.3g" % (group, seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
