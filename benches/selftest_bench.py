#!/usr/bin/env python3
"""Self-test: the model converts its ramp with shift_en toggled at every reset, and the estimator reads the histograms.

The ramp, the track loss, the array, the comparator and VCM come from this corner's block
runs. The figure is the largest |estimated INL - the model's own INL| over transitions 1 to 1023,
with the model's noise and, on the same ramps and seed, without it.
"""

import argparse
import concurrent.futures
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
# a chip sees one arbitrary noise realisation, so the noisy run is repeated over these
NOISE_SEEDS = (1, 2, 3, 4, 5)

# model cases, each a change to this corner's parameters
CASES = {
    "nominal": {},
    "shift_10_05": {"shift_scale": 1.005},
    "shift_9_95": {"shift_scale": 0.995},
    "offset_plus_3sigma": {"offset_sigmas": 3.0},
    "offset_minus_3sigma": {"offset_sigmas": -3.0},
    "shift_drift_0_2": {"shift_drift": 0.2},
}
OFFSET_SIGMA = 1.0e-3
PHASE_BINS = 20
# bins 18 and 19 hold releases 100 to 0 ns before a sampling instant
NEAR_BINS = 2
FIGURES = ("true_inl_lsb", "inl_err_lsb", "seeds_err_lsb", "quiet_err_lsb", "shape_rms_lsb", "shape_bin_lsb",
           "shape_near_lsb", "shift_lsb", "array_shift_lsb", "lift", "model_lift")


def sampled_groups(values):
    """The array's groups that track the ramp: all but the shift group."""
    return [group for group in values["weight"] if group != "shift"]


def ramp_cycle(values, vref):
    """Ramps q (odd) and p (coprime to q) for about 32 samples per code."""
    sampled = sampled_groups(values)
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


def model_lift(values):
    """The restore's weight a: charge of one unit's departure over the ramp node's capacitance."""
    sampled = sampled_groups(values)
    tracked = sum(values["weight"][group] for group in sampled)
    plate = values["top_fixed"] + values["weight"]["shift"]
    lifted = sum(values["fixed"][group] for group in sampled) + tracked * plate / (tracked + plate)
    return lifted / (values["ramp_cap"] + tracked + sum(values["fixed"][group] for group in sampled))


def array_shift(values):
    """The shift group's weight in units of the sampled array, the array's own shift in LSB."""
    sampled = sampled_groups(values)
    return values["weight"]["shift"] * 1032 / sum(values["weight"][group] for group in sampled)


def samples(text, transitions):
    """Time since release in conversion periods, level in LSB of the unshifted codes and run of
    every live sample below full scale, from the +samples lines of a self-test run."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "selftest_sample":
            continue
        try:
            if len(words) != 7 or words[1::2] != ["shift", "since_ns", "level_v"]:
                raise ValueError
            run, since, level = int(words[2]), float(words[4]), float(words[6])
        except ValueError:
            raise model.ModelError("garbled line: %r" % line) from None
        if run not in (0, 1) or not (math.isfinite(since) and math.isfinite(level)):
            raise model.ModelError("garbled line: %r" % line)
        rows.append((run, since, level))
    if not rows:
        raise model.ModelError("the self-test run printed no samples")
    run, since, level = numpy.array(rows).T
    lsb = (transitions[-1] - transitions[1]) / (model.TOP - 1)
    codes = (level - transitions[1]) / lsb + 1
    live = (since >= 0) & (codes < model.TOP)
    return since[live] * 1.0e-9 / CONVERSION, codes[live], run[live].astype(int)


def shape_figures(result, since, levels, runs):
    """rms of the samples' misfit to the estimator's shapes, its largest mean over 20 bins of
    release phase, and the largest of those bins for releases less than 100 ns before a
    sampling instant."""
    misfit = estimator.sample_misfit(result, since, levels, runs)
    phase = numpy.floor((-since % 1) * PHASE_BINS).astype(int) % PHASE_BINS
    if len(set(phase)) < PHASE_BINS:
        raise model.ModelError("the samples leave bins of release phase empty")
    means = numpy.array([misfit[phase == n].mean() for n in range(PHASE_BINS)])
    near = means[PHASE_BINS - NEAR_BINS:]
    return (float(numpy.sqrt(numpy.mean(misfit ** 2))), float(numpy.abs(means).max()),
            float(numpy.abs(near).max()))


def run_case(values, cases, workdir, root, vref, drift):
    """Estimator error of one case with the model's noise and without: the model's true INL,
    both self-test runs side by side, and the estimates."""
    name = "_".join(cases)
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    changed = apply_case(values, cases)
    path = os.path.join(folder, "model.params")
    params.write_params(path, changed)
    ramps, p = ramp_cycle(changed, vref)
    cycle = ["+ramps=%d" % ramps, "+p=%d" % p, "+drift=%g" % drift]
    runs = [(path, "transitions", folder, ["+quiet"])]
    runs += [(path, "selftest", folder, cycle + ["+seed=%d" % seed], "model_selftest_seed%d" % seed)
             for seed in NOISE_SEEDS]
    runs += [(path, "selftest", folder, cycle + ["+seed=%d" % NOISE_SEED, "+quiet", "+samples"],
              "model_selftest_quiet")]
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        texts = list(pool.map(lambda run: model.run(*run, root=root), runs))
    levels = model.transitions(texts[0])
    _, true_inl = model.linearity(levels)
    noisy = dict(zip(NOISE_SEEDS, texts[1:-1]))

    figures = {}
    seed_errors = {}
    for label, text in [("seed%d_" % seed, noisy[seed]) for seed in NOISE_SEEDS] + [("quiet_", texts[-1])]:
        counted, off, on = model.histograms(text)
        if counted != ramps:
            raise model.ModelError("the self-test ran %d ramps, asked %d" % (counted, ramps))
        result = estimator.estimate(off, on, ramps)
        error, code = inl_error(true_inl, result.inl)
        print("selftest_worst %s%s code %d true_inl %.4f estimate %.4f error %.4f" % (
            label, name, code, true_inl[code], result.inl[code], error))
        if label == "quiet_":
            figures["quiet_err_lsb"] = error
            figures["shape_rms_lsb"], figures["shape_bin_lsb"], figures["shape_near_lsb"] = shape_figures(
                result, *samples(text, levels))
            continue
        seed_errors[label] = error
        if label != "seed%d_" % NOISE_SEED:
            continue
        figures["inl_err_lsb"] = error
        print("selftest_cycle %s ramps %d p %d period_us %.6f samples_per_code %.4g" % (
            name, ramps, p, 23 + p / ramps, (off[1:1023].sum() + on[1:1023].sum()) / 2 / 1022))
        with open(os.path.join(folder, "selftest_inl.txt"), "w") as handle:
            handle.write("# code true_inl_lsb estimated_inl_lsb per_code_inl_lsb\n")
            for k in range(1, 1024):
                handle.write("%d %.5f %.5f %.5f\n" % (k, true_inl[k], result.inl[k], result.per_code_inl[k]))
        figures.update(shift_lsb=result.shift, lift=result.lift)
    figures["seeds_err_lsb"] = max(seed_errors.values())
    figures.update(true_inl_lsb=numpy.nanmax(numpy.abs(true_inl)), array_shift_lsb=array_shift(changed),
                   model_lift=model_lift(changed))
    return figures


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
            figures = run_case(values, case, workdir, root, vref, args.drift)
        except (OSError, ValueError, model.ModelError, params.ParamError) as refusal:
            print("selftest_case %s failed: %s" % (name, refusal))
            print("selftest: %s: %s" % (name, refusal), file=sys.stderr)
            failed += 1
            continue
        prefix = "" if cases == [("nominal",)] else name + "_"
        for key in FIGURES:
            print("%s%s = %.4g" % (prefix, key, figures[key]))
    return 1 if failed == len(cases) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
