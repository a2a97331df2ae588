#!/usr/bin/env python3
"""Linearity: the model's static transfer, with the array's weights of this run.

The comparator's offset moves every transition alike and leaves endpoint DNL and INL
unchanged, so no offset run is made and the model's offset is zero.
"""

import os
import sys

import model
import params

GROUPS = ("array",)


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        root = os.getcwd()
        values = params.run_groups(params.Corner.from_environment(), GROUPS)[0]
        path = os.path.join(workdir, "model.params")
        params.write_params(path, values)
        levels = model.transitions(model.run(path, "transitions", workdir, ["+quiet"], root=root))
        dnl, inl = model.linearity(levels)
    except (OSError, KeyError, ValueError, model.ModelError, params.ParamError) as error:
        print("linearity: %s" % error, file=sys.stderr)
        return 1
    with open(os.path.join(workdir, "linearity_codes.txt"), "w") as handle:
        handle.write("# code dnl_lsb inl_lsb (model, endpoint; nan where not defined)\n")
        for code in range(1024):
            handle.write("%d %.5f %.5f\n" % (code, dnl[code], inl[code]))
    worst_dnl = max(range(1, 1023), key=lambda code: abs(dnl[code]))
    worst_inl = max(range(1, 1024), key=lambda code: abs(inl[code]))
    print("linearity_worst dnl_code %d dnl %.4f inl_code %d inl %.4f"
          % (worst_dnl, dnl[worst_dnl], worst_inl, inl[worst_inl]))
    print("dnl_lsb = %.4g" % abs(dnl[worst_dnl]))
    print("inl_lsb = %.4g" % abs(inl[worst_inl]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
