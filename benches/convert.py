#!/usr/bin/env python3
"""Convert: the whole converter at the DC inputs (benches/convert.sp), then the model at the same inputs.

Mismatch samples stay transistor runs. The model and its parameter runs are made on the
nominal run of each corner only, where model_agreement reads them. The model takes the
comparator's offset from the decisions of the transistor run itself.
"""

import os
import sys

import decks
import figures
import model
import params

DECK = os.path.join("benches", "convert.sp")
MODEL_GROUPS = ("array", "noise", "vcm")


def transistor_run(workdir, header, netlist, root):
    deck = os.path.join(workdir, "run.sp")
    log = os.path.join(workdir, "run.log")
    process = decks.start(decks.splice(DECK, header, netlist, root), deck, log, workdir)
    return decks.finish(deck, log, process)


def model_codes(by_input, offset, workdir, root):
    values = params.run_groups(params.Corner.from_environment(), MODEL_GROUPS)[0]
    values["offset"] = offset
    path = os.path.join(workdir, "model.params")
    params.write_params(path, values)
    inputs = os.path.join(workdir, "model_inputs.txt")
    with open(inputs, "w") as handle:
        for vin_uv in sorted(by_input):
            handle.write("%.6f\n" % (vin_uv * 1e-6))
    text = model.run(path, "dc", workdir, ["+inputs=%s" % inputs, "+seed=%d" % 11], root=root)
    return model.dc_codes(text)


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        vref_uv = round(float(os.environ["SIGNOFF_VREF"]) * 1e6)
        nominal = not os.environ.get("SIGNOFF_SEED")
        root = os.getcwd()
        text = transistor_run(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root)
        values = figures.convert_figures(text, vref_uv)
        if nominal:
            transistor = figures._codes_by_input(text)
            # the comparator's offset is the one its own decisions bracket in this run
            codes = model_codes(transistor, 1e-3 * values["offset_mv"], workdir, root)
            for vin_uv in sorted(codes):
                print("convert_model vin_uv %d codes %s transistor %s" % (
                    vin_uv, " ".join(map(str, codes[vin_uv])), " ".join(map(str, transistor[vin_uv]))))
            values["model_diff_lsb"] = model.agreement(codes, transistor)
    except (OSError, KeyError, ValueError, figures.FigureError, model.ModelError,
            params.ParamError) as error:
        print("convert: %s" % error, file=sys.stderr)
        return 1
    for name, value in values.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
