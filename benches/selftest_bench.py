#!/usr/bin/env python3
"""Self-test: the model converts its ramp with shift_en toggled at every reset, and the estimator reads the histograms.

The ramp, the track loss, the array, the comparator and VCM come from this corner's block
runs. The figure is the largest |estimated INL - the model's own INL| over transitions 1 to 1023.
"""

import argparse
import math
import os
import sys

import numpy

import model
import params

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from selftest import estimator  # noqa: E402

GROUPS = ("array", "comparator", "ramp", "track", "vcm")
SAMPLES_PER_CODE = 32
CONVERSION = 1.0e-6
NOISE_SEED = 5

# model cases, each a change to this corner's parameters
CASES = {
    "nominal": {},
    "shift_10_05": {"shift_scale": 1.005},
    "offset_plus_3sigma": {"offset_sigmas": 3.0},
    "offset_minus_3sigma": {"offset_sigmas": -3.0},
    "shift_drift_0_2": {"shift_drift": 0.2},
}
OFFSET_SIGMA = 1.0e-3


def ramp_cycle(values, vref):
    """Ramps q (odd) and p (coprime to q) for about 32 samples per code."""
    charge = sum(values["weight"].values()) - values["weight"]["shift"] + values["ramp_cap"]
    current = numpy.interp(vref / 2, *zip(*values["ramp_current"]))
    step_lsb = current * CONVERSION / charge / (vref / 1032)
    ramps = 2 * round(SAMPLES_PER_CODE * step_lsb / 2) + 1
    p = round(0.3 * ramps)
    while math.gcd(p, ramps) != 1:
        p += 1
    return ramps, p


def apply_case(values, case):
    changed = dict(values)
    change = CASES[case]
    if "shift_scale" in change:
        changed["weight"] = dict(values["weight"])
        changed["weight"]["shift"] *= change["shift_scale"]
    if "offset_sigmas" in change:
        changed["offset"] = values["offset"] + change["offset_sigmas"] * OFFSET_SIGMA
    if "shift_drift" in change:
        changed["shift_drift"] = change["shift_drift"]
    return changed


def inl_error(true_inl, estimate_inl):
    codes = slice(1, 1024)
    difference = numpy.abs(estimate_inl[codes] - true_inl[codes])
    if not numpy.all(numpy.isfinite(difference)):
        raise model.ModelError("the estimate or the model's INL holds no number at some transition")
    return float(difference.max()), int(numpy.argmax(difference)) + 1


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=sorted(CASES), default="nominal")
    parser.add_argument("--drift", type=float, default=1.0e-4,
                        help="slope change of the ramp from the first to the last ramp")
    args = parser.parse_args(argv)
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        vref = float(os.environ["SIGNOFF_VREF"])
        root = os.getcwd()
        values = apply_case(params.run_groups(params.Corner.from_environment(), GROUPS)[0], args.case)
        path = os.path.join(workdir, "model.params")
        params.write_params(path, values)
        if "shift_drift" in values:
            with open(path, "a") as handle:
                handle.write("# model case: a shift that varies with the input, in LSB over the range\n")
                handle.write("shift_drift %g\n" % values["shift_drift"])
        ramps, p = ramp_cycle(values, vref)

        levels = model.transitions(model.run(path, "transitions", workdir, ["+quiet"], root=root))
        _, true_inl = model.linearity(levels)
        text = model.run(path, "selftest", workdir,
                         ["+ramps=%d" % ramps, "+p=%d" % p, "+drift=%g" % args.drift, "+seed=%d" % NOISE_SEED],
                         root=root)
        counted, off, on = model.histograms(text)
        if counted != ramps:
            raise model.ModelError("the self-test ran %d ramps, asked %d" % (counted, ramps))
        result = estimator.estimate(off, on, ramps)
        error, code = inl_error(true_inl, result.inl)
    except (OSError, KeyError, ValueError, model.ModelError, params.ParamError) as error:
        print("selftest: %s" % error, file=sys.stderr)
        return 1
    with open(os.path.join(workdir, "selftest_inl.txt"), "w") as handle:
        handle.write("# code true_inl_lsb estimated_inl_lsb per_code_inl_lsb\n")
        for code in range(1, 1024):
            handle.write("%d %.5f %.5f %.5f\n" % (code, true_inl[code], result.inl[code], result.per_code_inl[code]))
    print("selftest_cycle ramps %d p %d period_us %.6f" % (ramps, p, 23 + p / ramps))
    print("selftest_worst code %d true_inl %.4f estimate %.4f" % (code, true_inl[code], result.inl[code]))
    print("samples_per_code = %.4g" % ((off[1:1023].sum() + on[1:1023].sum()) / 2 / 1022))
    print("shift_lsb = %.5g" % result.shift)
    print("true_inl_lsb = %.4g" % numpy.nanmax(numpy.abs(true_inl)))
    print("inl_err_lsb = %.4g" % error)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
