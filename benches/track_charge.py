#!/usr/bin/env python3
"""Track charge: what each self-test track takes from the ramp against single-bit restored codes.

At a track every bottom-plate net swings from its restored level to vs, and any of its
capacitance other than the MIM to the top plate passes its charge to the ramp. That charge
follows the restored code unless every net's share is in proportion to its weight. The
transistor run (benches/param_charge.sp) restores one group at a time with vs floating in the
hold and the ramp on its own 20 pF. Each restored code moves the top plate by up to half of
VREF at the track, which a self-test, whose restored code follows the sample, does not, and the
comparator's input capacitance changes with the top plate's level, so each frame holds a part
that the ac probes of the model's parameter runs do not see. The model's own figure is printed
beside the transistor's.
"""

import os
import sys

import params

UNITS = params.CHARGE_UNITS


class ChargeError(ValueError):
    pass


def pattern(loads, units=UNITS):
    try:
        return params.pattern(loads, units)
    except params.ParamError as error:
        raise ChargeError(str(error)) from None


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
