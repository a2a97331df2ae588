#!/usr/bin/env python3
"""The datasheet's plots, from the logs of a `make test` run and of the selftest_cases bench under build/signoff."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

import figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
ROOT = "."


def run_dir(bench, corner):
    """A bench's run folder: the signoff run of make test, or signoff sim for the cases."""
    if bench == "selftest_cases":
        return os.path.join("build", "signoff", "chramp.sim.%s" % bench, "spec", bench, corner)
    return os.path.join(ROOT, "build", "signoff", "chramp", "spec", bench, corner)


def table(path, columns):
    data = numpy.loadtxt(path, comments="#")
    if data.ndim != 2 or data.shape[1] != columns:
        raise ValueError("%s holds no table of %d columns" % (path, columns))
    return data


def linearity_plot(out):
    data = table(os.path.join(run_dir("linearity", "tt_sample_1"), "linearity_codes.txt"), 3)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot(data[:, 0], data[:, 1], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(data[:, 0], data[:, 2], linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("model, tt, mismatch sample 1, extracted array (linearity bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def ramp_plot(out):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        with open(os.path.join(run_dir("ramp", corner), "run.log")) as handle:
            points = figures._points(handle.read(), "ramp_point", ("frame", "t_us", "v"), keyed=True)["a"]
        times = [t_us for _, t_us, _ in points]
        axes.plot(times, [v for _, _, v in points], marker=".", linewidth=0.8, label=corner)
    axes.axhline(0.8, color="grey", linewidth=0.5)
    axes.set_xlabel("time in the ramp bench (us)")
    axes.set_ylabel("sampled ramp (V)")
    axes.set_title("ramp with the sampler, array and drivers (transistors, ramp bench)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def selftest_plot(out):
    data = table(os.path.join(run_dir("selftest", "tt"), "nominal", "selftest_inl.txt"), 4)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(data[:, 0], data[:, 1], linewidth=1.2, label="model INL")
    axes.plot(data[:, 0], data[:, 2], linewidth=0.6, label="estimated, ramp fit")
    axes.plot(data[:, 0], data[:, 3], linewidth=0.4, alpha=0.6, label="estimated, per-code method")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("self-test at tt on the built array (model, selftest bench)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    global ROOT
    if len(argv) not in (2, 3):
        print("usage: plots.py OUT_DIR [ROOT]  (ROOT holds build/signoff of a make test run; default here)",
              file=sys.stderr)
        return 2
    if len(argv) == 3:
        ROOT = argv[2]
    try:
        linearity_plot(os.path.join(argv[1], "model_linearity.png"))
        ramp_plot(os.path.join(argv[1], "ramp_corners.png"))
        selftest_plot(os.path.join(argv[1], "selftest_inl.png"))
    except (OSError, KeyError, ValueError, figures.FigureError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
