#!/usr/bin/env python3
"""Ramp pair: runs benches/ramp_pair.sp with shift off and on, and compares the sampled ramps."""

import os
import sys

import decks
import figures

DECK = os.path.join("benches", "ramp_pair.sp")
SAMPLES = tuple(range(3, 11))
FIELDS = ("sample", "v_uv", "code", "vcm_step_uv")


class PairError(Exception):
    pass


def samples(text):
    """Sampled ramp voltage in uV by sample number, from one run's log."""
    try:
        rows = figures._points(text, "ramp_pair", FIELDS)
    except figures.FigureError as error:
        raise PairError(str(error)) from None
    found = {}
    for number, value, _, _ in rows:
        if number != int(number):
            raise PairError("sample number %g is not a whole number" % number)
        found[int(number)] = value
    if tuple(sorted(found)) != SAMPLES:
        raise PairError("samples %s, expected %s" % (sorted(found), list(SAMPLES)))
    return found


def largest_difference(off, on):
    """Largest |on - off| over the samples, in uV."""
    if set(off) != set(on):
        raise PairError("the two runs hold different samples")
    return max(abs(on[number] - off[number]) for number in off)


def start(shift, workdir, header, netlist, root):
    text = decks.splice(DECK, header, netlist, root,
                        replace=[(".param shift_level = 0", ".param shift_level = %d" % shift)])
    deck = os.path.join(workdir, "shift%d.sp" % shift)
    log = os.path.join(workdir, "shift%d.log" % shift)
    return deck, log, decks.start(text, deck, log, workdir)


def finish(deck, log, process):
    try:
        return decks.finish(deck, log, process)
    except decks.DeckError as error:
        raise PairError(str(error)) from None


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VREF"])
        root = os.getcwd()
        # the two runs go side by side, one thread each
        runs = [start(shift, workdir, header, netlist, root) for shift in (0, 1)]
        logs = [finish(*run) for run in runs]
        off, on = (samples(text) for text in logs)
        worst_uv = largest_difference(off, on)
    except (OSError, KeyError, ValueError, PairError) as error:
        print("ramp pair: %s" % error, file=sys.stderr)
        return 1
    for number in SAMPLES:
        print("ramp_pair sample %d off_uv %.3f on_uv %.3f" % (number, off[number], on[number]))
    print("max_diff_uv = %.6g" % worst_uv)
    print("max_diff_lsb = %.6g" % (worst_uv * 1e-6 / (vref / figures.UNITS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
