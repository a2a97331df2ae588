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
    sampled = [group for group in values["weight"] if group != "shift"]
    charge = values["ramp_cap"] + sum(values["weight"][group] + values["fixed"][group] for group in sampled)
    current = numpy.interp(vref / 2, *zip(*values["ramp_current"]))
    step_lsb = current * CONVERSION / charge / (vref / 1032)
    ramps = 2 * round(SAMPLES_PER_CODE * step_lsb / 2) + 1
    p = round(0.3 * ramps)
    while math.gcd(p, ramps) != 1:
        p += 1
    return ramps, p


def apply_case(values, cases):
    changed = dict(values)
    changed["weight"] = dict(values["weight"])
    changed["fixed"] = dict(values["fixed"])
    for case in cases:
        change = CASES[case]
        if "shift_scale" in change:
            changed["weight"]["shift"] *= change["shift_scale"]
        if "offset_sigmas" in change:
            changed["offset"] += change["offset_sigmas"] * OFFSET_SIGMA
        if "shift_drift" in change:
            changed["shift_drift"] = change["shift_drift"]
    return changed


def inl_error(true_inl, estimate_inl):
    codes = slice(1, 1024)
    difference = numpy.abs(estimate_inl[codes] - true_inl[codes])
    if not numpy.all(numpy.isfinite(difference)):
        raise model.ModelError("the estimate or the model's INL holds no number at some transition")
    return float(difference.max()), int(numpy.argmax(difference)) + 1


def run_case(values, cases, workdir, root, vref, drift):
    """Estimator error of one case: the model's true INL, both runs, and the estimate."""
    name = "_".join(cases)
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    changed = apply_case(values, cases)
    path = os.path.join(folder, "model.params")
    params.write_params(path, changed)
    ramps, p = ramp_cycle(changed, vref)
    levels = model.transitions(model.run(path, "transitions", folder, ["+quiet"], root=root))
    _, true_inl = model.linearity(levels)
    text = model.run(path, "selftest", folder,
                     ["+ramps=%d" % ramps, "+p=%d" % p, "+drift=%g" % drift, "+seed=%d" % NOISE_SEED],
                     root=root)
    counted, off, on = model.histograms(text)
    if counted != ramps:
        raise model.ModelError("the self-test ran %d ramps, asked %d" % (counted, ramps))
    print("selftest_cycle %s ramps %d p %d period_us %.6f samples_per_code %.4g" % (
        name, ramps, p, 23 + p / ramps, (off[1:1023].sum() + on[1:1023].sum()) / 2 / 1022))
    result = estimator.estimate(off, on, ramps)
    error, code = inl_error(true_inl, result.inl)
    with open(os.path.join(folder, "selftest_inl.txt"), "w") as handle:
        handle.write("# code true_inl_lsb estimated_inl_lsb per_code_inl_lsb\n")
        for k in range(1, 1024):
            handle.write("%d %.5f %.5f %.5f\n" % (k, true_inl[k], result.inl[k], result.per_code_inl[k]))
    print("selftest_worst %s code %d true_inl %.4f estimate %.4f shift %.5f" % (
        name, code, true_inl[code], result.inl[code], result.shift))
    return error, numpy.nanmax(numpy.abs(true_inl))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", nargs="+", default=["nominal"],
                        help="cases to run, each a name or names joined by '+'")
    parser.add_argument("--drift", type=float, default=1.0e-4,
                        help="slope change of the ramp from the first to the last ramp")
    args = parser.parse_args(argv)
    cases = [tuple(case.split("+")) for case in args.cases]
    unknown = sorted({name for case in cases for name in case if name not in CASES})
    if unknown:
        parser.error("unknown cases %s; known: %s" % (unknown, sorted(CASES)))
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        vref = float(os.environ["SIGNOFF_VREF"])
        root = os.getcwd()
        values = params.run_groups(params.Corner.from_environment(), GROUPS)[0]
    except (OSError, KeyError, ValueError, params.ParamError) as error:
        print("selftest: %s" % error, file=sys.stderr)
        return 1

    # a refusal of the estimator ends a lone case with an error, and is recorded
    # beside the others when several cases run
    failed = 0
    for case in cases:
        name = "_".join(case)
        try:
            error, true_max = run_case(values, case, workdir, root, vref, args.drift)
        except (OSError, ValueError, model.ModelError, params.ParamError) as refusal:
            print("selftest_case %s failed: %s" % (name, refusal))
            print("selftest: %s: %s" % (name, refusal), file=sys.stderr)
            failed += 1
            continue
        prefix = "" if cases == [("nominal",)] else name + "_"
        print("%strue_inl_lsb = %.4g" % (prefix, true_max))
        print("%sinl_err_lsb = %.4g" % (prefix, error))
    return 1 if failed == len(cases) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
