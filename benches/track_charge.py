#!/usr/bin/env python3
"""Track charge: what each self-test track takes from the ramp against single-bit restored codes.

At a track every bottom-plate net swings from its restored level to vs, and any of its
capacitance other than the MIM to the top plate passes its charge to the ramp. That charge
follows the restored code unless every net's share is in proportion to its weight. The
transistor run (benches/param_charge.sp) restores one group at a time with vs floating in the
hold and the ramp on its own 20 pF. The model's own figure, from the array's ac probes, is
printed beside it; the selftest bench's model carries the transistor figure of every net where
the two differ by more than 0.5 fF.
"""

import itertools
import os
import sys

import params

UNITS = params.CHARGE_UNITS


class ChargeError(ValueError):
    pass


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


def main():
    try:
        corner = params.Corner.from_environment()
        params.write_core(corner)
        array_result = params.array(corner)
        model = params.model_loads(array_result)
        charges, vref = params.frame_charges(params.simulate(corner, "charge", "param_charge.sp", "param_charge"))
        loads = params.net_loads(charges, vref)
        ratio, worst, departures = pattern(loads)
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
