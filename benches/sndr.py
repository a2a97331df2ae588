#!/usr/bin/env python3
"""SNDR: the model converting a sine near Nyquist, with the noise of the comparator and sampler from .noise."""

import os
import sys

import model
import params

GROUPS = ("array", "noise")
SAMPLES = 2048
CYCLES = 1021
SAMPLE_RATE = 1.0e6


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        vref = float(os.environ["SIGNOFF_VREF"])
        root = os.getcwd()
        values = params.run_groups(params.Corner.from_environment(), GROUPS)[0]
        path = os.path.join(workdir, "model.params")
        params.write_params(path, values)
        # full scale less 2 % each side, so neither clamp is reached
        extra = ["+samples=%d" % SAMPLES, "+sine_hz=%.9f" % (SAMPLE_RATE * CYCLES / SAMPLES),
                 "+amplitude=%.6f" % (0.48 * vref), "+mid=%.6f" % (0.5 * vref), "+seed=%d" % 7]
        codes = model.sine_codes(model.run(path, "sine", workdir, extra, root=root))
        if len(codes) != SAMPLES:
            raise model.ModelError("%d codes, expected %d" % (len(codes), SAMPLES))
        sndr = model.sndr_db(codes, CYCLES)
    except (OSError, KeyError, ValueError, model.ModelError, params.ParamError) as error:
        print("sndr: %s" % error, file=sys.stderr)
        return 1
    print("noise_uv = %.4g" % (values["noise"] * 1e6))
    print("sample_noise_uv = %.4g" % (values["sample_noise"] * 1e6))
    print("sndr_db = %.4g" % sndr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
