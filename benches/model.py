#!/usr/bin/env python3
"""Runs of the real-number model (build/model/chramp_model, compiled by Verilator) and the figures taken from them."""

import math
import os
import subprocess

import numpy

import figures

MODEL = os.path.join("build", "model", "chramp_model")
CODES = 1024
TOP = CODES - 1


class ModelError(Exception):
    pass


def run(params, mode, workdir, extra=(), name=None, root=None):
    """One run of the model bench; its log is kept in workdir."""
    model = os.path.join(root or os.getcwd(), MODEL)
    if not os.path.isfile(model):
        raise ModelError("no model image at %s (make model)" % model)
    command = [model, "+verilator+quiet", "+mode=%s" % mode, "+params=%s" % os.path.abspath(params)]
    command += list(extra)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = os.path.join(workdir, "%s.log" % (name or "model_" + mode))
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "model_done" not in result.stdout:
        raise ModelError("model run %s failed (exit %d), see %s" % (mode, result.returncode, log))
    return result.stdout


def transitions(text):
    """Transition levels in V by code, from the model_transition lines; index 0 is NaN."""
    levels = numpy.full(CODES, numpy.nan)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "model_transition":
            continue
        try:
            code, level = int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise ModelError("garbled line: %r" % line) from None
        if len(words) != 3 or not 1 <= code <= TOP or not math.isfinite(level):
            raise ModelError("garbled line: %r" % line)
        if not numpy.isnan(levels[code]):
            raise ModelError("transition %d given twice" % code)
        levels[code] = level
    missing = [code for code in range(1, CODES) if numpy.isnan(levels[code])]
    if missing:
        raise ModelError("%d transitions missing, first %d" % (len(missing), missing[0]))
    if numpy.any(numpy.diff(levels[1:]) < 0):
        raise ModelError("transitions are not in order")
    return levels


def linearity(levels):
    """Endpoint DNL of codes 1 to 1022 and INL of transitions 1 to 1023, in LSB."""
    inner = levels[1:]
    lsb = (inner[-1] - inner[0]) / (TOP - 1)
    if not lsb > 0:
        raise ModelError("the transitions span no range")
    dnl = numpy.full(CODES, numpy.nan)
    inl = numpy.full(CODES, numpy.nan)
    dnl[1:TOP] = numpy.diff(inner) / lsb - 1
    inl[1:] = (inner - inner[0]) / lsb - numpy.arange(TOP)
    return dnl, inl


def histograms(text):
    """Ramp count and the two code histograms of a self-test run."""
    ramps = [line.split() for line in text.splitlines() if line.startswith("selftest_ramps")]
    if len(ramps) != 1 or len(ramps[0]) != 2 or not ramps[0][1].isdigit():
        raise ModelError("no ramp count in the self-test log")
    rows = figures._points(text, "selftest_count", ("off", "on"), keyed=True)
    off = numpy.zeros(CODES, dtype=int)
    on = numpy.zeros(CODES, dtype=int)
    for key, values in rows.items():
        if not key.isdigit() or int(key) >= CODES or len(values) != 1:
            raise ModelError("garbled histogram row for code %s" % key)
        off[int(key)], on[int(key)] = values[0]
    if len(rows) != CODES:
        raise ModelError("histograms hold %d codes, expected %d" % (len(rows), CODES))
    return int(ramps[0][1]), off, on


def dc_codes(text):
    """Codes of the model at each DC input in uV, in the order converted."""
    try:
        by_input = figures._codes(text, "model_point")
    except figures.FigureError as error:
        raise ModelError(str(error)) from None
    if not by_input:
        raise ModelError("the model converted nothing")
    return by_input


def agreement(model, transistor):
    """Largest |model code - transistor code| at the same inputs and conversions."""
    if sorted(model) != sorted(transistor):
        raise ModelError("inputs differ: model %s, transistors %s" % (sorted(model), sorted(transistor)))
    worst = 0
    for vin_uv, codes in transistor.items():
        if len(model[vin_uv]) != len(codes):
            raise ModelError("conversions at %d uV differ in number" % vin_uv)
        worst = max([worst] + [abs(a - b) for a, b in zip(model[vin_uv], codes)])
    return worst


def sine_codes(text):
    codes = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "sine_code":
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) > TOP:
                raise ModelError("garbled line: %r" % line)
            codes.append(int(words[1]))
    return numpy.array(codes)


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine of the given whole number of cycles."""
    count = len(codes)
    if count < 64 or not 0 < cycles < count // 2:
        raise ModelError("%d codes cannot hold a sine of %d cycles" % (count, cycles))
    spectrum = numpy.abs(numpy.fft.rfft(codes - numpy.mean(codes))) ** 2
    spectrum[1:-1] *= 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if not rest > 0:
        raise ModelError("no noise or distortion at all: not a converter's output")
    return 10 * math.log10(signal / rest)
