"""Shift, INL and DNL of the converter from two self-test histogram files.

    python3 -m selftest.estimate OFF.txt ON.txt --ramps Q [--period 23+P/Q] [--out TABLE]
"""

import argparse
import sys
from fractions import Fraction

import numpy as np

from .estimator import CODES, HistogramError, estimate
from .histogram import read_histogram


def ramp_period(text):
    """A ramp period in conversion periods, as a decimal number or as 23+P/Q."""
    try:
        whole, _, part = text.partition("+")
        value = Fraction(whole) + (Fraction(part) if part else 0)
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError("not a period: %r (write 23.31511 or 23+611/1939)" % text) from None
    if value <= 0:
        raise argparse.ArgumentTypeError("the period must be positive, not %s" % text)
    return float(value)


def positive(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError("not a positive whole number: %r" % text)
    return value


def worst(values):
    code = int(np.nanargmax(np.abs(values)))
    return values[code], code


def summary(result):
    lines = [
        "shift            %8.4f LSB   per-code method %8.4f LSB" % (result.shift, result.per_code_shift),
        "largest |INL|    %8.3f LSB at transition %d   per-code method %.3f LSB at %d"
        % (worst(result.inl) + worst(result.per_code_inl)),
        "largest |DNL|    %8.3f LSB at code %d         per-code method %.3f LSB at %d"
        % (worst(result.dnl) + worst(result.per_code_dnl)),
        "ramps            %d, %.1f samples per code, %.3f LSB rms left by the ramp fit"
        % (result.ramps, result.samples_per_code, result.residual),
        "staircase        falls %.3f LSB at phase %.3f of the conversion period"
        % (result.step(0), result.phase),
        "periodic part    %s LSB (harmonics 1 to %d at code 0)"
        % (" ".join("%.3f" % value for value in np.abs(result.harmonics[0])), result.harmonics.shape[1]),
        "floor lift       %.4f LSB a code below 10 after the first sample, release at %.3f"
        % (result.lift, result.release),
        "noise gain       %.2f (INL sigma per unit of rms misfit)" % result.noise_gain,
    ]
    return "\n".join(lines) + "\n"


def table(result):
    rows = ["# code inl_lsb dnl_lsb per_code_inl_lsb per_code_dnl_lsb"]
    for code in range(1, CODES):
        rows.append("%d %.4f %.4f %.4f %.4f" % (code, result.inl[code], result.dnl[code],
                                                result.per_code_inl[code], result.per_code_dnl[code]))
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m selftest.estimate",
        description="Shift, INL and DNL of the converter from the histograms of both self-test runs.")
    parser.add_argument("off", help="histogram file of the run with shift_en low")
    parser.add_argument("on", help="histogram file of the run with shift_en high")
    parser.add_argument("--ramps", type=positive, required=True,
                        help="ramps in each histogram: one whole cycle, the Q of the period 23+P/Q")
    parser.add_argument("--period", type=ramp_period,
                        help="ramp_clk period in conversion periods, as 23+P/Q or a decimal; "
                             "checks that each histogram holds exactly one cycle")
    parser.add_argument("--out", help="write the table of INL and DNL to this file instead of printing it")
    args = parser.parse_args(argv)

    try:
        result = estimate(read_histogram(args.off), read_histogram(args.on), args.ramps, period=args.period)
    except (OSError, HistogramError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    sys.stdout.write(summary(result))
    if args.out:
        try:
            with open(args.out, "w", encoding="ascii") as out:
                out.write(table(result))
        except OSError as error:
            print("error: %s" % error, file=sys.stderr)
            return 1
    else:
        sys.stdout.write("\n" + table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
